.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5
C1 d b 1f
.ends
