* stand-in for the cmrr bench with the imbalance the other way and largest at ictrl = 0: e = -0.005 + 0.04 v(ictrl),
* so the common mode reaches the differential output as 2 |e| of the differential gain, 0.2 % at ictrl = 100 uA
* and 1 % at 0
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + (0.5 + 35 * v(ictrl)) * (1 - 0.005 + 0.04 * v(ictrl)) * (v(inp) - 1.65)
Bn outn vss V = 2 + (0.5 + 35 * v(ictrl)) * (1 + 0.005 - 0.04 * v(ictrl)) * (v(inn) - 1.65)
.ends vga
