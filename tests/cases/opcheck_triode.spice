* op check case with NMOS diodes XMA and XME, PMOS diode XMC, and XMB and XMD in triode at zero drain current
.subckt vga inp inn outp outn ictrl iref vdd vss
XMA iref iref vss vss sg13_hv_nmos w=10u l=1u ng=1
XMB outp vdd vss vss sg13_hv_nmos w=10u l=1u ng=1
XMC inn inn vdd vdd sg13_hv_pmos w=2u l=1u ng=1
XMD outn vdd vss vss sg13_hv_nmos w=10u l=1u ng=1
XME ictrl ictrl vss vss sg13_hv_nmos w=10u l=1u ng=1
.ends vga
