# Block and benches

The block `dvcc_biquad` is one subcircuit around the three that the sizer sizes: the DVCC in its type (e) connection, the bias reference that feeds its two bias lines, and the passives R1, R2, C1 and C2. The emitter (package `emitter`, sizer/emitter.tcl) writes it at the product point into build/product when `make netlist` runs the sizer. Every element inside is a kit device, one instance per unit, with no multiplier and nothing ideal, and every unit transistor stands with the two dummy fingers of its unit cell.

| Port | Direction | Net inside | Source or load |
|---|---|---|---|
| vin1 to vin4 | input | far ends of R1, C1, C2 and R2 | driven from a low impedance, as in every bench |
| vo1 | output | n1, Y2 and Z2 of the DVCC, C2 | a buffer input of at most 50 fF, the load of every bench |
| vo2 | output | n2, Y1 and Z1 of the DVCC, R1 and C1 | a buffer input of at most 50 fF, the load of every bench |
| vo3 | output | n3, X of the DVCC, R2 | a buffer input of at most 50 fF, the load of every bench, and no resistive load |
| vcm | input | the DVCC's ground input, 0.9 V | |
| vdd, vss | supply | 1.8 V and 0 V, every body and substrate tie | |

A source resistance at vin1 and vin3 adds to R1 and to the branch of C2 and moves the poles off the zero of Vo1, so the notch row holds only from a low-impedance source. More capacitance on vo1 or vo3 also makes the notch shallower.

## Emitter

The emitter reads a design.tcl and writes these files beside it, each through a part file that is renamed once every text is made:

| File | Contents |
|---|---|
| dvcc.spice, bias_reference.spice, biquad_passives.spice | the three subcircuits |
| dvcc_biquad.spice | the block, with the ports above |
| dvcc_biquad_allpass.spice | the allpass variant: the same block around biquad_passives_allpass, written into the same file |
| tiles.tcl | the tile counts, a Tcl dict of generator and groups |

The allpass variant keeps the product's dvcc and bias_reference and its R1, C1 and C2, and halves R2 at tt and 27 C into whole units and one trim segment (`emitter::allpass`). With R1 = R2 and C1 = C2 that is the allpass condition of type (f), poles at 450.16 kHz and Q = 1.414. At the product point R2 becomes 4 units and a 13.955 um segment. A half R2 that the segment cannot reach is refused. The variant has no tile counts of its own until it has a layout.

Each unit transistor of dvcc and bias_reference is followed by the two dummy fingers of its unit cell, as the unit cells' schematics hold them. They are named after the unit, so that `Xtail_x_7 tail_x bias_tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2` is followed by `Xtail_x_7_dummy1 tail_x vss vss vss` and `Xtail_x_7_dummy2 vss vss vss vss`, both of the unit's device and size. The fingers share diffusion with the unit's drain and source, so LVS keeps them and the simulations carry their overlap capacitance and leakage. A finger whose inner side is on the body's net is written too, as the cell holds it. The whole dummy units at the arrays' ends (dummies in the tile counts below) have every terminal on one supply and are not written. At the product point dvcc holds 100 units with 200 fingers and bias_reference 76 units with 152 fingers. The tile counts are made from the texts before any file is written, and they pair every finger with its unit by name. A unit without both fingers, a finger on another net or of another device or size, a finger written twice and a finger without its unit are refused, and nothing is written.

`tclsh sizer/emit.tcl DIR` writes them again from DIR/design.tcl alone. A missing design.tcl, one that is no Tcl dict, one without the passives, the DVCC's sizing or the reference's design, a design of another type than (e), and a unit count or trim segment that is not a whole count or a length are refused with a message that names the fault, and nothing is written.

Each group of tiles.tcl is named as its instances are, without the index, and holds:

| Key | Meaning |
|---|---|
| cell | the subcircuit that holds the group |
| device, w, l | the kit device and the size of one unit in um |
| units | the number of units |
| trim | for a resistor chain, the length of its trim segment in um (0 for none) |
| matched | the group placed with it in one array for matching, or empty |
| dummies | dummy units at the array's ends: 2 for a group alone, 1 for each of a matched pair, which share the array's two ends; ring for C1 and C2, which sit in a ring of dummy C units; 0 for a capacitor that is not a whole C unit |

The matched groups are the two input pairs (pair_y1 with pair_y2, pair_x with pair_vcm), X with Z1 (output_x with output_z1, and their degeneration rout_x with rout_z1), the mirror load (load_diode with load_out), the tails (tail_y with tail_x), the reference's mirrors (core_m1 with core_m2, core_m3 with core_m4), R1 with R2 and C1 with C2. The compensation capacitor, the cancellation capacitor cn1 and the decoupling units carry their own size. At the product point R1 is 10 units, R2 is 9 units and a 13.810 um segment, C1 and C2 are 20 units each, and the compensation and cn1 are single capacitors of 6.92 and 8.36 um square.

## Benches

Every bench of the block instantiates it alone with 50 fF on each output and reads it through its ports, so that it runs unchanged on the extracted netlist once there is a layout. Until then the sign-off judges the rows on the schematic.

