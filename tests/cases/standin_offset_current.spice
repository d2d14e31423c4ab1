* stand-in for the offset bench: a transconductor pair of gm = 0.5 mS + 35 mS/V v(ictrl) into 1 kohm loads,
* 4 mS at ictrl = 100 uA and 0.5 mS at 0, with 2 uA more into outp, so the offset is 2 uA / gm, 0.5 mV and 4 mV
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Vbias bias vss 2
Rp outp bias 1k
Rn outn bias 1k
Bp bias outp I = (0.5e-3 + 35e-3 * v(ictrl)) * v(inp, inn) / 2 + 2e-6
Bn bias outn I = -(0.5e-3 + 35e-3 * v(ictrl)) * v(inp, inn) / 2
.ends vga
