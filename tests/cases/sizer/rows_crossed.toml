[[spec]]
name = "q"
figure = "ac.q"
min = 1.15
max = 0.85
