* stand-in for the HD3 limit bench: differential output a v - 0.8 v^3 of differential input v, with
* a = 0.5 + 30e3 ictrl, 0.5 at ictrl = 0 and 3.5 at 100 uA, and ictrl read across 1 kohm
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 1.65 + 0.5 * ((0.5 + 30 * v(ictrl)) * v(inp, inn) - 0.8 * v(inp, inn) * v(inp, inn) * v(inp, inn))
Bn outn vss V = 1.65 - 0.5 * ((0.5 + 30 * v(ictrl)) * v(inp, inn) - 0.8 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends vga
