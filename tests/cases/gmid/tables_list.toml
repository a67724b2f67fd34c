[[spec]]
name = "q"
figure = "ac.q"
corners = ["tt", "ss cold", "ff_hot"]
