supply current of dvcc_biquad, type (e) at rest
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

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
