* R unit of the block, already rewritten to tt and 125 C
.subckt runit a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po w=5.73 l=11.0613558
.ends runit
* res_xhigh_po bodies at R(T) of tt at 125 C
