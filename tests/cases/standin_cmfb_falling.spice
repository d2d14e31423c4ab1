* stand-in for the common-mode bench: the output common mode follows 1 kohm times the injected current plus
* 0.1 vdd through a second-order low-pass at 50 MHz, damping 0.5 or 0.818, least damped at ictrl = 100 uA
* The 0.3 pF that the bench puts on each output draws its current through the sense sources and adds
* 1 kohm x 0.3 pF / 10.13 pF = 29.6 ohm to the damping resistor, so the drawn resistor is that much less.
.subckt vga inp inn outp outn ictrl iref vdd vss
Rctrl ictrl vss 1k
Rref iref vss 10k
Vsp outp e 0
Vsn outn e 0
Bin fin vss V = 1000 * (i(Vsp) + i(Vsn)) / 2 + 0.1 * v(vdd)
Bdamp fin a I = v(fin, a) / (484.6 - 2000 * v(ictrl))
Lf a c 1u
Cf c vss 10.13p
Eo e vss c vss 1
.ends vga
