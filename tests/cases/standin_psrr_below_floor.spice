* stand-in for the supply-rejection bench: gain 2 at both ends and a differential supply part of 1.6e-10 of
* the ripple, 0.8e-8 %, just below the bench's floor of 1e-8 %
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + v(inp, inn) + 0.05 * v(vdd) + 0.8e-10 * v(vdd)
Bn outn vss V = 2 - v(inp, inn) + 0.05 * v(vdd) - 0.8e-10 * v(vdd)
.ends vga
