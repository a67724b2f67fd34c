bias reference of the type (e) block, operating point
.include ../build/product/dvcc.spice
.include ../build/product/bias_reference.spice
.include ../build/product/biquad_passives.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vin1 vin1 vcm 0
Vin2 vin2 vcm 0
Vin3 vin3 vcm 0
Vin4 vin4 vcm 0

* CURRENT PROBES
Vref vdd ref_vdd 0
Vtail ref_tail bias_tail 0
Vsink ref_sink bias_sink 0

* BLOCK
Xdvcc n2 n1 n3 n2 n1 vcm vdd 0 bias_tail bias_sink dvcc
Xref ref_vdd 0 ref_tail ref_sink bias_reference
Xpass vin1 vin2 vin3 vin4 n1 n2 n3 0 biquad_passives
Cload1 n1 0 50f
Cload2 n2 0 50f
Cload3 n3 0 50f

.control
op
let idd_ua = -i(vdd) * 1e6
let iref_ua = i(vref) * 1e6
let itail_na = i(vtail) * 1e9
let isink_na = i(vsink) * 1e9
* The kit devices are renumbered in an extracted netlist, so these two
* probes will need --schematic once the reference has a layout.
let istart_na = (abs(@m.xref.xstartup_pulldown_1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xstartup_inject_1.msky130_fd_pr__nfet_01v8[id])) * 1e9
print idd_ua iref_ua itail_na isink_na istart_na
.endc
.end
