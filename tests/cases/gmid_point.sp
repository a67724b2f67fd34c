Single devices at one gm/ID table point each
* The test puts the kit section, the temperature and the parameters vgn, vgb,
* vgp, vgnl, vgpl (gate voltages), vln, vlp (load supplies) and rload below the
* title line.

* NFET, VSB = 0
VGN gn 0 dc {vgn} ac 1
VN dn 0 0.9
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1

* NFET, VSB = 0.2 V
VGB gb 0 dc {vgb}
VB bulk 0 -0.2
VDB db 0 0.9
XB db gb 0 bulk sky130_fd_pr__nfet_01v8 w=4 l=1

* PFET, source and body at 0
VGP gp 0 dc {-vgp} ac 1
VP dp 0 -0.9
XP dp gp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=2

* LOW DRAIN VOLTAGE, VSB = 0
VGNL gnl 0 dc {vgnl}
VNL dnl 0 0.2
XNL dnl gnl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
VGPL gpl 0 dc {-vgpl}
VPL dpl 0 -0.2
XPL dpl gpl 0 0 sky130_fd_pr__pfet_01v8 w=4 l=2

* LOADED COPIES FOR NOISE
* The drain current noise is read as a voltage across a noiseless load. Their
* gates have sources of their own, to keep them out of the gate currents above.
VGLN gln 0 dc {vgn} ac 1
VLN ln 0 {vln}
RLN ln dln {rload} noisy=0
XLN dln gln 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
VGLP glp 0 dc {-vgp} ac 1
VLP lp 0 {-vlp}
RLP lp dlp {rload} noisy=0
XLP dlp glp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=2

.control
op
let id_n = -i(VN)
let id_b = -i(VDB)
let id_p = i(VP)
let id_nl = -i(VNL)
let id_pl = i(VPL)
let gm_n = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let gm_b = @m.xb.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let gm_nl = @m.xnl.msky130_fd_pr__nfet_01v8[gm]
let gm_pl = @m.xpl.msky130_fd_pr__pfet_01v8[gm]
let gds_n = @m.xn.msky130_fd_pr__nfet_01v8[gds]
let gds_b = @m.xb.msky130_fd_pr__nfet_01v8[gds]
let gds_p = @m.xp.msky130_fd_pr__pfet_01v8[gds]
let gds_nl = @m.xnl.msky130_fd_pr__nfet_01v8[gds]
let gds_pl = @m.xpl.msky130_fd_pr__pfet_01v8[gds]
let gds_ln = @m.xln.msky130_fd_pr__nfet_01v8[gds]
let gds_lp = @m.xlp.msky130_fd_pr__pfet_01v8[gds]
let vd_ln = v(dln)
let vd_lp = v(dlp)
print id_n id_b id_p gm_n gm_b gm_p
print gds_n gds_b gds_p gds_ln gds_lp vd_ln vd_lp
print id_nl id_pl gm_nl gm_pl gds_nl gds_pl

* GATE CAPACITANCE AND UNITY CURRENT GAIN
ac dec 50 1e6 1e12
let cgg_n = real(mag(i(VGN)[0]) / (2 * pi * frequency[0]))
let cgg_p = real(mag(i(VGP)[0]) / (2 * pi * frequency[0]))
print cgg_n cgg_p
let gain_n = mag(i(VN)) / mag(i(VGN))
let gain_p = mag(i(VP)) / mag(i(VGP))
meas ac ft_n when gain_n=1
meas ac ft_p when gain_p=1

* NOISE ACROSS THE LOADS
noise v(dln) VGLN dec 1 1k 1meg
setplot noise1
let sv_n_1k = onoise_spectrum[0] ^ 2
let sv_n_1meg = onoise_spectrum[3] ^ 2
print sv_n_1k sv_n_1meg
destroy all
noise v(dlp) VGLP dec 1 1k 1meg
setplot noise1
let sv_p_1k = onoise_spectrum[0] ^ 2
let sv_p_1meg = onoise_spectrum[3] ^ 2
print sv_p_1k sv_p_1meg
.endc
.end
