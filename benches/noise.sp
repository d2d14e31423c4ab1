vga input-referred noise at 10 MHz over the control range
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Vin vd 0 dc 0 ac 1
Ep inp_s cm vd 0 0.5
En inn_s cm vd 0 -0.5

* The source resistors are kept noiseless so that the figure is the block's own noise.
Rsp inp_s inp 25 noisy=0
Rsn inn_s inn 25 noisy=0
Xdut inp inn outp outn ictrl iref vdd 0 vga
Cp outp 0 0.3p
Cn outn 0 0.3p

.control
set num_threads=1
setplot const
let density = vector(11)
let k = 0
* each ac run solves its own operating point, so the control current is stepped with alter and no reset,
* which halves the run and gives the same figures as a reset at every point
foreach ic 0 10e-6 20e-6 30e-6 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6
  alter Ictl dc = $ic

  * referred to the input through the gain of a separate ac run
  * ngspice's own inoise_spectrum stays finite when the gain is zero, whereas this division
  * then fails and voids the run.
  ac lin 1 10e6 10e6
  let gain = mag(v(outp) - v(outn))
  set gain = "$&gain"
  noise v(outp,outn) Vin lin 1 10e6 10e6
  let const.density[const.k] = 1e9 * onoise_spectrum / $gain
  let const.k = const.k + 1
end

setplot const
let worst = vecmax(density)
let bottom = density[0]
let top = density[10]
echo "vn_max_nv = $&worst"
echo "vn_mingain_nv = $&bottom"
echo "vn_maxgain_nv = $&top"
.endc
.end
