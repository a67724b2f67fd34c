bias reference of the type (e) block, operating point
* Run by benches/reference.tcl, which includes the header, the cells and the
* copies of the start-up leg below this line.

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vin1 vin1 vcm 0
Vin2 vin2 vcm 0
Vin3 vin3 vcm 0
Vin4 vin4 vcm 0

* CURRENT PROBES
Vref vdd ref_vdd 0
Vdvcc vdd dvcc_vdd 0
Vtail ref_tail bias_tail 0
Vsink ref_sink bias_sink 0

* BLOCK
Xdvcc n2 n1 n3 n2 n1 vcm dvcc_vdd 0 bias_tail bias_sink dvcc
Xref ref_vdd 0 ref_tail ref_sink bias_reference
Xpass vin1 vin2 vin3 vin4 n1 n2 n3 0 biquad_passives
Cload1 n1 0 50f
Cload2 n2 0 50f
Cload3 n3 0 50f

* START-UP LEG COPIES
* The pull-down and the injector are copied at the voltages of the labelled
* nets, because an extraction renames the devices inside the reference.
Eng copy_ng 0 xref.ng 0 1
Estart copy_start 0 xref.start 0 1
Epg copy_pg 0 xref.pg 0 1
Vpulldown copy_start pulldown_drain 0
Vinject copy_pg inject_drain 0

.control
op
let idd_ua = -i(vdd) * 1e6
let iref_ua = i(vref) * 1e6
let idvcc_ua = i(vdvcc) * 1e6
let itail_na = i(vtail) * 1e9
let isink_na = i(vsink) * 1e9
let ipulldown_na = i(vpulldown) * 1e9
let iinject_na = i(vinject) * 1e9
let istart_na = abs(ipulldown_na) + abs(iinject_na)
print idd_ua iref_ua idvcc_ua itail_na isink_na ipulldown_na iinject_na istart_na
.endc
.end
