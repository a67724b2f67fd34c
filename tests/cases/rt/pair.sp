the R unit and a narrow res_xhigh_po at 0.1 V, as placed and rewritten
VP1 p1 0 dc 0.1
VP2 p2 0 dc 0.1
XP1 p1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095
XP2 p2 0 0 sky130_fd_pr__res_xhigh_po w=1.0 l=10

* The test writes rewritten.spice, pair.spice after the R(T) rewrite, beside its copy of this deck.
VR1 r1 0 dc 0.1
VR2 r2 0 dc 0.1
.include rewritten.spice

.control
op
let plain_unit = 0.1 / abs(i(VP1))
let plain_narrow = 0.1 / abs(i(VP2))
let unit = 0.1 / abs(i(VR1))
let narrow = 0.1 / abs(i(VR2))
echo "plain_unit = $&plain_unit"
echo "plain_narrow = $&plain_narrow"
echo "unit = $&unit"
echo "narrow = $&narrow"
.endc
.end
