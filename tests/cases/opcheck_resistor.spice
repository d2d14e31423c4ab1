* op check case with a degeneration resistor, which has no saturation to judge
.subckt vga inp inn outp outn ictrl iref vdd vss
XMA_1 outp iref rs vss sg13_hv_pmos w=10u l=1u ng=1
XRMA vdd rs vss rppd w=1u l=4u b=0
.ends vga
