# Bias reference

The reference is a beta multiplier in weak inversion with a res_xhigh_po resistor, and it feeds the DVCC's two bias legs through PMOS mirror lines. The sizer sizes it from the DVCC's bias currents (package `reference`, sizer/reference.tcl) and writes it as the subcircuit `bias_reference` of kit devices, one instance per unit and each unit transistor with the two dummy fingers of its cell, to build/product/bias_reference.spice.

## Circuit

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | 0 V, substrate |
| bias_tail | output | current into the DVCC's tail diode (one unit, mirrored to both tails) |
| bias_sink | output | current into the DVCC's sink leg (one unit and its R chain, mirrored to the three sinks) |

- The core has two legs. M1 is a diode-connected nfet (gate and drain at ng), M2 has K times its units with Rref from its source (src) to vss, and two equal PMOS legs (M3 diode-connected at pg, M4 its copy) make the leg currents equal. Every transistor is a unit cell of W = 4 um and L = 2 um.
- Below threshold M1 and M2 differ in Vgs by n UT ln K, which falls across Rref, so each leg carries I = n UT ln K / Rref. M2's body stays at vss. With the kit's model the slope factor does not cancel against M2's body effect, and n is about 1.3 here (reference-core-1 and reference-rt-1).
- The tail line and the sink line are PMOS units on pg, each a whole number of the mirror's unit current. Each line is decoupled to vss by cap_mim_m3_1 C units, so that the X and Z outputs do not couple through the sinks' common gate.
- The start-up leg has three units. A pfet pull-up from pg to the node start has its gate on ng, an nfet pull-down from start to vss mirrors M1, and an nfet injector from pg to vss has its gate on start. While the core is dead, pg sits high and ng low, so the pull-up conducts, start rises and the injector pulls pg down, which turns on M3 and M4 until the loop runs. Once the core runs, pg minus ng is far below the pull-up's threshold (its body is at vdd), the pull-down holds start at vss and the injector is off.
- An injector from vdd into ng was tried first. Its gate can rise no higher than pg, and its source rises with ng, so at ss and -40 C it was left with about 0.5 V of gate drive, and the reference took 50.3 us to settle after a 10 us ramp (a run of the startup bench on 2026-12-25). Pulling pg down instead gives the injector all of start's voltage, and the same ramp settles in 10.0 us.

Every current of the DVCC is a copy of the leg current, which goes as T / R(T). It rises 1.69 times from 27 C to 125 C with R(T) of the card, and 1.95 times at ll and 125 C. The corner runs of the sign-off see the resistor body flat, where the current follows T alone.

## Sizing

The DVCC's sizing gives the two line currents at tt and 27 C: its tail current over the tail units, and its output current over the sink units. The sizer takes the mirror's unit current as the tail line over the fewest tail-line units (at most 8) that make the sink line a whole number of units within 0.5 %. Each core leg has the whole number of PMOS units nearest to 0.5 uA, and M1 the same number of nfet units, so that its units carry the mirror's unit current. For K of 4 and 8 it finds Rref from the gm/ID tables (M1's and M2's Vgs at their current densities, M2 at the body bias of its drop on Rref, M1 at its own drain voltage), as whole R units and a trim segment of the R unit's width, and takes the smaller area whose leg current spreads by at most 2 % sigma. Where neither does, it takes the smaller sigma and names the rule unmet (exit status 2), as for the sizer's other rules. The spread adds the M1 to M2 offset over the drop on Rref and the PMOS leg offset, which moves the drop by n UT times the current ratio, a share 1 / ln K. Each line gets the C units that put its pole, with the line's own resistance, at fo or below (at most 12).

At every corner the sizer solves the leg current from the same tables with Rref at R(T) and flat. The block's current there is its current at tt and 27 C times the leg current's ratio. The reference's rules are:

| Rule | Limit |
|---|---|
| sigma of the leg current | 2 % |
| start-up leg once running, bound from the pfet table at Vsb = 0 | 50 nA at every corner |
| pull-down current over that bound | at least 4 at every corner |
| block current at three sigma of the leg current | 40 uA at every corner, ll_hot among them |

