kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 85

[[spec]]
name = "max_gain"
figure = "gain.max_gain_db"
min = 12
unit = "dB"
