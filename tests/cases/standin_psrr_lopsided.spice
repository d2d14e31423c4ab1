* stand-in for the supply-rejection bench just past its balance refusal: gain 2 at both ends, and at
* ictrl = 100 uA outp carries 0.24 of the differential output and outn 0.76
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + (1 - 5.2 * v(ictrl)) * v(inp, inn) + 0.0011 * v(vdd)
Bn outn vss V = 2 - (1 + 5.2 * v(ictrl)) * v(inp, inn) - 0.0011 * v(vdd)
.ends vga
