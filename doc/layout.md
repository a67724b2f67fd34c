# Tiled layout

The tiler builds a cell of the block from the leaf cells of doc/cells.md. It reads the tile counts (build/product/tiles.tcl) and the sizer's subcircuit of the cell, places each matched set in its own array and joins the units as the subcircuit connects them. The nets come from the subcircuit and the counts and sizes from the tile counts, so a design that the sizer writes at another fo or Q builds with the same scripts. It builds biquad_passives and bias_reference, with a guard ring around each of their arrays.

| Script | Task |
|---|---|
| layout/placement.tcl | placement order of the matched sets, pure Tcl |
| layout/tiler.tcl | the plan of a cell: leaf cells, where they go and the metal that joins them, pure Tcl |
| layout/build_tiled.tcl | hands the plan to Magic, which paints the leaf cells with layout/paint_passive.tcl and writes build/layout/CELL.gds |
| layout/guard_rings.tcl | the guard-ring check on a flat layout, pure Tcl |
| layout/guard_check.tcl | reads a built GDS back in Magic and runs the guard-ring check on it |

`make layout` runs `tclsh layout/build_tiled.tcl biquad_passives build/layout build/product/tiles.tcl build/product/biquad_passives.spice`. The target depends on the tile counts, the subcircuit and every script above, so a fault copy whose patch reaches any of them draws the cell again. The build refuses a kit other than sky130A, missing or garbled tile counts or subcircuit, tile counts whose units differ from the subcircuit's instances, a resistor group that is not one series chain, and a subcircuit instance of a group that the tile counts do not place. It then writes nothing.

## biquad_passives

The cell holds one array of bars for R1 and R2 and one array of C units for C1 and C2, with the bars above the capacitors.

### Bar array

The bars stand side by side at the pitch of the res_unit cell (6.21 um), so their substrate ties join into one strip along the bottom. The order from left to right at the product point is:

    dummy  R1 R2 R1 R2 ... R2 R1  trim  dummy

R1's ten units and R2's nine alternate over 19 slots that mirror about the centre slot, so both groups have their centroid on that slot. placement::line builds such a line for any two counts. Slot i and slot N-1-i form a pair, each pair goes whole to one group, and the pairs are dealt from the ends inward to whichever group is furthest behind its share. A group with an odd count takes the centre slot of an odd line, and two odd groups on an even line share its centre pair, which moves their centroids apart by half a pitch over their counts. R2's trim segment stands at the right end and is not part of the centroid. A dummy bar stands at each end with both heads strapped in metal1 to its own tie, so all three of its terminals are on vss and LVS drops it.

Each group runs as a chain through its own bars from left to right, the segment last, as the subcircuit writes it. The joins alternate between the tops and the bottoms of the bars. A join is a metal3 track above or below the bars, reached from each head by a metal2 stub. Joins that do not overlap share a track. The free head at each end of a chain has a track of its own out to the array's left edge, three track pitches from the next one, because these tracks run side by side along the whole array. The tracks start 4 um away from the bars to leave room for the guard ring.

### Capacitor array

The C units sit in rows of one group each. placement::grid orders the rows as a mirror-symmetric line of their own, so at the product point the rows from bottom to top are:

| Row | Units |
|---|---|
| 6 | 10 dummy |
| 5 | 10 C1 |
| 4 | 10 C2 |
| 3 | 10 C2 |
| 2 | 10 C1 |
| 1 | 10 dummy |

The row length is chosen as the one of least cost, where the cost is the log of the aspect ratio, twice the distance between the groups' centroids in pitches, and the share of empty slots. A group that does not fill its rows leaves one short row, its row nearest the centre, with its units centred. Lengths whose centroids lie more than half a pitch apart are not used. The pitch is 16.5 um along a row, which keeps the kit's 0.84 um between capm of one row, and 17.2 um between rows. Between rows of different nets the metal3 of one row must stay 1.34 um from the capm of the next (capm.11), which sets the larger pitch.

