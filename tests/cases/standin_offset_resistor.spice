* stand-in for the offset bench: 1 mA from each output through 1010 ohm to vdd on outp and 1000 ohm on outn,
* steered by gm = 0.5 mS + 35 mS/V v(ictrl), so the output offset is -10 mV and the gain gm 1005 ohm
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Rp vdd outp 1010
Rn vdd outn 1000
Bp outp vss I = 1e-3 - (0.5e-3 + 35e-3 * v(ictrl)) * v(inp, inn) / 2
Bn outn vss I = 1e-3 + (0.5e-3 + 35e-3 * v(ictrl)) * v(inp, inn) / 2
.ends vga
