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

The model's figures come from `make predict` on the tables of `make tables`. The bench's come from `signoff sim signoff/preamp.toml loop --schematic --corner C` after `make views`. The figures in this note are those of the design of nine Cc units that the sizing wrote before the op-amp was drawn. The committed design's, on the schematic and with the op-amp extracted, are in the op-amp layout note (Extraction).

| corner | pm, model (deg) | pm, bench (deg) | crossover, model (kHz) | crossover, bench (kHz) | pm with RST high, bench (deg) |
|---|---|---|---|---|---|
| tt | 72.0 | 73.9 | 1,085 | 1,245 | 73.9 |
| slow | 73.9 | 75.6 | 858 | 996 | 75.9 |
| fast | 70.0 | 71.4 | 1,405 | 1,611 | 71.1 |

The phase_margin row asks for 60° at least, and the schematic of that design met it at all three corners with 71.4° at fast.

tests/predictions.rs runs the model and the bench at tt and slow, for the design and for the same design with one Cc unit fewer, and allows 10° on the margin and 20% on the crossover.

| design | corner | pm, model (deg) | pm, bench (deg) | crossover, model (kHz) | crossover, bench (kHz) |
|---|---|---|---|---|---|
| nine Cc units | tt | 72.02 | 73.87 | 1,085 | 1,245 |
| nine Cc units | slow | 73.86 | 75.64 | 858 | 996 |
| eight Cc units | tt | 69.10 | 70.73 | 1,135 | 1,307 |
| eight Cc units | slow | 71.00 | 72.53 | 901 | 1,050 |

The margins agree within 1.9° and the crossovers within 15%, with the model low in every case. We have not split those 15% between the half circuit, the junction capacitances scaled from the 10 um table devices and the feedthrough of Cgd1, which the model leaves out.

The same test compares the model's closed-loop gain with the ac bench at tt, within 0.1 dB. The model gives 39.659 dB at 2.6, 5 and 8.2 kHz and the bench 39.692 dB. It also compares fL = 1/(2 pi Rinc Cf) with the ac bench's -3 dB point at tt, within 30%. The model gives 0.888 Hz and the bench 0.763 Hz. The model takes Rinc as the secant over ±100 mV, while the bench sees the slope at 0 V.

## Reset path in the loop

While RST is high the closed reset path lies across Cf. As a plain resistor of 47 Mohm it would put beta's pole near 500 Hz and its zero near 62 kHz, and at a crossover of 1,245 kHz the pair would lag by atan(1245/0.5) - atan(1245/62), about 2.8°. The bench shows the margin 0.03° higher at tt and 0.34° lower at fast. The chain's own gate capacitance, about 0.3 pF along its 47 Mohm, cuts the path off well below the crossover, so that the loop there sees Cf alone. The zero stays 11 to 29 times below the model's crossover over the three corners (reset path note).

## Open-loop bench

benches/open_loop.sp measures the op-amp's own gain A = V(OUT)/(V(VREF) - V(INM)), which the loop model computes as well. It joins the three cells as the loop bench does and drives VREF. OUT carries the 10 pF of the pin table, Cf and the pseudoresistor pair. In the closed loop Cf sees Ci and Cin in series, which is 1% less than Cf and 0.03% of the load on OUT.

A DC servo sets the closed loop's operating point. A controlled source copies OUT without loading it, and 1 Gohm with 1 F returns it to INM. The servo's loop gain falls below 1 above about 1 uHz, and the bench divides by the differential input that INM actually sees, so the servo's values do not reach the figures. The bench moves ground onto INM as the other benches do, and sweeps from 1 Hz to 1 GHz at 100 points a decade. It prints gain_10_db, ugf_hz where |A| falls through 1, phase_ugf_deg unwrapped from 1 Hz, and pm_open_deg = 180 + phase_ugf_deg. When |A| does not start above 1 and fall through 1 exactly once, the run stops with an error.

