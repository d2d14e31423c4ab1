* stand-in for the noise bench with noisy loads but no device from input to output
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Vbias bias vss 1.65
Rp outp bias 1k
Rn outn bias 1k
.ends vga
