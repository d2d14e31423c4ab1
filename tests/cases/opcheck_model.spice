* op check case with a low-voltage device that the op check does not know
.subckt vga inp inn outp outn ictrl iref vdd vss
XMA iref iref vss vss sg13_hv_nmos w=10u l=1u ng=1
XMB outp iref vss vss sg13_lv_nmos w=10u l=0.13u ng=1
.ends vga
