* stand-in for the supply-rejection bench with outn left open
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + 2 * v(inp, inn) + 0.01 * v(vdd)
.ends vga
