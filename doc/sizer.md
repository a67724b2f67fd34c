# Sizer

The sizer turns a request (fo, Q and one of the thirteen types of "Voltage-Mode Universal Biquadratic Filter Using Single DVCC", Section 2) into a design of the block. It is the Tcl package `sizer` (sizer/sizer.tcl), with the passives in package `passives` (sizer/passives.tcl), the DVCC in package `dvcc` (sizer/dvcc.tcl), the bias reference in package `reference` (sizer/reference.tcl, doc/reference.md) and the worst-corner reporter in package `worst` (sizer/worst.tcl). It sizes R1, R2, C1 and C2 as whole numbers of one res_xhigh_po unit and one cap_mim_m3_1 unit, and for type (e) it sizes the DVCC's devices and bias currents by gm/ID, sizes the reference that feeds them, and predicts every figure of the block's rows at every corner.

```
tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product
```

writes build/product/design.tcl and, for type (e), the subcircuits dvcc, bias_reference and biquad_passives in files of those names, and prints the passives, the DVCC's devices and budgets, the reference, the predicted figures at every corner and the worst corner of each figure.

## Units

| Part | Kit device | Drawn size | Value at tt, 27 C |
|---|---|---|---|
| R unit | sky130_fd_pr__res_xhigh_po | w = 5.73 um, l = 14.095 um | 5000.5 Ohm |
| R2 trim segment | sky130_fd_pr__res_xhigh_po | w = 5.73 um, l = 1.0 to 15.295 um on the 5 nm grid | 385 to 5423 Ohm |
| C unit | sky130_fd_pr__cap_mim_m3_1 | 15.66 um by 15.66 um | 499.9 fF |

The R unit's width comes from matching. The random part of the notch budget is 0.7 % sigma over three lines (tail ratio, X to Z1, R1 to R2), so R1 to R2 may take 0.40 % sigma. The kit's card gives 4.64 %·um/sqrt(WL) for the body, so at 50 kOhm each resistor needs about 265 um2 of body (by hand, and sizer-width in tests/sizer.test). res_xhigh_po comes in the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um only. At 2.85 um a 50 kOhm resistor has 197 um2 and R1 to R2 spreads by 0.47 %, and at 5.73 um it has 808 um2 and spreads by 0.23 %, so we take 5.73 um. The price is capacitance to the substrate. Worked by hand from the card (0.106 fF/um2 over the body and its heads), one unit carries 9.7 fF, and R2's ten units put about a third of their 97 fF at n3 (a distributed line seen from one end), where it joins the Zx and Cn3 line of the notch budget. The length gives 5 kOhm at tt and 27 C, so that 50 kOhm and the paper's 10 kOhm and 5 kOhm are whole units.

The C unit is square and 0.5 pF, so that 10 pF is 20 units and the paper's 50 pF is 100. Matching does not set it, because C1 and C2 errors move fo and Q but leave the notch whole (doc/equations.md), and the card's 0.47 %·um/sqrt(WL) is small at any size here. The choice is between 0.5 pF and 1 pF. With 1 pF units and at most 50 of them, type (e) at Q = 1 has gaps in fo above 150 kHz where no counts come within 1 %. With 0.5 pF units, every fo from the lowest one up to 1.29 MHz is reached (an enumeration of the count products, run once outside the tests on 2026-12-25). C2's bottom plate goes to vin3 and C1's to vin2, the driven inputs, so that the plates' own capacitance does not load n1 or n2.

The trim segment has the unit's width. Its shortest body is 1.0 um, and it runs up to one unit and 0.2 um longer than that (the 0.2 um make up for the pair of heads that a whole unit adds), so every R2 from one unit and a shortest segment upwards is reached within a grid step (sizer-trim-gapless). One 5 nm step of its length is 1.76 Ohm, 0.0035 % of 50 kOhm. From 48.5 to 50 kOhm, where the Zx cancellation of the DVCC sizing will put R2, every value is reached within 0.25 % (sizer-trim-resolution), so the resolution is 0.5 % or better.

## Unit counts

| Part | Counts | Reason |
|---|---|---|
| R1, R2 | 1 to 24 units (5 to 120 kOhm) | Over 24 units R2's body puts about 78 fF at n3 (by hand, as above), half of the 150 fF that the X loop allows there, and each resistor has 1940 um2 of body. |
| R2 trim | none or one segment | The Zx cancellation and fo between whole counts. |
| C1, C2 | 1 to 100 units (0.5 to 50 pF) | The tiler places C1 and C2 in one common-centroid array of at most 200 units, which holds the paper's 50 pF. |

A request is refused when fo lies outside 26.53 kHz to 63.67 MHz, the range between the most and the fewest units of both. Within that range the search below may still find no counts, and then the request is refused with the nearest design named.

## Sizing

The sizer tries every count of C1, C2 that the type allows, and the R1 and R2 counts that put fo near the request, and keeps each design whose fo and Q (equation (4), tt and 27 C) are within 1 % of the request and which meets the type's conditions within 0.1 %. The conditions of the type decide how R2 and C2 follow.

| Types | R2 | C2 |
|---|---|---|
| c, e, g | R1 | free |
| m | R1 | C1 / 2 |
| l | 2 R1 | C1 |
| d, h, i | from fo, with the segment | C1 |
| f | R1 (1 - C1 / 2 C2), with the segment | free |
| j | 2 R1 (1 - C1 / C2), with the segment | free |
| a, b, k | tried both as type (e) and as type (d) | |

