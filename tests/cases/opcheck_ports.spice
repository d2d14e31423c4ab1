* op check case with ictrl and iref swapped in the port list
.subckt vga inp inn outp outn iref ictrl vdd vss
XMA iref iref vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends vga
