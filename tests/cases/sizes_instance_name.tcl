# row ML_1 has a name that reads as the first instance of a device ML
set vga_ports {inp inn outp outn ictrl iref vdd vss}
set vga_devices {
    ML    nmos outp  outp  tld  vss 3    0.45 1
    ML_1  nmos outn  outn  tld  vss 3    0.45 1
}
