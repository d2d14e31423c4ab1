# test case where row MTC has 22.5 fingers
# vga core sizes in um, one row a device:
# name kind drain gate source bulk finger_width length fingers

set vga_ports {inp inn outp outn ictrl iref vdd vss}

set vga_devices {
    MI1   nmos outn  inp   tin  vss 10   0.45 20
    MI2   nmos outp  inn   tin  vss 10   0.45 20
    ML1   nmos outp  outp  tld  vss 3    0.45 2
    ML2   nmos outn  outn  tld  vss 3    0.45 2

    MREF  nmos iref  iref  vss  vss 10   1    2
    MTI0  nmos tin   iref  vss  vss 10   1    1
    MCD   nmos ictrl ictrl vss  vss 10   1    2
    MTC   nmos tin   ictrl vss  vss 10   1    22.5
    MCS   nmos nl    ictrl vss  vss 10   1    2
    MNA   nmos pa    iref  vss  vss 10   1    2
    MPA   pmos pa    pa    vdd  vdd 10   1    2
    MPL   pmos nl    pa    vdd  vdd 10   1    4
    MDL   nmos nl    nl    vss  vss 10   1    4
    MTL   nmos tld   nl    vss  vss 10   1    44

    MNB   nmos pb    iref  vss  vss 10   1    1
    MPB   pmos pb    pb    vdd  vdd 10   1    1
    MP1   pmos outp  pb    vdd  vdd 10   1    20
    MP2   pmos outn  pb    vdd  vdd 10   1    20

    MNT   nmos ncs   iref  vss  vss 10   1    2
    MC1   nmos pcm   vcmr  ncs  vss 2    2    1
    MC2   nmos pcm   vcmr  ncs  vss 2    2    1
    MC3   nmos ncx   outp  ncs  vss 2    2    1
    MC4   nmos ncx   outn  ncs  vss 2    2    1
    MPD   pmos pcm   pcm   vdd  vdd 10   1    1
    MPX   pmos ncx   ncx   vdd  vdd 10   1    1
    MPT1  pmos outp  pcm   vdd  vdd 10   1    2
    MPT2  pmos outn  pcm   vdd  vdd 10   1    2

    MPV   pmos vcmr  pb    vdd  vdd 10   1    1
    MV1   nmos vcmr  vcmr  nv   vss 5    1    1
    MV2   nmos nv    nv    vss  vss 5    1    1
}
