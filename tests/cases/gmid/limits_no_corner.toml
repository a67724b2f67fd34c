kind = "analog"

[[spec]]
name = "fo"
min = 1
