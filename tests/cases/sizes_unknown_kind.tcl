# row MTL names a kind that is neither nmos nor pmos
set vga_ports {inp inn outp outn ictrl iref vdd vss}
set vga_devices {
    MI1   nmos outn  inp   tin  vss 10   0.45 20
    MTL   nfet tld   nl    vss  vss 10   1    44
}
