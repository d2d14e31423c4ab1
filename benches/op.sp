vga operating point at both ends of the control range
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Rsp cm inp 25
Rsn cm inn 25
Xdut inp inn outp outn ictrl iref vdd 0 vga
Cp outp 0 0.3p
Cn outn 0 0.3p

* tail replicas
* An extracted netlist renumbers the devices of the block, so each tail's saturation voltage is
* read from a one-finger copy outside it, driven to the tail's own gate and drain voltages.
Egin gin 0 iref 0 1
Egctl gctl 0 ictrl 0 1
Egnl gnl 0 xdut.nl 0 1
Edtin dtin 0 xdut.tin 0 1
Edtld dtld 0 xdut.tld 0 1
Edncs dncs 0 xdut.ncs 0 1
Xoffset dtin gin 0 0 sg13_hv_nmos w=10u l=1u ng=1
Xcontrol dtin gctl 0 0 sg13_hv_nmos w=10u l=1u ng=1
Xload dtld gnl 0 0 sg13_hv_nmos w=10u l=1u ng=1
Xcommon dncs gin 0 0 sg13_hv_nmos w=10u l=1u ng=1

.control
set num_threads=1
setplot const
let idd = vector(2)
let offset = vector(2)
let control = vector(2)
let load = vector(2)
let common = vector(2)
let vocm = vector(2)
let k = 0
foreach ic 0 100e-6
  alterparam ictl = $ic
  reset
  op
  let const.idd[const.k] = -1000 * i(Vdd)
  let const.vocm[const.k] = (v(outp) + v(outn)) / 2
  let const.offset[const.k] = @n.xoffset.nsg13_hv_nmos[vds] - @n.xoffset.nsg13_hv_nmos[vdss]
  let const.control[const.k] = @n.xcontrol.nsg13_hv_nmos[vds] - @n.xcontrol.nsg13_hv_nmos[vdss]
  let const.load[const.k] = @n.xload.nsg13_hv_nmos[vds] - @n.xload.nsg13_hv_nmos[vdss]
  let const.common[const.k] = @n.xcommon.nsg13_hv_nmos[vds] - @n.xcommon.nsg13_hv_nmos[vdss]
  let const.k = const.k + 1
end

setplot const
let idd_max = vecmax(idd)
let tail_in_low = offset[0]
let both = vector(2)
let both[0] = offset[1]
let both[1] = control[1]
let tail_in_high = vecmin(both)
let tail_load_low = load[0]
let tail_load_high = load[1]
let tail_cm_low = common[0]
let tail_cm_high = common[1]
let vocm_low = vocm[0]
let vocm_high = vocm[1]
echo "idd_max_ma = $&idd_max"
echo "tail_in_margin_low_v = $&tail_in_low"
echo "tail_in_margin_high_v = $&tail_in_high"
echo "tail_load_margin_low_v = $&tail_load_low"
echo "tail_load_margin_high_v = $&tail_load_high"
echo "tail_cm_margin_low_v = $&tail_cm_low"
echo "tail_cm_margin_high_v = $&tail_cm_high"
echo "vocm_low_v = $&vocm_low"
echo "vocm_high_v = $&vocm_high"
.endc
.end