tests/open_loop_bench.rs runs the bench on a two-stage transconductor whose A(s) we write out by hand, with either pole lowest and with a Miller capacitor. The bench reads the hand gain within 0.0001 dB, the unity-gain frequency within 0.002% and the phase within 0.001°, against allowances of 0.01 dB, 0.5% and 0.2°. A gain below 1 everywhere, a gain still above 1 at 1 GHz, a trap that makes |A| cross 1 three times, and a missing cell all fail the run.

`signoff sim signoff/preamp.toml open_loop --schematic --corner C` gives these figures. The model's columns are its A under the same load.

| corner | gain at 10 Hz, bench (dB) | model (dB) | ugf, bench (MHz) | model (MHz) | phase at ugf, bench (deg) | pm_open, bench (deg) | pm_open, model (deg) |
|---|---|---|---|---|---|---|---|
| tt | 77.02 | 75.91 | 22.9 | 18.4 | -191.3 | -11.3 | -6.3 |
| slow | 76.77 | 75.17 | 19.3 | 15.2 | -189.7 | -9.7 | -6.1 |
| fast | 77.22 | 76.27 | 28.1 | 23.1 | -192.8 | -12.8 | -5.9 |

A alone has no phase margin. We expect that, since Cc is sized for a feedback factor of Cf/(Ci + Cf + Cin), about 1/125, and not for a follower. tests/predictions.rs holds the bench against the model at tt and slow within 30% on the unity-gain frequency, 10° on the margin and 2 dB on the gain.

The unity-gain frequency is not gm1/(2 pi Cc), which is 251 MHz at tt, eleven times the bench's figure. That comparison stays in tests/predictions.rs as a listed miss. Two effects take A below the one-pole line.

- Above the output pole the Miller branch acts as a conductance gm6 Cc/(CL + Cc), 8.1 uS at tt, which the first stage's own 5.9 uS shares. |A| f in the middle band is therefore 0.58 gm1/(2 pi Cc), 145 MHz at tt, and the bench reads 143 MHz to 145 MHz between 100 kHz and 1 MHz.
- C1, 563 fF at tt, is as large as Cc, so the second pole falls near 1.2 MHz, and A crosses 1 well past it.

## Node capacitances

`sulgm predict` prints the capacitances of M1, M2, M3, M4, M6 and M7 from the tables, and the node capacitances that the model builds from them, so that the extracted wiring of preamp_opamp can stand beside them.

| corner | mirror node (fF) | C1 (fF) | Cgd4 (fF) | Cgd6 (fF) | Cc (fF) | OUT (fF) | OUT with CL and feedback load (fF) |
|---|---|---|---|---|---|---|---|
| tt | 3,007 | 563 | 23.8 | 7.5 | 495 | 9.7 | 10,065 |
| slow | 2,948 | 596 | 26.0 | 7.4 | 543 | 10.6 | 10,072 |
| fast | 3,098 | 535 | 22.9 | 7.5 | 446 | 9.0 | 10,059 |

`sulgm parasitics --netlist build/extracted/CELL.spice --nets STAGE1,MIRROR,OUT` sums the capacitors of an extracted netlist that touch each named net, and lists the share to every other net, largest first. Pieces NET__N of "rc" extraction count with NET. A net that no capacitor touches, a capacitor line that it cannot read, and an empty or missing file fail. The pair's own wiring, from `signoff extract signoff/preamp.toml preamp_pair`, puts 121.4 fF on STAGE1 and on MIRROR, 83.4 fF of each to TAIL. That is 22% of C1 and 4% of the mirror node. The whole op-amp's wiring is in the op-amp layout note (Extraction).

## Not covered

- tests/predictions.rs compares the model with the loop bench on the extracted op-amp at tt and slow, and refuses to pass while signoff reports preamp_opamp as a schematic. The routes of the top cell are still missing from the bench.
- The model has no tail node, no Cgd1 feedthrough and no parasitic capacitance of Rz or of Cc's plates.
- The test compares the margins at tt and slow, as the plan asks. At fast only the first results table compares them, and no test holds that.
