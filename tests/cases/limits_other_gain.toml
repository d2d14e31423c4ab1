# Another block on the vga's topology and devices, with both gain rows 3 dB below the vga's, its other binding
# rows and no stretch rows, at two corners.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "max_gain"
figure = "gain.max_gain_db"
min = 9
unit = "dB"
about = "differential voltage gain at the top of the control range, 1 MHz"
cell = "vga"

[[spec]]
name = "min_gain"
figure = "gain.min_gain_db"
max = -6
unit = "dB"
about = "differential voltage gain at the bottom of the control range, 1 MHz"
cell = "vga"

[[spec]]
name = "bandwidth"
figure = "bw.bw_mhz"
min = 250
unit = "MHz"
about = "-3 dB bandwidth at maximum gain, 0.3 pF on each output"
cell = "vga"

[[spec]]
name = "hd3"
figure = "hd.hd3_dbc"
max = -40
unit = "dBc"
about = "third harmonic at 0.5 Vpp differential output, 10 MHz tone, maximum gain"
cell = "vga"

[[spec]]
name = "noise"
figure = "noise.vn_max_nv"
max = 8
unit = "nV/rtHz"
about = "input-referred noise density at 10 MHz, worst point over the control range"
cell = "vga"

[[spec]]
name = "supply_current"
figure = "op.idd_max_ma"
max = 5
unit = "mA"
about = "current from the 3.3 V supply, reference and control currents included, worst point over the control range"
cell = "vga"
