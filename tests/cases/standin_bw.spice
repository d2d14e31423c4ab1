* stand-in for the bandwidth bench: 1768.4 ohm on each output with the bench's 0.3 pF puts one pole at 300 MHz
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Vbias bias vss 2
Gp bias outp inp inn 2m
Gn bias outn inn inp 2m
Rp outp bias 1768.4
Rn outn bias 1768.4
.ends vga
