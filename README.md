# decade biquad sizer

The product is `dvcc_biquad`, a voltage-mode universal biquad on sky130A built from one differential voltage current conveyor (DVCC), two grounded capacitors and two resistors. It has four inputs and three outputs and runs from a single 1.8 V supply with the signal ground at 0.9 V. The figures hold at 1.8 V. At 1.62 V with sf devices at -40 C the notch over mismatch fails the 25 dB row. Each output drives a buffer input of at most 50 fF, the load of every bench, and vo3 takes no resistive load. More capacitance on vo1 or vo3 makes the notch shallower. A Tcl sizer turns a biquad specification (fo, Q and circuit type) into a sized netlist and tile counts, and Magic Tcl scripts paint and tile the layout. Only nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1 of the kit are used.

The product point is type (e) of "Voltage-Mode Universal Biquadratic Filter Using Single DVCC" (Section 2), with R1 = R2 = 50 kOhm and C1 = C2 = 10 pF. It gives fo = 318.3 kHz and Q = 1, with the notch at Vo1, the lowpass at Vo2 and the highpass at Vo3.

## State

The unit transistor cells and the passive cells (the R and C units, the trim segments and the odd capacitors at their sizes, and the guard-ring pieces) are drawn and checked in the sign-off, and the gm/ID tables of their devices are generated. The tiler lays out biquad_passives, R1 and R2 as one common-centroid array of bars and C1 and C2 as one common-centroid array of C units, from the tile counts and the sizer's subcircuit, with a substrate tie ring around each array, and it is clean in drc, lvs and pex. It also lays out bias_reference from the unit transistor cells, the R units and the C units, each matched pair in common centroid or interleaved, with a substrate or n-well tie ring around every array, and that cell is clean in drc, lvs and pex, so the reference bench reads its extraction. The project's guard-ring check reads the built layouts back in Magic and finds each array's ring closed and on its supply. The DVCC and the block are not laid out yet. The equation layer gives the transfer functions, the thirteen circuit types, omega_o and Q with tracking errors, the sensitivities of equation (5) and the notch of Vo1 with every term of the notch budget, and is proved on ideal-source decks. The sizer sizes R1, R2, C1 and C2 as whole res_xhigh_po and cap_mim_m3_1 units for any type, fo and Q. For type (e) it also sizes the DVCC's devices and bias currents by gm/ID and the beta-multiplier reference that feeds them, writes the DVCC, the reference and the passives as subcircuits of kit devices (each unit transistor with the two dummy fingers of its cell) with the whole block `dvcc_biquad` around them, its allpass variant with R2 at half and the tile counts for the tiler, and predicts every figure of the specification's rows at every corner, which second simulations of kit devices hold at the product point. The R(T) rewrite gives every res_xhigh_po the temperature law that ngspice drops. The product point misses the sizer's X-port rule (|Zx(fo)| 3.2 % of R2 against 2 %), so the sizer ends it with status 2. Beside it the sizer reports the X-port error as the requirements write it, 1/(gm R2), 1.30 % at tt. A sweep of 46 requests (doc/sweep.md) and a few more requests show that in type (e) at Q = 1 the sized DVCC meets every rule of the sizer from 60 to 130 kHz, with the phase margin ending that range below and the X-port rule above. The sign-off runs the block's ac, supply, noise and hd3 benches on its schematic at every corner, the ac bench over 40 mismatch samples, the ac and supply decks again with the resistor's temperature law applied (bench rt), and the tracking bench at every corner, and it runs the stability bench on the block and the allpass bench on its variant at three corners. On the schematic the block meets every binding row that these benches read and the four tracking rows, while fo without trim leaves its band at every corner but tt once the resistor follows its temperature law (the stretch row fo_all_corners), and two planted faults of the emitter must fail their rows. The X loop's margin read from the impedance at vo3 and the allpass variant's flatness and phase miss our own bounds. Everything else of the block, the layout first, is still open and listed in `signoff/pending`.

