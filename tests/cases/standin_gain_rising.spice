* stand-in for the gain bench: gain in dB = -6 + 20 u + 4 u^3 with u = ictrl / 100 uA
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Rload vdd vss 3.3k
Bp outp vss V = 2 + 0.5 * exp(ln(10) / 20 * (-6 + 200 * v(ictrl) + 4 * pow(10 * v(ictrl), 3))) * v(inp, inn)
Bn outn vss V = 2 - 0.5 * exp(ln(10) / 20 * (-6 + 200 * v(ictrl) + 4 * pow(10 * v(ictrl), 3))) * v(inp, inn)
.ends vga
