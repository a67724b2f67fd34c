one res_xhigh_po inside a subcircuit into 1 pF in a noise run
.subckt leg a b
XR1 a b 0 SKY130_FD_PR__RES_XHIGH_PO l = 10 W= 0.69
.ends leg

V1 in 0 dc 0 ac 1
X1 in out leg
C1 out 0 1p

.control
set num_threads=1
noise v(out) V1 dec 1 100 1k
setplot noise1
let density = onoise_spectrum[0]
echo "density = $&density"
.endc
.end
