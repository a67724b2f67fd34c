# Equation layer

The equation layer (package `biquad` in sizer/biquad.tcl) gives the three output transfer functions of the block for any component values, tracking factors and input assignment. It follows the connection of "Voltage-Mode Universal Biquadratic Filter Using Single DVCC" (Section 2, Figure 1), which the block uses.

| Element | From | To |
|---|---|---|
| DVCC Y1, Z1+ | n2 (Vo2) | |
| DVCC Y2, Z2+ | n1 (Vo1) | |
| DVCC X | n3 (Vo3) | |
| R1 | vin1 | n2 |
| C1 | n2 | vin2 |
| C2 | n1 | vin3 |
| R2 | n3 | vin4 |

## Transfer functions

With the port relations of equation (2) of the paper (Vx = a1 Vy1 - a2 Vy2, Iz = b Ix, a and b standing for alpha and beta), the nodes obey

    n1:  s C2 (V1 - Vin3) = b2 Ix
    n2:  (G1 + s C1) V2 - G1 Vin1 - s C1 Vin2 = b1 Ix
    n3:  V3 = a1 V2 - a2 V1,  Ix = G2 (V3 - Vin4)

The layer solves these by Cramer's rule on polynomials in s. Each signal input is driven with 1 and every other input is grounded. The determinant is equation (3) of the paper,

    D(s) = C1 C2 s^2 + (a2 b2 C1 G2 + C2 G1 - a1 b1 C2 G2) s + a2 b2 G1 G2

and with a = b = 1 the numerators are those of equation (1). omega_o and Q come from equation (4). `biquad::transfer` gives the polynomials of any design, while `biquad::pair` and `biquad::type_transfer` refuse a design whose s term of D is not positive, because it has no stable pole pair.

## Thirteen types

Each type is held as data: the inputs that carry the signal (all others grounded), the component conditions, and the response at each output that the paper names there. The layer refuses a type whose condition is not met, and names the condition. The default tolerance on a condition is 1e-9 of the larger side, and a caller can pass a looser one (the sizer will, for an R2 trimmed against Zx). An output that the paper does not name is marked other.

| Type | Signal at | Condition | Vo1 | Vo2 | Vo3 | Proof values | fo (kHz) | Q |
|---|---|---|---|---|---|---|---|---|
| a | vin1 | none | lowpass | other | bandpass | 10 kOhm, 50 pF | 318.31 | 1 |
| b | vin2 | none | bandpass | other | highpass | 10 kOhm, 50 pF | 318.31 | 1 |
| c | vin3 | R2 = R1 | highpass | bandpass | other | 10 kOhm, 50 pF | 318.31 | 1 |
| d | vin4 | C2 = C1 | other | bandpass | lowpass | 10 kOhm, 50 pF | 318.31 | 1 |
| e | vin1, vin3 | R2 = R1 | notch | lowpass | highpass | 10 kOhm, 50 pF | 318.31 | 1 |
| f | vin1, vin3 | 2 C2 G2 = C1 G2 + 2 C2 G1 | allpass | other | highpass | R2 = 5 kOhm | 450.16 | 1.414 |
| g | vin1, vin4 | R2 = R1 | bandpass | lowpass | other | 10 kOhm, 50 pF | 318.31 | 1 |
| h | vin2, vin3 | C2 = C1 | other | highpass | bandpass | 10 kOhm, 50 pF | 318.31 | 1 |
| i | vin2, vin4 | C2 = C1 | lowpass | highpass | notch | 10 kOhm, 50 pF | 318.31 | 1 |
| j | vin2, vin4 | 2 C2 G2 = 2 C1 G2 + C2 G1 | lowpass | other | allpass | C1 = 25 pF | 450.16 | 1.414 |
| k | vin3, vin4 | none | other | bandpass | other | 10 kOhm, 50 pF | 318.31 | 1 |
| l | vin1, vin3, vin4 | C2 = C1, R2 = 2 R1 | highpass | lowpass | other | R2 = 20 kOhm | 225.08 | 0.707 |
| m | vin2, vin3, vin4 | R2 = R1, C2 = 0.5 C1 | other | highpass | lowpass | C2 = 25 pF | 450.16 | 0.707 |

The proof values start from R1 = R2 = 10 kOhm and C1 = C2 = 50 pF, and the column names only what differs. Inverted responses (the highpass at Vo3 of type (e), for example) are listed by kind, and their gain carries the sign.