| Cell | Device | W (um) | L (um) |
|---|---|---|---|
| unit_nfet_l0p5, unit_nfet_l1p0, unit_nfet_l2p0 | nfet_01v8 | 4 | 0.5, 1, 2 |
| unit_pfet_l0p5, unit_pfet_l1p0, unit_pfet_l2p0 | pfet_01v8 | 4 | 0.5, 1, 2 |
| res_unit, res_trim_r2, res_trim_rref | res_xhigh_po | 5.73 | 14.095, 13.81, 3.915 |
| cap_unit, cap_compensation, cap_cn1 | cap_mim_m3_1 | 15.66, 6.92, 8.36 | 15.66, 6.92, 8.36 |
| guard_psub, guard_nwell, their corners, pairs and rings | p+ and n+ tap | | |

The guard pieces are taps alone, which the sign-off's LVS refuses to match, so that item is open in signoff/pending as a fault of the tool.

doc/cells.md gives the drawing rules of the cells, doc/layout.md the tiler and the layout of biquad_passives, doc/gmid.md the gm/ID, noise and mismatch tables that the sizer reads, doc/equations.md the equation layer and its proof, doc/sizer.md the sizer and its figures at the product point, doc/reference.md the bias reference, the R(T) rewrite and the start-up bench, doc/benches.md the block, its benches and its figures on the schematic, and doc/design_review.rst the findings of the design review with the test or pending row that covers each.

## Use

On a fresh machine two commands do all the set-up and work:

```
make        # builds every layout from source, checks its guard rings, prints signoff/pending, runs the sign-off
make test   # the tcltest suite; its last line reads 'N passed, N failed'
```

The sizer runs on its own:

```
tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product
```

It writes build/product/design.tcl, and for type (e) the block dvcc_biquad, its subcircuits dvcc, bias_reference and biquad_passives and the tile counts (tiles.tcl) in build/product, and prints the design and its figures at every corner. It exits with 0 when the design is written, 1 when the request is refused or the sizer fails (nothing is written) and 2 when the best design it found misses a binding row or a rule of the sizer, which it names. Its last line starts with `met:`, `unmet:`, `refused:` or `failed:` and says which. At the product point it takes about 13 s. `make netlist` runs it there, and the sign-off reads those subcircuits.

`make sweep` runs a fixed list of 46 requests four at a time (about 50 s on four cores on 2026-12-25) and writes doc/sweep.md, which doc/sizer.md reads for the range of fo and Q over which the sized DVCC meets every rule of the sizer. It is not part of `make test` or CI.

`make layout` builds the layouts alone into build/layout (the passive cells and biquad_passives from the product's tile counts and subcircuits, which it writes first), `make guard` runs the guard-ring check on every tiled cell, `make tables` regenerates the committed gm/ID tables under gmid/tables (80 s on four cores on 2026-12-25), and `make clean` removes build/. `.ci/run` installs the Debian packages it finds missing (tcl, tcllib, make, ngspice, netgen-lvs, klayout), then runs `make test`, `make layout`, `make guard`, `make netlist` and the sign-off, and prints the time of each step. A failing test stays in the suite as a `tests:miss:NAME` row of signoff/pending, and `tests/all.tcl` fails when such a row no longer fails.

## Sign-off

The project needs the machine's `signoff` command. Its configuration is `signoff/dvcc_biquad.toml`, which includes the locked limits in `signoff/dvcc_biquad.limits.toml`. Open items stand in `signoff/pending`. The sign-off runs the project's own benches from benches/ (the block's ac, supply, noise, hd3, rt, tracking and stability benches, the allpass bench on the block's variant, the reference's operating point and the start-up ramp) on the netlists that `make netlist` writes, and plants the faults of tests/cases/faults/ that it lists in copies of the project. The last line of `signoff run signoff/dvcc_biquad.toml` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Tools

The machine provides Magic, Netgen, KLayout, ngspice, tclsh with tcllib and tcltest, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). The plot of doc/gmid.md is drawn with gnuplot (Debian package gnuplot-nox), which CI does not need. Magic, the kit and `signoff` have no Debian package, so `.ci/run` stops with a message where one of them is missing. Every package that the requirements name is served here, and none is replaced.
