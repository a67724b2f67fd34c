* unit_pfet_l1p0: one pfet_01v8 of W = 4 um, L = 1 um, between two dummies
.subckt unit_pfet_l1p0 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1
XDUMMY1 d b b b sky130_fd_pr__pfet_01v8 w=4 l=1
XDUMMY2 s b b b sky130_fd_pr__pfet_01v8 w=4 l=1
.ends
