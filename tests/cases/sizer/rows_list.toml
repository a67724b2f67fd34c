[[spec]]
name = "fo"
figure = "ac.fo_khz"
min = 302.385
max = 334.215
corners = ["tt", "ss_cold"]
stretch = false
