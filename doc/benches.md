# Block and benches

The block `dvcc_biquad` is one subcircuit around the three that the sizer sizes: the DVCC in its type (e) connection, the bias reference that feeds its two bias lines, and the passives R1, R2, C1 and C2. The emitter (package `emitter`, sizer/emitter.tcl) writes it at the product point into build/product when `make netlist` runs the sizer. Every element inside is a kit device, one instance per unit, with no multiplier and nothing ideal.

| Port | Direction | Net inside |
|---|---|---|
| vin1 to vin4 | input | far ends of R1, C1, C2 and R2 |
| vo1 | output | n1, Y2 and Z2 of the DVCC, C2 |
| vo2 | output | n2, Y1 and Z1 of the DVCC, R1 and C1 |
| vo3 | output | n3, X of the DVCC, R2 |
| vcm | input | the DVCC's ground input, 0.9 V |
| vdd, vss | supply | 1.8 V and 0 V, every body and substrate tie |

## Emitter

The emitter reads a design.tcl and writes these files beside it, each through a part file that is renamed once every text is made:

| File | Contents |
|---|---|
| dvcc.spice, bias_reference.spice, biquad_passives.spice | the three subcircuits |
| dvcc_biquad.spice | the block, with the ports above |
| tiles.tcl | the tile counts, a Tcl dict of generator and groups |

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

The fit and its notch come from the equation layer (`biquad::fit`, doc/equations.md). A missing or garbled sweep, a passband point that is not at 100 Hz, a fitted fo outside the dense sweep or a Vo2 that does not pass -90 degrees fails the bench. tests/ac.test holds the reading to synthetic responses with known poles and notch.

The reference's operating point and the start-up ramp run on the three subcircuits wired as the block (doc/reference.md).

## Figures on the schematic

The sign-off step of .ci/run on a clean clone of 6af6913 (2026-12-25, pinned to two cores, SIGNOFF OPEN) read on the schematic, with the resistor body flat as in every corner run:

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

## Checks outside the sign-off

tests/block.test runs the benches at tt as the sign-off does and holds them to second simulations and to the equation layer. Its figures below are from `make test` in the same .ci/run.

| Check | Bench | Against | Test |
|---|---|---|---|
| fo of the fit on the transistor-level block | 314.852 kHz | 314.777 kHz from a fit with a third real pole (at 4.69 MHz) over 10 kHz to 10 MHz, 0.024 % | block-third-pole, within 0.05 % |
| fo, Q and notch with the real reference | 314.852 kHz, 1.0028, 48.00 dB | 314.923 kHz, 1.0025, 48.24 dB with ideal bias sources of the sized currents | block-standin, 0.5 %, 1 % and 3 dB |
| change of e from 50 fF on vo3 to 0, 150 and 500 fF | notch 41.14, 38.63 and 25.41 dB (48.00 dB at 50 fF) | the equation layer with the same capacitance at n3 | block-ac_0f, -ac_150f, -ac_500f, within 25 % of the layer's change |
| supply current at tt | 17.739 uA | the sizer's 18.063 uA | block-supply, 5 % |

.pz cannot stand in for the third-pole fit, because on the transistor-level block at tt it returned 1117 poles, 575 of them in the right half-plane, and a nearest pair at 331.7 kHz and Q = 0.90 (a run of 2026-12-25). The reference's lines read 0.0618 uA in the tail line and 0.9842 uA in the sink lines, 1.1 % and 1.6 % under the stand-in sources, which moves fo by 0.02 % and the notch by 0.24 dB. From 50 fF to 500 fF on vo3 e moves by 3.99 - 3.79j %, where the layer gives 3.98 - 4.07j %.

## Planted faults

Each fault is a patch in tests/cases/faults/ that the sign-off applies to a copy of the project, which then runs `make netlist` and the one row that the fault must fail.

| Fault | Patch | Must fail | Sign-off run above |
|---|---|---|---|
| halved_r2_tiles | R2 written as four units and half its trim segment (6.905 um), in the passives' netlist and the tile counts | spec:q | Q from 1.616 to 1.686 at the eleven corners |
| missized_z_mirror | the first of Z1's four output units written 7 um wide instead of 4 um in the DVCC's netlist | spec:notch_depth | notch from 19.19 to 20.84 dB at the eleven corners, with Q from 1.091 to 1.107 in the same runs |

block-missized-z in tests/block.test shows the second fault at tt: beta1 = 1.0833 - 0.0023j on the tracking copies, and on the block fo 315.04 kHz, Q 1.0973 (inside the q row) and a notch of 20.12 dB. A Z1 sink 20 % wide moves vo2 from 0.9000 V to 0.8855 V at tt and leaves fo at 314.43 kHz, Q at 1.0010 and the notch at 58.16 dB, so no row catches it. block-missized-sink holds that case and is listed as the miss tests:miss:block-missized-sink.

## CI time

The sign-off step of the run above took 148 s pinned to two cores, with 104 ngspice runs:

| Part | Runs | Plan |
|---|---|---|
| ac and supply at 11 corners | 22 | 66 for ac, rt, noise, hd3, supply and tracking |
| ac mismatch samples | 40 | 40 |
| startup at 3 corners, three runs each | 9 | 9 for allpass, startup and stability |
| reference at 11 corners | 11 | none |
| faults: q and notch_depth at 11 corners | 22 | 33 |
| layout rebuilds, DRC, LVS and extraction of the block | 0 | 4 |

The whole .ci/run took 1127 s, of which `make test` took 963 s.
