[[spec]]
name = "q"
figure = "ac.q"
min = 1.0
max = 1.0
