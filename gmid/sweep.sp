gm/ID sweep of the unit devices
* The runner puts the kit library and the temperature below the title line.
.param vds=0.9 vdslow=0.2 vsb=0.2

VG g 0 dc 0 ac 1
EP gp 0 g 0 -1
VB bulk 0 {-vsb}

* GATE AMMETERS
VCN05 g gn05 0
VCN10 g gn10 0
VCN20 g gn20 0
VCB05 g gb05 0
VCB10 g gb10 0
VCB20 g gb20 0
VCP05 gp gp05 0
VCP10 gp gp10 0
VCP20 gp gp20 0
VCNL05 g gnl05 0
VCNL10 g gnl10 0
VCNL20 g gnl20 0
VCPL05 gp gpl05 0
VCPL10 gp gpl10 0
VCPL20 gp gpl20 0

* NFET, VSB = 0
VN05 dn05 0 {vds}
VN10 dn10 0 {vds}
VN20 dn20 0 {vds}
XN05 dn05 gn05 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XN10 dn10 gn10 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XN20 dn20 gn20 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* NFET, VSB = 0.2 V
VB05 db05 0 {vds}
VB10 db10 0 {vds}
VB20 db20 0 {vds}
XB05 db05 gb05 0 bulk sky130_fd_pr__nfet_01v8 w=4 l=0.5
XB10 db10 gb10 0 bulk sky130_fd_pr__nfet_01v8 w=4 l=1
XB20 db20 gb20 0 bulk sky130_fd_pr__nfet_01v8 w=4 l=2

* PFET, source and body at 0, gate and drain below
VP05 dp05 0 {-vds}
VP10 dp10 0 {-vds}
VP20 dp20 0 {-vds}
XP05 dp05 gp05 0 0 sky130_fd_pr__pfet_01v8 w=4 l=0.5
XP10 dp10 gp10 0 0 sky130_fd_pr__pfet_01v8 w=4 l=1
XP20 dp20 gp20 0 0 sky130_fd_pr__pfet_01v8 w=4 l=2

* LOW DRAIN VOLTAGE, VSB = 0
VNL05 dnl05 0 {vdslow}
VNL10 dnl10 0 {vdslow}
VNL20 dnl20 0 {vdslow}
XNL05 dnl05 gnl05 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XNL10 dnl10 gnl10 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XNL20 dnl20 gnl20 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
VPL05 dpl05 0 {-vdslow}
VPL10 dpl10 0 {-vdslow}
VPL20 dpl20 0 {-vdslow}
XPL05 dpl05 gpl05 0 0 sky130_fd_pr__pfet_01v8 w=4 l=0.5
XPL10 dpl10 gpl10 0 0 sky130_fd_pr__pfet_01v8 w=4 l=1
XPL20 dpl20 gpl20 0 0 sky130_fd_pr__pfet_01v8 w=4 l=2

* NOISE OUTPUTS
* Each drain current is turned into a voltage at 1 V/A, because .noise reads only voltages.
* The devices at the low drain voltage have none, as they get no noise tables.
HN05 on05 0 VN05 1
HN10 on10 0 VN10 1
HN20 on20 0 VN20 1
HB05 ob05 0 VB05 1
HB10 ob10 0 VB10 1
HB20 ob20 0 VB20 1
HP05 op05 0 VP05 1
HP10 op10 0 VP10 1
HP20 op20 0 VP20 1

.control
set wr_singlescale
set wr_vecnames
foreach device n05 n10 n20 b05 b10 b20 nl05 nl10 nl20
  save i(v$device) @m.x{$device}.msky130_fd_pr__nfet_01v8[gm] @m.x{$device}.msky130_fd_pr__nfet_01v8[gds]
end
foreach device p05 p10 p20 pl05 pl10 pl20
  save i(v$device) @m.x{$device}.msky130_fd_pr__pfet_01v8[gm] @m.x{$device}.msky130_fd_pr__pfet_01v8[gds]
end

* SWEEP
dc VG 0 1.8 0.01
foreach device n05 n10 n20 b05 b10 b20 nl05 nl10 nl20
  let id_$device = -i(v$device)
  let gm_$device = @m.x{$device}.msky130_fd_pr__nfet_01v8[gm]
  let gds_$device = @m.x{$device}.msky130_fd_pr__nfet_01v8[gds]
end
foreach device p05 p10 p20 pl05 pl10 pl20
  let id_$device = i(v$device)
  let gm_$device = @m.x{$device}.msky130_fd_pr__pfet_01v8[gm]
  let gds_$device = @m.x{$device}.msky130_fd_pr__pfet_01v8[gds]
end
foreach device n05 n10 n20 b05 b10 b20 p05 p10 p20 nl05 nl10 nl20 pl05 pl10 pl20
  wrdata sweep_{$device}.txt id_$device gm_$device gds_$device
end

* The save list above would hide the vectors of every later analysis.
delete all

* GATE CAPACITANCE
* From the gate current at 1 MHz on the 10 mV grid, because the model's own
* cgg leaves out the overlap capacitances. The loop counters live in the const
* plot, which destroy leaves alone.
setplot const
let step = 0
while step <= 180
  let vgs = step * 0.01
  alter VG dc = $&vgs
  ac lin 1 1meg 1meg
  foreach device n05 n10 n20 b05 b10 b20 p05 p10 p20 nl05 nl10 nl20 pl05 pl10 pl20
    let cgg = abs(imag(i(vc$device))) / (2 * pi * 1e6)
    echo "gate $device $&vgs $&cgg"
  end
  destroy all
  setplot const
  let step = step + 1
end

* NOISE
* Every 50 mV of Vgs, densities at 1 kHz and 1 MHz. The spectrum plot is
* noise1 again after every destroy.
let step = 0
while step <= 36
  let vgs = step * 0.05
  alter VG dc = $&vgs
  foreach device n05 n10 n20 b05 b10 b20 p05 p10 p20
    noise v(o$device) VG dec 1 1k 1meg
    setplot noise1
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[3]
    echo "noise $device $&vgs $&low $&high"
    destroy all
  end
  setplot const
  let step = step + 1
end
.endc
.end
