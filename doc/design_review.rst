Design review
=============

The plan of the block was given, with the specification and the locked limits, to reviewers who had no part in it. They worked concrete cases through it by hand calculation, small ngspice runs of kit devices and linear macromodels, since no transistor-level DVCC existed then. A second set of cases was found later by reading the plan and the specification. Cases 12 to 14 are that set, each checked by the shortest ngspice run that shows it. The plan then moved to the paper's connection (case 12), and cases 15 to 18 come from one more review of the revised plan by a reviewer who had no part in it. Cases 19 to 23 come from a reading, by one more reviewer who had no part in them, of the work that carries the plan from the equation layer to the reference. Nothing was simulated for them; each rests on the probe figures of the plan and on arithmetic. Cases 24 to 28 come from a reading of the work from the sized schematic to the passive leaf cells, again by a reviewer who had no part in it, resting on the sized product point's figures and on arithmetic. Cases 29 to 33 come from a reading of the plan's Layout section and of the work that carries the block from the passive cells to its extraction, by one more reviewer who had no part in them, resting on the project's benches and configuration, the sized product point and arithmetic. Each failing case is listed below with the fix now in the plan and the test or run that covers it. Where that test is not built yet, the pending row that holds it is named.

The circuit nodes are n1 (Vo1), n2 (Vo2) and n3 (Vo3). a and b stand for the voltage and current tracking factors alpha and beta of the DVCC.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ngspice drops tc1 and tc2 of the res_xhigh_po body, whose value is an expression in v(t1,t2). A 50 kOhm kit resistor reads about 51.7 to 51.8 kOhm from -40 C to 125 C, where the model card gives 58.6 and 39.0 kOhm. Every corner run sees a flat resistor, which hides the hot supply current and the fo drift.
     - high
     - Bench rt rewrites each res_xhigh_po to the body length that gives R(T) and runs the ac and supply decks. The rows q_rt, notch_depth_rt and supply_current_rt bind, and fo_all_corners is measured by rt. The simulator fault stays open as the tool row kit:res_xhigh_po_tc. Note that ngspice does apply tc1 and tc2 given on such a resistor's instance line. The kit's older ngspice model set does that with tc1 = -1.47e-3 and reads 34.99, 31.53 and 27.79 kOhm for the same resistor (tests/cases/kit_resistor_op.sp run against libs.tech/ngspice/sky130.lib.spice), while the continuous set's card has tc1 = -1.47e-3 - 5e-7 times the sheet resistance, -2.47e-3 at 2000 Ohm per square. Bench rt takes R(T) from the continuous card.
     - kit-resistor-3 in tests/kit_resistor.test holds one kit resistor (w = 0.69 um, l = 10 um) flat within 0.5 % from -40 C to 125 C in the kit's continuous model set, which the sign-off runs load. It reads 31.51, 31.52 and 31.49 kOhm at -40, 27 and 125 C. The rewrite (``rt::rewrite`` in sizer/rt.tcl) is held by tests/rt.test: the R unit and a resistor of w = 1.0 um, l = 10 um, rewritten, read 1.1756 and 0.7843 (R unit) of their 27 C value at -40 C and 125 C in ngspice, within 1 % of the card's body and heads by hand, beside the same resistors as placed reading 0.9997 and 0.9982 (the tests named ``rt-unit-*`` and ``rt-narrow-*``). Bench rt (benches/rt.tcl) runs the ac and supply decks through the rewrite at every locked corner of the sign-off. With R(T) fo reads 267.6 kHz at -40 C and 401.8 kHz at 125 C against 314.85 kHz at tt, Q 1.0012 to 1.0050, the notch 43.82 dB at least and the current 30.84 uA at most (doc/benches.md). Before each corner's block runs, the bench reads a lone R unit in that corner's own header and refuses the run unless it lies within 0.5 % of the flat body there (``rt::judge_reading``), and rt-bench-older-set in tests/rt_bench.test shows the refusal on the kit's older model set.
   * - 2
     - Every current goes as UT/Rref and rises 1.69 times from 27 C to 125 C. A 27 uA budget becomes 45.7 uA at the hot corners, while flat-resistor runs read about 35 uA and pass.
     - high
     - The block is budgeted at about 23.5 uA at 27 C, and the sizer holds 40 uA at 125 C with R(T).
     - The sizer predicts every current as UT over R(T) (dvcc-bias-1 and dvcc-bias-2 in tests/dvcc.test hold the factor by hand, 1.953 at ll_hot), solves the sized reference's leg current from the gm/ID tables at every corner (reference-core-4 holds its rise to T over R(T) by hand), and holds 40 uA with the leg current at three sigma: 18.06 uA at 27 C and 35.27 uA at ll_hot at the product point. tests/reference.test runs the reference through the R(T) rewrite at tt -40, 27 and 125 C and ll 125 C against n UT ln K / R(T) by hand and the sizer (reference-rt-1 to -3, 0.323 to 0.985 uA), and the whole block with its reference at ll and 125 C reads 35.44 uA against the sizer's 35.27 uA (reference-block-1 and -2). On the schematic the sign-off's supply_current_rt reads 11.47 to 30.84 uA over the eleven corners (ff_hot greatest). rt-bench-tt-hot in tests/rt_bench.test runs the rt bench at tt and 125 C and holds its current within 3 % and fo within 2 % of the sizer's (30.67 uA against 30.44 uA, 401.73 kHz against 400.91 kHz). After extraction the row waits for the layout: pending dvcc_biquad:spec:supply_current_rt.
   * - 3
     - A Miller capacitor from the amplifier output to X carries a current into X that the Z outputs do not copy. With 8.6 pF the macromodel has 33 degrees of margin and misses fo (290 kHz), Q (1.22) and the notch (13.7 dB). The best 60 degree Miller design still leaves Zx(fo) at 12 % of R and a 22.6 dB notch.
     - high
     - The loop is compensated at the amplifier output node to a rail with a series resistor, and X carries nothing but its filter element and parasitics. Stability is judged inside the filter.
     - dvcc-netlist-5 in tests/dvcc.test refuses a Miller capacitor from the amplifier output to X, and the sized DVCC is compensated from the amplifier output to vdd. tests/dvcc.test runs the sized DVCC as kit devices: the tracking copies read beta as the complex ratio i_z/i_x at fo (dvcc-tracking-1), and the loop broken at the X pair reads 58.5 degrees against the sizer's 58.2 (dvcc-loop-3). The sign-off's tracking bench reads beta1 and beta2 as complex ratios at fo through the block's ports at every corner, 0.49 to 0.50 % and 1.36 to 1.45 % off 1, and Zx(fo) 2.21 to 2.88 % of R2. Its stability bench reads the impedance at vo3 at tt, ss_cold and ff_hot, with its peak at 17.4 to 20.4 MHz and a margin equivalent of 50.9 to 58.1 degrees (doc/benches.md). block-stability in tests/block.test holds that impedance at tt to the sizer's closed-loop Zx and loop model. The margin misses our own 55 degrees at tt and ff_hot: pending bench:stability.
   * - 4
     - The notch is far more sensitive than the 3 % tracking rows. alpha1 = 0.97 alone gives 27.4 dB. Z copies of pfet 40/1 mismatch by 2.2 % sigma, and 95 of 100 sets of 40 samples then miss 25 dB. The review also gave 23.7 dB for alpha1 = 0.97 with beta2 = 1.03, which is the planned connection's figure. In the paper's connection beta2 leaves the notch whole, and the pair gives 27.6 dB.
     - high
     - One notch budget in the sizer, summed as complex terms at fo with the random part at three sigma. R1 and R2 bodies of about 270 um2, and output PMOS gm/ID chosen from matching with the gate load fed back into the loop design.
     - tests/equations.test holds the notch function of the equation layer (``biquad::notch``) to ideal-source decks of the paper's connection: equations-notch-figure-notch_a1_0p97 reads 27.44 dB in the layer and in ngspice, and equations-notch-spice-notch_a1_0p97_b2_1p03 reads 27.62 dB in both. connection-case-4 in tests/connection.test reads 23.7 dB from the planned connection's deck and 27.6 dB from the paper's. The sizer gives R1 and R2 a body of 808 um2 each at the product point (w = 5.73 um), so that they differ by 0.23 % sigma, and sizer-width in tests/sizer.test shows that the next narrower kit width (2.85 um, 197 um2) would exceed the 0.40 % that the random part allows this line. The sizer holds the notch with every term as a vector at fo and the random part at three sigma (27.1 dB at the product point), and forty tt_mm samples of the sized schematic read at least 29.6 dB (dvcc-mismatch-2 and dvcc-mismatch-3 in tests/dvcc.test). On the schematic the sign-off reads 31.88 dB at least over its 40 tt samples (doc/benches.md). notch_depth_mc after extraction waits for the layout: pending dvcc_biquad:spec:notch_depth_mc. The AVT that the random part is sized from is in the gm/ID tables (gmid/tables/mismatch.csv), held to the kit's card and to a device of four times the area by gmid-avt-1 and gmid-avt-2 in tests/gmid.test. With AVT = 8.3 mV um a pfet 40/1 pair differs by 1.3 mV in threshold, and at 5 uA the tt table gives gm/ID = 16.6, so the currents differ by 2.2 %, as the case states.
   * - 5
     - The first CI plan took 78 to 108 minutes on two cores, against 60, because every ngspice start loads the kit in about 5 s.
     - high
     - Runs are counted (about 150). allpass, startup and stability run at tt, ss_cold and ff_hot only, and the hd3 record is the shortest coherent one.
     - .ci/run prints the time of every step, and the closing note of the unit-cell work gives one run pinned to two cores. With the block's ac and supply benches and two planted faults the sign-off runs 104 ngspice runs, and its step took 148 s pinned to two cores (doc/benches.md, CI time). With the noise, hd3 and rt benches the sign-off step ran 159 ngspice starts and took 214 s pinned to two cores in .ci/run on 86b72d6, whose whole run took 1011 s. With the tracking bench at eleven corners and the allpass and stability benches at three, the sign-off step ran 176 ngspice starts and took 168 s pinned to two cores in .ci/run on ce94f81, whose whole run took 766 s. The layout's runs are still to come.
   * - 6
     - The Z1 copy and the X stage inject their current noise into R1 at n2. Small devices give about 290 uVrms at Vo2 from 1 kHz to 1 MHz, against 200 uVrms.
     - medium
     - Noise is budgeted by device group, with area and low gm/ID on the X and Z devices and their sinks rather than on the input pairs.
     - The sizer predicts the noise at Vo2 by device group from the tables' densities: 108.2 uVrms at tt, the Z1 and Z2 stages half of it, and dvcc-filter-3 in tests/dvcc.test holds it to a .noise run of the sized schematic (110.2 uVrms) within 20 %. The densities are held at one point to .noise across a noiseless load by gmid-point-3 in tests/gmid.test. The sign-off's noise bench reads 98.49 to 126.32 uVrms over the eleven corners on the schematic (doc/benches.md). noise-tt-total, noise-tt_hot-total, noise-tt-shares and noise-tt_hot-shares in tests/noise.test run the bench at tt and tt_hot and hold it to the sizer: 110.08 against 108.18 uVrms at tt and 126.08 against 125.14 at tt_hot, within 5 %, and the share of each device group within 5 points. At tt the Z1 stage takes 29.9 % (sizer 31.2), Z2 18.0 % (19.0), X 11.6 % (12.2), the input pairs with the mirror 31.6 % (28.5) and R1 and R2 8.8 % (9.1), while the tails and the bias lines with the reference take under 0.1 %, as the sizer's model assumes.
   * - 7
     - With tracking errors the planned connection gives a denominator that differs from equation (3) of the reference paper in the sign of the first-order alpha2 and beta2 terms of omega_o and Q. In type (f) its Q sensitivity to a2 b2 is -0.5, where equation (5) gives -1.5.
     - medium
     - Case 12 shows that equation (3) belongs to the paper's connection and the plan's denominator to the planned one. The block follows the paper's connection, and the equation layer holds equations (3), (4) and (5) alone.
     - tests/connection.test (the tests named ``connection-beta2-*`` and ``connection-alpha2-*``). In tests/equations.test, equations-sens-spice-product, -unequal and -allpass hold equation (5) to .pz of ideal-source decks of the paper's connection with each of C1, C2, G1, G2, alpha1, alpha2, beta1 and beta2 at +1 % and -1 % (among them alpha2 = 1.01 and beta2 = 1.01) within 0.002, and equations-sens-case-7 reads -1.50 for a2 and b2 in type (f).
   * - 8
     - The ac bench read fo at the -90 degree point of Vo2 and Q as a peak ratio. With R2 halved it reads 367.6 kHz and 1.73 where the poles are at 450.16 kHz and Q = 1.414.
     - medium
     - fo and Q come from a second-order fit of the pole pair, checked once against .pz on the ideal netlist, and the notch is read at the fitted fo.
     - tests/equations.test holds the pole-pair fit of the equation layer to .pz on ideal-source decks within 0.1 % in every case, among them R2 = 25 kOhm, beta1 = 1.03 and beta2 = 1.01 at the product point (equations-proof-pz-product_r2_half, equations-proof-pz-product_b1_1p03 and equations-proof-pz-product_b2_1p01). equations-shortcut reads 367.6 kHz and 1.73 at the -90 degree point of Vo2 with R2 halved. The sizer's own notch reading takes the pair from the loaded network's poles, because a DVCC pole within a decade of fo bent the fit at 1 MHz; equations-notch-spice-* hold it to .pz of the 24 notch decks, and equations-notch-fit-* hold the fit of each sweep within 0.1 % of that pair. The block's ac bench (benches/ac.sp, read by benches/ac.tcl) takes fo and Q from the same fit of Vo1 and Vo2 and reads the notch at the fitted fo. It prints the -90 degree point of Vo2 and the notch there beside them as figures of no row, 316.17 kHz and 42.3 dB at tt against the fit's 314.85 kHz and 48.0 dB. Case 27 holds the fit on the transistor-level block.
   * - 9
     - Capacitance at a node that no filter capacitor holds floors the notch. In the planned connection that was n3 (300 fF gave 30.7 dB). In the paper's connection n3 is the X node, and the current into its capacitance flows through X, so both Z outputs copy it: 100 fF at n3 gives 37.1 dB and 500 fF 23.4 dB. Capacitance at n1 floors the notch at about Cn1/C2 (100 fF gives 40.0 dB), and a conductance at n3, such as a load on vo3, is copied too.
     - medium
     - Cn3 and Zx form one vector line of the notch budget (1 %), and Cn1/C2 with its 50 fF load has its own line (0.5 %). Every output drives only a buffer input, vo3 takes no resistive load, and the datasheet states the allowed load of each output.
     - In tests/equations.test, equations-notch-figure-notch_cn1_100f, -notch_cn3_100f and -notch_cn3_150f, and equations-notch-spice-notch_cn3_50f and -notch_cn3_500f hold the layer to ideal-source decks with 50, 100, 150 and 500 fF at n3 and 100 fF at n1. In tests/block.test the block's ac bench runs at tt with 0, 50, 150 and 500 fF on vo3. The notch reads 41.1, 48.0, 38.6 and 25.4 dB, and block-ac_0f, block-ac_150f and block-ac_500f hold the change of e from 50 fF to each load to the equation layer's change for the same capacitance within 25 % of its size, as a vector (from 50 fF to 500 fF, 3.99-3.79j % against 3.98-4.07j %).
   * - 10
     - A Z sink widened by 20 % moves only the DC level at Vo2 and fails no row, while doubling the Z copy fails everything. Neither makes a useful planted fault.
     - medium
     - The planted fault gives the Z1 PMOS copy one unit more per twelve units of X (about 8 %, so beta1 = 1.083 at n2), which fails notch_depth while q passes. The sink case is written as a test and listed as a miss.
     - beta1 = 1.083 gives 20.87 dB at Q = 1.091 in the layer and on the ideal-source deck (equations-notch-figure-notch_b1_1p083, equations-notch-q-b1 and equations-notch-hand-b1 in tests/equations.test), as the review states. The sized output stages are degenerated, so the fault is sized as case 24 gives it. The sink case is block-missized-sink in tests/block.test: a Z1 sink 20 % wide moves vo2 by 14.5 mV at tt and leaves fo at 314.4 kHz, Q at 1.001 and the notch at 58.2 dB, so it fails no row. The test fails and is listed as tests:miss:block-missized-sink.
   * - 11
     - At 125 C the reference starts on leakage alone, so a broken start-up leg shows only at the typical and cold corners.
     - low
     - The startup rows run at tt and ss_cold among their three corners.
     - The startup bench (benches/startup.tcl) runs at tt, ss_cold and ff_hot as own rows of the sign-off, startup_flag and startup_settle, with that reason in the rows. With the start-up leg it settles in 8.0, 10.0 and 7.5 us. startup-25 in tests/startup.test applies tests/cases/faults/no_startup_leg.patch to a copy, which writes the reference without its start-up leg, and reads started = 0 at tt and at ss_cold, while the same reference still starts on leakage at ff_hot. The rows are stretch rows until the block has a layout, because the locked pending list has no place for an own row whose layout is missing, and a planted fault of the sign-off cannot act on a stretch row. So the fault is held by the test alone for now.
   * - 12
     - The planned connection is not the paper's circuit. Equation (1) cannot tell the two apart, but with tracking errors only the connection with Y2 and Z2+ at n1 and X at n3 gives equation (3). At beta2 = 1.01 the ideal-source decks give 319.90 kHz for that connection and 316.73 kHz for the planned one, each matching its own denominator to within 0.05 %.
     - high
     - The block follows the paper's connection: Y1 and Z1+ at n2, Y2 and Z2+ at n1 with C2 to vin3, X at n3 with R2 to vin4. The equation layer, the port table, the notch budget and the X loop design are done on that connection. X then drives R2 instead of C2, so the loop load and the stability case of finding 3 change, and that part of the plan gets the same review again before sizing.
     - tests/connection.test runs both connections as ideal-source decks (tests/cases/connection_paper.sp and connection_planned.sp) at a = b = 1, beta2 = 1.01, alpha2 = 1.01 and beta1 = 1.03 against .pz. The equation layer (sizer/biquad.tcl) is built on the paper's connection, and tests/equations.test holds all thirteen types against ideal-source decks of it (the tests named ``equations-proof-*``), with equation (4) against .pz at alpha1, alpha2, beta1 and beta2 of 0.97 and 1.03. The passives and the DVCC are sized on it (sizer/passives.tcl, sizer/dvcc.tcl and the sizer notes), and tests/dvcc.test runs the sized DVCC in its type (e) connection as kit devices.
   * - 13
     - No run covers low resistors at 125 C, where the supply current is highest. The kit's low-resistor corner reads 0.850 of typical at 27 C (kit-resistor-2). Worked by hand from the card's tc1 (-2.32e-3 there, -2.47e-3 at typical) and tc2, that becomes 0.866 at 125 C, so the 35.5 uA that the budget draws at 125 C with typical resistors becomes 41.0 uA. The CI corners all use typical passives, and the flat resistor of finding 1 hides the rise in every corner run.
     - high
     - The crossing study runs the supply deck through bench rt at tt, 125 C and 1.8 V with low passives (the kit sets res and cap low together), and the sizer holds 40 uA there. With the rise of 1.69 from 27 C to 125 C of finding 2, that brings the 27 C budget at typical resistors to about 20.5 uA (40 uA / 1.69 / 1.155, by hand).
     - kit-resistor-2 in tests/kit_resistor.test holds the low corner at 0.850 of typical, and rt-unit-ll125 in tests/rt.test the rewritten R unit at ll and 125 C at 0.7990 of its 27 C value. The sizer holds the current at ll_hot, 35.27 uA at the product point (dvcc-bias-1 holds the factor by hand), and reference-block-1 and -2 in tests/reference.test run the whole block with its reference through the rewrite at ll 125 C: 35.44 uA, under 40 uA. The block's supply bench reads at most 24.21 uA over the eleven corners on the schematic, with the resistor flat (doc/benches.md). Through bench rt the supply deck reads 30.84 uA at most at the locked corners (ff_hot), and rt-bench-ll-hot in tests/rt_bench.test runs the rt bench at ll and 125 C: 35.44 uA against the sizer's 35.27 uA, and fo 526.71 kHz against 524.78 kHz. rt-bench-ll-hot-limit holds that current under 40 uA. The crossing study is not run: pending study:crossings.
   * - 14
     - ngspice gives a resistor whose value is an expression in node voltages no noise unless its instance line sets noisy=1, and the kit's res_xhigh_po body is such a resistor. In .noise one kit resistor of 31.5 kOhm gives 1.75 nV/sqrt(Hz) at 27 C, the thermal noise of its two 92 Ohm heads alone, against 22.9 nV/sqrt(Hz) for the whole resistor. The noise bench would leave out the 33 uVrms (about 38 uVrms at 125 C) that R1 and R2 add at Vo2 by the first noise estimate, so a reading of 198 uVrms could stand for about 202 uVrms.
     - high
     - The kit's instance line can't be changed, so the noise bench adds the body's 4kT/R to every res_xhigh_po of the netlist under test, as a noise current between its terminals copied from an unloaded plain resistor of the body value. One resistor alone is held to 4kT/R.
     - kit-resistor-4 in tests/kit_resistor.test holds the kit resistor's density to that of its heads within 2 %. ``ngspice::body_noise`` adds the source, and kit-resistor-8 and -9 hold one resistor alone (w = 0.69 um and the R unit) to 4kT/R of the whole resistor within 5 % at tt and 27 C, tt and 125 C and ll; it reads 0.6 to 1.1 % high, because the copied current also flows through the heads. The noise bench of the sign-off (benches/noise.tcl) adds the same source to every res_xhigh_po of the netlist under test, at the resistor corner that the run's header loads, before it runs .noise, and R1 and R2 take 8.8 % of the output noise power at tt. noise_lp after extraction waits for the layout: pending dvcc_biquad:spec:noise_lp.
   * - 15
     - A 1 % Zx rule needs a loop gain of 100 at fo and a crossover near 32 MHz, above the n3 pole at fo C2/Cn3 (21 MHz for 150 fF). A two-pole model gives 44 degrees of margin, and 32 degrees with 300 fF.
     - high
     - Zx and Cn3 are one vector line of the notch budget, since an inductive Zx cancels Cn3. The crossover is placed near the n3 pole, Cn3 is held under 200 fF, and the magnitude of Zx at fo meets the 2 % rule.
     - equations-notch-cancel and equations-notch-figure-notch_cn3_150f_zx in tests/equations.test: with Zx = 383 + j720 Ohm, 150 fF at n3 gives 41.97 dB in the layer and on the ideal-source deck, where 150 fF alone gives 33.60 dB and that Zx alone 36.2 dB, against 36.1 dB in the plan. The sizer holds Zx and Cn3 as one line and 55 degrees at every corner. Capacitance at n3 costs margin, so the sizer cancels the imaginary part of e at n1 instead (dvcc-cancel-1), and the product point misses the 2 % rule: the magnitude of Zx(fo) is 2.53 % of R2 at tt by the sizer and 2.46 % in ngspice (dvcc-tracking-2), 3.21 % at ll_hot, pending sizer:sizing with three recorded attempts. The ac bench with 0, 50 and 150 fF on vo3 is held to the equation layer as in case 9. The sign-off's tracking bench reads Zx(fo) at 2.21 to 2.88 % of R2 over the eleven corners, and the stability bench a margin equivalent of 54.19 degrees at tt, 58.07 at ss_cold and 50.91 at ff_hot from the impedance at vo3 (doc/benches.md), against our own 55 degrees: pending bench:stability. block-stability in tests/block.test holds that impedance at tt to the sizer's closed-loop Zx and loop model (``dvcc::vo3_impedance``): peak 62.99 kOhm at 19.05 MHz against 58.50 kOhm at 20.42 MHz, margin 54.19 against 58.46 degrees. With the dummy fingers in the netlists the bench reads 51.35, 55.10 and 47.93 degrees at the three corners, and block-stability misses by 7.1 degrees against 5, the listed miss tests:miss:block-stability (Block and benches, With the dummy fingers).
   * - 16
     - alpha1 and alpha2 both follow the ratio of the two tail currents, which the plan gave no area. A 10 um2 tail at gm/ID 10 spreads by 1.8 %, and all 40 samples then hold 25 dB with a probability of 0.33 to 0.75.
     - medium
     - The tail ratio is a line of the random budget, sized for about 0.35 % (a few hundred um2 per tail).
     - The tail ratio is a line of the sizer's random part. The product point's tails are 32 units of 4/2 each and spread by 0.75 % by the sizer, and forty tt_mm samples read alpha1 spreading by 0.77 % (dvcc-mismatch-1 in tests/dvcc.test). On the schematic the sign-off reads 31.88 dB at least over its 40 tt samples (doc/benches.md). notch_depth_mc after extraction waits for the layout: pending dvcc_biquad:spec:notch_depth_mc.
   * - 17
     - Budget entries: 0.1 uS at n2 gives 43.0 dB, not 46.0 (that is the figure at n3), and conductance at n3 had no line, although both Z outputs copy it. 0.4 uS of X output conductance gives 34 dB, and a 1 MOhm load on vo3 26 dB.
     - low
     - The table was corrected, a line for conductance at n3 added, vo3 takes no resistive load, and X is cascoded together with the Z outputs where they are.
     - The equations-notch-figure-* tests in tests/equations.test hold every line of the plan's notch table and these figures to ideal-source decks within 0.5 dB, in the layer and in ngspice: 0.1 uS at n2 43.02 dB, at n3 46.02 dB, 0.4 uS at n3 33.98 dB and 1 uS at n3 26.02 dB.
   * - 18
     - A reading of 1.110 and 0.882 of R(27 C) at -40 C and 125 C was taken to show that bench rt applies the tempco twice. Those runs loaded the kit's older model set, which puts tc1 = -1.47e-3 on the instance line. The continuous set, which the sign-off runs load, reads 31.51, 31.52 and 31.49 kOhm at -40, 27 and 125 C, so the tool row of case 1 stands.
     - wrong as stated
     - The two model sets disagree on tc1. The plan takes R(T) from the continuous card, the set the sign-off loads and the larger current rise, and the rt rewrite refuses to run unless a lone kit resistor reads flat in the model set it is given.
     - kit-resistor-3 in tests/kit_resistor.test holds the flat resistor in the continuous set. ``rt::check_flat`` runs a lone R unit at -40, 27 and 125 C in the model set that it is given and refuses unless it reads within 0.5 % of the flat body. rt-flat-1 in tests/rt.test passes the continuous set (0.9997 and 0.9982), rt-flat-2 refuses the older set with the ratios it read (1.1092 and 0.8813), and the rt-flat-judge tests hold the decision just inside and just outside 0.5 %.

   * - 19
     - No probe point meets the magnitude of Zx(fo) under 2 % of R2, 55 degrees of margin and the notch over 40 samples together (1.2 to 1.4 kOhm at 55 to 64 degrees). A sizer that refuses and writes nothing would leave the reference and every later step without a design.
     - high
     - The sizer refuses only requests that no design can serve. Otherwise it writes its best design with the unmet binding rows and their predicted figures named, exits with status 2, and each such row stays in the pending list with its best figure until three recorded attempts show it met or out of reach. No limit moves.
     - sizer-command-unmet in tests/sizer.test reads the unmet row q_rt and its figure from design.tcl, with status 2, through a limits file of the tests whose q_rt row starts at 1.0101, and sizer-command-next shows the sizer taking a later design that meets such a row where one exists. At the product point the sizer writes its best DVCC and names x_port (3.21 %) as unmet with status 2 (dvcc-product-1 in tests/dvcc.test), and the pending row sizer:sizing holds it. Beside it the sizer writes the X-port error as the requirements give it, 1/(gm R2), read as Re(Zx) at 1 kHz over R2, at every corner in design.tcl and on its output (sizer-command-x-error and sizer-command-x-error-output), 1.30 % at tt, and the tracking bench reads 1.011 % (block-tracking-x-error). The own rows that the new benches miss, stability_margin, allpass_flatness and allpass_phase, stay on the pending list with their figures (bench:stability and bench:allpass).
   * - 20
     - The current table put the bias distribution at 0.5 uA, while the probes fed 7 uA of bias legs that the plan mirrors 1:4 (1.75 uA). With the probes' 16.8 uA the block comes to 20.05 uA at 27 C and 39.1 uA at 125 C with low resistors, 2 % under the row. A hot-current check made from UT/R by the sizer's own formula could not fail.
     - high
     - The table follows the probe figures and states how thin the margin is. The hot current is checked by simulating the DVCC with its reference through the rt rewrite at 125 C with low resistors, beside the sizer's prediction.
     - The sizer's current comes from its own devices, bias legs and sized reference (doc/reference.md): 18.06 uA at 27 C and 35.27 uA at ll_hot at the product point, 37.2 uA with the leg current at three sigma. reference-block-1 in tests/reference.test simulates the DVCC with its reference and passives through the rt rewrite at ll and 125 C and holds the whole current from vdd (35.44 uA) to the sizer within 10 %, and reference-block-2 holds it under 40 uA. rt-bench-ll-hot in tests/rt_bench.test reads the same point through the sign-off's rt bench, 35.44 uA against the sizer's 35.27 uA within 3 %.
   * - 21
     - The DVCC sizing's second simulation compares noise with the resistor noise source of case 14, which nothing built yet, and needs flicker densities.
     - high
     - The noise source is built with that second simulation, and one resistor alone is held to 4kT/R. The densities come from the gm/ID tables at 1 kHz and 1 MHz, a flicker and a white part fitted from the two.
     - The body noise source and its one-resistor tests (kit-resistor-8 and -9 in tests/kit_resistor.test) are built with the DVCC sizing's second simulation, whose noise at Vo2 dvcc-filter-3 in tests/dvcc.test holds to the sizer within 20 %. The densities at 1 kHz and 1 MHz are in the gm/ID tables, held at one point by gmid-point-3 in tests/gmid.test.
   * - 22
     - The started flag asked for the bias current within 5 % of its final value and n1, n2 and n3 near vcm. A reference that never starts has a final value of zero, and with no current every filter node sits at vcm through R1 and R2, so a dead block passes.
     - high
     - The flag needs the reference current within 5 % of the operating point found from the intended solution and above half of the sizer's value at that corner, every DVCC tail above half of its sized current, and the filter nodes near vcm.
     - ``startup::started`` in benches/startup.tcl takes the draw of the reference after the ramp against the draw at the operating point found from the intended solution (an operating point with nodesets at the intended nodes), and against half of the sizer's draw at that corner, and n1, n2 and n3 against vcm. Since case 29 the DVCC's draw through a source in its vdd pin stands for the two tails: it is held above half of the sizer's value for the DVCC at that corner and, because one tail off takes only 2 of its 16 uA, within 5 % of its own draw at the intended point. startup-2 to -8, -31 and -32 in tests/startup.test hold each of these just inside and just outside its limit, startup-6 a DVCC with one tail off and either draw dead with the other running, and a missing or garbled figure or sizer's value fails. The fault without the start-up leg reads started = 0 at tt and ss_cold (startup-25): with it the reference stays dead and n1 sits near 0 V, while n2 and n3 stay at vcm.
   * - 23
     - R1 and R2 are whole numbers of one R unit, but the Zx cancellation shortens R2 by 1 to 3 %, which a unit of several kOhm cannot reach, and the halved_r2_tiles fault would miss a trim part.
     - medium
     - R2 is whole units and one trim segment of the unit's width, set by the sizer at 0.5 % or better, and the fault halves both.
     - In tests/sizer.test, sizer-trim-resolution reaches every R2 from 48.5 to 50 kOhm within 0.25 % (one 5 nm step of the segment is 1.76 Ohm), sizer-trim-gapless every R2 from one unit and a shortest segment up to 20 kOhm within 1 Ohm, and sizer-spice-trimmed-tt-27 runs a design with a segment as kit devices. The fault halved_r2_tiles (tests/cases/faults/halved_r2_tiles.patch) halves R2's units and its segment in the emitter, which writes the passives' netlist and the tile counts alike, and emitter-halved-r2 in tests/emitter.test reads four units and a 6.905 um segment in both. The sign-off catches it on spec:q of the schematic: Q from 1.616 to 1.686 at the eleven corners.

   * - 24
     - missized_z_mirror as "8 % more Z1" assumed an undegenerated copy. The sized output stages carry one R unit each (gm Rs about 0.23), so 8 % more width gives about 6.5 % more current and beta1 of about 1.055, a notch of 24.2 to 25.0 dB at the pole, on the limit.
     - high
     - The patch is sized for beta1 of about 1.09 on the degenerated stage, about 20 dB at Q of about 1.08.
     - tests/cases/faults/missized_z_mirror.patch writes the first of Z1's four units 7 um wide instead of 4 um, about 19 % more width. block-missized-z in tests/block.test reads beta1 = 1.083 - 0.002j on the tracking copies at tt, and on the block Q = 1.097 and a notch of 20.1 dB, with q inside its row. 6.5 um gave beta1 = 1.070 and 21.7 dB at tt in the same test before the patch was settled. The sign-off catches the fault on spec:notch_depth of the schematic: 19.19 to 20.84 dB at the eleven corners, where the same runs print Q from 1.091 to 1.107.
   * - 25
     - The allpass bench was to take its block from a type (f) request of the sizer, which writes no DVCC for any type but (e) and keeps the design whose impedance level is nearest 50 kOhm, so it would not return the product's R1, C1 and C2 with R2 halved.
     - high
     - The emitter writes the allpass variant from the product's design, with the same dvcc and bias_reference and R2 at half, listed as its own cell.
     - emitter-allpass-r2, -rest, -ports, -single and -unreached in tests/emitter.test: the emitter writes dvcc_biquad_allpass from the product's design, with the same dvcc and bias_reference and R2 at half (4 units and a 13.955 um segment), and refuses a half R2 that the segment cannot reach. The variant is its own cell in signoff/dvcc_biquad.toml, and the allpass bench runs on it at tt, ss_cold and ff_hot: fo 438.90 to 440.91 kHz, Q 1.503 to 1.555, flatness 0.82 to 1.35 dB and phase at fo -183.51 to -185.18 degrees (doc/benches.md). Flatness and phase miss our own bounds: pending bench:allpass. block-allpass in tests/block.test holds it at tt to the equation layer, and its vector check of H(fo) + 1 misses at 27.5 % against 25 % (tests:miss:block-allpass).
   * - 26
     - Benches that drive the DVCC's own pins break the X loop inside it, give the locked rows on dvcc_biquad no value, and cannot run on the extracted block, which is one flat netlist.
     - high
     - Every bench reads the block through its ports alone.
     - The emitter writes the block as the subcircuit dvcc_biquad with the ports of the block table (build/product/dvcc_biquad.spice, emitter-block-ports and emitter-block-wiring in tests/emitter.test), and every bench instantiates it alone with 50 fF on each output and reads its ports. The tracking bench reads beta1 and beta2 from the vin1 to vin4 sources and the loads' 0 V sources, and alpha1, alpha2 and Zx from Vo1 to Vo3 under three patterns, because two would fold Zx into alpha. It gives the four tracking rows of dvcc_biquad their values at every corner. block-tracking-alpha, -zx and -beta in tests/block.test hold it at tt to the tracking deck of tests/dvcc.test (alpha within 0.001, Zx within 5 %) and to the DVCC's pin currents (beta within 0.0001). The stability bench drives vo3 alone, and block-stability holds it to the sizer's Zx.
   * - 27
     - The pole-pair fit was held only against .pz of ideal netlists, which have no third pole, while the DVCC's own poles are what bias it. Near the zero the notch error is about 2Q times the distance from fo, so a bias of 0.3 % in fo moves the notch by several dB.
     - high
     - The fit is held once on the sized transistor-level block: its fo against .pz at tt within 0.05 %, or against a fit with a third real pole over a wider band where .pz cannot run.
     - .pz does not run on the transistor-level block. At tt it returned 1117 poles, 575 of them in the right half-plane, and its nearest pair lay at 331.7 kHz and Q = 0.90 (a run of 2026-12-25, 66 s). block-third-pole in tests/block.test therefore fits the bench's wide sweep (10 kHz to 10 MHz) with the pair and one more real pole (``biquad::fit_third``) and holds the bench's fo to it within 0.05 %: 314.852 kHz against 314.777 kHz at tt (0.024 %), with the third pole at 4.69 MHz and Q 1.0028 against 1.0029. The equations-fit-third-* tests hold that fit to synthetic responses with known poles.
   * - 28
     - The hd3 floor was a clean sine through a linear element, which carries no solver error and reads far below any circuit, so the check could not fail.
     - high
     - The floor comes from the circuit: the run at half amplitude and at a tenfold tighter reltol.
     - Bench hd3 (benches/hd3.sp with benches/hd3.tcl) runs at full amplitude, at half amplitude and at reltol 1e-4 in one ngspice start, and reports the reading as the floor when it does not fall by 12 +/- 2 dB at half amplitude or moves by more than 1 dB with reltol. The plan gives the fall as 6 dB, but a cubic term's HD3 = a3 A^2 / (4 a1) falls by 12 dB in dBc (the harmonic's own level by 18 dB), and a floor of fixed level rises by 6 dB in dBc. hd3-cubic60 and hd3-cubic80 in tests/hd3.test run the bench's deck on a stand-in block whose Vo2 has a known cubic term and read -60.02 and -80.00 dBc against -60.00 and -80.00 from a3 A^2 / (4 a1), falling by 12.02 and 12.04 dB (a run of tests/hd3.test alone on 2026-12-25, which prints them), and hd3-linear shows a linear stand-in reported as the floor. On the block the sign-off reads -108.98 dBc at most (sf_cold), a fall of 12.3 to 13.3 dB at every corner and a floor 34 to 47 dB under the reading (doc/benches.md).
   * - 29
     - The reference bench reads the start-up leg through @m probes inside the reference, and the start-up bench reads each tail through @m probes inside the DVCC. The extraction renames every device, so once either cell has a layout the probe is an ngspice error that voids the run, and the started flag loses its inputs.
     - high
     - Before the reference's layout is listed, both benches read only what an extraction keeps: currents in sources placed in each cell's vdd and in the two bias lines, and inner net voltages by their schematic names.
     - Both benches read only sources of their own and labelled nets. The startup bench reads the DVCC's draw through Vdvcc in its vdd pin in place of the tail probes (case 22). The reference bench (benches/reference.tcl) copies the voltages of ng, start and pg onto a lone pull-down and a lone injector sized from the sizer's subcircuit, each behind its own 0 V source, and refuses a netlist whose reference lacks one of those nets. reference-bench-12 in tests/reference.test holds the copies at tt to the device probes that the bench read before, within 5 % for each device once ngspice's gmin across the injector's drain junction is added, and the sign-off on 85b1082 reads every other figure of both benches as before to the last printed digit (Bias reference, Benches). startup-25 still catches the fault without the start-up leg. Since the reference is laid out, both benches read its extraction, with its inner nets labelled by the tiler (doc/layout.md), and the DVCC's schematic in the sign-off of the .ci/run on 6f455fb. Their rows stay stretch rows until the DVCC has a layout (pending rows layout:tiler and layout:dvcc_biquad). On that extraction the started flag reads 0 at ss_cold, where the reference has not started after the 200 us ramp, pending bench:startup.
   * - 30
     - The fault entries halved_r2_tiles and missized_z_mirror are built with make netlist, and the layout targets did not depend on tiles.tcl. Once the block has a layout, both rows would be read on the clean extraction and neither fault would be caught.
     - medium
     - make's layout targets depend on tiles.tcl, the sizer's subcircuits and the tiler's scripts, and every fault's build remakes the netlist and the layout.
     - The passive cells' targets in the Makefile depend on build/product/tiles.tcl and on the painter's scripts, and the target of biquad_passives on the tile counts, its subcircuit and every script of the tiler, so a copy whose patch reaches any of them redraws the cell. Every fault entry, halved_r2_tiles, missized_z_mirror and cut_mim_spacing, builds with ``make netlist layout``, and all three are caught in the sign-off of the .ci/run on adb9790 (faults 3 of 3). removed_guard_segment, whose patch leaves one segment out of a ring in the tiler, builds the same way and runs the guard-ring check as its command (doc/layout.md), and the four are caught in the sign-off of the .ci/run on 9a31106 (faults 4 of 4). The target of bias_reference depends on the same files, and shorted_ref_resistor, whose patch joins the reference resistor's two end tracks in the tiler, builds the same way and must fail lvs of bias_reference. The five entries are caught in the sign-off of the .ci/run on 6f455fb (faults 5 of 5). The DVCC and the block get their layouts later (pending rows layout:tiler and layout:dvcc_biquad), and the same builds remake them.
   * - 31
     - The allpass variant is a cell with rows of its own, and no layout issue drew it. Its rows would fail once they read its extraction, and on the product block's extraction the bench would read type (e) in place of the allpass poles.
     - medium
     - The tiler builds the variant from its own tile counts with the same scripts, and it is listed with that layout with the block's.
     - Not built yet, held by the pending rows layout:tiler and layout:dvcc_biquad. The painter of the passive cells draws a trim segment at any length of the sizer's range (built-trim_shortest and built-trim_longest in tests/passive_cells.test), which the variant's R2 segment of 13.955 um lies within.
   * - 32
     - The plan widened one Z1 unit to about 6 um for missized_z_mirror, the Layout section to 7 um. A netlist at one width and a layout at another make LVS of the fault copy fail too.
     - low
     - One width, the netlist patch's 7 um, and the tiler part of the patch draws the same unit.
     - tests/cases/faults/missized_z_mirror.patch writes 7 um, and block-missized-z in tests/block.test reads beta1 and q under it (case 24). The tiler part of the patch is held by the pending row layout:tiler.
   * - 33
     - The CI table counted fewer simulations and layout builds than the sign-off makes.
     - low
     - The table was recounted from the measured starts, and each layout issue times the sign-off on two cores again.
     - The time of each step of .ci/run, pinned to two cores, in doc/benches.md (CI time), taken again for the passive cells and for the tiled biquad_passives with its third fault.
   * - 34
     - No document stated what may drive the inputs, load the outputs or supply the block, and the start-up miss named ss_cold alone.
     - low
     - Stated in the port table (Block and benches), README and Bias reference.
     - Documents alone, no run.

The reviewers also worked these cases and found no fault: the connection reproduces equation (1) for all four inputs and three outputs, the allpass point of 450.16 kHz at Q = 1.414 is right, the input-pair tail keeps at least 0.10 V at fs and -40 C with a 0.8 V input, HD3 at 10 kHz has a large margin, and a shorted reference resistor alone draws 35 to 41 uA.