Our copy of the paper labels only type (m), so the letters were given by counting its list in order. The list breaks at a figure inside type (f), and the fragment after the figure is read as the end of (f). That reading gives thirteen types and makes (e) and (i) the types with three outputs, as the paper's conclusion says. The copy then gives type (f) a lowpass at Vo2 and a highpass at Vo3. Equation (1) gives Vo3 = -s^2 C1 C2 / D, a highpass, as the paper's Figure 4 shows. Vo2 of type (f) is G2 (G1 - s C1 / 2) / D, whose zero lies at s = +2 G1 / C1 in the right half plane, so the layer marks it other.

The layer classifies a numerator by its coefficients scaled to s / omega_o (a zero coefficient is one under 1e-9 of the largest), and the type tests hold every named response to that. The tests also hold the type table to the paper's list typed out separately in tests/equations.test, and the gains and the fo and Q of the table above to values worked by hand. The response names of a type are what it is meant to give. With tracking errors the same names stay, although the notch or allpass is then no longer exact. The gain that names a response is taken at DC for a lowpass, notch or allpass, at high frequency for a highpass and at omega_o for a bandpass. For an output marked other it is |H(j omega_o)|.

The layer checks itself on the paper's points (`biquad::self_check`): 10 kOhm and 50 pF give 318.31 kHz at Q = 1, R2 = 5 kOhm gives 450.16 kHz at Q = 1.414, and the product point of 50 kOhm and 10 pF gives 318.31 kHz at Q = 1.

## Pole-pair fit

