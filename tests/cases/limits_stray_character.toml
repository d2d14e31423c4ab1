kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "max_gain"
figure = "gain.max_gain_db"
min = 12
unit = "dB"
about = "gain at the top of the control range"
cell = "vga"x
