* op check case with an rppd of four terminals, which the resistor rows of the sizing file never write
.subckt vga inp inn outp outn ictrl iref vdd vss
XMA_1 outp iref vdd vdd sg13_hv_pmos w=10u l=1u ng=1
XRMA vdd rs vss vss rppd w=1u l=4u b=0
.ends vga
