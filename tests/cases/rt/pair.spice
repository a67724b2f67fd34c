XR1 r1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095
XR2 r2 0 0 sky130_fd_pr__res_xhigh_po w=1.0 l=10
