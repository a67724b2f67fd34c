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
