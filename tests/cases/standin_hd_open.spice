* stand-in with no path from input to output, so the distortion bench has no gain to set its tone by
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Vp outp vss 1.65
Vn outn vss 1.65
.ends vga