Of the designs kept, the sizer takes the one whose impedance level sqrt(R1 R2) is nearest 50 kOhm, the level the DVCC is sized for (the X stage drives R2, and its current at 200 mVpp and its Zx rule scale with it). Ties go to a design without a segment, then to the smaller error, then to fewer units. A type whose conditions fix Q (l and m give 0.7071 alone) refuses any other Q.

When the request is type (e) with fo and Q inside the fo and q rows of the locked limits, the design is also held to the rows that the passives predict (fo, q and q_rt), and the first design in the order above that meets them all is taken. Other requests are held to themselves alone.

## Corners

fo and Q are predicted at the eleven locked corners and at five more outside them: ll_hot (the kit's ll section, low resistors and low capacitors, at 125 C, where the supply current is highest) and the passive corners ll, hl, lh and hh at 27 C. The transistor corner does not move the passives, so ss, ff, sf and fs read as tt at the same temperature.

Each R unit is its body and two heads from the card of the kit's continuous model set. The body follows the card's law, tc1 = -1.47e-3 - 5e-7 times the sheet resistance and tc2 = 2.7e-6 about 25 C, taken relative to its value at 27 C, where ngspice reads it. That is the R(T) that bench rt applies (0.784 of R(27 C) at 125 C, 1.178 at -40 C). The heads keep their own law, which ngspice applies. The flat fo column is the body as ngspice runs it at every temperature, with tc1 and tc2 dropped (pending kit:res_xhigh_po_tc). The capacitor has no temperature law in the card.

The passives that `tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product` chose on 2026-12-25 for the product point, with the DVCC ideal and before the DVCC's cancellation shortens R2 (design.tcl keeps them under chosen): R1 = R2 = 10 units (50.005 kOhm), C1 = C2 = 20 units (9.998 pF), fo = 318.33 kHz (+0.011 % of the request), Q = 1.0000, R1 to R2 mismatch 0.231 % sigma.

| Corner | Kit | Temp (C) | R1 (kOhm) | C1 (pF) | fo (kHz) | Drift | Flat fo (kHz) |
|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 50.005 | 9.998 | 318.33 | 0 | 318.33 |
| tt_cold, ss_cold, ff_cold, sf_cold, fs_cold | tt, ss, ff, sf, fs | -40 | 58.786 | 9.998 | 270.78 | -14.94 % | 318.42 |
| tt_hot, ss_hot, ff_hot, sf_hot, fs_hot | tt, ss, ff, sf, fs | 125 | 39.220 | 9.998 | 405.87 | +27.50 % | 318.92 |
| ll_hot | ll | 125 | 33.972 | 8.792 | 532.87 | +67.39 % | 426.57 |
| ll | ll | 27 | 42.517 | 8.792 | 425.77 | +33.75 % | 425.77 |
| hl | hl | 27 | 57.492 | 8.792 | 314.87 | -1.09 % | 314.87 |
| lh | lh | 27 | 42.517 | 11.282 | 331.78 | +4.22 % | 331.78 |
| hh | hh | 27 | 57.492 | 11.282 | 245.36 | -22.92 % | 245.36 |

Q is 1.0000 at every corner, because R1 and R2 are equal units of one material. The fo row (tt only) and the q and q_rt rows are met. The stretch row fo_all_corners is missed at 10 of its 11 corners: fo drifts by -14.9 % at -40 C and +27.5 % at 125 C with the true R(T), and no trim removes a temperature drift. The sign-off's own corner runs will not show this drift, since they see the flat body (318.4 to 318.9 kHz).

## Second simulation of the passives

tests/sizer.test writes the sized design as a deck of kit devices, one instance per unit (R1 as ten res_xhigh_po in series, C1 as twenty cap_mim_m3_1 in parallel), around the ideal controlled-source DVCC of the equation layer's decks, fits the pole pair of Vo1 and Vo2 and holds fo and Q to the sizer within 1 %. A second deck reads one R unit and one C unit. In `make test` on 2026-12-25:

| Run | ngspice | Sizer |
|---|---|---|
| R unit, tt, ll, hh at 27 C | 5000.47, 4251.72, 5749.21 Ohm | 5000.49, 4251.75, 5749.24 Ohm |
| C unit, tt, ll, hh | 499.91, 439.59, 564.12 fF | the same |
| product at tt, 27 C | 317.82 kHz, Q 0.9951 | 318.33 kHz, Q 1.0000 |
| product at ll, 27 C | 425.13 kHz, Q 0.9955 | 425.77 kHz, Q 1.0000 |
| product at tt, 125 C (flat body) | 318.40 kHz, Q 0.9951 | 318.92 kHz, Q 1.0000 |
| type (d), Q = 1.1, with a 1.225 um segment, tt, 27 C | 317.73 kHz, Q 1.0939 | 318.30 kHz, Q 1.0999 |

The kit deck reads fo 0.16 to 0.18 % and Q 0.5 % low. The bodies' capacitance to the substrate, which the sizer leaves out, accounts for that (R1's body adds to C1, and R2's loads n3). The units agree within 0.001 %.

## DVCC

The DVCC is the Elwan-Soliman type. Two NMOS pairs, (Y1, Y2) and (X, vcm), each with its own tail, drive one PMOS mirror load, whose output node (amp) is the gate of three PMOS output devices: X drives n3, Z1 drives n2 and Z2 drives n1. Each output device has an NMOS sink. The output devices and the sinks are degenerated by chains of the project's R unit. The loop is compensated by a MiM capacitor from amp to vdd. No capacitor goes from amp to X, because it would carry a current into X that Z1 and Z2 do not copy (a beta error of about omega Cc R2), and `dvcc::netlist` refuses one. The tails and the sinks are biased from two diode legs of one unit each, which the reference's PMOS lines feed (doc/reference.md).

The sizer writes the DVCC as the subcircuit `dvcc` of kit devices, one instance per unit and each unit transistor with the two dummy fingers of its cell (Block and benches, Emitter), with the ports y1, y2, x, z1, z2, vcm, vdd, vss, bias_tail and bias_sink.

### Order of sizing

1. Every combination of the choices below is screened at tt and 27 C. The compensation of each is raised in 50 fF steps until the X loop has 55 degrees of margin. The sizer reads its random part, noise, the current at ll_hot and the headroom at every corner, and ranks it by the rules that it misses, then by |Zx(fo)|, then by the current. The current rule holds the current at ll_hot 6 % high, three times the 2 % sigma that the reference's rule allows its leg current, because every current is a copy of it.
2. The four best are cancelled (a candidate whose notch cannot be read, or whose cancellation asks for an R2 beyond the units, is dropped, and the next one takes its place). R2 is shortened against the real part of the notch error e, and capacitance is added against its imaginary part, either at n3 (held to the most that keeps 55 degrees at every corner) or at n1. The deeper notch at tt is taken.
3. Each is judged at all sixteen corners with R(T) and with the flat body: fo, Q and the notch from the loaded network's pole pair with every term, Zx, the loop, the current, the noise, the headroom and the class A current at the signal's peak. The one with the fewest misses, then the smallest worst |Zx|, then the lowest current, then the deepest three-sigma notch, is the design.

| Choice | Values weighed |
|---|---|
| output device and sink current | 3, 4 and 5 uA |
| tail current of each pair | 2, 3 and 4 uA |
| output devices | 4, 6 and 8 units of pfet_01v8 at L = 2 um |
| degeneration of each output device | 0 to 4 R units |
| degeneration of each sink | 2, 4 and 8 R units |
| tails | 16 and 32 units of nfet_01v8 at L = 2 um |
| sinks | 4 units of nfet_01v8 at L = 2 um |
| input pairs | 2 units of nfet_01v8 at L = 1 um |
| mirror load | 1 unit of pfet_01v8 at L = 1 um, because a longer load puts its pole inside the loop |

### Model

Every device is read from the gm/ID tables at its current density and the corner's table. Node voltages come from the tables' Vgs, and the gds of the input pairs is interpolated between the tables at |Vds| = 0.2 V and 0.9 V. The body effect of the degenerated output devices is left out.

- Zx(f) = (1 / Ro + j 2 pi f Ca) / (gmB gm_eff), where Ro is the amplifier's output resistance, Ca the gate load of the three output devices with the compensation, gmB the X pair's transconductance and gm_eff = gm / (1 + gm Rs). Degeneration bootstraps part of each output device's cgg. The sizer takes 0.6 of cgg as that part, which with the body effect left out puts Im(Zx) and the crossover of the product point within 3 % of ngspice. One degenerated device alone reads 0.81 (tests/cases/dvcc/gate.sp, held between 0.55 and 0.85 by dvcc-gate-1).
- The loop is broken at the X pair's gate. It holds the amplifier's pole, the mirror's pole and its zero at twice that, the node pole of R2 with the capacitance at n3, and a right-half-plane zero at three times the output device's fT. That zero stands for the lag of the output device's drain current at L = 2 um, which an ac run of the loop at the product point showed as 15 degrees at 30 MHz. Without it the model read 8 degrees more margin than ngspice.
- The same parts give Zx above the band, 1/Zx being gmB Ro gm_eff over the amplifier's pole and the mirror's doublet times the late zero. `dvcc::vo3_impedance` puts that Zx into the filter's nodal equations with every input at AC ground and the node terms of the notch budget, and gives the impedance at vo3 that the stability bench reads (doc/benches.md).
- alpha and beta are 1. alpha follows the ratio of the tail currents and beta the ratio of the X and Z1 output devices' transconductance, both equal by construction. Their output conductances are the terms Gn1, Gn2 and Gn3, the drains and the Y gates (half of cgg, since the pair's source follows) join the 50 fF loads in Cn1, Cn2 and Cn3, and R1 and R2 add a third of their substrate capacitance at n2 and n3.
- The random part is the spread of beta1, of the tail ratio and of R1 to R2, each mapped into e through the equation layer. A threshold step of an output device moves beta1 through the current, by the elasticity of gm against the current, and degeneration divides it twice (in the current and in gm_eff). The notch at three sigma is the depth of |e| at tt, plus the model's allowance, plus three times that spread.
- Noise at Vo2 comes from the drain current densities of the tables at 1 kHz and 1 MHz, fitted as a white and a flicker part, and from 4kT/R of R1, R2 and the degeneration. A current into n2 reaches Vo2 through (s C2 + G2) / D, into n1 through G2 / D, and at n3, which both Z outputs copy, through s C2 / D. The DDA's input noise acts at n3 as G2 times its voltage. Noise of the bias lines is common to the three sinks and cancels at Vo2.
- Every notch figure that the sizer reports carries an allowance of 0.5 % on |e| for the model. The kit deck reads e 0.37 % away from the prediction at the product point, most of it in the real part, because the sizer puts Re(Zx) 30 % high.

