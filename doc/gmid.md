# gm/ID tables

The sizer picks every transistor of the DVCC and the reference from tables of the unit devices of doc/cells.md (nfet_01v8 and pfet_01v8, W = 4 um, L = 0.5, 1 and 2 um). Each table holds one device, length and corner of the locked limits, with |Vds| = 0.9 V and Vgs swept from 0 to 1.8 V in 10 mV steps. The nfet also has tables at Vsb = 0.2 V for the headroom of the input pairs. Both devices have further tables at |Vds| = 0.2 V (Vsb = 0), because the tails of the input pairs, the current sinks and the mirror outputs sit at 0.15 to 0.25 V, where the current per um and above all gm/gds fall well short of the 0.9 V figures. Each pfet table is written in magnitudes, so vgs is the source-gate voltage.

![gm/ID against drain current per um, tt](gmid.png)

## Files

Every file under gmid/tables is generated. `make tables` (or `make -C gmid tables`) runs gmid/sweep.sp once per corner and gmid/mismatch.sp once per seed, each in its own folder under build/gmid with one ngspice thread, on all cores, and gmid/build.tcl turns the output into CSV. On 2026-12-25 `taskset -c 4-7 make -C gmid tables -j4` took 80 s on those four cores, and the 265 files that a second run wrote into a scratch folder were the committed ones byte for byte.

| File | Columns |
|---|---|
| `{device}_01v8_l{L}[_vsb0p2 or _vds0p2]_{corner}.csv` | vgs (V), id_per_um (A/um), gm_id (1/V), gm_gds, ft (Hz), cgg_per_um (F/um) |
| `{device}_01v8_l{L}[_vsb0p2]_{corner}_noise.csv` | vgs (V), id_per_um (A/um), sid_1k_per_um and sid_1meg_per_um (drain current noise density, A^2/Hz per um of width) |
| `mismatch.csv` | sigma_vt_mv and sigma_beta_pct of one device, avt_mv_um and abeta_pct_um for a pair |

The devices at 0.2 V are a second set in sweep.sp, run with the others, and have no noise tables. gm, gds and the drain current come from the DC sweep. cgg is taken from the gate current of an ac run at 1 MHz at every point, because the model's own cgg leaves out the overlap capacitances (about 9 % of the total for nfet_01v8 at L = 1 um). fT is gm/(2 pi cgg). The noise tables have a point every 50 mV from .noise at 1 kHz and 1 MHz.

The plot is drawn by `gnuplot -c gmid/plot.gp gmid/tables doc/gmid.png`, and the range table below is printed by `tclsh gmid/summary.tcl`. Both were run on the tables that `make tables` wrote on 2026-12-25 with ngspice-45 and the sky130A continuous models.

## Ranges at tt

| Device | L (um) | Vsb (V) | \|Vds\| (V) | gm/ID at tt (1/V) | id per um at tt (A/um) | Peak gm/ID over corners (1/V) | fT at gm/ID = 10, tt (MHz) | gm/gds at gm/ID = 15, tt |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5 | 0 | 0.9 | 1.2 to 26.7 | 6.1e-11 to 0.00022 | 20.1 (ff_hot) to 34.3 (ss_cold) | 4377 | 136 |
| nfet_01v8 | 1 | 0 | 0.9 | 1.2 to 27.4 | 5.7e-11 to 0.00013 | 20.7 (ss_hot) to 35.1 (ff_cold) | 1213 | 171 |
| nfet_01v8 | 2 | 0 | 0.9 | 1.2 to 26.4 | 5.3e-11 to 7e-05 | 19.9 (ss_hot) to 34.0 (tt_cold) | 331 | 204 |
| nfet_01v8 | 0.5 | 0.2 | 0.9 | 1.3 to 27.5 | 7.6e-11 to 0.00021 | 20.7 (ff_hot) to 35.3 (ss_cold) | 4455 | 135 |
| nfet_01v8 | 1 | 0.2 | 0.9 | 1.2 to 28.2 | 5.3e-11 to 0.00012 | 21.3 (ss_hot) to 36.1 (ff_cold) | 1240 | 170 |
| nfet_01v8 | 2 | 0.2 | 0.9 | 1.3 to 27.3 | 4.6e-11 to 6.6e-05 | 20.6 (ss_hot) to 35.0 (ff_cold) | 334 | 202 |
| nfet_01v8 | 0.5 | 0 | 0.2 | 0.7 to 26.8 | 2.3e-11 to 8.7e-05 | 20.2 (ff_hot) to 34.4 (ss_cold) | 3426 | 31 |
| nfet_01v8 | 1 | 0 | 0.2 | 0.6 to 27.5 | 2.1e-11 to 4.7e-05 | 20.7 (ss_hot) to 35.3 (ff_cold) | 946 | 37 |
| nfet_01v8 | 2 | 0 | 0.2 | 0.7 to 26.6 | 1.6e-11 to 2.5e-05 | 20.0 (ss_hot) to 34.2 (ff_cold) | 261 | 47 |
| pfet_01v8 | 0.5 | 0 | 0.9 | 2.1 to 29.0 | 1.2e-11 to 4.1e-05 | 22.5 (fs_hot) to 34.8 (ff_cold) | 1283 | 134 |
| pfet_01v8 | 1 | 0 | 0.9 | 2.3 to 28.7 | 9.7e-12 to 2.1e-05 | 22.3 (ff_hot) to 34.3 (ff_cold) | 353 | 481 |
| pfet_01v8 | 2 | 0 | 0.9 | 2.4 to 28.4 | 7.3e-12 to 9.8e-06 | 22.5 (ss_hot) to 32.7 (ff_cold) | 88 | 797 |
| pfet_01v8 | 0.5 | 0 | 0.2 | 1.2 to 29.6 | 4.1e-12 to 1.8e-05 | 22.7 (ff_hot) to 36.5 (ff_cold) | 1034 | 47 |
| pfet_01v8 | 1 | 0 | 0.2 | 1.3 to 29.4 | 3.8e-12 to 9.4e-06 | 22.6 (ff_hot) to 36.1 (sf_cold) | 286 | 70 |
| pfet_01v8 | 2 | 0 | 0.2 | 1.4 to 29.5 | 2.9e-12 to 4.8e-06 | 22.9 (ss_hot) to 35.3 (ff_cold) | 74 | 91 |

