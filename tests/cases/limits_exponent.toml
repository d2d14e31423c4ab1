kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "leakage"
figure = "op.leak_a"
max = 2.5e-10
unit = "A"
about = "leakage current into the gate of the input pair"
cell = "vga"