fo and Q of a simulated response come from a fit of the pole pair, never from a phase point or a peak. With R2 halved the -90 degree point of Vo2 lies at 367.6 kHz and the gain there is 1.73 times the DC gain, while the poles are at 450.16 kHz and Q = 1.414 (test equations-shortcut, on the layer's own Vo2).

`biquad::fit` fits N_k(s) / (s^2 + a1 s + a0) to every output k at once, with one denominator. It solves the linearised problem N(s) - H(s) (a1 s + a0) = H(s) s^2 by least squares (Levy's method), then reweights each point by 1/|D| of the last solution (Sanathanan and Koerner), four passes in all. Frequencies are scaled to the centre of the points and each output to its own peak. The fit runs once on every point and once more on the points within a factor of 2 of the first fo. It fails when the model misses any point of that second pass by more than 1 % of the output's peak, when it finds no stable pair, when the points hold no pole pair at all (a flat response), or with fewer than 5 points.

A pole close to the pair biases the fit. A third pole at 1 MHz under the product point's response moves the fitted fo to 312.3 kHz and leaves a residual of 1.2 %, so the default limit refuses it. A third pole at 3 MHz moves fo to 318.0 kHz (0.1 %) and leaves 0.09 % (test equations-fit-third-pole). The real DVCC's own poles must therefore sit well above fo, or the ac bench must narrow its window. For that reason the layer reads its own networks from their poles and not by the fit (below).

`biquad::fit_third` fits the pair with one more real pole, N_k(s) / ((s^2 + a1 s + a0)(s + p)), by the same method with third-order numerators over every point given, and factors the cubic by Bairstow's iteration from the pair fit. It recovers the product point's pair with a real pole at 1 MHz or at 300 kHz within 1e-6 (equations-fit-third-near). .pz does not run on the transistor-level block, so block-third-pole in tests/block.test holds the ac bench's fit to it on the sized block at tt, over 10 kHz to 10 MHz: 314.852 kHz against 314.777 kHz, with the third pole at 4.69 MHz (doc/benches.md).

## Proof against ngspice

tests/cases/ideal holds the ideal-source decks, written by tests/cases/ideal/generate.tcl from the case table tests/cases/ideal/cases.tcl. The DVCC is controlled sources: two voltage-controlled voltage sources make X from a1 V(n2) - a2 V(n1), a zero-volt source senses the X current, and two current-controlled current sources copy it into n2 and n1 with gains b1 and b2. The 26 proof decks run .ac from 10 kHz to 10 MHz at 50 points per decade and .pz. The sensitivity decks run .pz alone and the notch decks .ac alone (below). tests/equations.test runs all 101 decks at once over the cores (one ngspice thread each) and checks:

| Check | Cases | Tolerance |
|---|---|---|
| fo and Q of the fit against equation (4) | all 26 | 1 % |
| fo and Q of the fit against .pz | all 26, among them R2 = 25 kOhm, beta1 = 1.03 and beta2 = 1.01 at the product point | 0.1 % |
| gain of every output against the layer | all 26 | 1 % |
| every .ac point of every output against the layer | all 26 | 0.1 % of the output's peak |
| omega_o and Q of equation (4) against .pz | alpha1, alpha2, beta1, beta2 at 0.97 and 1.03, one at a time | 0.1 % |

The cases are the thirteen types at the values above, types (a) and (k) at unequal values (Q = 5.5 and 0.64), the product point, R2 halved at the product point, the eight tracking points and beta2 = 1.01. A test holds every committed deck to the generator's output.

In `make test` on 2026-12-25 the worst deviation over the 26 cases was 2e-11 % between the fit and the layer and 3e-10 % between .pz and the layer (the summary line that tests/equations.test prints). These are ideal networks, so the agreement shows that the layer and the fit are right, not how well the fit copes with a real DVCC.

Bad input fails with a message: an unknown type, a zero or negative component or tracking factor, a missing, repeated or unknown value, a garbled number (only plain decimal numbers are taken, so 10k, 0x2710 and padded text count as garbled), values that give no finite omega_o, an unknown or repeated input, a type whose condition is not met, a tolerance that is negative or no number, and, in the fit and its readers, missing or garbled ac data, garbled pole lines and frequencies out of order.

## Sensitivities

`biquad::sensitivities` gives equation (5) of the paper as printed. The printed ratios leave the tracking factors out, so they are exact where a = b = 1 and approximate elsewhere. omega_o has a sensitivity of 1/2 to G1, G2, a2 and b2, -1/2 to C1 and C2, and none to a1 and b1. `biquad::difference_sensitivities` gives the same figures as central differences of omega_o and Q of the nodal determinant, each of C1, C2, G1, G2, a1, a2, b1 and b2 moved up and down by a step (1e-4 unless given). A conductance is moved through its resistor.

The proof runs .pz on 51 decks: three points as they stand, and each of the eight elements at 1.01 and 0.99 times its value at each point. The sensitivities from .pz are (x(+1 %) - x(-1 %)) / (0.02 x).

| Q sensitivity by equation (5) | C1 | C2 | G1 | G2 | a1, b1 | a2, b2 |
|---|---|---|---|---|---|---|
| Product point, type (e): 50 kOhm, 10 pF | -0.5 | 0.5 | -0.5 | 0.5 | 1.0 | -0.5 |
| Unequal point, type (a): R1 = 30 kOhm, R2 = 60 kOhm, C1 = 12 pF, C2 = 8 pF | -0.1 | 0.1 | -0.3 | 0.3 | 0.4 | -0.1 |
| Allpass point, type (f): R2 = 25 kOhm | -1.5 | 1.5 | -0.5 | 0.5 | 2.0 | -1.5 |

tests/equations.test holds equation (5) to values worked by hand at all three points (within 1e-12), to the layer's differences at all three (within 1e-6) and to the .pz differences (within 0.002, which a factor of 2 or a wrong sign cannot pass). The .pz differences also match the layer's own differences at the same 1 % steps within 1e-6. In `make test` on 2026-12-25 .pz agreed with equation (5) within 0.0008 at every element and point (the summary line of tests/equations.test), so the printed equation (5) agrees with the netlist of the paper's connection and no case is listed as a miss. At the allpass point Q moves by -1.5 times a change of a2 or b2. The planned connection of the first review gave -0.5 there (design review, case 7).

## Notch

The notch of Vo1 in type (e) is the row that sets most sizes, so the layer computes it with every term of the notch budget at once. `biquad::loaded` solves the nodal equations with the terms:

    n1:  s C2 (V1 - Vin3) + Yn1 V1 = b2 Ix
    n2:  (G1 + s C1) V2 - G1 Vin1 - s C1 Vin2 + Yn2 V2 = b1 Ix
    n3:  V3 = a1 V2 - a2 V1 - Zx Ix,  Ix = G2 (V3 - Vin4) + Yn3 V3

where Ynk = Gnk + s Cnk. The current into Cn3 and Gn3 flows through X, so both Z outputs copy it. `biquad::notch` takes a design (R1, R2, C1, C2 and the tracking factors, so the R1 to R2 ratio is part of it) and these terms, every one of which must be named:

| Term | Meaning | Unit |
|---|---|---|
| Zx | X output impedance at omega_o, real and imaginary part | Ohm |
| Cn1, Cn2, Cn3 | capacitance from n1, n2, n3 to ground | F |
| Gn1, Gn2, Gn3 | conductance from n1, n2, n3 to ground | S |

Zx is held as a resistor and an inductor in series that give the stated value at omega_o of equation (4), so it stays inductive across the sweep as a closed loop's output impedance does. The layer refuses a missing, repeated, unknown, garbled or negative term. The response is computed as complex values, so terms that cancel are seen to cancel. `biquad::loaded_sweep` gives Vo1, Vo2 and Vo3 over a list of frequencies, and `biquad::notch_frequencies` the notch's sweep of fo/10 to 10 fo at 50 points per decade.

The depth is the DC gain of Vo1 over |Vo1| at fo of the loaded network's pole pair, in dB. The pair comes from the network's own poles, as .pz gives them. Eliminating Ix, the k^2 terms of the determinant cancel (b2 a2 times b1 a1 equals b2 a1 times b1 a2), and with A = s C2 + Yn1 and C = G1 + s C1 + Yn2

    P det = P A C + (G2 + Yn3) (b2 a2 C - b1 a1 A),  P = 1 + Zx (G2 + Yn3)

is a polynomial of degree 2 to 4 in s (`biquad::characteristic`), which is equation (3) when every term is zero (test equations-loaded-denominator). `biquad::loaded_poles` factors it by Bairstow's iteration from the pair of equation (4). `biquad::leading_pair` takes the two poles of least magnitude as the pair, and refuses the reading when another pole is unstable or lies within a factor of 2 of the pair. Zx = j500 Ohm alone puts the third pole at -R2 omega_o / 500 Ohm (test equations-loaded-third-pole), and Zx = 383 + j720 Ohm with 150 fF at n3 gives a complex pair of poles near 68 times fo. The ac bench fits Vo1 and Vo2 of a simulation, and on the notch decks that fit lies within 175 ppm of the poles (the last column of the table below), which moves the depth by up to 0.06 dB. The layer also returns e, which is Vo1 at fo over the DC gain as a complex number. The DC gain is a1/a2 with tracking errors, so against the input a1 = 0.97 would read 20 log10(1/0.97) = 0.26 dB deeper. Vo3 is left out of the fit, because with Zx it carries the drop over Zx and is no second-order response. With Zx = 383 + j720 Ohm and 150 fF at n3 a fit that takes Vo3 misses by 1.48 % and fails the 1 % limit (test equations-notch-vo3), so the ac bench must fit Vo1 and Vo2 alone. A notch deeper than round-off can show is given as 300 dB.

The 24 notch decks are type (e) at the product point with the terms below. Each sweeps .ac and runs .pz, and the test takes the leading pair of .pz as the layer does and then runs the deck again at its fo and at 1 Hz. The fit of each sweep (Vo1 and Vo2) is held within 0.1 % of that pair. The figures are from a run of tests/equations.test on 2026-12-25 (the table that it prints). The budget figure is the plan's or the design review's for the same term.

| Terms (all others 0) | Budget figure | Layer | ngspice | fo (kHz) | Q | Fit against .pz (ppm) |
|---|---|---|---|---|---|---|
| alpha1 = 0.97 | 27.4 dB | 27.44 dB | 27.44 dB | 318.31 | 0.971 | 0 |
| alpha1 = 0.99 | 37.0 dB | 36.99 dB | 36.99 dB | 318.31 | 0.990 | 0 |
| alpha2 = 0.99 | 40.0 dB | 39.96 dB | 39.96 dB | 316.71 | 1.005 | 0 |
| beta1 = 0.99 | 40.1 dB | 40.09 dB | 40.09 dB | 318.31 | 0.990 | 0 |
| beta1 = 1.083 | 20.8 dB at Q = 1.09 | 20.87 dB | 20.87 dB | 318.31 | 1.091 | 0 |
| R1 1 % over R2 | 40.0 dB | 40.00 dB | 40.00 dB | 316.73 | 1.005 | 0 |
| alpha1 = 0.97, beta2 = 1.03 | none (see below) | 27.62 dB | 27.62 dB | 323.05 | 0.957 | 0 |
| beta2 = 1.03 | over 60 dB | 300 dB | 233 dB | 323.05 | 0.985 | 0 |
| C1 3 % high | over 60 dB | 300 dB | 254 dB | 313.64 | 0.985 | 0 |
| C2 3 % high | over 60 dB | 300 dB | 253 dB | 313.64 | 1.015 | 0 |
| 100 fF at n1 | 40.0 dB | 40.04 dB | 40.04 dB | 316.73 | 1.005 | 0 |
| 100 fF at n2 | over 60 dB | 300 dB | 232 dB | 316.73 | 0.995 | 0 |
| 50 fF at n3 | none | 43.05 dB | 43.05 dB | 318.31 | 0.995 | 0 |
| 100 fF at n3 | 37.1 dB | 37.08 dB | 37.08 dB | 318.31 | 0.990 | 0 |
| 150 fF at n3 | 33.6 dB | 33.60 dB | 33.60 dB | 318.31 | 0.985 | 0 |
| 500 fF at n3 | none | 23.43 dB | 23.43 dB | 318.31 | 0.952 | 0 |
| 150 fF at n3, Zx = 383 + j720 Ohm | 42.0 dB | 41.95 dB | 41.95 dB | 317.13 | 0.995 | +175 |
| Zx = 500 Ohm | 40.1 dB | 40.09 dB | 40.09 dB | 316.73 | 0.995 | 0 |
| Zx = j500 Ohm | 36.9 dB | 36.95 dB | 36.95 dB | 318.29 | 1.010 | -76 |
| 0.1 uS at n1 | over 60 dB | 300 dB | 238 dB | 318.31 | 0.995 | 0 |
| 0.1 uS at n2 | 43.0 dB | 43.02 dB | 43.02 dB | 319.10 | 0.998 | 0 |
| 0.1 uS at n3 | 46.0 dB | 46.02 dB | 46.02 dB | 319.10 | 1.002 | 0 |
| 0.4 uS at n3 | 34.0 dB | 33.98 dB | 33.98 dB | 321.48 | 1.010 | 0 |
| 1 uS at n3 (1 MOhm load) | 26.0 dB | 26.02 dB | 26.02 dB | 326.17 | 1.025 | 0 |

Every budget figure is met within 0.5 dB by both, and the layer agrees with ngspice within 0.05 dB wherever the notch is under 60 dB (within 0.01 dB in this run), with fo and Q of the pair within 1e-5. Over 60 dB both are limited by round-off and are held only to lie over 60 dB. Every .ac point of Vo1, Vo2 and Vo3 in the notch decks lies within 0.1 % of the output's peak from the loaded network. Two cases are also worked by hand at C1 = C2 and G1 = G2: alpha1 = 1 - d gives e = d (1 + j) / (1 - d^2), and beta1 = 1 + d gives e = -d / (1 - d) with Q = 1 / (1 - d). The layer meets both within 1e-9.

The design review put alpha1 = 0.97 with beta2 = 1.03 at 23.7 dB. That is the planned connection's figure. tests/connection.test reads 23.7 dB from the planned connection's deck at its own poles and 27.6 dB from the paper's, as the layer gives, because beta2 leaves the notch of the paper's connection whole.

A term that doubles e takes 6.02 dB off the notch. tests/equations.test holds that within 0.25 dB for alpha1, alpha2, beta1, R1, real and imaginary Zx, Cn1, Cn3, Gn2 and Gn3. Zx = 383 + j720 Ohm and 150 fF at n3 cancel in part: together they give 42.0 dB, where 150 fF alone gives 33.6 dB and that Zx alone 36.1 dB, as in the plan (test equations-notch-cancel).

## What tcllib gives and what was written

Polynomial products, sums and differences come from math::polynomials, complex arithmetic from math::complexnumbers, the fit's linear solve from math::linearalgebra (solveGauss on the normal equations), and the bisection of the shortcut test from math::calculus. tcllib has no polynomial root finder and its math::polynomials evaluates only at real points, so the layer has its own quadratic roots (with the small root taken as c0 over the large one, to keep its digits), Bairstow's iteration for the pole pair of the loaded network, and its own evaluation at complex s. The fit itself (Levy's rows and the reweighting) is written here, because tcllib has no rational fit.
