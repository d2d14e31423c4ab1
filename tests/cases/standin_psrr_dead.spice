* stand-in for the supply-rejection bench with no gain: the outputs follow the supply alone
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + 0.01 * v(vdd)
Bn outn vss V = 2 + 0.02 * v(vdd)
.ends vga
