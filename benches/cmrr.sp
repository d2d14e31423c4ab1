vga common-mode rejection at 10 MHz, maximum and minimum gain
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl 100u
Vcm cm 0 dc 1.65 ac 0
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
let differential = vector(2)
let common = vector(2)
let k = 0
foreach ic 100e-6 0
  alter Ictl dc = $ic

  * differential drive
  alter Vin acmag = 1
  alter Vcm acmag = 0
  ac lin 1 10e6 10e6
  let const.differential[const.k] = mag(v(outp) - v(outn))

  * common-mode drive
  alter Vin acmag = 0
  alter Vcm acmag = 1
  ac lin 1 10e6 10e6
  let const.common[const.k] = mag(v(outp) - v(outn))
  let const.k = const.k + 1
end

* no figure without differential gain
setplot const
let weakest = vecmin(differential)
if weakest lt 1e-3
  echo "Error: differential gain $&weakest at 10 MHz is too small to hold the common-mode gain against"
else
  let ratio = common / differential
  let percent = 100 * ratio

  * A matched block can give a common-mode gain of zero. The ratio is floored at 1e-10, so such a block
  * reads 200 dB and never takes the log of zero. The comparisons are ge and lt because a < or > in a let
  * line is taken for a redirection.
  let floored = ratio * (ratio ge 1e-10) + 1e-10 * (ratio lt 1e-10)
  let decibels = -20 * log10(floored)
  let pct_max = percent[0]
  let pct_min = percent[1]
  let pct_worst = vecmax(percent)
  let db_max = decibels[0]
  let db_min = decibels[1]
  let db_worst = vecmin(decibels)
  echo "cmrr_max_gain_pct = $&pct_max"
  echo "cmrr_min_gain_pct = $&pct_min"
  echo "cmrr_pct = $&pct_worst"
  echo "cmrr_max_gain_db = $&db_max"
  echo "cmrr_min_gain_db = $&db_min"
  echo "cmrr_db = $&db_worst"
end
.endc
.end
