two res_xhigh_po in series into 1 pF in a noise run
V1 in 0 dc 0 ac 1
XR1 in middle 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10
XR2 middle out 0 sky130_fd_pr__res_xhigh_po l=10 w=0.69
C1 out 0 1p

* 100 Hz lies far below the 2.5 MHz pole, so the output density is the pair's own.
.control
set num_threads=1
noise v(out) V1 dec 1 100 1k
setplot noise1
let density = onoise_spectrum[0]
echo "density = $&density"
.endc
.end
