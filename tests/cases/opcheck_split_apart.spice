* op check case whose second instance of XMA sits on another drain
.subckt vga inp inn outp outn ictrl iref vdd vss
XMA_1 iref iref vss vss sg13_hv_nmos w=20u l=1u ng=2
XMA_2 outp iref vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends vga
