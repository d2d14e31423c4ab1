# the device list ends without its closing brace
set vga_ports {inp inn outp outn ictrl iref vdd vss}
set vga_devices {
    MI1   nmos outn  inp   tin  vss 10   0.45 20
    ML1   nmos outp  outp  tld  vss 3    0.45 2
