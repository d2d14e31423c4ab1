* stand-in for the cmrr bench: outp follows inp by g (1 + e) and outn follows inn by g (1 - e), with
* g = 0.5 + 35 v(ictrl) and e = 0.001 + 0.04 v(ictrl), so the common mode reaches the differential output as
* 2 e g against a differential gain g, 1 % at ictrl = 100 uA and 0.2 % at 0
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + (0.5 + 35 * v(ictrl)) * (1 + 0.001 + 0.04 * v(ictrl)) * (v(inp) - 1.65)
Bn outn vss V = 2 + (0.5 + 35 * v(ictrl)) * (1 - 0.001 - 0.04 * v(ictrl)) * (v(inn) - 1.65)
.ends vga
