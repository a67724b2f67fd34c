* R unit of the block, as written
.subckt runit a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095
.ends runit