### Product point

`tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product`, run on 2026-12-25 after the notch reading of the next section, screened 810 candidates and sized the reference in about 8 s and wrote this design. R2 became 9 units and a 13.81 um segment (49.90 kOhm), and 145 fF was added at n1. The netlists are the same as with the earlier reading by a fit, and the predicted figures at the corners moved by at most 0.09 dB of notch and 52 ppm of fo (both at ll_hot).

| Role | Device | W (um) | L (um) | Units | ID (uA) | gm/ID (1/V) |
|---|---|---|---|---|---|---|
| pair_y1, pair_y2, pair_x, pair_vcm | nfet_01v8 | 4 | 1 | 2 each | 1.0 | 22.6 |
| tail_y, tail_x | nfet_01v8 | 4 | 2 | 32 each | 2.0 | 23.9 |
| load_diode, load_out | pfet_01v8 | 4 | 1 | 1 each | 2.0 | 13.2 |
| output_x, output_z1, output_z2 | pfet_01v8 | 4 | 2 | 4 each | 4.0 | 13.1 |
| sink_x, sink_z1, sink_z2 | nfet_01v8 | 4 | 2 | 4 each | 4.0 | 19.9 |
| bias_tail (leg) | nfet_01v8 | 4 | 2 | 1 | 0.0625 | 23.8 |
| bias_sink (leg) | nfet_01v8 | 4 | 2 | 1 | 1.0 | 19.9 |

