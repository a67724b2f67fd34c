[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.8
temp = 125

[[spec]]
name = "fo"
figure = "ac.fo_khz"
min = 302.385
max = 334.215
corners = ["tt"]

[[spec]]
name = "q"
figure = "ac.q"
min = 0.85
max = 1.15

[[spec]]
name = "q_rt"
figure = "rt.q"
min = 0.9999
max = 1.15

[[spec]]
name = "fo_all_corners"
figure = "rt.fo_khz"
min = 302.385
max = 334.215
stretch = true
