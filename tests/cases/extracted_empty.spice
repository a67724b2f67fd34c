.subckt pair d g s b
.ends
