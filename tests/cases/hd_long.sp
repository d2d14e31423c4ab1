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

* 3 settling and 8 measured cycles, 256 points a cycle
* linearize puts the measured cycles on the 1/256 grid, 2049 points with both ends, and the last
* point is dropped so that the sum runs over whole cycles.
tran 0.390625n 1.1u 0.3u 0.390625n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let samples = out[0,2047]

* one bin of the discrete Fourier transform for each harmonic
let phase = 2 * pi * vector(2048) / 256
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