The bound on the start-up leg leaves out the pull-up's body effect, so it lies above the device's current: 10.7 nA at ff_hot against 0.55 nA in the sign-off's run and 0.23 nA through the rewrite. The DVCC's own current rule and its screen also hold the worst corner at three times the 2 % rule, 6 % above the nominal current.

The product point (`tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product`, run on 2026-12-25) gives:

| Part | Device | Units | Current per unit at tt, 27 C |
|---|---|---|---|
| M1 | nfet_01v8 4/2 | 8 | 62.5 nA |
| M2 (K = 4) | nfet_01v8 4/2 | 32 | 15.6 nA |
| M3, M4 | pfet_01v8 4/2 | 8 each | 62.5 nA |
| tail line | pfet_01v8 4/2 | 1 | 62.5 nA |
| sink line | pfet_01v8 4/2 | 16 | 62.5 nA (1 uA in all) |
| start-up pull-up, pull-down, injector | pfet, nfet, nfet 4/2 | 1 each | |
| Rref | res_xhigh_po R units | 19 and a 3.915 um segment | 96.4 kOhm |
| decoupling | cap_mim_m3_1 C units | 2 on the tail line, 8 on the sink line | 1.0 pF and 4.0 pF |

The leg current spreads by 1.82 % sigma. K = 8 would need 140 kOhm and twice M2's units, and it spreads by 1.21 %. The reference draws 2.06 uA at tt and 27 C (two legs of 0.5 uA and the two lines), and the whole block 18.06 uA.

| Corner | Leg (uA), R(T) | Leg (uA), flat | Block (uA), R(T) | Block (uA), flat | Start-up bound (nA) |
|---|---|---|---|---|---|
| tt | 0.500 | 0.500 | 18.06 | 18.06 | 0.03 |
| tt_cold | 0.335 | 0.397 | 12.11 | 14.33 | 0.02 |
| tt_hot | 0.843 | 0.658 | 30.44 | 23.78 | 5.2 |
| ss_cold | 0.335 | 0.396 | 12.09 | 14.29 | 0.01 |
| ss_hot | 0.841 | 0.657 | 30.39 | 23.74 | 2.5 |
| ff_cold | 0.336 | 0.397 | 12.14 | 14.36 | 0.02 |
| ff_hot | 0.844 | 0.659 | 30.49 | 23.81 | 10.7 |
| sf_cold | 0.337 | 0.399 | 12.17 | 14.40 | 0.01 |
| sf_hot | 0.845 | 0.660 | 30.54 | 23.85 | 1.9 |
| fs_cold | 0.334 | 0.395 | 12.05 | 14.26 | 0.02 |
| fs_hot | 0.840 | 0.656 | 30.34 | 23.70 | 13.5 |
| ll_hot | 0.976 | 0.777 | 35.27 | 28.08 | 3.7 |

At ll_hot the block's current at three sigma of the leg current is 37.2 uA, under the specification's 40 uA.

## R(T) rewrite

ngspice drops tc1 and tc2 of the res_xhigh_po body, whose value is an expression in v(t1,t2), so a kit resistor reads flat from -40 C to 125 C in the continuous model set that the sign-off loads. `rt::rewrite TEXT SECTION TEMPERATURE` (package `rt`, sizer/rt.tcl) gives every res_xhigh_po instance of a netlist the body length that reads R(T) of the card at that section's sheet: the body length (l minus 0.0592 um) is scaled by the card's law at T over that at 27 C. The heads keep their own law, which ngspice applies. A text at 27 C comes back unchanged. Any other ends in a marker line, and a text with that line is refused, so that the law is never applied twice. A line that cannot be read, a continuation of such a line, m or mult other than 1, a w or l that is missing or no number, a kit wrapper of fixed width and an unknown section fail with the line named.

`rt::apply` rewrites and then checks once for each model set that a lone R unit reads flat there at -40, 27 and 125 C within 0.5 % of the flat body (`rt::check_flat`), and refuses otherwise. The kit's older ngspice model set puts tc1 = -1.47e-3 on the instance line, which ngspice applies, so the law would count twice there. The two sets disagree on the law, and we take the continuous card's, the set that the sign-off loads and the larger current rise.

