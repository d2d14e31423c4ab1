* stand-in for the noise bench that lacks the vss port
.subckt vga inp inn outp outn ictrl iref vdd
Rctrl ictrl 0 1k
Rref iref 0 10k
Vbias bias 0 1.65
Gp bias outp inp inn 1m
Gn outn bias inp inn 1m
Rp outp bias 1k
Rn outn bias 1k
.ends vga
