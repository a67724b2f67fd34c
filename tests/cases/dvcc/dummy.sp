capacitance of one dummy finger at L = 2 um and 0.9 V on its inner side
* The runner puts the kit library and the temperature below the title line.
Vdn dn 0 dc 0.9 ac 1
XN dn 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
Vdd vdd 0 1.8
Vdp dp 0 dc 0.9 ac 1
XP dp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2

.control
ac lin 1 1meg 1meg
let nfet = abs(imag(i(vdn))) / (2 * pi * 1e6 * 4)
let pfet = abs(imag(i(vdp))) / (2 * pi * 1e6 * 4)
echo "nfet = $&nfet"
echo "pfet = $&pfet"
.endc
.end