In each row the metal3 bottom plates are joined into one plate and the metal4 strips of the top plates into one line. The top plates (n2 for C1 and n1 for C2, the schematic's first terminal) run to metal5 buses at the left. The bottom plates (vin2 and vin3) run to metal4 buses at the right. The vss bus lies between the two top-plate buses to shield n1 from n2, which had 7.1 fF between them when the two buses were neighbours.

We use a partial ring of dummy units, a full dummy row above and below the array and none at the row ends. Each row holds a single group across the whole width of the array, so the units at the two side edges belong to C1 and C2 in the same number and the side edge acts on both groups alike. Only the top and bottom rows would see an edge that the other group does not, and the dummy rows take that place. A full ring would add 12 more units at the product point, about 3,400 um2. The dummy rows have both plates on vss, joined by a via3 beside the array, so LVS drops them.

### Top cell

The bar array is placed above the capacitor array, with room for both guard rings between them. n2 leaves the bar array on its end track and reaches the C1 top-plate bus through a via3 and a via4 stack. The bars' substrate tie steps up from metal1 to the vss bus in metal5. The ports are labelled on metal in the top cell, where their wires end:

| Port | Layer | Place |
|---|---|---|
| vin1, vin4, n3 | metal3 | left end of the chain's end track |
| n1, n2, vss | metal5 | top of the bus at the left |
| vin2, vin3 | metal4 | top of the bus at the right |

## bias_reference

The reference is built from the unit cells of doc/cells.md (unit_nfet_l2p0 and unit_pfet_l2p0), the R units and its trim segment, and C units. The tiler groups its transistors by device. A matched pair forms an array of its own, as a grid of rows where the counts differ and as one interleaved row where they agree, and the groups that match nothing form one row of each device with dummy units at both ends. The arrays are stacked from the bottom, each inside its own guard ring, with the decoupling next to the row of the bias lines:

| Array | Groups | Placement | Ring |
|---|---|---|---|
| core_m1 | core_m1 (8) with core_m2 (32) | rows of 8 from the bottom: dummy, M2, M2, M1, M2, M2, dummy | substrate |
| startup_pulldown | startup_pulldown, startup_inject | one row: 2 dummy, pull-down, injector, 2 dummy | substrate |
| core_m3 | core_m3 with core_m4 (8 each) | one row, alternating and mirrored about its centre, a dummy at each end | n-well |
| startup_pullup | startup_pullup, line_tail, line_sink (16) | one row: 2 dummy, pull-up, tail line, 16 sink line, 2 dummy | n-well |
| caps | decouple_sink (8), decouple_tail (2) | rows of 4: dummy, sink, tail (centred), sink, dummy | substrate |
| bars | rref (19) and its trim segment | 2 dummy, 19 bars, the segment, 2 dummy | substrate |

Each array is named after its first group. A unit's d, g and s reach metal3 tracks above its row through metal2 stubs, one track for each net of the row, and a terminal on the body's net (the sources of M1, M3, M4 and the lines) is strapped to the body strip in metal1, as is every terminal of a dummy unit. The units of a PMOS row share one n-well, because the wells of two units side by side would lie closer than the kit's n-well spacing. The body strips run out across the ring, which ties them to vss or vdd.

Every net that leaves an array runs on a metal4 trunk of its own at the left of the stack. The ports vdd, vss, bias_tail and bias_sink are labelled on their trunks, and so are the inner nets ng, pg, src and start, so that an extraction keeps their names and the benches can read them. The decoupling's metal5 buses turn over to the trunks above the capacitors, the one nearest the array turning highest, so that no turn crosses a bus. Each ring is tied from its lower left corner to its supply's trunk.

The dummy fingers of every unit cell share diffusion with the unit's drain or source, so LVS keeps them. The sizer writes them into the subcircuit beside each unit, and the tiler takes X<group>_<k>_dummy1 and _dummy2 as part of unit k.

## Guard rings

Every array that the tiler places sits inside a closed ring of the guard pieces of doc/cells.md, a substrate tie ring (guard_psub and guard_psub_corner) around the bars and around the C units. The ring keeps at least 1 um from the array's cells and takes the next whole number of 2 um segments along each side, so at the product point the bars' ring is 70 by 11 segments and the capacitors' ring 84 by 52. Both rings lie inside the 4 um of room that the tracks and buses leave, and the metal2 stubs and the metal3 and metal4 wires cross them above metal1.

Both rings are tied to vss on metal. The bars' ring meets the metal1 that joins the bars' tie to the vss bus, where that wire crosses the ring's left side. The capacitors' ring has a metal1 wire of its own from its lower left corner to the vss bus, stepped up from via1 to via4 under the bus. N-well tie rings around PMOS arrays come with the transistor arrays of the DVCC and the reference.

## Guard-ring check

A removed ring segment changes no extracted netlist, so LVS cannot see it. The guard-ring check reads the built layout instead:

    tclsh layout/guard_check.tcl build/layout/biquad_passives.gds biquad_passives

Magic reads the GDS back, flattens the cell and saves it as .mag, and layout/guard_rings.tcl works on that file inside the same Magic run. The rule is:

- An array is a group of devices (res_xhigh_po bodies, MiM capacitors, nfets and pfets) that lie within 8 um of one another. The rows of a transistor array lie closer than that, and the tiler stacks the arrays of a cell 6 um apart outside their rings, which keeps the devices of two arrays further apart.
- Its ring is the p+ or n+ tap, contacts included, that lies outside the array and within 10 um of it. The tap's outline must enclose the array, or the array has no ring.
- The space around the array's centre is flooded on a grid cut at every edge of that tap, with diagonal steps allowed. If the flood reaches the edge of the 10 um window, the ring is open, and the check gives the gap as the last cell of the way out inside the ring's outline. Two taps that meet only at a point, as where a corner piece is missing, leave the ring open.
- A closed ring needs a tap contact within 0.5 um outside the flooded space, which is the ring's inner edge, with an mcon up to metal1. Magic's getnode names the net there (its search stops at the first label of a supply, because tracing all of vss through a flat layout took 8 s a probe), which must be vss for a substrate tie ring and vdd for an n-well tie ring. An array whose devices are mostly pfets needs an n-well tie ring, and every other array a substrate tie ring.

The check prints one line for each array and exits 1 on any fault, on a missing or unreadable layout, on a cell that the layout does not hold and on a Magic run that ends without its verdict. `make guard` runs it on every tiled cell after `make layout`, and `make` and .ci/run run it before the sign-off.

The check does not see:

- the width of the ring, the number of its contacts or the continuity of its metal1, because one contact up to metal1 on the supply is enough for it;
- a ring further than 10 um from its array, which it reports as no ring, and rows of one array more than 8 um apart, which it takes as arrays of their own whose ring then reads as open;
- a net that a supply's label shares with another, because the search for the name stops at the supply's label;
- a ring around two arrays at once, or taps of the array's own cells that close the loop, such as the bars' tie strip if it reached around them;
- devices other than the four kinds above;
- the well under an n-well tie ring.

tests/guard_check.test draws seven small layouts from tests/cases/guard (a C unit of 5 um inside a ring of 4 by 4 segments, or bare) and runs the check on them. A closed ring on vss passes. A ring without one segment fails with the gap inside that segment's place, a ring without its upper right corner fails at that corner, a ring labelled vdd fails on its net, and a C unit with one lone segment below it fails as having no ring. Of two arrays with one ring open, in either order, the open one fails at its gap and the other passes. A missing layout, a file that is no GDS and a layout without the named cell each fail. The test also holds the reader of the flat layout, the banding of the tap and the flood to short cases without Magic. tests/tiler.test runs the check on the product point's layout and on the second design at 100 kHz, and both pass.

The planted fault removed_guard_segment (tests/cases/faults/removed_guard_segment.patch) leaves the second segment of the bottom side out of the capacitors' ring. Its [[fault]] entry builds the layout again and runs the check, which must print "guard ring open around". In a copy with that patch the check reports the gap at 1.220 -1.235 um.

## Checks

The sign-off runs drc, lvs and pex on biquad_passives as build/layout/biquad_passives.gds against build/product/biquad_passives.spice. LVS matches 60 devices and the eight ports after series merging, which also shows that the 22 dummy bars and C units were dropped.

tests/tiler.test holds the placement order without Magic. It checks the centroid of each group within half a pitch in both axes, R1's ten units against R2's nine with the segment in both orders, and unequal C groups (42 against 96, and 23 against 91) in both orders. It also checks a spread of exactly half a pitch (passes) and of 0.583 pitch (fails) in x and in y, and refuses a count of zero, a negative or garbled count, an empty set and a missing group. The plan is checked against the sizer's subcircuit of the product point (tests/cases/tiler, written by the sizer): the units placed, each port labelled once in the subcircuit's order, every coordinate on the 5 nm grid, a dummy strap on each end bar, and the refusals above. The same test builds the product point and a second design of the sizer (`-fo 100e3 -q 1 -type e`, 64 units each of C1 and C2) clean in Magic's DRC.

The sign-off also runs drc, lvs and pex on bias_reference against build/product/bias_reference.spice, whose every unit stands with its two dummy fingers. The planted fault shorted_ref_resistor (tests/cases/faults/shorted_ref_resistor.patch) joins the reference resistor's two end tracks with metal3 at the left edge of its array, and lvs of bias_reference must fail: in a copy with that patch it reported the nfet count one short, no res_xhigh_po and the net src unmatched. tests/tiler.test holds the reference's plan (every unit placed, the 19 bars with two dummy bars at each end and the segment, the four ports in order and the four inner nets labelled), refuses an instance of no group and tile counts that differ from the subcircuit, and builds the product point's reference and the second design's clean in Magic's DRC and the guard-ring check.

The planted fault cut_mim_spacing (tests/cases/faults/cut_mim_spacing.patch) draws one C unit 0.4 um to the left, 0.44 um of capm from its neighbour, and must fail drc of biquad_passives in the sign-off.

## Figures

At the product point biquad_passives is drawn 187.44 um wide and 154.17 um high with its guard rings, 28,898 um2 (area_um2 of the sign-off in the .ci/run on 6f455fb). The capacitor array with its ring and buses takes 187.44 by 105.54 um and the bar array with its ring and tracks 142.85 by 41.745 um, the bounding boxes of their cells in that run's GDS as KLayout reads them. The second design of the sizer at 100 kHz (64 units each of C1 and C2, in 14 rows of 11 with four empty slots) is drawn 203.94 by 291.97 um, 59,544 um2. A third design at Q = 1.5 (C1 of 42 units against C2 of 96, with one short row) takes 68,794 um2. Both built with the same scripts, passed drc, lvs and pex of the sign-off in one run each, with a configuration that listed only that cell, and passed the guard-ring check, on the tiler of 9a31106. Before the rings (the tiler of adb9790) the product point took 28,516 um2, the second design 59,089 um2 and the third 68,211 um2.

tests/tiler.test extracts the product point's layout with Magic, every wiring capacitance kept, and runs it in ngspice at tt and 27 C. R1 and R2 are read at 10 mV, and C1 and C2 at 1 MHz between their plates with every other port held at ground. The hand figures take the R unit and the C unit of doc/cells.md, and the trim segment by the same formula, 2000 ohm/sq x (13.81 - 0.0592) / 5.674 plus 53.08 ohm of heads:

| Element | By hand | Extracted | Tolerance |
|---|---|---|---|
| R1 | 10 x 5000.49 = 50004.9 ohm | 50004.8 ohm | 0.5 % |
| R2 | 9 x 5000.49 + 4900.0 = 49904.4 ohm | 49904.4 ohm | 0.5 % |
| C1 | 20 x 499.91 = 9998.2 fF | 10063.0 fF | 1 % |
| C2 | 20 x 499.91 = 9998.2 fF | 10062.9 fF | 1 % |

C1 and C2 read 0.65 % high, the coupling between the plates that Magic counts under each top-plate strip (3.04 fF a unit, doc/cells.md) and along the strips that join a row.

The wiring capacitance inside the cell, summed from the extraction's capacitors at each node:

| Node | Total (fF) | To its own capacitor's bottom plate | To vss | To other ports | Inside the chains |
|---|---|---|---|---|---|
| n1 | 88.65 | 64.32 (vin3) | 23.53 | 0.80 | 0 |
| n2 | 101.68 | 64.71 (vin2) | 31.82 | 3.89 | 1.26 |
| n3 | 5.33 | | 3.48 | 1.53 | 0.32 |

The part to the own bottom plate lies across C1 or C2 and adds to it, as the C row of the table above shows. What loads n1 and n2 toward ground is the part to vss, mostly their metal5 bus beside the vss bus and the top-plate strips. n1 carries 24.3 fF of wiring besides its capacitor, before the block adds its own routing. The guard rings moved these figures by at most 1.42 fF (n2 to vss), from 88.84, 100.26 and 5.09 fF in all at n1, n2 and n3 on adb9790. The reader of these figures is held once to a hand calculation. One metal3 wire of 100 by 0.5 um extracts to 8.857 fF, and the kit's Magic figures give 12.37 aF/um2 over 50 um2 and 40.99 aF/um of fringe along 201 um, also 8.857 fF.

These figures are printed by tests/tiler.test in the .ci/run on 9a31106.

### bias_reference

At the product point bias_reference is drawn 205.005 um wide and 281.09 um high with its guard rings and trunks, 57,625 um2 (area_um2 of the sign-off in the .ci/run on 6f455fb). The stack is tall because each array keeps its own ring and 6 um from the next, and wide because the lines row holds 22 units in one row. The second design at 100 kHz (17 decoupling units in place of 10) takes the same outline, and its biquad_passives and bias_reference passed drc, lvs and pex of the sign-off and the guard-ring check in one run on 21eaa6a, with a configuration that listed only those two cells.

tests/tiler.test extracts the product point's reference with Magic, every wiring capacitance kept, and runs it alone at tt and 27 C with both lines held at 0.55 V, against the sizer's subcircuit:

| Figure | Extracted | Schematic |
|---|---|---|
| draw from vdd | 2.0338 uA | 2.0338 uA |
| tail line | 61.7039 nA | 61.7038 nA |
| sink line | 987.2625 nA | 987.2610 nA |

The wiring capacitance of the two bias lines inside the cell is 42.46 fF at bias_tail (24.34 fF to vss, 11.94 fF to bias_sink, 3.83 fF to ng) and 97.88 fF at bias_sink (51.17 fF to vss, 17.33 fF to vdd, 14.82 fF to pg, 11.94 fF to bias_tail). Both lines are held by their decoupling capacitors of 1 and 4 pF. These figures are printed by tests/tiler.test in the .ci/run on 6f455fb.

In the block, `signoff sim signoff/dvcc_biquad.toml reference --corner tt` on 21eaa6a read the extracted reference and biquad_passives with the DVCC's schematic at 2.031 uA of reference draw, 61.792 and 984.39 nA on the lines and 0.0049 nA in the start-up leg, the schematic's figures to the last digit but 0.001 nA on the tail line and 0.00002 nA on the leg. The startup bench on the same netlists started at tt and settled in 23.64 us, against 10.08 us on the schematic, inside our own 50 us. At every -40 C corner the block with the extracted reference does not start within the 200 us run (Bias reference, Not covered yet), the one figure of the reference that its extraction moves past a bound.

