* The test sets gain and cubic as global parameters ahead of this include.
.subckt dvcc_biquad vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd vss
Bvo2 vo2 vss v = v(vcm) + {gain} * (v(vin1) - v(vcm)) + {cubic} * (v(vin1) - v(vcm)) * (v(vin1) - v(vcm)) * (v(vin1) - v(vcm))
Rvo1 vo1 vcm 10k
Rvo3 vo3 vcm 10k
.ends dvcc_biquad
