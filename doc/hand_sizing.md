# Hand-sized preamplifier

This note holds the first design file of the whole block, sized by hand before the optimiser existed. tests/cases/hand_design.toml keeps it, and `sulgm size` now writes designs/preamp.toml (sizing note). The figures below are those of the hand-sized design. The op-amp is the two-stage Miller amplifier of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2, with the PMOS input pair of the plan (DR11), an NMOS mirror and second stage, and a PMOS bias family. It sits in the capacitive feedback of section 3.3, Ci of 100 units and Cf of one, with a pseudoresistor pair across Cf. The array is described in the capacitor array note.

`sulgm netlist` writes build/spice/preamp.spice with the top cell and its three cells, and each cell on its own as well.

| pin | use |
|---|---|
| VDD | supply, 3.0 V to 3.6 V |
| VSS | ground and substrate |
| IN | bottom plates of Ci |
| OUT | op-amp output and bottom plate of Cf |
| VREF | gate of M2, mid-supply from outside |
| IBIAS | drain and gate of M8, 2 uA drawn out by the chip's bias generator |
| RST | active high, closes the reset path across Cf |

The summing node INM is an inner net of the top cell. It is a port of preamp_opamp, preamp_caps and preamp_pseudo. preamp_pseudo holds the pseudoresistor pair and the reset path, and has the ports INM, OUT, RST, VDD and VSS.

## Devices

| device | kind | fingers | width (um) | length (um) | current at tt |
|---|---|---|---|---|---|
| M1, M2 | sg13_hv_pmos | 40 of 20 um | 800 | 1 | 20 uA each |
| M3, M4 | sg13_hv_nmos | 2 of 10 um | 20 | 8 | 20 uA each |
| M5 | sg13_hv_pmos | 20 of 10 um | 200 | 4 | 40 uA |
| M6 | sg13_hv_nmos | 2 of 20 um | 40 | 1 | 30 uA |
| M7 | sg13_hv_pmos | 15 of 10 um | 150 | 4 | 30 uA |
| M8 | sg13_hv_pmos | 1 of 10 um | 10 | 4 | 2 uA |
| MP1, MP2 | sg13_hv_pmos | 1 | 1 | 1 | none at DC |
| MR1 to MR4 | sg13_hv_pmos | 1 | 0.3 | 50 | none at DC |
| MS | sg13_hv_nmos | 1 | 0.3 | 0.45 | none at DC |
| Cc | cap_cmim | 3 array units | | | 0.84 pF |
| Rz | rhigh | | 1 | 23 | 34.2 kohm |

MR1 to MR4 are the reset chain from OUT, with their gates on VSS and their well on VDD, so that they are always on. MS is the reset switch between the chain and INM, with its gate on RST. The reset path note gives their rules and the loop model note their figures.

M1's gate is INM and M3 is the diode on M1's side, so INM is the inverting input through the inverting second stage. The pair's N-well is tied to the tail. Every other PMOS has its well on VDD, and every NMOS its body on VSS. Cc's bottom plates face OUT. No finger is wider than 20 um, because a single 37 um NMOS finger carries 8.7% less current per um than the 10 um table (device tables note, Wide NMOS fingers), and the design file refuses wider fingers.

## Hand calculation

We start from the plan's current budget of 2 uA for IBIAS, 40 uA for the first stage and 30 uA for the second, 72 uA in all against the 100 uA row.

