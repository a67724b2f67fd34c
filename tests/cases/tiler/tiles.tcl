generator {tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product}
groups {
    pair_y1 {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 1 units 2 dummies 1 matched pair_y2}
    pair_y2 {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 1 units 2 dummies 1 matched pair_y1}
    pair_x {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 1 units 2 dummies 1 matched pair_vcm}
    pair_vcm {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 1 units 2 dummies 1 matched pair_x}
    tail_y {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 32 dummies 1 matched tail_x}
    tail_x {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 32 dummies 1 matched tail_y}
    load_diode {cell dvcc device sky130_fd_pr__pfet_01v8 w 4 l 1 units 1 dummies 1 matched load_out}
    load_out {cell dvcc device sky130_fd_pr__pfet_01v8 w 4 l 1 units 1 dummies 1 matched load_diode}
    output_x {cell dvcc device sky130_fd_pr__pfet_01v8 w 4 l 2 units 4 dummies 1 matched output_z1}
    output_z1 {cell dvcc device sky130_fd_pr__pfet_01v8 w 4 l 2 units 4 dummies 1 matched output_x}
    output_z2 {cell dvcc device sky130_fd_pr__pfet_01v8 w 4 l 2 units 4 dummies 2 matched {}}
    sink_x {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 4 dummies 2 matched {}}
    sink_z1 {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 4 dummies 2 matched {}}
    sink_z2 {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 4 dummies 2 matched {}}
    bias_tail {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 1 dummies 2 matched {}}
    bias_sink {cell dvcc device sky130_fd_pr__nfet_01v8 w 4 l 2 units 1 dummies 2 matched {}}
    rout_x {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 1 dummies 1 matched rout_z1 trim 0}
    rsink_x {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 4 dummies 2 matched {} trim 0}
    rout_z1 {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 1 dummies 1 matched rout_x trim 0}
    rsink_z1 {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 4 dummies 2 matched {} trim 0}
    rout_z2 {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 1 dummies 2 matched {} trim 0}
    rsink_z2 {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 4 dummies 2 matched {} trim 0}
    rleg {cell dvcc device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 16 dummies 2 matched {} trim 0}
    compensation {cell dvcc device sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92 units 1 dummies 0 matched {}}
    cn1 {cell dvcc device sky130_fd_pr__cap_mim_m3_1 w 8.36 l 8.36 units 1 dummies 0 matched {}}
    core_m1 {cell bias_reference device sky130_fd_pr__nfet_01v8 w 4.0 l 2 units 8 dummies 1 matched core_m2}
    core_m2 {cell bias_reference device sky130_fd_pr__nfet_01v8 w 4.0 l 2 units 32 dummies 1 matched core_m1}
    core_m3 {cell bias_reference device sky130_fd_pr__pfet_01v8 w 4.0 l 2 units 8 dummies 1 matched core_m4}
    core_m4 {cell bias_reference device sky130_fd_pr__pfet_01v8 w 4.0 l 2 units 8 dummies 1 matched core_m3}
    startup_pullup {cell bias_reference device sky130_fd_pr__pfet_01v8 w 4.0 l 2 units 1 dummies 2 matched {}}
    startup_pulldown {cell bias_reference device sky130_fd_pr__nfet_01v8 w 4.0 l 2 units 1 dummies 2 matched {}}
    startup_inject {cell bias_reference device sky130_fd_pr__nfet_01v8 w 4.0 l 2 units 1 dummies 2 matched {}}
    line_tail {cell bias_reference device sky130_fd_pr__pfet_01v8 w 4.0 l 2 units 1 dummies 2 matched {}}
    line_sink {cell bias_reference device sky130_fd_pr__pfet_01v8 w 4.0 l 2 units 16 dummies 2 matched {}}
    rref {cell bias_reference device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 19 dummies 2 matched {} trim 3.915}
    decouple_tail {cell bias_reference device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 2 dummies 0 matched {}}
    decouple_sink {cell bias_reference device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 8 dummies 0 matched {}}
    R1 {cell biquad_passives device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 10 dummies 1 matched R2 trim 0}
    R2 {cell biquad_passives device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095 units 9 dummies 1 matched R1 trim 13.810}
    C1 {cell biquad_passives device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 20 dummies ring matched C2}
    C2 {cell biquad_passives device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66 units 20 dummies ring matched C1}
}
