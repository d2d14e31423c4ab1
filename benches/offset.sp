vga input-referred offset at maximum and minimum gain
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl 100u
Vcm cm 0 1.65
Vin vd 0 dc 0 ac 1
Ep inp_s cm vd 0 0.5
En inn_s cm vd 0 -0.5
Rsp inp_s inp 25
Rsn inn_s inn 25
Xdut inp inn outp outn ictrl iref vdd 0 vga
Cp outp 0 0.3p
Cn outn 0 0.3p

.control
set num_threads=1
setplot const
let outputs = vector(2)
let gains = vector(2)
let k = 0
foreach ic 100e-6 0
  alter Ictl dc = $ic
  op
  let const.outputs[const.k] = v(outp) - v(outn)

  * gain at 1 Hz, the DC gain to well past the printed places
  ac lin 1 1 1
  let const.gains[const.k] = real(v(outp) - v(outn))
  let const.k = const.k + 1
end

* A differential gain below 0.001 leaves no offset to refer to the input. The bench then prints an error
* line, which voids the run, in place of a figure.
setplot const
let weakest = vecmin(abs(gains))
if weakest lt 1e-3
  echo "Error: differential gain $&weakest is too small to refer the output offset to the input"
else
  let offset_max = 1000 * outputs[0] / gains[0]
  let offset_min = 1000 * outputs[1] / gains[1]
  echo "offset_max_gain_mv = $&offset_max"
  echo "offset_min_gain_mv = $&offset_min"
end
.endc
.end
