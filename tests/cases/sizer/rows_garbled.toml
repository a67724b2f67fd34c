[[spec]]
name = "q"
figure = "ac.q"
min = "low"
max = 1.15
