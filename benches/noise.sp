output noise of dvcc_biquad at Vo2, type (e), 1 kHz to 1 MHz
* Run by benches/noise.tcl on a copy of the netlist in which every
* res_xhigh_po body carries its 4kT/R. The summary of every generator goes to
* totals.txt.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vsig sig vcm dc 0 ac 1
Vin1 vin1 sig 0
Vin2 vin2 vcm 0
Vin3 vin3 sig 0
Vin4 vin4 vcm 0

Xdut vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd 0 dvcc_biquad
Cload1 vo1 0 50f
Cload2 vo2 0 50f
Cload3 vo3 0 50f

.control
option numdgt=12
noise v(vo2) vsig dec 50 1k 1meg 1
setplot noise2
print all > totals.txt
let vn_lp_uvrms = onoise_total * 1e6
print vn_lp_uvrms
.endc
.end
