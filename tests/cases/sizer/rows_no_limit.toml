[[spec]]
name = "q"
figure = "ac.q"
unit = ""
