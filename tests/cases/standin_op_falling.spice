* stand-in for the operating-point bench: draws 1e-3 - 5e-3 * v(ictrl) from vdd, most at ictrl = 0, with fixed tail and bias nodes
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bdraw vdd vss I = 1e-3 - 5e-3 * v(ictrl)
Vtin tin vss 0.8
Vtld tld vss 0.5
Vnl nl vss 0.9
Vncs ncs vss 0.6
Vout outp vss 2.2
Rout outp outn 1k
.ends vga
