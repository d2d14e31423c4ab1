* stand-in for the distortion range bench: differential output x - k x^3 of x = (1 + u) v, with k = 0.8 - 0.6 u
* and u = ictrl / 100 uA, so the third harmonic at 0.5 Vpp is worst at ictrl = 0
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bx x vss V = (1 + 10 * v(ictrl)) * v(inp, inn)
Bp outp vss V = 1.65 + 0.5 * (v(x) - (0.8 - 6 * v(ictrl)) * v(x) * v(x) * v(x))
Bn outn vss V = 1.65 - 0.5 * (v(x) - (0.8 - 6 * v(ictrl)) * v(x) * v(x) * v(x))
.ends vga
