one res_xhigh_po at 1 V
V1 a 0 dc 1
XR1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10

.control
set num_threads=1
op
let resistance = 1 / abs(i(V1))
echo "resistance = $&resistance"
.endc
.end
