* unit_nfet_l2p0: one nfet_01v8 of W = 4 um, L = 2 um, between two dummies
.subckt unit_nfet_l2p0 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=2
XDUMMY1 d b b b sky130_fd_pr__nfet_01v8 w=4 l=2
XDUMMY2 s b b b sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