- **Input pair.** At 3 kHz the pair's flicker noise dominates. The input-pair report of `sulgm tables` gives 452 um2 a device for 13.4 nV/rtHz at 10 uA and tt. We take 800 um2 at L = 1 um so that the slow corner keeps about 25% margin on the 31 nV/rtHz row after the divider. At 20 uA, 25 nA/um puts the pair near IC 0.2, in weak inversion, for the most gm1 per current.
- **Mirror.** Its noise reaches the input as (gm3/gm1)^2 times its own, so we want a small gm3 and a large gate. In strong inversion gm3 times the root of the gate noise falls as 1/L, so M3 takes the longest tabulated length, 8 um. At 1 uA/um it runs at IC 34 with VGS of 1.0 V, and gm3/gm1 is 0.22.
- **Bias family.** M5, M7 and M8 share L = 4 um and one 10 um finger (DR4). M8 carries 2 uA at 0.2 uA/um, IC 8, with VSG of 0.89 V. M5 is 20 fingers and M7 15, so they copy 40 uA and 30 uA. At 4 um the channel-length modulation is small enough that the copies stay within 0.3% at every corner, although M5's drain sits 0.93 V to 1.17 V from VDD and M7's at VDD/2 (DR3).
- **Second stage.** M6 carries 30 uA at L = 1 um in two 20 um fingers, IC 2.8, for a gm6 of 0.39 mS. Its VGS of 0.71 V is 0.28 V below M3's, so M4's drain sits lower than M3's. The first stage's gain makes this an input offset of about 0.4 mV.
- **Headroom.** At slow M5 keeps 0.93 V across it and M1 1.03 V, both well above saturation at their inversion levels.
- **Compensation.** Cin of M1 is 1.79 pF at tt, 1.89 pF with the routing of INM, so beta = Cf/(Ci + Cf + Cin) is 1/108. With three Cc units (0.84 pF) the op-amp's GBW is gm1/(2 pi Cc), 82 MHz, and the loop crosses near beta GBW, 0.76 MHz. The second pole gm6/(2 pi CL) with CL of 10.3 pF lies at 6.0 MHz. Rz follows equation 3.24, (CL + Cc)/(gm6 Cc), which is 34 kohm and puts the zero onto the second pole at tt. A rhigh body 1 um wide and 23 um long gives 34.2 kohm. The loop model note gives the phase margin that the loop model and the loop bench find for this choice.
- **Reset path.** Four devices of 0.3 um by 50 um give 667 squares, about 47 Mohm at tt with the 71 kohm per square of the reset path study, and so a zero of 12 kHz with Cf, 59 times below the crossover. The switch is the shortest hv NMOS, 0.3 um by 0.45 um, driven by RST directly, so that the block needs no inverter.
- **Pseudoresistor.** Two 1 um by 1 um devices give an Rinc of 3.3e12 ohm at tt, so fL lies far below the 2.6 kHz row at every corner.

## Predictions

`sulgm predict` reads the tables and the design file. It solves the DC point of each corner with the output at VREF, reading every branch current at its own device's VDS (DR3). It runs the pseudoresistor sweep of DR8 in ngspice and computes the noise of equation 3.1 with the tables' thermal and flicker terms, the divider (Ci + Cf + Cin)/Ci of equation 3.28 and the pseudoresistor's current noise. Cin is M1's gate capacitance with both overlaps (DR12) plus 100 fF for the routing of INM. The VREF column adds the source of the VREF pin, 500 kohm with 1.2 nF, through the same divider (DR9).

These figures come from `make predict` on the tables that `make tables` builds.

| corner | idd (uA) | gm1 (uS) | Cin of M1 (pF) | divider | noise at 1 kHz (nV/rtHz) | noise at 3 kHz (nV/rtHz) | with VREF's source (nV/rtHz) | Rinc (ohm) | fL (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 72.09 | 432.9 | 1.789 | 1.078 | 31.5 | 19.2 | 21.1 | 3.26e12 | 0.17 |
| slow | 72.06 | 359.1 | 1.734 | 1.070 | 37.0 | 22.8 | 24.6 | 1.31e11 | 3.9 |
| fast | 72.12 | 550.7 | 1.889 | 1.089 | 25.3 | 15.3 | 17.2 | above 1e13 | below 0.063 |
| tt_cold | 72.07 | 542.3 | 1.846 | 1.080 | 26.0 | 15.7 | 17.4 | above 1e13 | below 0.057 |
| tt_hot | 72.12 | 364.4 | 1.771 | 1.077 | 36.2 | 22.3 | 24.2 | 5.40e10 | 10.5 |

Rinc is taken with the reset path in the same cell and its switch open, so its off-state leakage lies in parallel with the pair. It lowers Rinc by 0.5% at tt and 3% at slow against the pair alone.

## Schematic benches

The benches in benches/ run on the schematic through `signoff sim signoff/preamp.toml BENCH --schematic`, and `signoff run` judges their /schematic items. Each feeds the block from ±vdd/2 with VREF and IN at 0, solves the operating point once, and then shifts all four sources by V(INM), so that ground sits on INM. We do this because each cap_cmim unit has a 55 milliohm resistor in series, and ngspice leaves a rounding current in it that grows with the voltage of INM. On 101 units it comes to about 1e-13 A, and the pseudoresistor turns it into hundreds of mV at OUT. With ground on INM, OUT sits within 0.014 mV of INM at every corner, as it should with no DC current into INM.

| bench | figures |
|---|---|
| op | idd_ua, vout_offset_mv, input_offset_uv |
| ac | gain_2k6_db, gain_5k_db, gain_8k2_db, f_low_hz, f_high_hz, with 10 pF on OUT |
| noise | vn_1k_nv, vn_3k_nv, vn_3k_vref_nv with VREF through 500 kohm and 1.2 nF, vref_share_3k_nv |

