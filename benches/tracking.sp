tracking errors of dvcc_biquad through its ports, type (e)
* Three input patterns: type (e) (vin1 and vin3), vin3 alone and vin4 alone.
* Every port current is read in its own source, the loads through 0 V
* sources, and benches/tracking.tcl prints the figures at the fitted fo.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vin1 vin1 vcm dc 0 ac 1
Vin2 vin2 vcm dc 0 ac 0
Vin3 vin3 vcm dc 0 ac 1
Vin4 vin4 vcm dc 0 ac 0

Xdut vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd 0 dvcc_biquad
Vload1 vo1 load1 0
Vload2 vo2 load2 0
Vload3 vo3 load3 0
Cload1 load1 0 50f
Cload2 load2 0 50f
Cload3 load3 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
* the pole-pair fit, as the ac bench reads it
ac dec 50 10k 10meg
wrdata wide.txt v(vo1) v(vo2) v(vo3)

* PATTERNS
ac dec 100 100k 1meg
wrdata type_e.txt v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)
ac lin 1 1k 1k
wrdata type_e_1k.txt v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)
alter @vin1[acmag] = 0
ac dec 100 100k 1meg
wrdata vin3.txt v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)
ac lin 1 1k 1k
wrdata vin3_1k.txt v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)
alter @vin3[acmag] = 0
alter @vin4[acmag] = 1
ac dec 100 100k 1meg
wrdata vin4.txt v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)
ac lin 1 1k 1k
wrdata vin4_1k.txt v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)
.endc
.end
