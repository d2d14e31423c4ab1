* stand-in for the supply-rejection bench just inside both of its refusals: differential gain 1.1e-3 at
* ictrl = 0 and 2 at 100 uA, where outp carries 0.26 of the differential output and outn 0.74. The
* differential output carries 2.2e-3 of the ripple at ictrl = 0 and 3.2e-3 at 100 uA, and the common mode
* 1.5e-3 at both, so both rejections at ictrl = 0 are negative in dB.
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Bp outp vss V = 2 + (0.55e-3 + 5.1945 * v(ictrl)) * v(inp, inn) + (0.0026 + 0.005 * v(ictrl)) * v(vdd)
Bn outn vss V = 2 - (0.55e-3 + 14.7945 * v(ictrl)) * v(inp, inn) + (0.0004 - 0.005 * v(ictrl)) * v(vdd)
.ends vga
