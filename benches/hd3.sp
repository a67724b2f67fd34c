third harmonic of dvcc_biquad at Vo2, type (e), 200 mVpp at 10 kHz
* The input amplitude is set from the gain at 10 kHz for 200 mVpp at Vo2.
* One period settles and the next two are written. The run is repeated at
* half the amplitude and at a tenfold tighter reltol (the default is 1e-3),
* and benches/hd3.tcl reads the three records.
.param amplitude=0.1
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vsig sig vcm dc 0 ac 1 sin(0 {amplitude} 10k)
Vin1 vin1 sig 0
Vin2 vin2 vcm 0
Vin3 vin3 sig 0
Vin4 vin4 vcm 0

Xdut vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd 0 dvcc_biquad
Cload1 vo1 0 50f
Cload2 vo2 0 50f
Cload3 vo3 0 50f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 1 10k 10k
let full = 0.1 / mag(v(vo2))
let half = full / 2
set full = $&full
set half = $&half

alterparam amplitude = $full
reset
tran 0.2u 300u 100u 0.2u
linearize v(vo2)
wrdata full.txt v(vo2)

alterparam amplitude = $half
reset
tran 0.2u 300u 100u 0.2u
linearize v(vo2)
wrdata half.txt v(vo2)

* reset restores the options, so reltol follows it
alterparam amplitude = $full
reset
option reltol=1e-4
tran 0.2u 300u 100u 0.2u
linearize v(vo2)
wrdata tight.txt v(vo2)
.endc
.end