| Bench | Drive | Figures | Corners |
|---|---|---|---|
| ac (benches/ac.sp, read by benches/ac.tcl) | vin1 = vin3 = 1 V AC around vcm, vin2 = vin4 = vcm | fo_khz and q of the pole pair fitted to Vo1 and Vo2 in a sweep of 10 kHz to 10 MHz at 50 points per decade, over the points within a factor of 2 of fo; notch_db, Vo1 at 100 Hz over Vo1 at the fitted fo, interpolated in a sweep of 1000 points per decade from 100 kHz to 1 MHz; fo90_khz and notch90_db, the -90 degree point of Vo2 against its 100 Hz phase and the notch there, for comparison alone | all eleven, and 40 tt mismatch samples for notch_depth_mc |
| supply (benches/supply.sp) | every input at vcm, operating point | idd_ua, all current from vdd | all eleven |
| noise (benches/noise.tcl with benches/noise.sp) | as ac, .noise at Vo2 from 1 kHz to 1 MHz at 50 points per decade, each res_xhigh_po body given its 4kT/R | vn_lp_uvrms | all eleven |
| hd3 (benches/hd3.sp, read by benches/hd3.tcl) | as ac, a 10 kHz sine at vin1 and vin3 sized for 200 mVpp at Vo2 | hd3_lp_dbc, and hd3_floor_dbc, hd3_half_drop_db, hd3_reltol_move_db, hd3_at_floor and vo2_mvpp beside it | all eleven |
| rt (benches/rt.tcl) | the ac and supply decks on the netlist with every res_xhigh_po body at R(T) | fo_khz, q, notch_db and idd_ua | all eleven |
| tracking (benches/tracking.sp, read by benches/tracking.tcl) | three patterns: type (e), vin3 alone and vin4 alone, 1 V AC, each load on its own 0 V source | alpha1_err_pct, alpha2_err_pct, beta1_err_pct and beta2_err_pct, each \|1 - a\| of the complex ratio at the fitted fo; zx_fo_re_ohm, zx_fo_im_ohm and zx_fo_pct, Zx at fo; x_error_pct, Re(Zx) at 1 kHz over R2; r2_kohm | all eleven |
| stability (benches/stability.sp, read by benches/stability.tcl) | every input at vcm, 1 A AC into vo3, 1 MHz to 1 GHz at 100 points per decade | z_peak_mhz and z_peak_kohm, the greatest \|Z\| at vo3; loop_q, the Q of a pole pair fitted within a factor of 2 of the peak; margin_deg, the two-pole phase margin of that Q | tt, ss_cold, ff_hot |
| allpass (benches/allpass.sp, read by benches/allpass.tcl) | the allpass variant, vin1 = vin3 = 1 V AC, vin2 = vin4 = vcm | fo_khz and q of the pole pair as the ac bench fits it; flatness_db, the greatest less the least gain of Vo1 from fo/10 to 10 fo; phase_deg, the phase of Vo1 at fo against its 100 Hz value | tt, ss_cold, ff_hot |

The fit and its notch come from the equation layer (`biquad::fit`, doc/equations.md). A missing or garbled sweep, a passband point that is not at 100 Hz, a fitted fo outside the dense sweep or a Vo2 that does not pass -90 degrees fails the bench. tests/ac.test holds the reading to synthetic responses with known poles and notch.

The reference's operating point and the start-up ramp run on the three subcircuits wired as the block (doc/reference.md).

Every operating point of the sign-off starts from gmin stepping (`options = "noopiter"` under [spice] in signoff/dvcc_biquad.toml). The kit's res_xhigh_po body turns to a negative resistance near 100 V across a unit, so the block has DC solutions in ngspice far outside the rails. Newton iteration from zero ended in one at sf_cold in the first sign-off run with the dummy fingers (Rref's inner nodes near -1 kV and 1.95 mA from vdd, `signoff run --only spec` on 2026-12-25 before the option). With gmin stepping the other ten corners read the same figures to a part in 1e9. block-supply-sf-cold in tests/block.test runs the supply bench at sf_cold with the sign-off's options and holds it within 10 % of the sizer, which lies 5 % high at the cold corners.

### Noise

