allpass variant of dvcc_biquad, type (f) response
* vin1 = vin3 = input, vin2 = vin4 = signal ground, with R2 at half.
* benches/allpass.tcl reads the sweeps and prints the figures.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vsig sig vcm 0 ac 1
Vin1 vin1 sig 0
Vin2 vin2 vcm 0
Vin3 vin3 sig 0
Vin4 vin4 vcm 0

Xdut vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd 0 dvcc_biquad_allpass
Cload1 vo1 0 50f
Cload2 vo2 0 50f
Cload3 vo3 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
ac dec 50 10k 10meg
wrdata wide.txt v(vo1) v(vo2) v(vo3)
ac dec 1000 100k 1meg
wrdata dense.txt v(vo1) v(vo2) v(vo3)
ac lin 1 100 100
wrdata passband.txt v(vo1) v(vo2) v(vo3)
.endc
.end
