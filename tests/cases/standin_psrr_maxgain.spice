* stand-in for the supply-rejection bench: differential gain 0.5 + 3.5 u with u = ictrl / 100 uA, the
* differential output carries (0.001 + 0.039 u) of the ripple through a high-pass at 1 / (2 pi 1k 50p) and
* the common mode (0.02 - 0.01 u) of it through a low-pass at the same corner
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Chigh vdd high 50p
Rhigh high vss 1k
Rlow vdd low 1k
Clow low vss 50p
Bp outp vss V = 2 + 0.5 * (0.5 + 35 * v(ictrl)) * v(inp, inn) + 0.5 * (0.001 + 0.39 * v(ictrl)) * v(high) + (0.02 - 0.1 * v(ictrl)) * v(low)
Bn outn vss V = 2 - 0.5 * (0.5 + 35 * v(ictrl)) * v(inp, inn) - 0.5 * (0.001 + 0.39 * v(ictrl)) * v(high) + (0.02 - 0.1 * v(ictrl)) * v(low)
.ends vga
