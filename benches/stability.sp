stability of the X loop of dvcc_biquad, impedance at vo3
* Type (e) at rest, every input at vcm, and an AC current of 1 A into vo3,
* so that v(vo3) reads the impedance there in Ohm. benches/stability.tcl
* reads the peak of the X loop's crossover and prints the figures.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vin1 vin1 vcm 0
Vin2 vin2 vcm 0
Vin3 vin3 vcm 0
Vin4 vin4 vcm 0

Xdut vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd 0 dvcc_biquad
Cload1 vo1 0 50f
Cload2 vo2 0 50f
Cload3 vo3 0 50f
Iinject 0 vo3 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
ac dec 100 1meg 1g
wrdata impedance.txt v(vo3)
.endc
.end
