# Unit transistor cells

Every transistor of the DVCC and the reference is built from one unit device, repeated as separate instances. A unit cell holds one nfet_01v8 or pfet_01v8 finger of W = 4 um on a single diffusion strip, with a dummy finger of the same size on each side and a body tie strip below. There is one cell per device and length, at the three lengths of the gm/ID tables.

| Cell | Device | W (um) | L (um) | Fingers | Dummies | Size (um) |
|---|---|---|---|---|---|---|
| unit_nfet_l0p5 | nfet_01v8 | 4 | 0.5 | 1 | 2 | 2.91 x 5.855 |
| unit_nfet_l1p0 | nfet_01v8 | 4 | 1 | 1 | 2 | 4.41 x 5.855 |
| unit_nfet_l2p0 | nfet_01v8 | 4 | 2 | 1 | 2 | 7.41 x 5.855 |
| unit_pfet_l0p5 | pfet_01v8 | 4 | 0.5 | 1 | 2 | 3.02 x 5.91 |
| unit_pfet_l1p0 | pfet_01v8 | 4 | 1 | 1 | 2 | 4.52 x 5.91 |
| unit_pfet_l2p0 | pfet_01v8 | 4 | 2 | 1 | 2 | 7.52 x 5.91 |

The sizes are the bounding boxes of the GDS that `make layout` writes, implants and well included. They equal the area_um2 figures of `signoff run signoff/dvcc_biquad.toml` on the commit that added the cells (17.04, 25.82, 43.39, 17.85, 26.71 and 44.44 um2).

## Ports

| Port | Layer | Net |
|---|---|---|
| d | metal1 | drain column, between the left dummy and the gate |
| g | metal1 | gate contact pad above the diffusion |
| s | metal1 | source column, between the gate and the right dummy |
| b | metal1 | body tie strip (p+ tap for nfet, n+ tap in the n-well for pfet) |

The dummies take their gates and outer terminals from b, so they stay off. Their inner terminals are d and s. The schematics in cells/ hold the dummies as drawn, which is why LVS finds three devices in each cell.

## Unit width

We chose W = 4 um for these reasons:

- The devices of the plan range from input-pair transistors near weak inversion at 1 to 2 uA to output PMOS devices whose gate area is set by matching (tens of um of width at L = 2 um). With 4 um they become arrays of 2 to about 20 units, which is fine enough to hit a gm/ID target and coarse enough to keep the arrays and their dummy count small.
- A 4 um finger keeps the dummy and tie overhead under a third of the cell at L = 2 um.
- The kit's binned models load at W = 4 um for all three lengths. Test bins-1 of tests/unit_cells.test runs an operating point of all six schematics at tt.

## Drawing rules

The cells are painted by layout/paint_unit.tcl under Magic, in um, on the 5 nm grid. Each dimension comes from one rule of the kit.

| Dimension | Value (um) | Rule |
|---|---|---|
| Contact column width | 0.17 | licon.1 |
| Contact column to gate | 0.06 | licon.11 (0.055, rounded up to the grid) |
| Contact inset at the diffusion ends | 0.06 | licon.5a, licon.5c |
| Diffusion beyond the dummy gates | 0.29 | poly.7 (0.25), set by the outer contact column |
| Gate pitch | L + 0.29 | licon.11 on both sides of a column |
| Poly beyond the diffusion | 0.13 | poly.8 |
| Gate contact above the diffusion | 0.30 | licon.14 (0.19), and met1.2 (0.14) from the drain and source metal |
| li beyond the contact column ends | 0.08 | li.5 |
| metal1 around mcon | 0.03, 0.06 at the ends | met1.4, met1.5 |
| li between columns and dummy gate contacts | 0.17 or more | li.3 |
| Tie strip height | 0.41 | licon.7 (0.12 tap enclosure of licon) |
| Tie strip below the diffusion | 0.75 | dummy gate contact, poly.4 and difftap.3 |
| n-well around p+ diffusion and n+ tap | 0.18 | difftap.8, difftap.10 |

Magic generates the implants (nsdm, psdm) and the npc layer around the gate contacts from its tech file.

## Build and checks

