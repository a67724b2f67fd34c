gate capacitance of an output device with and without 20 kOhm of degeneration
* The runner puts the kit library and the temperature below the title line.
* Four units of pfet at L = 2 um near 3 uA, the drains held at 0.9 V.
Vdd vdd 0 1.8
Vd1 d1 0 0.9
Vg1 g1 0 dc 0.6849 ac 1
Xp1 d1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2
Vd2 d2 0 0.9
Vg2 g2 0 dc 0.6049 ac 1
Rs s2 vdd 20k
Xp2 d2 g2 s2 vdd sky130_fd_pr__pfet_01v8 w=16 l=2

* share of cgg that degeneration bootstraps, from the drop of the gate
* capacitance against the drop of the transconductance
.control
ac lin 1 1meg 1meg
let plain = abs(imag(i(vg1)))
let degenerated = abs(imag(i(vg2)))
let gm = abs(real(i(vd1)))
let gmrs = gm * 20e3
let share = (1 - degenerated / plain) / (1 - 1 / (1 + gmrs))
echo "share = $&share"
.endc
.end
