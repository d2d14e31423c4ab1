* stand-in whose differential gain falls from 4 at ictrl = 100 uA to 0.00099 at 0, just under the 0.001 that the
* offset and cmrr benches need, with a 1 mV output offset and a 1 % imbalance between its sides
.subckt vga inp inn outp outn ictrl iref vdd vss params: low=0.99e-3
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2.001 + (low + (4 - low) * 10 * v(ictrl)) * 1.01 * (v(inp) - 1.65)
Bn outn vss V = 2 + (low + (4 - low) * 10 * v(ictrl)) * 0.99 * (v(inn) - 1.65)
.ends vga
