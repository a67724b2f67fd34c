[[spec]]
name = "area"
figure = "a"
max = 1
stretch = yes
