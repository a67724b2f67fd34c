# Sizer

The sizer turns a request (fo, Q and one of the thirteen types of "Voltage-Mode Universal Biquadratic Filter Using Single DVCC", Section 2) into a design of the block. It is the Tcl package `sizer` (sizer/sizer.tcl), with the passives in package `passives` (sizer/passives.tcl) and the worst-corner reporter in package `worst` (sizer/worst.tcl). Today it sizes R1, R2, C1 and C2 as whole numbers of one res_xhigh_po unit and one cap_mim_m3_1 unit, and predicts fo and Q at every corner with the DVCC ideal. The DVCC section of the design is absent until the DVCC sizing fills it.

```
tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product
```

writes build/product/design.tcl and prints the passives, the predicted figures at every corner and the worst corner of each figure.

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

Each R unit is its body and two heads from the card of the kit's continuous model set. The body follows the card's law, tc1 = -1.47e-3 - 5e-7 times the sheet resistance and tc2 = 2.7e-6 about 25 C, taken relative to its value at 27 C, where ngspice reads it. That is the R(T) that bench rt will apply (0.784 of R(27 C) at 125 C, 1.178 at -40 C). The heads keep their own law, which ngspice applies. The flat fo column is the body as ngspice runs it at every temperature, with tc1 and tc2 dropped (pending kit:res_xhigh_po_tc). The capacitor has no temperature law in the card.

The product point from `tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product` on 2026-12-25: R1 = R2 = 10 units (50.005 kOhm), C1 = C2 = 20 units (9.998 pF), fo = 318.33 kHz (+0.011 % of the request), Q = 1.0000, R1 to R2 mismatch 0.231 % sigma.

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

## Second simulation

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

## Worst-corner reporter

`worst::pick VALUES CORNERS KIND` takes a dict of corner to figure and the corners to judge, and returns the worst value with every corner that has it, in the order of the corners. KIND is least (a lower limit, such as the notch), greatest (an upper limit, such as the current or the noise) or farthest and a target (a band, such as Q, worst on either side). `worst::kind` reads the kind from a row of the limits (the middle of a band is its target), and `worst::judge` adds the corners outside the row's limits, which are inclusive. A corner without a value, a value that is not a plain number, an odd list or an unknown kind fails. Values of corners that are not judged are left out, so a row judged at tt alone ignores the other corners.

## Command

| Option | Meaning |
|---|---|
| -fo | pole frequency in Hz, a plain decimal number |
| -q | pole Q |
| -type | a to m |
| -out | folder for design.tcl, made if it does not exist |

| Exit status | Meaning |
|---|---|
| 0 | design.tcl written, every binding row that the design predicts is met |
| 1 | refused, or the sizer failed; nothing is written, and a folder that was there is left as it was |
| 2 | design.tcl written as the best design found, with the unmet binding rows and their predicted figures under unmet and on the output |

A request is refused with a message that names the limit: fo outside the counts' reach, no counts within 1 % of fo and Q (with the nearest design), a Q that the type cannot give, an unknown type, a missing, repeated or unknown option, a number that is not plain decimal (318.3k, 0x4DB5C, 1,0) and fo or Q not above zero. With the passives alone no request of the type (e) block reaches status 2, because fo and Q are within 1 % of a request inside the rows, and Q does not move over corners. sizer-command-unmet reaches it through a limits file of the tests whose q_rt row starts at 1.0101.

design.tcl is a Tcl dict, one key a line:

| Key | Contents |
|---|---|
| generator | the command that wrote it |
| type, request, inputs | the type, the requested fo and Q, and the inputs that carry the signal and those at signal ground |
| units | the R unit, the C unit (device, w, l, value at tt and 27 C) and the trim segment's width, grid and length range |
| passives | R1 and R2 (units, trim length in um, ohm) and C1 and C2 (units, farad) at tt and 27 C |
| sized | fo and Q at tt and 27 C |
| matching | R1 to R2 mismatch, sigma in % |
| locked, predicted | the locked corners, and R1, R2, C1, C2, fo, Q, flat fo and flat Q at every corner |
| applies, rows, unmet | whether the locked rows hold the request, each predicted row with its worst value, corners and the corners outside, and the unmet binding rows |

## Not covered yet

- The DVCC devices, bias currents and their rows (notch, current, noise, HD3) are not sized or predicted: pending sizer:sizing.
- The prediction leaves out the bodies' capacitance to the substrate and the voltage coefficients of res_xhigh_po; the second simulation shows the first as 0.2 % of fo and 0.5 % of Q.
- The R and C leaf cells are not drawn (pending cell:res_unit and cell:cap_unit), so the sizes above are not yet checked by DRC.
