vga third harmonic at 0.5 Vpp differential output over the control range, 10 MHz tone
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0 amp=0
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Vin vd 0 dc 0 ac 1 sin(0 {amp} 10meg)
Ep inp_s cm vd 0 0.5
En inn_s cm vd 0 -0.5
Rsp inp_s inp 25
Rsn inn_s inn 25
Xdut inp inn outp outn ictrl iref vdd 0 vga
Cp outp 0 0.3p
Cn outn 0 0.3p

.control
set num_threads=1
save v(outp) v(outn)
setplot const
let hd3 = vector(11)
let vpp = vector(11)
let k = 0

* each point gets the input that gives 0.25 V peak at its own small-signal gain
* Below maximum gain the core clips before 0.5 Vpp, so out_vpp says what each point reached.
foreach ua 0 10 20 30 40 50 60 70 80 90 100
  let amps = $ua * 1e-6
  alterparam ictl = $&amps
  alterparam amp = 0
  reset
  ac lin 1 10e6 10e6
  let peak = 0.25 / mag(v(outp) - v(outn))
  set peak = "$&peak"
  destroy $curplot
  alterparam amp = $peak
  reset

  tran 0.390625n 1.1u 0.3u 0.390625n
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  let samples = out[0,2047]
  let phase = 2 * pi * vector(2048) / 256
  let a1 = 2 * sqrt(mean(samples * cos(phase))^2 + mean(samples * sin(phase))^2)
  let a3 = 2 * sqrt(mean(samples * cos(3 * phase))^2 + mean(samples * sin(3 * phase))^2)
  let const.hd3[const.k] = 20 * log10(a3 / a1)
  let const.vpp[const.k] = vecmax(samples) - vecmin(samples)
  let point_hd3 = const.hd3[const.k]
  let point_vpp = const.vpp[const.k]
  echo "hd3_dbc_ictrl$ua = $&point_hd3"
  echo "out_vpp_ictrl$ua = $&point_vpp"
  destroy $curplot
  destroy $curplot
  let const.k = const.k + 1
end

setplot const
let hd3_worst = vecmax(hd3)
let vpp_least = vecmin(vpp)
echo "hd3_worst_dbc = $&hd3_worst"
echo "out_vpp_least = $&vpp_least"
.endc
.end