| Other part | Value |
|---|---|
| degeneration | 1 R unit (5.0 kOhm) at each output device, 4 (20.0 kOhm) at each sink, 16 in the sink leg |
| compensation | 100 fF from amp to vdd |
| added capacitance | 145 fF from Z2 (n1) to vss, none at X |

The notch budget at tt, as e in % at fo of the pole pair before the allowance: R2 as shortened with every term at zero, then each line of terms alone against that, which add up to the whole to first order.

| Line | Term | e (%) |
|---|---|---|
| R2 shortened to 49.90 kOhm | | -0.20 - 0.00j |
| Zx with Cn3 | 647 + j1084 Ohm, 108 fF | +0.22 + 1.07j |
| Gn2 with Gn3 | 0.22 uS each | +0.00 + 1.11j |
| Cn1 with the added 145 fF | 224 fF | -0.00 - 2.22j |
| Cn2 with Gn1 | 111 fF, 0.22 uS | +0.00 - 0.00j |
| all together | | -0.00 - 0.02j |
| random part, sigma | beta1 1.03 %, tail ratio 0.75 %, R1 to R2 0.23 % | 1.29 |

The current at 27 C is 18.06 uA: 16.00 uA in the DVCC (two tails of 2 uA and three stages of 4 uA), 1.06 uA in the bias legs and 1.00 uA in the reference's two core legs. Every current follows the reference's leg current, which the sizer solves at every corner from the gm/ID tables, 1.953 times that at ll_hot, 35.27 uA against 40 uA (37.2 uA with the leg current at three sigma). The noise at Vo2 is 108.2 uVrms at tt and at most 125.1 uVrms at the locked corners (tt_hot): at tt the Z1 stage takes 31 %, the Z2 stage 19 %, the X stage 12 %, the input pairs and the mirror 28 % and the resistors 9 %.

Zx is |Zx(fo)| and the X-port error is the requirements' 1/(gm R2), read as Re(Zx) at 1 kHz (X-port rule, below), both in % of R2. The X-port error column is the sizer's prediction from a later run of `tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e` on 2026-12-25, which reproduced every other column of the table. Predicted at every corner (R(T) of the card, currents through the sized reference, noise with the flat body of the DVCC's and the filter's resistors):

| Corner | fo (kHz) | Q | Notch (dB) | Zx (% of R2) | X-port error (% of R2) | Margin (degrees) | Current (uA) | Noise (uVrms) |
|---|---|---|---|---|---|---|---|---|
| tt | 314.80 | 1.0000 | 45.6 | 2.53 | 1.30 | 58.2 | 18.06 | 108.2 |
| tt_cold | 267.91 | 1.0017 | 42.7 | 2.57 | 1.19 | 59.5 | 12.11 | 96.1 |
| tt_hot | 400.91 | 0.9981 | 41.9 | 2.76 | 1.64 | 58.6 | 30.44 | 125.1 |
| ss_cold | 267.89 | 1.0019 | 42.5 | 2.58 | 1.18 | 59.6 | 12.09 | 96.0 |
| ss_hot | 400.87 | 0.9984 | 42.0 | 2.77 | 1.64 | 58.7 | 30.39 | 125.0 |
| ff_cold | 267.92 | 1.0014 | 43.0 | 2.57 | 1.20 | 59.4 | 12.14 | 96.0 |
| ff_hot | 400.94 | 0.9978 | 41.7 | 2.75 | 1.64 | 58.4 | 30.49 | 125.0 |
| sf_cold | 267.84 | 1.0014 | 43.3 | 2.60 | 1.24 | 59.6 | 12.17 | 95.9 |
| sf_hot | 400.67 | 0.9976 | 40.7 | 2.84 | 1.76 | 58.7 | 30.54 | 124.9 |
| fs_cold | 267.98 | 1.0019 | 42.1 | 2.55 | 1.13 | 59.4 | 12.05 | 96.0 |
| fs_hot | 401.15 | 0.9987 | 43.2 | 2.68 | 1.52 | 58.5 | 30.34 | 125.1 |
| ll_hot | 524.78 | 1.0016 | 44.2 | 3.21 | 1.75 | 59.7 | 35.27 | 128.5 |
| ll | 419.85 | 1.0037 | 42.5 | 2.96 | 1.36 | 59.3 | 21.34 | 111.2 |
| hl | 310.82 | 1.0010 | 42.1 | 2.66 | 1.25 | 57.3 | 15.65 | 114.2 |
| lh | 328.53 | 0.9993 | 42.9 | 2.46 | 1.36 | 59.3 | 21.34 | 102.6 |
| hh | 243.21 | 0.9972 | 43.4 | 2.21 | 1.25 | 57.3 | 15.65 | 104.4 |