`make test` on 2026-12-25 (tests/rt.test) read, as R(T) over R(27 C) of the whole resistor with its heads:

| Run | R unit as placed | R unit rewritten | w 1.0 um, l 10 um as placed | rewritten |
|---|---|---|---|---|
| tt, -40 C | 0.9997 | 1.1756 | 0.9998 | 1.1762 |
| tt, 125 C | 0.9982 | 0.7843 | 0.9987 | 0.7842 |
| ll, 125 C | 0.9981 | 0.7990 | 0.9987 | 0.7989 |

The card's body ratios are 1.178 and 0.784 at tt and 0.799 at ll and 125 C, and the tests hold each resistor within 1 % of the body and heads by hand. The continuous set passes the flat check (0.9997 and 0.9982), and the older set is refused (1.1092 and 0.8813).

## Second simulation

tests/reference.test sizes the product point and runs it as kit devices through the rewrite: the reference alone, with each line into one nfet diode unit, at tt -40, 27 and 125 C, at ll 125 C and at ff 125 C, and the whole type (e) block (DVCC, reference and passives, 50 fF on every output, inputs at vcm) at ll 125 C and tt 27 C. The figures are from runs on 2026-12-25.

| Run | ngspice | Sizer | n UT ln 4 / R(T) by hand, n = 1.3 |
|---|---|---|---|
| leg, tt -40 C | 0.323 uA | 0.335 uA | 0.320 uA |
| leg, tt 27 C | 0.494 uA | 0.500 uA | 0.483 uA |
| leg, tt 125 C | 0.852 uA | 0.843 uA | 0.818 uA |
| leg, ll 125 C | 0.985 uA | 0.976 uA | 0.944 uA |
| leg, ff 125 C | 0.855 uA | 0.844 uA | 0.818 uA |
| start-up leg once running, ff 125 C | 0.23 nA | bound 10.7 nA | |
| block from vdd, ll 125 C | 35.44 uA | 35.27 uA | |
| block from vdd, tt 27 C | 17.74 uA | 18.06 uA | |
| one tail, tt 27 C | 1.90 uA | 2.00 uA | |