`tclsh layout/build_unit.tcl nfet|pfet LENGTH FOLDER` paints one cell and writes FOLDER/CELL.gds. It reads the kit from `$PDK` and refuses any kit but sky130A, an unknown device and any length but 0.5, 1 and 2 um, and in each case it writes nothing. tests/unit_cells.test builds all six cells, extracts them with Magic and reads W, L and the device model back from the extracted netlist.

The sign-off runs the KLayout deck and Magic's full rules (drc), netgen against cells/*.spice (lvs) and Magic's extraction (pex) on each cell. All three pass for the six cells.

# Passive cells

The resistors and capacitors of the block are drawn from two unit cells and their sized variants, and the guard rings from one tap segment and one corner piece. Every size comes from the tile counts that the sizer writes (build/product/tiles.tcl), so a design at another fo is drawn by the same scripts. The table gives the cells at the product point.

| Cell | Device | Size (um) | Pitch (um) | Bounding box (um) |
|---|---|---|---|---|
| res_unit | res_xhigh_po | w 5.73, l 14.095 | 6.21 | 6.46 x 19.47 |
| res_trim_r2 | res_xhigh_po | w 5.73, l 13.81 (R2's trim segment) | 6.21 | 6.46 x 19.185 |
| res_trim_rref | res_xhigh_po | w 5.73, l 3.915 (the reference resistor's trim segment) | 6.21 | 6.46 x 9.29 |
| cap_unit | cap_mim_m3_1 | 15.66 x 15.66 | | 15.94 x 15.94 |
| cap_compensation | cap_mim_m3_1 | 6.92 x 6.92 | | 7.20 x 7.20 |
| cap_cn1 | cap_mim_m3_1 | 8.36 x 8.36 | | 8.64 x 8.64 |
| guard_psub, guard_nwell | p+ tap, n+ tap in n-well | 2.0 x 0.41 of tap | 2.0 | 2.25 x 0.66, 2.43 x 0.84 |
| guard_psub_corner, guard_nwell_corner | the same | 0.41 x 0.41 of tap | | 0.66 x 0.66, 0.84 x 0.84 |

The decoupling capacitors of the reference are whole C units, so cap_unit draws them. The pitch is the step at which cells abut: resistor bars side by side, guard segments end to end. The bounding boxes hold the implants, which reach past the pitch and overlap between neighbours. They equal the area_um2 figures of the sign-off.

## Ports

| Cell | Port | Layer | Net |
|---|---|---|---|
| res_* | t1 | metal1 | lower head |
| res_* | t2 | metal1 | upper head |
| res_* | b | metal1 | p+ tie strip along the bottom of the cell |
| cap_* | top | metal4 | top plate, over the row of via3 |
| cap_* | bottom | metal3 | bottom plate, on its left margin |
| guard_psub* | vss | metal1 | the tap |
| guard_nwell* | vdd | metal1 | the tap and the n-well |

The top plate comes first in the schematics, as in the sizer's netlists. An abutted pair and a ring are labelled in their own top cell, over the first segment of the bottom row.

## Resistor cells

A bar is upright: the tie strip at the bottom, a 2.16 um head of xpc above it, the body, and a second head. Magic extracts a res_xhigh_po 0.16 um longer than its drawn body, so the body is drawn at the model's l less 0.16 um, and the extracted l equals the sizer's. A 5.73 um bar extracts as sky130_fd_pr__res_xhigh_po_5p73, which netgen matches to the sizer's res_xhigh_po of w = 5.73 um. The tie strip spans the whole pitch, so bars abutted side by side keep their gap and share one tie.

The trim segments are the same bar at their own length. The sizer's range of segments runs from 1.0 to 15.295 um, and at both ends the segment is clean in Magic's DRC and extracts at its length. A length of 0.16 um or less leaves no body and is refused before Magic starts.

## Capacitor cells

The bottom plate is metal3, 0.14 um larger than the capm on every side. The top plate is reached through one strip of mimcc across the middle of the capm, with metal4 over that strip only. Magic orders the capm plane above metal4, so it counts metal4 over the capm as coupling to the bottom plate, which the capm screens in silicon. With a full metal4 plate that coupling read 21.1 fF on a C unit (4.2 %), in a sign-off run of 2026-12-25 on a draft of the cell. With the strip it reads 3.04 fF (0.6 %). Wiring over the C arrays adds to it in the same way, which the tiler has to keep in mind.

## Guard pieces

A segment is a strip of tap 0.41 um wide and 2.0 um long, with contacts that stop 0.12 um short of each end, li and metal1 over the whole tap and, for the n-well tie, n-well 0.215 um around the tap at the sides and at the ends. The corner piece is the same strip 0.41 um long. A segment turned by 90 degrees meets a corner piece edge to edge, so a ring is four corners and its segments, placed where their taps meet. guard_psub_pair and guard_nwell_pair are two segments end to end, and guard_psub_ring and guard_nwell_ring close a ring of three segments by two. The sign-off checks all of them in drc.

## Drawing rules

| Dimension | Value (um) | Rule |
|---|---|---|
| Body shorter than the model's l | 0.16 | Magic's device line for res_xhigh_po (l = drawn + 0.16) |
| Head of xpc beyond the body | 2.16 | licon.1c and li.5 |
| Bar to bar, and bar to tie strip | 0.48 | spacing of a precision resistor to diffusion, kept between bars too |
| mcon and metal1 inside each head | 0.30 and 0.20 | clear of the ends of the slot contacts |
| Tap strip | 0.41, contacts 0.12 in | licon.7 |
| n-well around the n+ tap | 0.215 | nwell.1 (0.84 width), above difftap.10 (0.18) |
| metal3 around the capm | 0.14 | capm.3 |
| capm around the mimcc strip | 0.20 | capm.4 (Magic asks 0.08 around its mimcc) |
| mimcc strip height | 0.60 | via3.1 with via3.4 (0.32 at least), one row of via3 |
| metal4 around the mimcc strip | 0.065 | met4.3 (Magic asks 0.005 around its mimcc) |

Magic generates the slot contacts of the heads, the via3 cuts, the implants, npc and the resistor marker layers from its tech file.

## Build and checks

`tclsh layout/build_passive.tcl CELL FOLDER ?TILES?` paints one cell from layout/paint_passive.tcl and writes FOLDER/CELL.gds and FOLDER/CELL.spice, its schematic. The schematic is written from the tile counts, never from the drawing. The cell's name says what it is: res_unit and cap_unit are the units shared by every resistor group and by C1 and C2, res_trim_GROUP is the trim segment of a resistor group and cap_GROUP a capacitor group at its own size. The build refuses any kit but sky130A, missing or garbled tile counts, a group that is not there or has no segment, and units that differ in size, and in each case writes nothing. `make layout` builds the product's cells from build/product/tiles.tcl.

The sign-off runs drc, lvs and pex on every cell above and on the pairs and rings. drc and pex pass for all of them, and lvs passes for the resistor and capacitor cells. signoff refuses LVS of a cell whose schematic holds no device, and a guard piece is a tap alone, which LVS reads as a wire. That item stays open in signoff/pending as a fault of the tool. In its place, tests/passive_cells.test extracts each guard piece, pair and ring with Magic and holds it to its one supply port and no device. A missing segment changes no extracted netlist, which is why the guard-ring check reads the layout itself.

tests/passive_cells.test also builds every resistor and capacitor cell at the product's sizes and reads the device and its sizes back from Magic's extraction. Its test unit-values holds one extracted R unit and one extracted C unit, with their wiring capacitance, to the kit's figures by hand at tt and 27 C:

| Unit | By hand | Extracted | Tolerance |
|---|---|---|---|
| R | 2000 ohm/sq x (14.095 - 0.0592) / (5.73 - 0.056) = 4947.41 ohm, and two heads of 188.2 / (5.674 + 1.41) ohm at 0.999088, so 5000.49 ohm | 5000.47 ohm at 10 mV | 0.5 % |
| C | 2.0 fF/um2 x (15.66 + 0.15)^2 = 499.91 fF | 503.43 fF between the plates at 1 MHz | 1 % |

The C unit reads 0.7 % high, of which 3.04 fF is the coupling between the plates described above. The R figure is read at 10 mV because the body's value moves with the voltage across it (5000.47 ohm at 10 mV, 4995.09 ohm at 1 V). These figures are printed by `make test` in the .ci/run on 026fb0d.