The notch at three sigma is 27.1 dB. The least margin over the corners and the two body modes is 56.7 degrees, and the least headroom is 31 mV, of the pair at sf_cold. Every predicted binding row of the specification is met. The X-port rule is not (below).

### Choices taken

- Degeneration of the output devices costs Zx, because gm_eff falls, and buys beta1 matching, because it divides a threshold step twice. One R unit (gm Rs = 0.23) is the best trade: without it beta1 spreads by 1.60 %, the three-sigma notch reads 24.6 dB and the margin falls to 54.8 degrees at a corner, and with two the worst |Zx| rises to 3.43 % (each judged at every corner with the rest of the design held).
- The sinks take four R units. They do not sit in the loop, so their degeneration costs only headroom. It lowers their noise and their output conductance, which enters the notch at n2 and n3.
- Input pairs near weak inversion (gm/ID 22.6) give the most gmB per uA. Longer pairs and four units per pair were weighed in a third attempt (below) and gave no better design.
- Tail current of 2 uA and output current of 4 uA: more tail current raises gmB, and more output current raises gm_eff and the class A headroom at 200 mVpp (2 uA peak in X at the product point), both against the 40 uA at ll_hot.
- Capacitance at n3 against the imaginary part of e lowers the node pole of the X loop. The margin allowed 10 fF there, which leaves the notch at tt at 34.8 dB. Capacitance at n1 is outside the loop and gives 45.6 dB, so n1 is taken. Both are in design.tcl under cancellation.
- No cascodes, and the sizer does not weigh them yet. The output conductance at n2 and n3 (0.22 uS, 1.1 % of G1) is a line of the budget that the cancellation covers at tt, and every corner keeps at least 40.7 dB. Cascodes would lower that line further where a later design needs it; Zx would not move.

### Second simulation

tests/dvcc.test sizes the product point and runs it as kit devices, R1 and R2 as chains of R units and C1 and C2 as parallel C units, with 50 fF on every output. Each res_xhigh_po body of a noise deck gets its 4kT/R as a noise current between its terminals (`ngspice::body_noise`, held to one resistor alone within 5 % by tests/kit_resistor.test). The two bias legs are fed by ideal current sources of the testbench (`benches::standin` in tests/benches.tcl), so that these decks hold the DVCC's own figures against its model, apart from the reference's error, which tests/reference.test holds (doc/reference.md). The figures below are from `make test` on 2026-12-25.

| Figure at tt, 27 C | ngspice | Sizer | Bound |
|---|---|---|---|
| Zx(fo) | 499 + j1113 Ohm | 647 + j1084 Ohm | 40 % real, 25 % imaginary |
| alpha1, alpha2 | 1.0004, 1.0004 | 1 | 0.5 % |
| beta1, beta2 | 1.0006, 1.0006 | 1 | 0.5 % |
| DVCC and bias legs | 17.00 uA | 17.06 uA | 5 % |
| amplifier output, X pair source | 0.659 V, 0.285 V | 0.665 V, 0.305 V | 50 mV |
| fo, Q as sized | 314.92 kHz, 1.0025 | 314.80 kHz, 1.0000 | 1 %, 2 % |
| e as sized | -0.33 - 0.20j % (48.2 dB) | -0.00 - 0.02j % (45.6 dB with the allowance) | 0.5 % as a vector |
| e without the added capacitance | -0.33 + 1.25j % (37.8 dB) | -0.00 + 1.42j % | 0.5 % as a vector |
| noise at Vo2, 1 kHz to 1 MHz | 110.2 uVrms | 108.2 uVrms | 20 % |
| crossover, margin of the X loop | 12.87 MHz, 58.5 degrees | 13.21 MHz, 58.2 degrees | 15 %, 5 degrees |

The tracking deck drives every pin of three more copies of the DVCC, each with one AC source (Y1, Y2, or the far end of a copy of R2 on X), and reads alpha as the loaded ratio times (R2 + Zx) / R2. The notch is read at the fitted fo of the pole pair, never as the least value over frequency. The loop deck breaks the X pair's gate from n3 with 1 MH and drives it through 1 F.

Forty fixed-seed tt_mm samples (seeds 1 to 40) of type (e) with the tracking copies read a least notch of 29.6 dB and a mean of 44.0 dB, against 27.1 dB at three sigma. beta1 spreads by 0.81 % against 1.03 %, and alpha1 by 0.77 % against 0.75 %. The tests hold each sigma within a factor of 1.6, and the least notch between the three-sigma figure and 6 dB above it.

The probes of the plan found a second DC solution of the filter, the amplifier output near 0.45 V and n1 near 1.77 V. An operating point started there (a nodeset on those two nodes, the only start tried) found the intended solution, 0.659 V and 0.899 V. vdd ramps from 0 V in 10 us, with the testbench's bias sources rising with it, end at the intended solution at tt, ss -40 C and ff 125 C, with n1, n2 and n3 within 1 mV of vcm at 60 us and n1 steady from 40 us on. n1 rises to at most 1.005 V (ss -40 C) to 1.042 V (ff 125 C) on the way, far from the latch's 1.77 V. The tests hold n1 under 1.3 V over the whole ramp and within 50 mV of vcm from 40 us on. No normal run uses a nodeset.

### Dummy fingers

