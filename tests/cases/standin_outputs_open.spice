* stand-in whose outputs are left unconnected, so nothing but the bench's load capacitors holds them
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Rin inp inn 10k
.ends vga