These figures come from `signoff sim signoff/preamp.toml BENCH --schematic --samples 0 --corner C` at each corner, with the reset path in the netlist.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| idd_ua | at most 100 | 72.09 | 72.06 | 72.12 |
| vout_offset_mv | | 0.69 | 0.03 | 5.50 |
| gain_2k6_db | at least 37 | 39.955 | 39.956 | 39.953 |
| gain_5k_db | 39 to 41 | 39.955 | 39.956 | 39.953 |
| gain_8k2_db | at least 37 | 39.954 | 39.955 | 39.953 |
| f_low_hz | | 0.15 | 3.5 | 0.0017 |
| f_high_hz | | 833,000 | 618,000 | 1,215,000 |
| vn_1k_nv | stretch, at most 12 | 30.4 | 35.8 | 24.4 |
| vn_3k_nv | at most 31 | 18.5 | 21.9 | 14.7 |
| vn_3k_vref_nv | | 20.2 | 23.7 | 16.4 |

The reset path's open switch leaks from INM to the substrate, which moves OUT by a few mV where the pseudoresistor is highest (reset path note, Normal operation). Before the reset path was built the offset was -0.36 mV, -0.45 mV and -0.31 mV.

Over the 40 mismatch seeds at tt, the 5 kHz gain runs from 39.94 dB to 39.97 dB and the noise at 3 kHz from 18.4 to 18.5 nV/rtHz.

Every binding row is met on the schematic at all three corners. The loop model note gives the phase margin and the reset path note the settle figures. The stretch row at 1 kHz is missed by a factor of 2 to 3, as the plan expects for a design of this area.

## Predictions against the schematic

tests/predictions.rs builds the tables of the three corners, runs `predict_corner`, and runs the benches with the corner's models in front of them, as signoff does.

| figure | corner | predicted | ngspice | difference | allowed |
|---|---|---|---|---|---|
| gm1 (uS) | tt | 432.9 | 431.9 | +0.2% | 30% |
| gm1 (uS) | slow | 359.1 | 359.0 | +0.0% | 30% |
| gm3 (uS) | tt | 96.6 | 96.7 | -0.1% | 30% |
| gm6 (uS) | tt | 391.0 | 389.6 | +0.4% | 30% |
| Cin of M1 (pF) | tt | 1.789 | 1.787 | +0.1% | 10% |
| noise at 3 kHz (nV/rtHz) | tt | 19.22 | 18.48 | +4.1% | 30% |
| noise at 3 kHz (nV/rtHz) | slow | 22.77 | 21.91 | +3.9% | 30% |
| with VREF's source (nV/rtHz) | tt | 21.08 | 20.20 | +4.4% | 30% |
| supply current (uA) | tt | 72.09 | 72.09 | +0.00% | 5% |
| supply current (uA) | slow | 72.06 | 72.06 | +0.00% | 5% |
| supply current (uA) | fast | 72.12 | 72.12 | +0.00% | 5% |

The test also compares gm3, gm6 and Cin at slow, within 0.4%, and M5's VSD within 0.5 mV at both corners. The 100 fF of routing that the schematic lacks adds 0.3% to the predicted noise. We have not split the rest of the 4% between the noise tables' fixed VDS of 1.0 V and their interpolation between bias points.

The midband gain was checked by hand at tt. Ci/Cf of 100 gives 40 dB. The pseudoresistor pair adds 1.16 fF across Cf, which takes Ci/Cf to 39.964 dB, and the op-amp's gain of about 15,400 at 5 kHz and -81° makes a loop gain near 140, which takes 0.010 dB more, 39.954 dB against the bench's 39.955 dB.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| input_pair_quarter | M1 and M2 cut to 10 fingers | spec:noise_3k/schematic, 35.3 nV/rtHz at slow |
| extra_cf_unit | Cf of 2 units | spec:gain_5k/schematic, 33.96 dB |

The quarter-area pair fails only at slow, with 24.95 nV/rtHz to 35.33 nV/rtHz over the three corners. One added Cf unit halves the gain of this design, a 6 dB step.

## Not covered yet

- The benches here ran on the schematic only. The whole-block note gives every row on the extracted block.
- The predictions ignore the pseudoresistor's flicker noise. `sulgm predict` estimates the leakage of MP1's N-well into INM (Pseudoresistor and reset cell, Well leakage). The reset switch's junction leakage into INM is in the pseudoresistor's sweep only when it runs on the extracted cell, whose devices carry their drain and source areas.
