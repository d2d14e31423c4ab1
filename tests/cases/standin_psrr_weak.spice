* stand-in for the supply-rejection bench just past its gain refusal: differential gain 0.9e-3 at
* ictrl = 0 and 2 at 100 uA, with 2.2e-3 of the ripple in the differential output
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + (0.45e-3 + 9.9955 * v(ictrl)) * v(inp, inn) + 0.0011 * v(vdd)
Bn outn vss V = 2 - (0.45e-3 + 9.9955 * v(ictrl)) * v(inp, inn) - 0.0011 * v(vdd)
.ends vga