The ranges are those of the lookup branch, from the peak of gm/ID up to Vgs = 1.8 V. Below the peak the drain current is junction leakage, flat to six digits, and no lookup reads it. The peak at tt lies at n = 1.31 to 1.46 in 1/(n UT).

At 0.2 V the upper part of the branch is in the triode region. At gm/ID = 10 gm/gds is only 12 to 19 at tt, and the reader does not flag it.

## Mismatch

Forty tt_mm runs (seeds 1 to 40) each draw one sample of every device. In each sample the Vgs shift at four currents (where the tt table gives gm/ID = 20, 15, 10 and 5) is fitted as dVT - (ID/gm) dBeta. The table gives the sigma of one device and the Pelgrom coefficients of a pair, so that a pair of W x L differs by AVT/sqrt(W L) in threshold.

| Device | W/L (um) | sigma VT (mV) | AVT (mV um) | Card AVT (mV um) | sigma beta (%) | Abeta (% um) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 4/0.5 | 3.14 | 6.29 | 5.60 | 0.055 | 0.11 |
| nfet_01v8 | 4/1 | 2.09 | 5.90 | 5.21 | 0.043 | 0.12 |
| nfet_01v8 | 4/2 | 1.26 | 5.04 | 5.02 | 0.027 | 0.11 |
| pfet_01v8 | 4/0.5 | 3.99 | 7.98 | 8.28 | 0.067 | 0.13 |
| pfet_01v8 | 4/1 | 2.94 | 8.31 | 8.28 | 0.062 | 0.17 |
| pfet_01v8 | 4/2 | 2.38 | 9.50 | 8.28 | 0.059 | 0.24 |
| pfet_01v8 | 16/2 | 1.03 | 8.25 | 8.28 | 0.027 | 0.22 |

The card AVT is sqrt(2) times the kit's threshold mismatch coefficient (3.356 mV um for nfet_01v8 with three size factors, 5.856 mV um for pfet_01v8). The kit varies the threshold alone, so the current-factor figures are the floor of the fit, not a kit property. A sigma from 40 samples is uncertain by about 11 %, which is why the unit rows scatter by up to 15 % around the card. The 5.8 mV um that the notch budget of the block quotes for X and Z1 is the card's one-device coefficient of pfet_01v8, so a pair differs by sqrt(2) times that.

## Reader

sizer/gmid.tcl is the Tcl package `gmid`. `gmid::point DEVICE LENGTH CORNER QUANTITY VALUE ?VSB? ?VDS?` looks up by gm_id or id_per_um and returns every column at that point, interpolated with tcllib's math::interpolate (the current on a log scale). VDS is 0.9 (the default) or 0.2, for example `gmid::point nfet 1 tt gm_id 15 0 0.2`. `gmid::range`, `gmid::table` and `gmid::across` take the same two optional arguments. `gmid::noise` and `gmid::mismatch` read the other two kinds of table, and `gmid::across` with `gmid::least` or `gmid::greatest` picks the worst corner (for example the highest Vgs of an input pair, which leaves the least tail headroom).

- A value outside the lookup branch is an error that names the range. Nothing is extrapolated.
- A drain voltage other than 0.9 or 0.2 V is refused, and so is a body bias together with 0.2 V.
- A missing file or column, a garbled or non-finite number, a short row and a table whose Vgs or current does not rise all fail.
- The pfet model has a shoulder near threshold where gm/ID rises again by up to 5.3 % (at L = 2 um in the cold corners, near |Vgs| = 1.05 V, at either drain voltage). A gm/ID that occurs more than once returns the highest Vgs, which gives the smallest device.

## Checks

tests/gmid.test runs in `make test`. The figures below are from its run on 2026-12-25.

- The tt tables are regenerated into a scratch folder and held to the committed ones within 0.1 %.
- One ngspice run of single devices at gm/ID = 15 (nfet at L = 1 um with and without body bias, pfet at L = 2 um, and the same nfet and pfet again at |Vds| = 0.2 V) is set against the tables. cgg, fT and noise are checked at 0.9 V only.

| Figure | Second source | Worst difference | Test bound |
|---|---|---|---|
| id per um, gm/ID, gm/gds | .op of the device | 0.07 % | 1 % |
| cgg | gate current of an ac run at 1 MHz | 0.01 % | 2 % |
| fT | unity current gain of an ac sweep, which the gate-drain current shifts | 6.1 % | 10 % |
| noise at 1 kHz and 1 MHz | .noise across a noiseless 100 kOhm load | 1.5 % | 5 % |

- The peak of gm/ID of every tt table lies where 1/(n UT) puts it for n from 1.1 to 1.6.
- At every corner, length and device, gm/gds at 0.2 V lies below that at 0.9 V for gm/ID = 10 and 15, which would catch swapped files. Each table's header names the drain voltage and body bias it was run at.
- Every AVT lies within 25 % of the card, and the unit pfet at L = 2 um agrees with a device of four times its area within 25 % (it reads 15 % high).
- The mismatch fit recovers known threshold and current-factor spreads from a long-channel model.