The netlists hold the two dummy fingers of every unit transistor (Block and benches, Emitter). A finger is an off device of its unit's size, and its overlap puts 0.386 fF per um of width (nfet_01v8) or 0.220 fF per um (pfet_01v8) on the node that it shares with the unit at 0.9 V, about the unit's own drain figure (dvcc-drain-2 holds the two within 10 %). At the product point that adds about 10 fF at n1, n2 and n3, 7 fF at the amplifier output and at the mirror, and 50 fF at each tail node. The model above counts none of it, and the predictions are unchanged. Counted at the drains of the model's nodes, the fingers would take the margin at tt from 58.2 to 56.6 degrees and the least margin over the corners and both body modes to 54.99 degrees at ff_hot, under the 55 degree rule, so the sizer would take another design (sinks with two R units, 165 fF at n1, runs outside the tests on 2026-12-25). The sizing is kept, and the listed miss tests:miss:block-stability stands for the gap (Block and benches, With the dummy fingers).

The second simulation moved with the fingers as below, from `make test` on 2026-12-25 in the table above to `make test` on 77242a8. Every figure stays inside its bound. alpha, beta, the current, the node voltages and the noise moved by less than the last digit given above.

| Figure at tt, 27 C | Without the fingers | With the fingers |
|---|---|---|
| Zx(fo) | 499 + j1113 Ohm | 498 + j1129 Ohm |
| fo, Q as sized | 314.92 kHz, 1.0025 | 314.65 kHz, 1.0018 |
| e as sized | -0.33 - 0.20j % (48.2 dB) | -0.27 - 0.34j % (47.2 dB) |
| e without the added capacitance | -0.33 + 1.25j % (37.8 dB) | -0.27 + 1.10j % (38.9 dB) |
| crossover, margin of the X loop | 12.87 MHz, 58.5 degrees | 12.62 MHz, 56.4 degrees |
| 40 tt_mm samples, least and mean notch | 29.6 dB, 44.0 dB | 32.5 dB, 40.5 dB |
| sigma of beta1 and of alpha1 over the samples | 0.81 %, 0.77 % | 0.89 %, 0.72 % |
| n1 at most on the vdd ramps, ss -40 C to ff 125 C | 1.005 to 1.042 V | 1.018 to 1.051 V |

### X-port rule

The rule asks for |Zx(fo)| under 2 % of R2 at every corner with at least 55 degrees of margin. The product point misses it: 2.53 % at tt and 3.21 % at ll_hot by the sizer, 2.46 % at tt in ngspice. design.tcl names x_port under unmet with 3.21, the command prints it and exits with status 2, and the pending row sizer:sizing holds it.

The requirements write the X-port error as 1/(gm R), with gm the X port's low-frequency transconductance. In the model that gm is Ro gmB gm_eff, so the figure is Re(Zx) over R2, which the sizer reads at 1 kHz. It is reported beside |Zx(fo)| at every corner (x_error_pct in design.tcl) and on the output, and it judges nothing. At the product point the sizer predicts 1.30 % at tt and 1.76 % at its worst corner (sf_hot, the greatest over the corners and both body modes), under 2 %, where |Zx(fo)| reads 2.53 % and 3.21 %. The difference is the imaginary part, which grows with fo and which the rule holds as well. Note that the second simulation reads Re(Zx) about 30 % under the sizer (Model), and the sign-off's tracking bench reads 1.011 % at tt through the block's ports (doc/benches.md).

Three attempts, each a search of the sizer over a grid of choices at the product point on 2026-12-25 with the model above:

| Attempt | Grid | Candidates | Best worst-corner |Zx| | Other misses |
|---|---|---|---|---|
| 1 | output current 3 and 4 uA, tails 2 and 3 uA, 2 to 8 output units, degeneration 0 to 8 R units in steps of 2, sinks 1, 2 or 4 units with 0 to 8 R units, tails 8 to 32 units | 3600 | 3.20 % | margin 54.6 degrees |
| 2 | output current up to 5 uA, tails up to 4 uA, degeneration in single R units, sinks 4 units with 2, 4 or 8 R units (the sizer's grid) | 810 | 3.21 % | none |
| 3 | attempt 2 with input pairs of L = 1 and 2 um and 2 and 4 units | 3240 | 3.00 % | margin 54.1 degrees |

We take the rule as out of reach for this topology within 40 uA. The imaginary part of Zx is about R2 fo / fc. At 55 degrees the crossover fc must stay well below the node pole of n3 (29 MHz for the 108 fF that the 50 fF load, a third of R2's substrate capacitance and the drains put there) and the output device's late zero near 100 MHz, which holds fc near 13 MHz, so Im(Zx) alone is about 2.2 % of R2 at the product point. The real part, 1 / (gm_eff A0) with a one-stage gain A0 of 31 dB, adds 1.3 %. More gmB or gm_eff costs current that the 40 uA row at ll_hot does not leave (35.3 uA now, 37.2 uA at three sigma of the reference), a higher A0 needs cascoded input pairs, whose drains keep only 31 mV of headroom at sf_cold, and smaller output devices spread beta1 beyond the three-sigma notch. Meeting the rule would take a second gain stage in the DVCC or a lighter load on vo3 than the benches' 50 fF. No limit moves, and the notch rows that the rule protects are met with the cancellation.

### Reading the notch

The sizer reads fo, Q and the notch of every candidate from the loaded network of the equation layer, with Zx held as a resistor and an inductor that give its value at fo. `biquad::notch` takes the pole pair from that network's own poles: the characteristic polynomial of the nodal equations (degree 2 to 4, doc/equations.md) is factored by Bairstow's iteration from the pair of equation (4), and the two poles of least magnitude are the pair. Every other pole must be stable and lie at least a factor of 2 above the pair, else the notch cannot be read. The depth is the DC gain of Vo1 over |Vo1| at fo of that pair.

Earlier the layer fitted a pole pair to Vo1 and Vo2 over fo/10 to 10 fo, as the ac bench will. At 1 MHz and Q = 0.707 that ended the request with a trace. The first finalist, with R1 = 45 kOhm, C1 = 5 pF and C2 = 2.5 pF and R2 at 28.5 kOhm during the cancellation's Newton steps, has Zx = 762 + j3223 Ohm at fo, 11.6 % of R2. Its inductance with G2 and Cn3 puts two real poles at 11.1 and 34.9 times fo of equation (4), and the pair fit over fo/2 to 2 fo takes their phase into the pair. It read 1.254 MHz and Q = 0.712 where the poles are at 1.268 MHz and Q = 0.707, and it missed a point by 1.06 % of the output's peak, over the fit's limit of 1 %. At the product point the other poles of the candidates that were printed lay 59 to 80 times above fo, and the fit and the poles agree within 7 ppm of fo at tt and 52 ppm at ll_hot (runs outside the tests on 2026-12-25). Narrowing the window only shrinks the error (0.48 % over fo/1.5 to 1.5 fo, 0.18 % over fo/1.25 to 1.25 fo) and leaves fo 0.8 % off, so the reading, and not the limit, was changed. The fit stays for simulated responses, with its 1 % limit.

A candidate whose notch cannot be read is dropped from the search, and so is one whose cancellation asks for an R2 beyond the units. The next in the ranking takes its place. design.tcl keeps each dropped candidate's choices with the reason under dvcc dropped, and the output gives their count and the first reason. A request where no candidate can be judged is refused. None of the requests of the sweep below dropped a candidate. tests/equations.test holds the reading against .pz of the 24 notch decks (within 1e-5 in fo and Q, and 0.05 dB), and tests/dvcc.test holds the drop and the refusal with a stand-in judgement.

## Worst-corner reporter

`worst::pick VALUES CORNERS KIND` takes a dict of corner to figure and the corners to judge, and returns the worst value with every corner that has it, in the order of the corners. KIND is least (a lower limit, such as the notch), greatest (an upper limit, such as the current or the noise) or farthest and a target (a band, such as Q, worst on either side). `worst::kind` reads the kind from a row of the limits (the middle of a band is its target), and `worst::judge` adds the corners outside the row's limits, which are inclusive. A corner without a value, a value that is not a plain number, an odd list or an unknown kind fails. Values of corners that are not judged are left out, so a row judged at tt alone ignores the other corners.

## Command

| Option | Meaning |
|---|---|
| -fo | pole frequency in Hz, a plain decimal number |
| -q | pole Q |
| -type | a to m |
| -out | folder for design.tcl and, for type (e), the emitter's files (doc/benches.md), made if it does not exist |

| Exit status | Meaning |
|---|---|
| 0 | design.tcl written, every binding row and every rule of the sizer that the design predicts is met |
| 1 | refused, or the sizer failed; nothing is written, and a folder that was there is left as it was |
| 2 | design.tcl written as the best design found, with the unmet rows and their predicted figures under unmet and on the output |

Every request ends with one line that starts with `met:`, `unmet:`, `refused:` or `failed:`. The first two name the request and, for unmet, each unmet row or rule with its figure (after the lines `unmet row NAME: FIGURE` with what each figure is). A refusal is a request that no design serves. A failure is an error inside the sizer that is not a refusal, such as a missing limits file. Its line gives the error's first line and the procedure it came from, never a trace. Neither writes anything, because every text is made before the first file is written.

A request is refused with a message that names the limit: fo outside the counts' reach, no counts within 1 % of fo and Q (with the nearest design), a Q that the type cannot give, an unknown type, a missing, repeated or unknown option, a number that is not plain decimal (318.3k, 0x4DB5C, 1,0) and fo or Q not above zero. The unmet rows are the specification's binding rows and the sizer's own rules: x_port (worst |Zx(fo)| in % of R2), margin (least, degrees), headroom (least, V), class_a (least standing current of the output stages at the signal's peak, uA) and current (worst corner at three sigma of the reference, uA), and the reference's reference_sigma, reference_startup, reference_pull_down and reference_current (doc/reference.md). A request is also refused when the reference finds no mirror or Rref for the DVCC's bias legs, or when no DVCC candidate can be judged. A design without a DVCC removes the emitter's files that an earlier type (e) design left in its folder. Every type (e) request inside the locked rows ends with status 2 today, because of x_port. sizer-command-unmet in tests/sizer.test also reaches a passives row through a limits file of the tests whose q_rt row starts at 1.0101.

design.tcl is a Tcl dict, one key a line:

| Key | Contents |
|---|---|
| generator | the command that wrote it |
| type, request, inputs | the type, the requested fo and Q, and the inputs that carry the signal and those at signal ground |
| units | the R unit, the C unit (device, w, l, value at tt and 27 C) and the trim segment's width, grid and length range |
| passives | R1 and R2 (units, trim length in um, ohm) and C1 and C2 (units, farad) at tt and 27 C, after the cancellation |
| sized | fo and Q of the passives at tt and 27 C |
| matching | R1 to R2 mismatch, sigma in % |
| locked, predicted | the locked corners, and at every corner R1, R2, C1, C2, fo, Q, flat fo and flat Q; for type (e) these are with the DVCC, beside the same with the DVCC ideal (ideal_fo and so on), the notch, current, Zx (zx_pct), the X-port error 1/(gm R2) (x_error_pct), margin and noise |
| applies, rows, unmet | whether the locked rows hold the request, each predicted row with its worst value, corners and the corners outside, and the unmet rows |
| chosen | fo, Q, rows and unmet rows of the passives as chosen, with the DVCC ideal and before the cancellation |
| dvcc | for type (e): the sizing, the device table, degeneration, compensation, added capacitance, the cancellation's two options, the bias leg currents, the notch budget, the random part, the three-sigma notch, the figures at tt (typical) and the worst corners (worst), each with Zx and the X-port error, the rules missed and the candidates dropped with their reasons |
| reference | for type (e): the reference's sizing (design), its leg current, draw and start-up bound at every corner with R(T) and flat (figures), the block's current at every corner (block) and the rules missed |

For type (e) the sizer hands the design to the emitter (package `emitter`, sizer/emitter.tcl), which writes the block and its three subcircuits and the tile counts beside design.tcl (doc/benches.md). `tclsh sizer/emit.tcl DIR` writes the same files again from DIR/design.tcl alone.

## Range

`make sweep` runs the 46 requests of sizer/sweep.tcl, four at a time, and writes doc/sweep.md: type (e) at 31.83 kHz, 100 kHz, 318.3 kHz, 1 MHz and 3.183 MHz, each at Q = 0.5, 0.707, 1 and 2, and every type at 318.3 kHz and Q = 1 and at 100 kHz and Q = 0.707. A trace, an exit status other than 0, 1 and 2, a last line that does not match the status, or a design.tcl that is missing or garbled where one is due, fails the sweep, and then doc/sweep.md is not replaced. The sweep is not part of `make test`. Its own tests are tests/sweep.test, run against stand-in commands.

The run of doc/sweep.md (2026-12-25) ended every request with status 0, 1 or 2 and a message. Every type other than (e) was met at both points, apart from (l) and (m) at Q = 1, which give Q = 0.7071 alone. Over the type (e) grid the sized DVCC meets every rule of the sizer at 100 kHz and Q = 1 alone. Requests at Q = 1 outside the sweep (2026-12-25) met every rule at 60, 75 and 130 kHz and missed at 45 and 160 kHz, so at Q = 1 the range is 60 to 130 kHz as the sizer stands.

- Upwards, the X-port rule ends the range. At Q = 1 it is met at 130 kHz and missed at 160 kHz by 2.06 % (runs outside the sweep on 2026-12-25). At 318.3 kHz it reads 2.9 to 4.7 %, at 1 MHz 6.6 to 7.2 %, and at 3.183 MHz 21 to 43 %, where the DVCC also pulls fo at tt 10 to 27 % under the request. Im(Zx) grows with fo at the crossover that the margin allows, as the section on the rule says. The margin misses as well at 318.3 kHz and Q = 0.5 and from 1 MHz up (49.4 to 54.6 degrees), and the class A current at four points.
- Downwards, the margin ends the range. At 31.83 kHz only Q = 1 has whole counts within 1 % (the other three are refused, the nearest at 32.4 kHz), and its DVCC reaches 54.3 degrees at a corner against 55 with 950 fF of compensation. At 45 kHz it reaches 54.4 degrees. A search of 16 finalists also misses the margin at 31.83 kHz. At 100 kHz and Q = 0.5, 0.707 and 2 the margin misses by 0.4 to 1.1 degrees, but that is the search and not the DVCC: the four finalists are taken by their screen at tt, and a search that judges 16 finalists met every rule at Q = 0.707 and Q = 2 (runs outside the sweep on 2026-12-25). tests/sizer.test holds the request at Q = 0.707 as a listed miss (sizer-range-finalists).

## Not covered yet

- The X-port rule is unmet at the product point (3.21 % of R2 at the worst corner): pending sizer:sizing.
- The second simulation of the DVCC feeds its bias legs from ideal sources of the testbench. The block with its reference is held to the sizer in tests/reference.test at tt 27 C and ll 125 C, and in tests/block.test at tt. The sign-off runs it at every locked corner with the resistor flat (doc/benches.md).
- The HD3 and the tracking rows are not predicted. The sign-off's noise bench reads 110.08 uVrms at tt and 126.08 uVrms at tt_hot against the sizer's 108.2 and 125.1, and its rt bench 30.67 uA and 401.73 kHz at tt_hot against the sizer's 30.44 uA and 400.91 kHz (doc/benches.md). The tracking and stability benches of the sign-off are not built, and the decks of tests/dvcc.test stand beside them.
- The sizer takes the passives with the DVCC ideal and then sizes the DVCC, so fo at tt lands 1.1 % under the request (314.8 kHz), inside the fo row but not within the 1 % that the passives alone hold.
- The DVCC is sized for type (e) alone. Other types get the passives without a DVCC section.
- The passives' prediction leaves out the voltage coefficients of res_xhigh_po. The DVCC's prediction leaves out the body effect of the degenerated output devices, and the second simulation shows Re(Zx) 30 % under the sizer's figure.
- The model counts no dummy finger and has no tail node, and the stability bench reads the margin 7.1 degrees under it at tt (Dummy fingers, and the listed miss block-stability).
- One start near the second DC solution was tried, at tt alone.
- The DVCC search judges four finalists taken by their screen at tt, which checks the margin at tt alone. At 100 kHz and Q = 0.707 all four miss the margin at a corner while a wider search meets every rule (Range, and the listed miss sizer-range-finalists).
- The ac bench will read fo by the fit, which the layer no longer does. On the 24 notch decks the fit lies within 175 ppm of .pz, and where Zx comes within a decade of fo it reads the pair off by about 1 % or fails its limit.
- The DVCC's operating points at the corners follow T over R(T), while the block's current follows the reference's own solve from the tables. The two differ by up to 4 % at -40 C (doc/reference.md).
- The R and C leaf cells are not drawn (pending cell:res_unit and cell:cap_unit), so the sizes above are not yet checked by DRC.
