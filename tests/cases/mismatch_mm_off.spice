* the first cut's input pair alone, with the mismatch of one device turned off
.subckt vga inp inn outp outn ictrl iref vdd vss
XMI1_1 outn inp tin vss sg13_hv_nmos w=20u l=0.45u ng=2 mm_ok=0
XMI2_1 outp inn tin vss sg13_hv_nmos w=20u l=0.45u ng=2
.ends vga
