* stand-in for the noise bench: each output takes g v(inp, inn) into 1 kohm, with g = 1 mS + 10 mS/V v(ictrl),
* so the gain rises and the input-referred noise falls towards ictrl = 100 uA
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Vbias bias vss 1.65
Bp bias outp I = (1m + 10m * v(ictrl)) * v(inp, inn)
Bn outn bias I = (1m + 10m * v(ictrl)) * v(inp, inn)
Rp outp bias 1k
Rn outn bias 1k
.ends vga
