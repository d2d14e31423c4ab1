* stand-in for the supply-rejection bench whose output source is cut off mid-expression
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + v(inp, inn) + 0.05 * v(vdd
Bn outn vss V = 2 - v(inp, inn) + 0.05 * v(vdd)
.ends vga
