* stand-in for the cmrr bench whose two sides differ by e = 0.51e-10 of their gain at both ends of the control
* range, so that the common mode reaches the differential output as 1.02e-10 of the differential gain
.subckt vga inp inn outp outn ictrl iref vdd vss params: imbalance=0.51e-10
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + (0.5 + 35 * v(ictrl)) * (1 + imbalance) * (v(inp) - 1.65)
Bn outn vss V = 2 + (0.5 + 35 * v(ictrl)) * (1 - imbalance) * (v(inn) - 1.65)
.ends vga
