* two devices, one line continued
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29
+ w=4 l=0.5
X1 s b b b sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
