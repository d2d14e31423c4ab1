vga harmonic distortion at maximum gain, 10 MHz tone
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 amp=0
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl 100u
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

* input peak for 0.25 V peak differential output at the tone
ac lin 1 10e6 10e6
let peak = 0.25 / mag(v(outp) - v(outn))
set peak = "$&peak"
alterparam amp = $peak
reset

* 2 settling and 2 measured cycles, 64 points a cycle
* The output common mode settles within the first cycle of the tone, on the schematic at every corner and
* extracted at tt, so the second settling cycle is margin.
tran 1.5625n 0.4u 0.2u 1.5625n
let transient_out = v(outp) - v(outn)
set transient = $curplot

* measured cycles on the 1/64 grid
* linearize alone draws straight lines between the simulator's points, which reads HD3 0.07 dB low at
* this grid, so it only makes the grid and a cubic through the nearest points fills it. The grid has 129
* points with both ends, and the last is dropped so that the sum runs over whole cycles.
linearize v(outp)
set polydegree=3
let out = interpolate({$transient}.transient_out)
let samples = out[0,127]

* one bin of the discrete Fourier transform for each harmonic
let phase = 2 * pi * vector(128) / 64
let a1 = 2 * sqrt(mean(samples * cos(phase))^2 + mean(samples * sin(phase))^2)
let a2 = 2 * sqrt(mean(samples * cos(2 * phase))^2 + mean(samples * sin(2 * phase))^2)
let a3 = 2 * sqrt(mean(samples * cos(3 * phase))^2 + mean(samples * sin(3 * phase))^2)

let hd2_dbc = 20 * log10(a2 / a1)
let hd3_dbc = 20 * log10(a3 / a1)
let hd2_pct = 100 * a2 / a1
let out_vpp = vecmax(samples) - vecmin(samples)
let in_vpp_mv = 2000 * $peak
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "hd2_pct = $&hd2_pct"
echo "out_vpp = $&out_vpp"
echo "in_vpp_mv = $&in_vpp_mv"
.endc
.end