The tests hold the leg within 15 % of the hand figure and 5 % of the sizer, the start-up leg under the sizer's bound and 50 nA, the rise from -40 C to 125 C within 8 % of the ratio of T over R(T), the block at ll 125 C within 10 % of the sizer and under 40 uA, and at tt the block within 5 %, the tail within 8 % and n1 within 1 % of vcm. The tail reads 5 % low, most likely because the tails' drains sit near 0.29 V (the X pair's source in tests/dvcc.test) and their diode's at its gate, near 0.47 V.

## Benches

Two benches of the sign-off (signoff/dvcc_biquad.toml) run on the three subcircuits that `make netlist` writes, wired as the type (e) block with every input at vcm and 50 fF on every output. The extraction of a cell renames its devices, so both benches read only what it keeps:

- currents in 0 V sources that the bench places in each cell's vdd pin (Vref for the reference, Vdvcc for the DVCC) and in the two bias lines between them (Vtail, Vsink),
- the reference's inner nets ng, pg, src and start by their schematic names, which the layout will label.

The two benches therefore run unchanged once the reference and the DVCC have layouts.

- reference (benches/reference.tcl, a command bench that runs the deck benches/reference.sp) is an operating point at every locked corner. It prints the whole block's draw from vdd (idd_ua), the reference's (iref_ua) and the DVCC's (idvcc_ua), the two lines (itail_na, isink_na) and the start-up leg once running (istart_na). The row startup_leg (50 nA) holds the start-up leg at every corner. The whole block's current is held by the specification's supply_current row on the block's supply bench (Block and benches, Benches), which reads the same figure.
- startup (benches/startup.tcl, a command bench) ramps vdd from 0 V to 1.8 V in 10 us without a nodeset and runs 200 us. It first finds the intended operating point, an operating point with nodesets at ng, pg and src from a plain operating point and at vcm for n1, n2 and n3. It prints settle_us, the time after which the reference's draw stays within 5 % of its draw at the intended point, and started. The rows startup_flag and startup_settle (our own 50 us bound) run at tt, ss_cold and ff_hot, with that reason in the rows.

### Start-up leg

The pull-down and the injector are copied in the deck. E sources put the voltages of ng, start and pg on a lone pull-down (drain on start, gate on ng) and a lone injector (drain on pg, gate on start), each with its source and body at ground and its drain behind its own 0 V source. istart_na is the sum of the magnitudes of the two drain currents, which are printed as well (ipulldown_na, iinject_na). The copies take the model and every parameter of the start-up devices from the sizer's build/product/bias_reference.spice, one copy per unit, so no size is written into the bench. A missing device, a w or l that is missing, garbled or given twice, a continued line and a device on a net that the deck does not copy fail the bench. Before the run the bench checks that the netlist's bias_reference holds ng, pg and start. An E source on a net that is not there controls from a node of its own, which a plain run refuses as singular but which reads 0 V under a shunt option, and the copy would then read a plausible current.

Once running at tt and every cold corner, the leg sits at ngspice's floor, and the copies show what it is made of. The pull-down carries 1.810 pA, about gmin (1e-12 S) of the pull-up's drain junction across 1.8 V, and its copy, at the same start voltage (0.86 uV at tt), carries the same. The injector's copy is read at its drain terminal, which adds gmin across its drain junction at v(pg) that the device's [id] leaves out. So the copies read 0.7 to 1.1 pA above the device probes that the bench read before. tests/reference.test runs the bench at tt on the schematic and, as a second simulation, the same block through those probes (reference-bench-12). Each device is compared on its own, the injector's probe with gmin times v(pg) added, within 5 %, which a factor of 2, a swapped sign or a copy on a wrong net misses by far. The same test run holds idd_ua to iref_ua plus idvcc_ua within 1e-6, and the DVCC's draw within 5 % of the sizer's (reference-bench-13). reference-bench-12 printed, in `make test` on 85b1082:

| Device at tt | Copy in the bench (pA) | Probe [id] (pA) | Probe and gmin v(pg) (pA) |
|---|---|---|---|
| pull-down | 1.810 | 1.810 | 1.810 |
| injector | 1.131 | 0.264 | 1.122 |
| start-up leg | 2.941 | 2.074 | 2.932 |

v(pg) reads 0.858 V there, and the pull-down's drain junction adds nothing because start sits at 0.86 uV.

### Started flag

started is 1 only if, at the end of the 200 us run:

- the reference's draw is within 5 % of its draw at the intended point and above half of the sizer's draw at that corner,
- the DVCC's draw through Vdvcc is within 5 % of its draw at the intended point and above half of the sizer's value at that corner,
- n1, n2 and n3 are within 50 mV of vcm.

A dead reference leaves n2 and n3 at vcm, and the filter has a second DC solution, so no one of these alone is enough (Design review, case 22). The sizer's values are flat-body figures of build/product/design.tcl, because the corner runs see the resistor body flat. The reference's is `reference figures CORNER flat draw`. The DVCC's is its draw at tt (`dvcc typical dvcc_current`, two tails and three output stages, 16.0 uA) times the reference's leg ratio at the corner (`reference figures CORNER flat ratio`), which is how the sizer scales the block's current, and it equals the block's flat current less the reference's flat draw (startup-37).

The DVCC's draw replaces the two tail probes, which were each held above half of the sized tail current. The half bound is kept for the sum, but one tail off takes only 2 of the 16 uA (12.5 %), which that bound passes. The DVCC is therefore also held within 5 % of its own draw at the intended point, as the reference is, which one tail off misses and which leaves the model error of the sizer out (the DVCC reads 5.5 % under the sizer at ss_cold). At ss_cold its draw enters that band 38 us into the run, so the 200 us run leaves a wide margin.

### Figures

Every row of these benches is a stretch row while the block has no layout, so the sign-off prints it and it gates nothing. The sign-off judges a row on a cell without a layout twice, as the row (which fails until there is a layout) and as the row on the schematic, and the locked pending list has no place for the first. tests/startup.test holds the flag and the fault in `make test`.

`signoff run signoff/dvcc_biquad.toml --only spec` on 85b1082 (SIGNOFF PARTIAL, every own row of these benches met on the schematic) read, with the resistor body flat as in every corner run of the sign-off:

| Corner | Reference draw (uA) | DVCC draw (uA) | Sizer's DVCC, flat (uA) | Tail line (nA) | Sink line (nA) | Start-up leg (nA) | Block from vdd (uA) | Sizer's block, flat (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.031 | 15.71 | 16.00 | 61.8 | 984 | 0.0029 | 17.74 | 18.06 |
| tt_cold | 1.570 | 12.06 | 12.69 | 47.7 | 760 | 0.0026 | 13.63 | 14.33 |
| tt_hot | 2.738 | 21.32 | 21.06 | 83.4 | 1328 | 0.234 | 24.06 | 23.78 |
| ss_cold | 1.562 | 11.97 | 12.66 | 47.5 | 757 | 0.0025 | 13.53 | 14.29 |
| ss_hot | 2.727 | 21.20 | 21.03 | 83.1 | 1323 | 0.104 | 23.93 | 23.74 |
| ff_cold | 1.578 | 12.15 | 12.72 | 48.0 | 764 | 0.0026 | 13.72 | 14.36 |
| ff_hot | 2.751 | 21.46 | 21.09 | 83.8 | 1334 | 0.551 | 24.21 | 23.81 |
| sf_cold | 1.567 | 12.08 | 12.75 | 47.6 | 759 | 0.0025 | 13.65 | 14.40 |
| sf_hot | 2.735 | 21.35 | 21.13 | 83.3 | 1326 | 0.127 | 24.08 | 23.85 |
| fs_cold | 1.573 | 12.03 | 12.63 | 47.8 | 762 | 0.0026 | 13.61 | 14.26 |
| fs_hot | 2.745 | 21.32 | 20.99 | 83.7 | 1332 | 0.779 | 24.06 | 23.70 |

The reference's draw, the lines and the block read as they did with the device probes, to the last printed digit. Only the start-up leg moved. The bench with the probes, run as `signoff sim signoff/dvcc_biquad.toml reference` on 9a31106, read:

| Corner | Start-up leg with probes (nA) | With copies (nA) | Moved (pA) |
|---|---|---|---|
| tt | 0.00207 | 0.00294 | +0.87 |
| tt_cold, ss_cold, ff_cold, sf_cold, fs_cold | 0.00181 | 0.00252 to 0.00260 | +0.71 to +0.79 |
| tt_hot | 0.2331 | 0.2341 | +1.04 (0.4 %) |
| ss_hot | 0.1033 | 0.1043 | +1.03 (1.0 %) |
| ff_hot | 0.5502 | 0.5513 | +1.04 (0.2 %) |
| sf_hot | 0.1256 | 0.1266 | +0.99 (0.8 %) |
| fs_hot | 0.7777 | 0.7787 | +1.08 (0.1 %) |

The move is gmin across the injector's drain junction, about 1 pA at v(pg), which is 40 % of the floor at tt and the cold corners and at most 1 % where the leg carries its own current at 125 C. The sizer puts the block 5 % high at the cold corners and 1 to 2 % low at the hot ones, and the DVCC alone 4.5 to 5.5 % high and 0.8 to 1.7 % low. Its reference draw from the tables reads 4 % over ngspice at -40 C, and the DVCC's tails read 5 % under their sized current at tt (Second simulation).

| Corner | settle_us | started | Reference draw at the end (uA) | At the intended point (uA) | DVCC draw at the end (uA) | At the intended point (uA) | Sizer's DVCC (uA) |
|---|---|---|---|---|---|---|---|
| tt | 8.0 | 1 | 2.0307 | 2.0307 | 15.709 | 15.709 | 16.000 |
| ss_cold | 10.03 | 1 | 1.5624 | 1.5624 | 11.973 | 11.971 | 12.662 |
| ff_hot | 7.47 | 1 | 2.7510 | 2.7510 | 21.457 | 21.457 | 21.095 |

settle_us and started read as they did with the tail probes (the same `signoff sim` of startup on 9a31106), where the tails read 1.903, 1.406 and 2.668 uA each against the sized 2.000, 1.583 and 2.637 uA.

### Fault without the start-up leg

The fault tests/cases/faults/no_startup_leg.patch (a deliberate test bug) writes the reference without its three start-up devices. startup-25 in tests/startup.test applies it to a copy of the project, runs `make netlist` there and the startup bench at tt and ss_cold, and holds that started reads 0 at one of them at least. It read 0 at both in `make test` on 85b1082. At ff_hot the reference without its start-up leg still starts on leakage (started 1, settled in 53 us, in a run of the startup bench on the patched copy on 2026-12-25). A [[fault]] entry of the sign-off cannot hold it yet, because a planted fault acts only on binding rows. The reference bench is not run on that copy. reference-bench-3 and -7 in tests/reference.test hold that it refuses a reference without the pull-down, the injector or the net start.

## Dummy fingers

Since 77242a8 the subcircuit holds the two dummy fingers of every unit. At DC only their leakage counts, and at 125 C it raises the leg current, and with it both lines and the whole block, by up to 0.9 %. A run of the reference bench at ff_hot with the fingers in one subcircuit at a time (outside the tests) puts all of that rise in bias_reference. Against the figures above, a copy of tests/reference.test that prints its figures and `signoff run signoff/dvcc_biquad.toml`, both on 77242a8, read:

| Figure | Above | With the fingers |
|---|---|---|
| leg through the rewrite at tt, ll and ff, 125 C | 0.852, 0.985, 0.855 uA | 0.855, 0.988, 0.860 uA |
| block from vdd through the rewrite, ll 125 C | 35.44 uA | 35.57 uA |
| reference draw at tt_hot, ss_hot, ff_hot, sf_hot and fs_hot | 2.738, 2.727, 2.751, 2.735, 2.745 uA | 2.753, 2.738, 2.772, 2.761, 2.754 uA |
| tail and sink lines at ff_hot | 83.8, 1334 nA | 84.5, 1344 nA |
| block from vdd at the same five corners | 24.06, 23.93, 24.21, 24.08, 24.06 uA | 24.19, 24.02, 24.39, 24.31, 24.14 uA |
| start-up leg at tt and the cold corners | 1.8 to 2.1 pA | 3.8 to 4.0 pA |
| settle_us at tt, ss_cold and ff_hot | 8.0, 10.03, 7.47 | 10.08, 10.22, 10.0 |

The legs at -40 C and 27 C, the block and the tail at tt, and every other figure of tt and the cold corners moved by under 0.1 %. The start-up leg at the hot corners moved by 2 % at most, and it still reads 0.54 nA at ff_hot in the sign-off. The ramp settles later, most likely from the fingers' capacitance on pg and ng, and every corner still starts. Through the rewrite at ff 125 C the start-up leg reads 0.29 nA with the fingers and without them (the same copy on 9a31106), against the 0.23 nA above, so the fingers are not what moved it.

## Not covered yet

- The reference is laid out (Tiled layout, bias_reference), and its benches read its extraction with the DVCC's schematic, so their rows stay stretch rows until the DVCC has a layout. On that extraction the block does not start within the 200 us run of the startup bench at any -40 C corner (tt_cold, ss_cold, sf_cold and fs_cold). At ss_cold the reference draws 4.8 nA after 200 us, where the schematic with the same fingers starts in 10.22 us (`signoff sim signoff/dvcc_biquad.toml startup --corner ss_cold` and the same ramp deck with the schematic reference, on 21eaa6a). The cause is the extracted wiring capacitance at pg, most of it the coupling between ng and pg. No row of the specification sets a start-up time. The miss is listed as bench:startup in signoff/pending.
- The copies of the start-up leg take their sizes from the sizer's subcircuit and not from the extraction, so a start-up device drawn at another size is left to LVS.
- The start-up bound of the sizer leaves out the body effect of the pull-up.
- The leg current is simulated through the rewrite only in the five runs above. Mismatch of the leg current (1.82 % sigma) is the sizer's figure alone.
- The decoupling is sized by a pole rule and not weighed against the X to Z coupling in the notch budget.