The kit's res_xhigh_po body has no noise in ngspice, because its value is an expression in node voltages. benches/noise.tcl therefore copies the netlist under test with `ngspice::body_noise`, which puts each body's 4kT/R as a noise current between the resistor's terminals, and runs benches/noise.sp on the copy. The body value is taken at the resistor corner that the run's header loads (`bench::section` in benches/command.tcl reads it from the header's `.lib` line or its res parameter file, and refuses a header that names none or two). A netlist that includes another file, whose resistors the copy would not see, or that holds no res_xhigh_po is refused. The deck prints the integrated output noise and the summary of every noise generator into totals.txt. The device totals there must add up to the whole within 1 % in power, so that a generator counted as a device fails the bench. `noise_bench::shares` sorts the device totals into the groups that the sizer budgets (the Z1, Z2 and X output stages with their sinks and degeneration, the input pairs with the mirror load, the tails, R1 and R2, and the bias lines with the reference).

### HD3

The deck sets the input amplitude from the gain at 10 kHz so that Vo2 swings 200 mVpp, lets one period settle and writes the next two on a step of 0.2 us, then runs again at half the amplitude and again at full amplitude with reltol tightened from the default 1e-3 to 1e-4. One ngspice start holds the three runs, and each keeps the sample's mismatch. benches/hd3.tcl reads each record by a DFT over exactly its whole periods. A record that does not start after whole periods, does not span whole periods at one step, is missing or garbled, or whose largest line up to the fifth harmonic is not the 10 kHz tone fails the bench, as does a swing more than 5 % off 200 mVpp (100 mVpp at half amplitude).

The third harmonic of the block lies over 60 dB under the row, near where a transient run stops resolving it, so the bench tells the circuit's harmonic from the run's floor. A true cubic term gives HD3 = a3 A^2 / (4 a1), which falls by 12 dB in dBc at half the amplitude, and it stays when reltol is tightened. The floor figure is the larger of two estimates of what is no cubic term: the third harmonic at full amplitude less eight times that at half, over seven (which returns exactly a floor of fixed level), and its change with reltol. Where the reading falls by 12 +/- 2 dB at half amplitude and moves by 1 dB or less with reltol, it is the figure. Otherwise the bench prints hd3_at_floor = 1 and a line that says so, and the figure is the highest of the two full-amplitude readings and the floor.

### R(T)

ngspice reads the res_xhigh_po body flat over temperature, so every corner run of the sign-off sees the resistor at its 27 C value (the tool row kit:res_xhigh_po_tc). benches/rt.tcl rewrites every res_xhigh_po of the netlist under test to the body length that gives the card's R(T) at the run's temperature and resistor corner (`rt::rewrite`, doc/reference.md), and runs benches/ac.sp and benches/supply.sp unchanged on the copy, with the ac reading of benches/ac.tcl. Before the block runs, a lone R unit is read in the same header and must lie within 0.5 % of the flat body at that temperature (`rt::judge_reading`), because a model set that applies the body law itself would see it twice. A netlist that is already rewritten, one that includes another file (whose resistors the rewrite would not see), one without res_xhigh_po, and a header whose .temp is not the run's temperature are refused before any run.

### Tracking

The bench reads the DVCC's tracking through the block's ports alone. Every element outside the DVCC hangs from one port source, apart from the resistors' capacitance to the substrate, which counts with the DVCC's node, so the current that leaves each DVCC node into its outer elements is a sum of source currents: the X current is i(vin4) with the vo3 load, the Z1 current i(vin1) + i(vin2) with the vo2 load, and the Z2 current i(vin3) with the vo1 load. beta1 and beta2 are the Z1 and Z2 currents over the X current in type (e). This is the current that each Z output leaves in the filter, so the conductance and capacitance of the DVCC's own node count in it, as they do in the notch.

alpha1, alpha2 and Zx come from Vo3 = a1 Vo2 - a2 Vo1 - Zx Ix over three patterns, solved at every point of the sweep and interpolated at the fitted fo. Two patterns, as the design review proposes, would fold Zx Ix into alpha: the tt sweeps of the sign-off read with type (e) and vin3 alone give 2.49 % for both alpha errors, against 0.047 % and 0.038 % from three (a reading of 2026-12-25 outside the tests). A set of patterns that does not separate the three unknowns is refused. R2 is read through vin4 at fo, and the X-port error is Re(Zx) from the same solution at 1 kHz over that R2. The fit of the pole pair is the ac bench's, from a wide sweep in the same deck.

### Stability

With every input at vcm a current into vo3 leaves through R2 and the node's capacitance or through the X port. The impedance there peaks near the X loop's crossover, as the closed loop of a two-pole loop does, and the bench fits a pole pair to it within a factor of 2 of the peak. A two-pole loop whose closed loop has quality factor Q has the phase margin acos((sqrt(1 + 4 Q^4) - 1) / (2 Q^2)), and the bench prints that as margin_deg. A peak at either end of the sweep fails the bench. The filter's own pole pair near 315 kHz lies under the sweep, which starts at 1 MHz.

### Allpass

The bench runs the allpass variant as the ac bench runs the block and fits its pole pair. The response is Vo1 over its 100 Hz value, from the dense sweep between 100 kHz and 1 MHz and the wide sweep outside it. The flatness is taken over fo/10 to 10 fo, which the sweeps must span, and the phase is unwrapped from the first point up to fo and interpolated there in log frequency, where an ideal allpass reads -180 degrees.

## Figures on the schematic

The sign-off step of .ci/run on a clean clone of 86b72d6 (2026-12-25, pinned to two cores, SIGNOFF OPEN) read on the schematic, with the resistor body flat as in every corner run (the earlier run on 6af6913 read the same figures to the last digit):

| Corner | fo (kHz) | Q | Notch (dB) | -90 degree point (kHz) | Notch there (dB) | Supply (uA) |
|---|---|---|---|---|---|---|
| tt | 314.85 | 1.0028 | 48.00 | 316.17 | 42.28 | 17.74 |
| tt_cold | 314.72 | 1.0065 | 43.25 | 315.63 | 40.15 | 13.63 |
| tt_hot | 315.76 | 0.9992 | 49.76 | 317.34 | 43.17 | 24.06 |
| ss_cold | 314.69 | 1.0072 | 42.43 | 315.52 | 39.83 | 13.53 |
| ss_hot | 315.72 | 0.9997 | 49.88 | 317.26 | 43.16 | 23.93 |
| ff_cold | 314.75 | 1.0058 | 44.15 | 315.73 | 40.44 | 13.72 |
| ff_hot | 315.79 | 0.9987 | 49.48 | 317.42 | 43.14 | 24.21 |
| sf_cold | 314.56 | 1.0056 | 45.31 | 315.67 | 40.05 | 13.65 |
| sf_hot | 315.64 | 0.9985 | 50.41 | 317.36 | 42.14 | 24.08 |
| fs_cold | 314.81 | 1.0072 | 42.08 | 315.58 | 39.97 | 13.61 |
| fs_hot | 315.83 | 0.9996 | 49.00 | 317.32 | 43.78 | 24.06 |

fo is bound at tt alone. Every corner meets q, notch_depth and supply_current. The notch is least at the cold corners, and the current is greatest at the hot ones, which still see the resistor flat. The -90 degree point lies 0.26 to 0.55 % above the fitted fo, and its notch reads 2.1 to 8.3 dB shallower, as case 27 of the design review expects of a reading that is not at the pole.

Over the 40 tt mismatch samples of notch_depth_mc the notch reads 31.88 dB at least (sample 16), 43.71 dB on average, 58.90 dB at most and 6.46 dB sigma. fo spreads from 309.93 to 317.80 kHz (sigma 1.82 kHz) and Q from 0.9849 to 1.0203 (sigma 0.0074). The sizer's three-sigma figure for the notch is 27.14 dB.

The same sign-off run read the noise, hd3 and rt benches:

| Corner | Noise (uVrms) | HD3 (dBc) | HD3 floor (dBc) | HD3 fall at half amplitude (dB) | fo with R(T) (kHz) | Q with R(T) | Notch with R(T) (dB) | Supply with R(T) (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 110.08 | -116.59 | -158.73 | 12.53 | 314.85 | 1.0028 | 48.00 | 17.74 |
| tt_cold | 98.75 | -115.92 | -155.17 | 12.73 | 267.69 | 1.0044 | 45.16 | 11.55 |
| tt_hot | 126.08 | -115.78 | -161.69 | 12.35 | 401.73 | 1.0019 | 51.54 | 30.67 |
| ss_cold | 98.82 | -116.09 | -155.02 | 12.76 | 267.66 | 1.0050 | 44.29 | 11.47 |
| ss_hot | 126.16 | -115.86 | -161.62 | 12.36 | 401.68 | 1.0025 | 50.34 | 30.51 |
| ff_cold | 98.69 | -115.71 | -155.09 | 12.72 | 267.71 | 1.0037 | 46.10 | 11.63 |
| ff_hot | 126.00 | -115.68 | -161.67 | 12.35 | 401.78 | 1.0014 | 52.77 | 30.84 |
| sf_cold | 98.49 | -108.98 | -143.43 | 13.28 | 267.57 | 1.0035 | 47.63 | 11.57 |
| sf_hot | 125.80 | -112.75 | -154.88 | 12.53 | 401.55 | 1.0012 | 56.83 | 30.70 |
| fs_cold | 98.96 | -119.03 | -158.87 | 12.68 | 267.76 | 1.0050 | 43.82 | 11.53 |
| fs_hot | 126.32 | -117.15 | -164.16 | 12.32 | 401.84 | 1.0025 | 49.24 | 30.65 |

Every corner meets noise_lp, hd3_lp, q_rt, notch_depth_rt and supply_current_rt on the schematic. The noise is greatest at the hot corners (126.32 uVrms at fs_hot against 200). At every corner the third harmonic fell by 12.3 to 13.3 dB at half amplitude and moved by less than 0.001 dB with reltol, and the floor lies 34 to 47 dB under the reading, so each figure is the circuit's own (hd3_at_floor = 0). With R(T) fo moves from 314.85 kHz at tt to 267.6 kHz at -40 C (-15.0 %) and 401.8 kHz at 125 C (+27.6 %), so the stretch row fo_all_corners misses at every corner but tt. The current rises to 30.84 uA at ff_hot, where the flat resistor read 24.21 uA. At tt the rewrite leaves the netlist as it is, and rt reads what ac and supply read.

The sign-off step of .ci/run on a clean clone of ce94f81 (2026-12-25, pinned to two cores, SIGNOFF OPEN) read the tracking bench on the schematic:

| Corner | alpha1 error (%) | alpha2 error (%) | beta1 error (%) | beta2 error (%) | Zx(fo) (Ohm) | \|Zx(fo)\| (% of R2) | X-port error (% of R2) | R2 (kOhm) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0470 | 0.0381 | 0.4961 | 1.3767 | 504.7 + j1129.4 | 2.480 | 1.011 | 49.881 |
| tt_cold | 0.0535 | 0.0420 | 0.4981 | 1.3651 | 523.3 + j1309.2 | 2.827 | 1.050 | 49.867 |
| tt_hot | 0.0439 | 0.0378 | 0.4949 | 1.4424 | 507.7 + j993.0 | 2.240 | 1.018 | 49.790 |
| ss_cold | 0.0537 | 0.0424 | 0.4982 | 1.3596 | 519.7 + j1337.3 | 2.877 | 1.043 | 49.867 |
| ss_hot | 0.0437 | 0.0377 | 0.4951 | 1.4352 | 505.7 + j1013.1 | 2.274 | 1.014 | 49.790 |
| ff_cold | 0.0535 | 0.0416 | 0.4979 | 1.3706 | 528.0 + j1281.8 | 2.780 | 1.059 | 49.867 |
| ff_hot | 0.0441 | 0.0379 | 0.4947 | 1.4497 | 510.7 + j972.5 | 2.206 | 1.024 | 49.790 |
| sf_cold | 0.0524 | 0.0427 | 0.4986 | 1.3642 | 577.0 + j1296.9 | 2.847 | 1.157 | 49.867 |
| sf_hot | 0.0451 | 0.0384 | 0.4952 | 1.4408 | 547.0 + j986.5 | 2.266 | 1.097 | 49.790 |
| fs_cold | 0.0564 | 0.0419 | 0.4978 | 1.3663 | 491.0 + j1322.7 | 2.829 | 0.985 | 49.867 |
| fs_hot | 0.0452 | 0.0377 | 0.4947 | 1.4443 | 481.7 + j998.1 | 2.226 | 0.966 | 49.790 |

Every corner meets the four tracking rows, with beta2 the largest at 1.45 % (ff_hot) against 3 %. beta1 and beta2 carry the current of the DVCC's own node conductance and capacitance, about 0.5 % and 1.4 %, which the notch sees too. alpha1 and alpha2 stay under 0.06 %. The magnitude of Zx at fo reads 2.21 to 2.88 % of R2, over the 2 % of the X-port rule at every corner, as the sizer predicts (pending sizer:sizing), while the X-port error as the requirements write it, 1/(gm R2), reads 0.97 to 1.16 %.

The same run read the stability and allpass benches at their three corners:

| Corner | Z peak (MHz) | Z peak (kOhm) | Closed-loop Q | Margin (degrees) | Allpass fo (kHz) | Allpass Q | Flatness (dB) | Phase at fo (degrees) |
|---|---|---|---|---|---|---|---|---|
| tt | 19.06 | 62.99 | 0.943 | 54.19 | 439.56 | 1.5259 | 1.056 | -184.23 |
| ss_cold | 17.38 | 61.98 | 0.857 | 58.07 | 438.90 | 1.5546 | 1.346 | -185.18 |
| ff_hot | 20.42 | 63.59 | 1.023 | 50.91 | 440.91 | 1.5026 | 0.821 | -183.51 |

The margin read from the closed loop misses our own 55 degrees at tt and ff_hot, where the loop broken at the X pair reads 58.5 degrees at tt (dvcc-loop-3 in tests/dvcc.test) and the sizer's model 58.2. The two readings differ because the loop has more than two poles, and the closed-loop figure is the one that the filter sees. The allpass variant's fo lies 2.1 to 2.5 % under 450.16 kHz and its Q 6 to 10 % over 1.414, both inside our own bounds, but its gain is not flat to 0.5 dB and its phase at fo lies 3.5 to 5.2 degrees past -180. The variant keeps the product's cancellation, which was sized for the full R2, and Zx is twice as large against half of R2. The equation layer predicts the same miss at tt, 0.69 dB of gain at fo and -184.20 degrees (block-allpass, below). The stability_margin, allpass_flatness and allpass_phase rows stay on the pending list (bench:stability and bench:allpass).

### With the dummy fingers

Since 77242a8 the netlists hold the dummy fingers of every unit transistor (Emitter, above). `signoff run signoff/dvcc_biquad.toml` on 77242a8 (SIGNOFF OPEN, pinned to two cores) moved the figures of the spec rows against the runs above, on 86b72d6 for Q, notch and supply and on ce94f81 for beta2:

| Corner | Q | Notch (dB) | Supply (uA) | Notch with R(T) (dB) | Supply with R(T) (uA) | beta2 error (%) |
|---|---|---|---|---|---|---|
| tt | 1.0028 to 1.0022 | 48.00 to 47.32 | 17.74 | 48.00 to 47.32 | 17.74 | 1.377 to 1.442 |
| tt_cold | 1.0065 to 1.0059 | 43.25 to 44.23 | 13.63 | 45.16 to 45.73 | 11.55 | 1.365 to 1.432 |
| tt_hot | 0.9992 to 0.9983 | 49.76 to 46.49 | 24.06 to 24.19 | 51.54 to 50.61 | 30.67 to 30.80 | 1.442 to 1.506 |
| ss_cold | 1.0072 to 1.0066 | 42.43 to 43.41 | 13.53 | 44.29 to 44.98 | 11.47 | 1.360 to 1.429 |
| ss_hot | 0.9997 to 0.9989 | 49.88 to 46.79 | 23.93 to 24.02 | 50.34 to 50.20 | 30.51 to 30.60 | 1.435 to 1.500 |
| ff_cold | 1.0058 to 1.0053 | 44.15 to 45.11 | 13.72 to 13.73 | 46.10 to 46.50 | 11.63 to 11.64 | 1.371 to 1.434 |
| ff_hot | 0.9987 to 0.9978 | 49.48 to 46.11 | 24.21 to 24.39 | 52.77 to 50.79 | 30.84 to 31.02 | 1.450 to 1.511 |
| sf_cold | 1.0056 to 1.0050 | 45.31 to 46.63 | 13.65 | 47.63 to 48.21 | 11.57 | 1.364 to 1.429 |
| sf_hot | 0.9985 to 0.9976 | 50.41 to 46.38 | 24.08 to 24.31 | 56.83 to 52.72 | 30.70 to 30.93 | 1.441 to 1.503 |
| fs_cold | 1.0072 to 1.0066 | 42.08 to 42.94 | 13.61 | 43.82 to 44.40 | 11.53 | 1.366 to 1.435 |
| fs_hot | 0.9996 to 0.9988 | 49.00 to 46.31 | 24.06 to 24.14 | 49.24 to 48.98 | 30.65 to 30.72 | 1.444 to 1.508 |

The fingers' capacitance at n1, n2 and n3 moves e (by about -0.15j % at tt, Sizer notes, Dummy fingers), which leaves the notch 2.7 to 4.0 dB shallower at the hot corners and 0.9 to 1.3 dB deeper at the cold ones, and beta2, which carries the node's own current, rises by 0.06 to 0.07 points. At 125 C the supply reads up to 0.23 uA more, as the reference's lines do (Bias reference, Dummy fingers). fo at tt moved from 314.85 to 314.58 kHz, and fo with R(T) by -0.08 to -0.09 % at every corner. The noise moved by 0.05 uVrms at most (126.27 uVrms at fs_hot), HD3 by 0.14 dB at most (-108.97 dBc at sf_cold), Q with R(T) by 0.0010 at most, alpha1 and alpha2 by 0.005 points at most (0.053 % at fs_cold) and beta1 by 0.002 points. Over the 40 mismatch samples the notch reads 29.95 dB at least (sample 1), 40.20 dB on average, 62.18 dB at most and 7.37 dB sigma, against 31.88, 43.71, 58.90 and 6.46 dB. Every binding row is still met on the schematic.

The stability bench's margin fell by 2.8 to 3.0 degrees, to 51.35 at tt, 55.10 at ss_cold and 47.93 at ff_hot. The allpass variant's fo fell by 0.3 to 0.4 kHz (438.50 to 440.58 kHz), its Q moved by 0.0013 at most, its flatness by 0.03 dB at most (0.80 to 1.34 dB) and its phase at fo by 0.11 degrees at most (-183.40 to -185.14 degrees). The same run caught both planted faults of the netlist, with Q from 1.615 to 1.688 under halved_r2_tiles and a notch from 19.27 to 20.91 dB (Q 1.090 to 1.106) under missized_z_mirror, against the Planted faults table below.

`make test` on 77242a8 moved the checks below against the .ci/run on ce94f81. alpha1, alpha2, the X-port error and the noise shares moved by less than the last digit given in the table.

| Check | ce94f81 | 77242a8 |
|---|---|---|
| ac bench at tt: fo, Q, notch | 314.852 kHz, 1.0028, 48.00 dB | 314.578 kHz, 1.0022, 47.32 dB |
| fit with a third real pole: fo, pole | 314.777 kHz, 4.69 MHz | 314.491 kHz, 5.72 MHz |
| stand-in bias sources: fo, Q, notch | 314.923 kHz, 1.0025, 48.24 dB | 314.650 kHz, 1.0018, 47.19 dB |
| notch with 0, 150 and 500 fF on vo3 | 41.14, 38.63, 25.41 dB | 42.19, 37.56, 25.20 dB |
| noise at Vo2 at tt and tt_hot | 110.08, 126.08 uVrms | 110.03, 126.04 uVrms |
| rt at tt and 125 C | 30.67 uA, 401.73 kHz | 30.80 uA, 401.39 kHz |
| rt at ll and 125 C | 35.44 uA, 526.71 kHz | 35.57 uA, 526.21 kHz |
| Zx at fo, bench and tracking deck | 504.7 + j1129.4, 498.6 + j1112.7 Ohm | 504.4 + j1145.1, 498.2 + j1129.4 Ohm |
| beta2 at tt | 1.00992 + 0.00954j | 1.00992 + 0.01046j |
| impedance at vo3 at tt: peak, margin, Z at 3.16 MHz | 62.99 kOhm at 19.05 MHz, 54.19 degrees, 2112 + j11305 Ohm | 64.92 kOhm at 18.20 MHz, 51.35 degrees, 2152 + j11494 Ohm |
| allpass variant at tt: fo, Q, phase, H(fo) | 439.559 kHz, 1.5259, -184.23 degrees, -1.1103 + 0.0820j | 439.174 kHz, 1.5263, -184.18 degrees, -1.1098 + 0.0811j |
| missized_z_mirror at tt: fo, Q, notch | 315.04 kHz, 1.0973, 20.12 dB | 314.77 kHz, 1.0965, 20.19 dB |
| Z1 sink 20 % wide at tt: fo, Q, notch | 314.43 kHz, 1.0010, 58.16 dB | 314.14 kHz, 1.0003, 51.38 dB |

The sizer's figures in the right column of the checks did not move. block-stability now misses, 51.35 degrees against the model's 58.46 with 5 allowed, and is listed as tests:miss:block-stability. Dropping the fingers of one group at a time from the netlist (runs of the stability bench at tt outside the tests) gives back 1.3 degrees for the output devices and sinks, 1.0 for the tails, 0.4 for the input pairs and nothing for the mirror load. The model has no tail node, and counting the fingers at its other nodes would change the sizing (Sizer notes, Dummy fingers). block-allpass still misses, at 27.0 % against 25 %.

## Checks outside the sign-off

tests/block.test runs the ac, supply, tracking, stability and allpass benches at tt as the sign-off does and holds them to second simulations and to the equation layer, and tests/noise.test, tests/rt_bench.test and tests/hd3.test do the same for the noise, rt and hd3 benches. The figures below are from `make test` in the .ci/run on ce94f81, which printed every row.

| Check | Bench | Against | Test |
|---|---|---|---|
| fo of the fit on the transistor-level block | 314.852 kHz | 314.777 kHz from a fit with a third real pole (at 4.69 MHz) over 10 kHz to 10 MHz, 0.024 % | block-third-pole, within 0.05 % |
| fo, Q and notch with the real reference | 314.852 kHz, 1.0028, 48.00 dB | 314.923 kHz, 1.0025, 48.24 dB with ideal bias sources of the sized currents | block-standin, 0.5 %, 1 % and 3 dB |
| change of e from 50 fF on vo3 to 0, 150 and 500 fF | notch 41.14, 38.63 and 25.41 dB (48.00 dB at 50 fF) | the equation layer with the same capacitance at n3 | block-ac_0f, -ac_150f, -ac_500f, within 25 % of the layer's change |
| supply current at tt | 17.739 uA | the sizer's 18.063 uA | block-supply, 5 % |
| noise at Vo2 at tt and tt_hot | 110.08 and 126.08 uVrms | the sizer's 108.18 and 125.14 uVrms | noise-tt-total and noise-tt_hot-total in tests/noise.test, 5 % |
| share of each device group in the noise at tt (tt_hot) | Z1 stage 29.9 (30.8) %, Z2 18.0 (18.4) %, X 11.6 (12.0) %, input pairs and mirror 31.6 (30.0) %, R1 and R2 8.8 (8.9) %, tails, bias lines and reference under 0.1 % | the sizer's 31.2 (31.6), 19.0 (19.1), 12.2 (12.6), 28.5 (27.7) and 9.1 (9.0) %, which counts no tails or bias lines | noise-tt-shares and noise-tt_hot-shares, 5 points |
| rt at tt and 125 C | 30.67 uA, 401.73 kHz | the sizer's 30.44 uA and 400.91 kHz | rt-bench-tt-hot in tests/rt_bench.test, 3 % and 2 % |
| rt at ll and 125 C, low resistors | 35.44 uA, 526.71 kHz | the sizer's 35.27 uA and 524.78 kHz, and the 40 uA row | rt-bench-ll-hot and rt-bench-ll-hot-limit |
| alpha1 and alpha2 at tt | 1.00013 - 0.00045j and 0.99998 - 0.00038j | 1.00037 - 0.00017j and 1.00035 - 0.00042j from the tracking deck of tests/dvcc.test, which drives the DVCC's pins with ideal bias sources | block-tracking-alpha, 0.001 as vectors |
| Zx at fo and at 1 kHz at tt | 504.7 + j1129.4 and 504.4 + j3.6 Ohm | 498.6 + j1112.7 and 502.0 + j3.5 Ohm from the same deck | block-tracking-zx, 5 % as vectors |
| beta1 and beta2 at tt | 1.00495 - 0.00037j and 1.00992 + 0.00954j | the same from the DVCC's pin currents and the resistor bodies' currents, read through 0 V sources in a copy of the block, by Kirchhoff's law | block-tracking-beta, 0.0001 as vectors |
| X-port error at tt | 1.011 % of R2 | the sizer's 1.297 % | block-tracking-x-error, 40 % |
| impedance at vo3 at tt | peak 62.99 kOhm at 19.05 MHz, margin 54.19 degrees, 2112 + j11305 Ohm at 3.16 MHz | the sizer's closed-loop Zx and loop model in the filter's nodal equations (`dvcc::vo3_impedance`): 58.50 kOhm at 20.42 MHz, 58.46 degrees, 2133 + j10611 Ohm | block-stability: 15 % in frequency, 25 % in size, 25 % as a vector, 5 degrees |
| allpass variant at tt | fo 439.559 kHz, Q 1.5259, phase -184.23 degrees, H(fo) = -1.1103 + 0.0820j | the equation layer with the sizer's terms: 439.194 kHz, 1.5096, -184.20 degrees, -1.0796 + 0.0792j | block-allpass: 0.5 %, 2 %, 1 degree, and H(fo) + 1 within 25 % as a vector, which misses at 27.5 % (tests:miss:block-allpass) |
| hd3 on a stand-in block whose Vo2 has a known cubic term | -60.02 and -80.00 dBc, falling by 12.02 and 12.04 dB at half amplitude (printed by tests/hd3.test, a run of 2026-12-25 alone) | -60.00 and -80.00 dBc from a3 A^2 / (4 a1) | hd3-cubic60 and hd3-cubic80 in tests/hd3.test, 1 dB |

The tracking deck holds the Z outputs at vcm, so its beta, 1.00055 - 0.00188j at tt, leaves out the current of the node's own conductance and capacitance and is no check of the bench's beta. The stability model takes Zx from the loop's own parts (amplifier pole, mirror doublet and the output device's late zero) and the node terms of the notch budget. It reads the margin 4.3 degrees over the bench and the peak 7 % lower and 7 % higher in frequency.

.pz cannot stand in for the third-pole fit, because on the transistor-level block at tt it returned 1117 poles, 575 of them in the right half-plane, and a nearest pair at 331.7 kHz and Q = 0.90 (a run of 2026-12-25). The reference's lines read 0.0618 uA in the tail line and 0.9842 uA in the sink lines, 1.1 % and 1.6 % under the stand-in sources, which moves fo by 0.02 % and the notch by 0.24 dB. From 50 fF to 500 fF on vo3 e moves by 3.99 - 3.79j %, where the layer gives 3.98 - 4.07j %.

## Planted faults

Each fault is a patch in tests/cases/faults/ that the sign-off applies to a copy of the project, which then runs `make netlist` and the one row that the fault must fail.

| Fault | Patch | Must fail | Sign-off run above |
|---|---|---|---|
| halved_r2_tiles | R2 written as four units and half its trim segment (6.905 um), in the passives' netlist and the tile counts | spec:q | Q from 1.616 to 1.686 at the eleven corners |
| missized_z_mirror | the first of Z1's four output units written 7 um wide instead of 4 um in the DVCC's netlist, with its two dummy fingers | spec:notch_depth | notch from 19.19 to 20.84 dB at the eleven corners, with Q from 1.091 to 1.107 in the same runs |

block-missized-z in tests/block.test shows the second fault at tt: beta1 = 1.0833 - 0.0023j on the tracking copies, and on the block fo 315.04 kHz, Q 1.0973 (inside the q row) and a notch of 20.12 dB. A Z1 sink 20 % wide moves vo2 from 0.9000 V to 0.8855 V at tt and leaves fo at 314.43 kHz, Q at 1.0010 and the notch at 58.16 dB, so no row catches it. block-missized-sink holds that case and is listed as the miss tests:miss:block-missized-sink.

## CI time

The sign-off step of the run on ce94f81 took 168 s pinned to two cores, with 176 ngspice starts:

| Part | Starts | Plan |
|---|---|---|
| ac, supply, noise, hd3 and tracking at 11 corners | 55 | 66 for ac, rt, noise, hd3, supply and tracking |
| rt at 11 corners, the lone R unit, ac and supply each | 33 | |
| ac mismatch samples | 40 | 40 |
| startup at 3 corners, three runs each, and allpass and stability at 3 corners | 15 | 9 for allpass, startup and stability |
| reference at 11 corners | 11 | none |
| faults: q and notch_depth at 11 corners | 22 | 33 |
| layout rebuilds, DRC, LVS and extraction of the block | 0 | 4 |

Each hd3 start holds its three transient runs, about 13 s at tt on one core, and each rt start about 1 s, while a tracking, stability or allpass start takes 1 to 2 s. The run on 86b72d6 took 214 s for the step with 17 starts fewer, so the time of a step varies by more than the new benches add. The whole .ci/run took 766 s, of which `make test` took 589 s.

With the passive leaf cells in the sign-off, the .ci/run on 026fb0d took 1318 s pinned to two cores: `make test` 957 s, `make layout` 25 s for the 20 leaf cells, and the sign-off step 335 s, of which drc, lvs and pex of those cells took 28 s, spec 282 s with the same starts as above, and faults 52 s. Other work ran on the machine's other cores during that run; the same starts took 168 s of sign-off on ce94f81, so the spec step's time is the part that moved, not the new cells.

With biquad_passives tiled and its fault cut_mim_spacing added, the .ci/run on adb9790 took 1161 s pinned to two cores: `make test` 855 s, `make layout` 23 s, and the sign-off step 283 s, of which drc, lvs and pex of the 21 laid-out cells took 27 s, spec 239 s and faults 44 s for three entries, each of which builds the netlist and the layout again.

With the guard rings, the guard-ring check and the fault removed_guard_segment, the .ci/run on 9a31106 took 1447 s pinned to two cores: `make test` 1089 s, `make layout` 29 s, `make guard` 24 s and the sign-off step 305 s, of which faults took 66 s for four entries. Two other jobs ran on the machine's other cores during this run, which is the most likely reason why `make test` took 234 s more than on adb9790 while its tests grew by 25 short ones.

With bias_reference laid out and listed, its fault shorted_ref_resistor, the dummy fingers in the netlists and the rewritten reference and startup benches, the .ci/run on 6f455fb took 1598 s pinned to two cores: `make test` 1165 s (1570 passed and five listed misses), `make layout` 23 s, `make guard` 2 s and the sign-off step 408 s, of which drc, lvs and pex of the 22 laid-out cells took 31 s, spec 352 s and faults 54 s for five entries.
