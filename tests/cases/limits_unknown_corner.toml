kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = 125

[[spec]]
name = "max_gain"
figure = "gain.max_gain_db"
min = 12
unit = "dB"
