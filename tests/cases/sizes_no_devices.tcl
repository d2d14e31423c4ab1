set vga_ports {inp inn outp outn ictrl iref vdd vss}
