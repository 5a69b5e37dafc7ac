# Loop model and loop bench

The preamplifier's loop runs from OUT through Cf to INM and back through the two-stage op-amp. Its loop gain T = beta A sets the phase margin of the specification's row and the small error of the closed-loop gain. We predict T with a four-node small-signal model in `sulgm predict` and measure it with a Tian probe in benches/loop.sp. Both see the 10 pF load of the pin table.

## The model

The model is the fix of finding DR1. It solves four nodes at each frequency.

| node | conductance | capacitance |
|---|---|---|
| mirror node | gm3 with gds1 and gds3 | Cgs3 + Cgs4, the drain junctions of M1 and M3, and M1's gate-drain capacitance |
| first-stage output | gds2 and gds4 | C1, that is Cgs6, the drain junctions of M2 and M4, and M2's gate-drain capacitance |
| node between Rz and Cc | Rz | Cc to OUT |
| OUT | gds6 and gds7 | the drain junctions of M6 and M7, M7's gate-drain capacitance, CL and the feedback network in series |

Cgd4 couples the mirror node to the first-stage output, and Cgd6 the first-stage output to OUT. The input pair is a differential half circuit with its tail at AC ground, so that gm1 v/2 reaches the mirror node and gm1 v/2 the first-stage output. Every conductance and capacitance comes from the tables at the device's own bias of the bias solve, with the body on the source. The junction capacitance is the table's per um of width, which is that of a 10 um device with its own diffusions.

- Rz is the rhigh body at the corner's resistor corner and temperature. The kit's sheet is 1020, 1360 and 1700 ohm at bcs, typ and wcs, and both body and heads follow a temperature coefficient of -2300 ppm/K about 27 °C. Rz is thus 34.16 kohm at tt, 37.27 kohm at slow and 29.86 kohm at fast, each within 0.001% of ngspice (tests/capacitance.rs).
- Cc, Ci and Cf are array units at the corner's capacitor corner.
- The feedback admittance is Cf with the pseudoresistor pair, 1/Rinc in parallel with the pair's capacitance at zero bias (about 1 fF). The input capacitance is M1's gate with both overlaps and 100 fF of INM routing, as in the noise divider.
- T = -A beta with beta = Yf/(Yf + s (Ci + Cin)). The crossing is the last fall of |T| through 1 in a sweep from 1 Hz to 1 GHz at 50 points a decade, and the phase margin is 180° plus the phase of T there, unwrapped from 1 Hz. A sweep that never reaches 1, or ends at 1 or more, is an error.
- The closed-loop gain is -(s Ci/Yf) T/(1 + T).

At 1 Hz the op-amp's phase is near zero, since its dominant pole lies above 1 kHz, and beta's pole and zero near fL lag by less than 90°. The unwrapping therefore starts within 90° of zero at every corner.

Equations 3.18 to 3.24 of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2, stay in the compensation module for the worked example and the first guess of Cc.

## The bench

benches/loop.sp joins preamp_opamp, preamp_caps and preamp_pseudo as the top cell does, with a probe between the op-amp's OUT pin and the net of the load, Cf and the pseudo cell. It moves ground onto INM before the sweeps, as the ac bench does. Two AC runs give Tv under a series voltage and Ti under an injected current, and T = (Tv Ti - 1)/(Tv + Ti + 2), Middlebrook's double-injection form of the return ratio. The sweep runs from 1 Hz to 100 MHz at 100 points a decade, which reads pm_deg within 0.0003° of a sweep at 2,000 points a decade at tt. The bench prints pm_deg and crossover_hz from the last crossing of |T| = 1. It then closes the reset path with RST high and prints pm_reset_deg and crossover_reset_hz. A sweep that ends with |T| of 1 or more prints no margin, and the run stops with an error.

tests/loop_bench.rs runs the bench on ideal stand-ins whose return ratio we write out by hand, a two-stage transconductor with a capacitor between its stages and finite output resistance. The bench reads the hand value within 0.03° and 0.05%, for margins just under and over 60° with either pole lowest, for a dip and a peak that add crossings, for a negative margin and for a known resistor that RST closes across Cf. Stand-ins with |T| below 1 everywhere, above 1 everywhere, or above 1 again at the end of the sweep, and a missing cell, all fail the run.

## Results

The model's figures come from `make predict` on the tables of `make tables`. The bench's come from `signoff sim signoff/preamp.toml loop --schematic --corner C` after `make views`.

| corner | pm, model (deg) | pm, bench (deg) | crossover, model (kHz) | crossover, bench (kHz) | pm with RST high, bench (deg) |
|---|---|---|---|---|---|
| tt | 84.3 | 84.4 | 717 | 749 | 84.3 |
| slow | 85.5 | 85.6 | 540 | 570 | 85.6 |
| fast | 82.0 | 81.9 | 1,000 | 1,039 | 81.9 |

The phase_margin row asks for 60° at least, and the schematic meets it at all three corners with 81.9° at fast. With three Cc units, Rz's zero falls near the second pole, so the margin is high and changes little over the corners.

tests/predictions.rs runs the model and the bench at tt and slow, for the design and for the same design with two Cc units, and allows 10° on the margin and 20% on the crossover.

| design | corner | pm, model (deg) | pm, bench (deg) | crossover, model (kHz) | crossover, bench (kHz) |
|---|---|---|---|---|---|
| three Cc units | tt | 84.32 | 84.36 | 717 | 749 |
| three Cc units | slow | 85.55 | 85.64 | 540 | 570 |
| two Cc units | tt | 76.50 | 76.67 | 1,028 | 1,083 |
| two Cc units | slow | 78.92 | 79.04 | 777 | 830 |

The margins agree within 0.2° and the crossovers within 6%, with the model low in every case. We have not split that 6% between the half circuit, the junction capacitances scaled from the 10 um table devices and the feedthrough of Cgd1, which the model leaves out.

The same test compares the model's closed-loop gain with the ac bench at tt, within 0.1 dB. The model gives 39.952 dB at 2.6, 5 and 8.2 kHz and the bench 39.955 dB. It also compares fL = 1/(2 pi Rinc Cf) with the ac bench's -3 dB point at tt, within 30%. The model gives 0.174 Hz and the bench 0.154 Hz. The model takes Rinc as the secant over ±100 mV, while the bench sees the slope at 0 V.

## Reset path in the loop

While RST is high the closed reset path lies across Cf. As a plain resistor of 47 Mohm it would put beta's pole near 100 Hz and its zero near 12 kHz, and at a crossover of 749 kHz the pair would lag by atan(749/0.1) - atan(749/12), about 0.9°. The bench shows 0.08° at tt. The chain's own gate capacitance, about 0.3 pF along its 47 Mohm, cuts the path off well below the crossover, so that the loop there sees Cf alone. The zero stays 41 to 92 times below the crossover over the three corners (reset path note).

## Not covered

- The loop bench runs on the schematic only. It needs layouts of preamp_opamp and preamp_pseudo before it can join extracted cells, and the routes of the top cell will then be missing from it.
- The model has no tail node, no Cgd1 feedthrough and no parasitic capacitance of Rz or of Cc's plates.
- The test compares the margins at tt and slow, as the plan asks. At fast only the first results table compares them, and no test holds that.
