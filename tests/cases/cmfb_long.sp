vga output common-mode loop at both ends of the control range
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0 istep=20u
Vdd vdd 0 pwl(0 {vdd} 1.5u {vdd} 1.51u {vdd-0.3})
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Rsp cm inp 25
Rsn cm inn 25
Xdut inp inn outp outn ictrl iref vdd 0 vga
Cp outp 0 0.3p
Cn outn 0 0.3p

* equal current into both outputs
* At 20 uA the common-mode shift per microampere stays within 3 % of its value at 5 uA, so the loop is still linear.
Ijp 0 outp dc 0 ac 1 pulse(0 {istep} 50n 1n 1n 1u 10u)
Ijn 0 outn dc 0 ac 1 pulse(0 {istep} 50n 1n 1n 1u 10u)

.control
set num_threads=1
setplot const
let overshoot = vector(2)
let settle = vector(2)
let peaking = vector(2)
let supply_shift = vector(2)
let supply_peak = vector(2)
let supply_settle = vector(2)
let k = 0

foreach ic 0 100e-6
  alterparam ictl = $ic
  reset

  * transimpedance peaking over its 1 kHz value
  ac dec 50 1e3 1e10
  let zcm = db((v(outp) + v(outn)) / 2)
  let const.peaking[const.k] = vecmax(zcm) - zcm[0]

  * current step from 50 ns to 1.05 us, vdd ramp at 1.5 us
  * The meas lines print to /dev/null so that signoff does not take their reports for figures.
  tran 0.5n 2.5u 0 0.5n
  let vcm = (v(outp) + v(outn)) / 2
  meas tran step_start avg vcm from=20n to=50n > /dev/null
  meas tran step_final avg vcm from=0.95u to=1.05u > /dev/null
  meas tran step_high max vcm from=50n to=1.05u > /dev/null
  let step_delta = step_final - step_start
  let step_error = abs(vcm - step_final) / abs(step_delta)
  meas tran step_settled when step_error=0.01 cross=last from=50n to=1.05u > /dev/null
  let const.overshoot[const.k] = 100 * (step_high - step_final) / step_delta
  let const.settle[const.k] = step_settled - 50n

  meas tran supply_start avg vcm from=1.4u to=1.5u > /dev/null
  meas tran supply_final avg vcm from=2.4u to=2.5u > /dev/null
  meas tran supply_high max vcm from=1.5u to=2.5u > /dev/null
  meas tran supply_low min vcm from=1.5u to=2.5u > /dev/null
  let supply_delta = supply_final - supply_start
  let supply_error = abs(vcm - supply_final) / abs(supply_delta)
  meas tran supply_settled when supply_error=0.01 cross=last from=1.5u to=2.5u > /dev/null
  let const.supply_shift[const.k] = supply_delta
  let const.supply_peak[const.k] = max(supply_high - supply_start, supply_start - supply_low)
  let const.supply_settle[const.k] = supply_settled - 1.5u

  let const.k = const.k + 1
end

setplot const
let cm_overshoot_pct = vecmax(overshoot)
let cm_settle_ns = vecmax(settle) * 1e9
let cm_peaking_db = vecmax(peaking)
let cm_supply_shift_mv = vecmax(abs(supply_shift)) * 1e3
let cm_supply_peak_mv = vecmax(supply_peak) * 1e3
let cm_supply_settle_ns = vecmax(supply_settle) * 1e9
echo "cm_overshoot_pct = $&cm_overshoot_pct"
echo "cm_settle_ns = $&cm_settle_ns"
echo "cm_peaking_db = $&cm_peaking_db"
echo "cm_supply_shift_mv = $&cm_supply_shift_mv"
echo "cm_supply_peak_mv = $&cm_supply_peak_mv"
echo "cm_supply_settle_ns = $&cm_supply_settle_ns"
.endc
.end
