* stand-in for the distortion bench: differential output 2 v + 0.1 v^2 + 5 v^3 of differential input v
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 1.65 + 0.5 * (2 * v(inp, inn) + 0.1 * v(inp, inn) * v(inp, inn) + 5 * v(inp, inn) * v(inp, inn) * v(inp, inn))
Bn outn vss V = 1.65 - 0.5 * (2 * v(inp, inn) + 0.1 * v(inp, inn) * v(inp, inn) + 5 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends vga
