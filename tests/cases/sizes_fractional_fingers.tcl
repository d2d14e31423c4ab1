# row MTC has 22.5 fingers
set vga_ports {inp inn outp outn ictrl iref vdd vss}
set vga_devices {
    MTI0  nmos tin   iref  vss  vss 10   1    1
    MTC   nmos tin   ictrl vss  vss 10   1    22.5
}
