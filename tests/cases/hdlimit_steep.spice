* stand-in for the HD3 limit bench whose HD3 grows as the fourth power of the input: differential
* output a v - 16 v^5 of differential input v, with a = 0.5 + 30e3 ictrl and ictrl read across 1 kohm
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 1.65 + 0.5 * ((0.5 + 30 * v(ictrl)) * v(inp, inn) - 16 * pwr(v(inp, inn), 5))
Bn outn vss V = 1.65 - 0.5 * ((0.5 + 30 * v(ictrl)) * v(inp, inn) - 16 * pwr(v(inp, inn), 5))
.ends vga
