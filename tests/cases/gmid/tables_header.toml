[[spec]]
name = "q"
figure = "ac.q"
min = 0.85

[[spec_note]]
name = "n"
figure = "x"
