vga supply rejection at both ends of the control range, 1 MHz and 10 MHz
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0 drive=1 ripple=0
Vdd vdd 0 dc {vdd} ac {ripple}
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Vin vd 0 dc 0 ac {drive}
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
let gain = vector(4)
let plus = vector(4)
let minus = vector(4)
let dm = vector(4)
let cm = vector(4)
let k = 0

* points in the order minimum gain 1 MHz, 10 MHz, maximum gain 1 MHz, 10 MHz
foreach ic 0 100e-6
  alterparam ictl = $ic
  alterparam drive = 1
  alterparam ripple = 0
  reset
  ac dec 1 1e6 10e6
  let gain_point = mag(v(outp, outn))
  let const.gain[const.k] = gain_point[0]
  let const.gain[const.k + 1] = gain_point[1]
  let plus_point = mag(v(outp))
  let minus_point = mag(v(outn))
  let const.plus[const.k] = plus_point[0]
  let const.plus[const.k + 1] = plus_point[1]
  let const.minus[const.k] = minus_point[0]
  let const.minus[const.k + 1] = minus_point[1]

  alterparam drive = 0
  alterparam ripple = 1
  reset
  ac dec 1 1e6 10e6
  let dm_point = mag(v(outp, outn))
  let cm_point = mag((v(outp) + v(outn)) / 2)
  let const.dm[const.k] = dm_point[0]
  let const.dm[const.k + 1] = dm_point[1]
  let const.cm[const.k] = cm_point[0]
  let const.cm[const.k + 1] = cm_point[1]
  let const.k = const.k + 2
end

* a dead block or a missing output
* A gain under 1e-3 or an output that carries under a quarter of it leaves a zero in the divisor, so the
* division stops the run instead of printing a rejection.
setplot const
let lesser = plus * (plus le minus) + minus * (minus lt plus)
let alive = gain ge 1e-3
let balanced = lesser ge 0.25 * gain
if vecmin(alive) < 1
  echo "error: differential gain under 1e-3, no supply rejection to print"
end
if vecmin(balanced) < 1
  echo "error: an output carries under a quarter of the differential gain"
end

* supply-to-output gain over differential gain
let dm_pct = 100 * dm / (gain * alive * balanced)
let cm_pct = 100 * cm / (gain * alive * balanced)

* A matched block leaves only solver residue near 1e-12 % in the differential output. Anything under
* 1e-8 % prints as 0 %, and its dB figure as 200 dB, so that no log of zero is taken.
let floor_pct = 1e-8
let dm_pct = dm_pct * (dm_pct gt floor_pct)
let cm_pct = cm_pct * (cm_pct gt floor_pct)
let psrr_dm_pct = vecmax(dm_pct)
let psrr_cm_pct = vecmax(cm_pct)
let psrr_dm_db = 200
let psrr_cm_db = 200
if psrr_dm_pct > 0
  let psrr_dm_db = 40 - 20 * log10(psrr_dm_pct)
end
if psrr_cm_pct > 0
  let psrr_cm_db = 40 - 20 * log10(psrr_cm_pct)
end

let dm_min_1 = dm_pct[0]
let dm_min_10 = dm_pct[1]
let dm_max_1 = dm_pct[2]
let dm_max_10 = dm_pct[3]
let cm_min_1 = cm_pct[0]
let cm_min_10 = cm_pct[1]
let cm_max_1 = cm_pct[2]
let cm_max_10 = cm_pct[3]
echo "psrr_dm_pct = $&psrr_dm_pct"
echo "psrr_cm_pct = $&psrr_cm_pct"
echo "psrr_dm_db = $&psrr_dm_db"
echo "psrr_cm_db = $&psrr_cm_db"
echo "psrr_dm_min_gain_1mhz_pct = $&dm_min_1"
echo "psrr_dm_min_gain_10mhz_pct = $&dm_min_10"
echo "psrr_dm_max_gain_1mhz_pct = $&dm_max_1"
echo "psrr_dm_max_gain_10mhz_pct = $&dm_max_10"
echo "psrr_cm_min_gain_1mhz_pct = $&cm_min_1"
echo "psrr_cm_min_gain_10mhz_pct = $&cm_min_10"
echo "psrr_cm_max_gain_1mhz_pct = $&cm_max_1"
echo "psrr_cm_max_gain_10mhz_pct = $&cm_max_10"
.endc
.end
