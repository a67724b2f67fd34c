[[spec]]
name = "q"
min = 0.85
max = 1.15
