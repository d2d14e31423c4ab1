* stand-in with no pole, so the bandwidth bench finds no -3 dB point
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Ep outp vss inp inn 2
En outn vss inn inp 2
.ends vga
