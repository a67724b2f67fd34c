Threshold mismatch sample of the unit devices
* The runner puts the tt_mm section, the temperature and the seed below the
* title line. Each instance draws its own mismatch, so one run is one sample of
* every device.
.param vds=0.9

VG g 0 dc 0
EP gp 0 g 0 -1

* NFET
VN05 dn05 0 {vds}
VN10 dn10 0 {vds}
VN20 dn20 0 {vds}
XN05 dn05 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XN10 dn10 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XN20 dn20 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* PFET, with a device of four times the unit area for the second estimate
VP05 dp05 0 {-vds}
VP10 dp10 0 {-vds}
VP20 dp20 0 {-vds}
VW20 dw20 0 {-vds}
XP05 dp05 gp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=0.5
XP10 dp10 gp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=1
XP20 dp20 gp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=2
XW20 dw20 gp 0 0 sky130_fd_pr__pfet_01v8 w=16 l=2

.control
set wr_singlescale
set wr_vecnames
dc VG 0 1.8 0.001
foreach device n05 n10 n20
  let id_$device = -i(v$device)
end
foreach device p05 p10 p20 w20
  let id_$device = i(v$device)
end
wrdata sample.txt id_n05 id_n10 id_n20 id_p05 id_p10 id_p20 id_w20
.endc
.end
