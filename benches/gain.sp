vga gain over the control range at 1 MHz
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Vin vd 0 0 ac 1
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
let gains = vector(11)
let currents = vector(11)
let k = 0
foreach ic 0 10e-6 20e-6 30e-6 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6
  alterparam ictl = $ic
  reset
  ac lin 1 1e6 1e6
  let const.currents[const.k] = $ic
  let const.gains[const.k] = vdb(outp,outn)
  let const.k = const.k + 1
end

* straight line of gain in dB against ictrl, least squares
setplot const
let xmean = mean(currents)
let ymean = mean(gains)
let slope = mean((currents - xmean) * (gains - ymean)) / mean((currents - xmean) * (currents - xmean))
let error = abs(gains - ymean - slope * (currents - xmean))
let worst = vecmax(error)

let top = gains[10]
let bottom = gains[0]
echo "max_gain_db = $&top"
echo "min_gain_db = $&bottom"
echo "db_linear_error_db = $&worst"
.endc
.end
