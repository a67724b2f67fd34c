groups {
    rout_x {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 1 dummies 1 matched rout_z1 trim 0}
    compensation {cell dvcc device sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92 units 1 dummies 0 matched {}}
    cn1 {cell dvcc device sky130_fd_pr__cap_mim_m3_1 w 8.36 l 8.36 units 1 dummies 0 matched {}}
    core_m1 {cell bias_reference device sky130_fd_pr__nfet_01v8 w 4.0 l 2 units 8 dummies 1 matched core_m2}
    rref {cell bias_reference device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 19 dummies 2 matched {} trim 3.915}
    decouple_tail {cell bias_reference device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 2 dummies 0 matched {}}
    R1 {cell biquad_passives device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 10 dummies 1 matched R2 trim 0}
    R2 {cell biquad_passives device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 9 dummies 1 matched R1 trim 13.810}
    C1 {cell biquad_passives device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 20 dummies ring matched C2}
    C2 {cell biquad_passives device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 20 dummies ring matched C1}
}
