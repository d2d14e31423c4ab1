vga bandwidth at maximum gain
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl 100u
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
ac dec 100 1e5 1e10
let gain = vdb(outp,outn)
meas ac low find gain at=1e6
let corner = low - 3
meas ac bw when gain=corner fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
