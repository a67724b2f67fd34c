[[corner]]
name = "tt"
process = "tt"
vdd = 1.8

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.8
temp = 125
