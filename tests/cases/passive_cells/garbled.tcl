groups {
    rout_x {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 1 dummies 1 matched rout_z1 trim 0}
    compensation {cell dvcc device sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92 units 1 dummies 0 matched {}}
    cn1 {cell dvcc device sky130_fd_pr__cap_mim_m3_1 w 8.36 l 8.36 unit