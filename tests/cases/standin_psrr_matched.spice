* stand-in for the supply-rejection bench: a matched block, gain 2 at both ends and 0.05 of the ripple on
* each output alike, so no differential supply part at all
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + v(inp, inn) + 0.05 * v(vdd)
Bn outn vss V = 2 - v(inp, inn) + 0.05 * v(vdd)
.ends vga
