# Reset path

The reset path joins OUT to INM across Cf while RST is high. We need it because the pseudoresistor alone takes minutes to release the charge left on Cf at -40 °C. At ff and -40 °C the pair carries 1.8 fA at 0.3 V, and OUT needs 232 s to come within 0.1 V of VREF (DR5). The settle row asks for OUT within 50 mV of VREF 1 ms after RST falls.

The path is not a hard switch. A short across Cf turns the op-amp into a unity-gain follower, and Cc is sized for a feedback factor near 1/108, so the follower would ring or oscillate while RST is high (DR10). With a reset resistance R the feedback factor falls from 1 to Cf/(Ci + Cf + Cin) between the pole 1/(2 pi R (Ci + Cf + Cin)) and the zero 1/(2 pi R Cf). We keep that zero at least ten times below the loop crossover.

## Design

The path sits in preamp_pseudo beside the pseudoresistor pair. It is a chain of four hv PMOS, MR1 to MR4, each 0.3 um wide and 50 um long, from OUT to the node RESET, and one hv NMOS switch MS of 0.3 um by 0.45 um from RESET to INM. The chain's gates sit on VSS and its well on VDD, so it is always on. RST drives only the switch. The design file gives the five sizes in its reset section, and the netlister writes each device as its own instance.

| pin | use |
|---|---|
| OUT | one end of the chain |
| INM | source of the switch, the summing node |
| RST | active high, gate of the switch |
| VDD | N-well of the chain |
| VSS | gates of the chain, and body of the switch |

`sulgm predict` measures the closed path at every corner in ngspice, with RST high and OUT 10 mV on either side of INM at half the supply. It divides the zero 1/(2 pi R Cf) into the loop model's crossover. tests/predictions.rs checks the resistance against the AC admittance of the same cell at tt and requires a ratio of at least ten at tt, slow and fast. The figures come from `make predict`.

| corner | closed path (Mohm) | zero with Cf (kHz) | crossover over zero |
|---|---|---|---|
| tt | 46.7 | 12.2 | 58.9 |
| slow | 88.6 | 5.8 | 92.4 |
| fast | 25.7 | 24.6 | 40.7 |
| tt_cold | 40.3 | 14.1 | 64.5 |
| tt_hot | 51.7 | 11.0 | 53.4 |

The 667 squares at the 71 kohm per square of the study Charge and resistance of the reset chain give 47.6 Mohm, within 2% of the tt figure. The spread over the corners comes from the chain's small overdrive. Its gates on VSS and its well on VDD leave it about 0.36 V of overdrive at tt, and less at the slow process and low supply.

## Normal operation

While RST is low the switch is open and the chain hangs from OUT alone. The pseudoresistor sets the DC level of INM. The switch's off-state leakage lies in parallel with the pair, and `sulgm predict` takes Rinc with the whole cell, so it includes that leakage. It lowers Rinc by 0.5% at tt and 3% at slow against the pair alone. The switch's source junction and overlap add a fraction of a femtofarad to INM, which no model counts. The same junction leaks to the substrate, 15 aA at ff and -40 °C (reset chain study), and where the pseudoresistor lies above 1e13 ohm this moves OUT by a few mV. The op bench gives V(OUT) - VREF of 0.69 mV, 0.03 mV and 5.50 mV at tt, slow and fast, against -0.36 mV, -0.45 mV and -0.31 mV before the reset path was built, and 8.8 mV at the crossing of the slow process with -40 °C. No row limits this offset, and it takes minutes to build up after a release. The chain's gate capacitance, about 0.3 pF, loads OUT beside the 10 pF load.

## Power-up and overload

RST is high while VDD comes up and after an overload. The switch joins the chain to INM, and the op-amp drives INM towards VREF through the chain.

The loop with RST high is stable. The loop bench prints pm_deg with RST low and pm_reset_deg with RST high. On the committed design the two lie within 0.4° of each other at every corner, and the least margin is at fast.

| loop bench (deg) | tt | slow | fast |
|---|---|---|---|
| pm_deg, extracted cells | 70.2 | 74.7 | 63.2 |
| pm_reset_deg, extracted cells | 70.5 | 75.0 | 63.4 |
| pm_deg, schematic | 75.2 | 78.3 | 70.2 |
| pm_reset_deg, schematic | 75.5 | 78.6 | 70.3 |

The figures come from `signoff sim signoff/preamp.toml loop --corner tt,slow,fast --samples 0` after `make views`, with and without --schematic. The chain's gate capacitance cuts it off below the crossover, so the loop there sees Cf alone.

The chain is not linear at the rails (reset chain study). With OUT at VDD it carries 93 nA to 239 nA, but with OUT at VSS only 0.8 nA to 7.5 nA, because the devices next to OUT then have little gate drive.

At power-up IN rises with the supply while VREF lags behind its 500 kohm and 1.2 nF, so Ci lifts INM above VREF and OUT goes to VSS until VREF overtakes INM. From then on INM follows VREF through the chain, and OUT runs ahead of VREF by R (Ci + Cf + Cin) times the slope of VREF. At 1 ms that slope is 1.65 V / 0.6 ms × exp(-1/0.6), 0.52 V/ms, and 47 Mohm × 32 pF puts OUT about 0.8 V above VREF. The error falls with VREF's time constant of 0.6 ms and is under 1 mV when RST falls. OUT approaches VREF from one side, so this is no ringing. We have not simulated an overload.

## Rule 1: only a minimum-size switch is clocked

The chain stays on at all times. A single minimum-size switch between the chain and INM is the only device that RST drives.

We clock only the switch because of the chain's channel charge. When a device turns off, its channel charge leaves through source and drain, and the part that reaches INM lands on Cf. The settle row allows 50 mV on the Cf in use, so the charge budget at INM is 50 mV × Cf, 14 fC for the hand-sized Cf of 0.28 pF. A larger Cf raises the budget in proportion.

| device | resistance | channel charge | OUT step on 0.28 pF |
|---|---|---|---|
| chain, W 0.3 um, L 210 um | 50.1 Mohm | 95.6 fC | 171 mV for half of it |
| switch, W 0.3 um, L 0.4 um | 57 kohm | 0.60 fC | 2.2 mV for all of it |

Both rows come from reset_chain_charge.sp at tt and 27 °C, with the gate stepped from 0 V to 3.3 V, the bulk at 3.3 V and source and drain at 1.65 V. In that bias the chain has 0.36 V of overdrive and 71 kohm per square (reset_chain_resistance.sp, tt, 27 °C). If the chain were clocked, half of its charge would use the settle window more than three times over. The switch uses 4% of the budget even if all of its charge reaches INM. The decks and their figures are in the study Charge and resistance of the reset chain.

The built switch is an hv NMOS of 0.3 um by 0.45 um, the shortest hv NMOS gate (Gat.a3), with its gate on RST. An NMOS closes while RST is high, so RST drives it directly and the cell needs no inverter. With its source near half the supply it has less drive than the PMOS of the table and adds 0.86 Mohm at tt and 2.2 Mohm at slow to the chain. The settle bench measures its charge as the step of OUT at the fall of RST. On the committed design, whose Cf is one unit of 64 fF, the step is 7.7 mV to 14.5 mV over the three corners, 0.5 fC to 0.9 fC, and at most 29% of the 50 mV window.

## Rule 2: how long RST stays high

RST stays high until VREF is within 0.2 mV of its final value, and for at least 5.5 ms after VDD reaches its final value.

After release the loop amplifies any remaining rise of VREF by (Ci + Cf + Cin)/Cf, about 115. A shortfall of 0.2 mV gives 23 mV at OUT, under half of the 50 mV settle window. A release at 2 ms leaves VREF 58.9 mV low, which would drive OUT 6.8 V and so into a rail, where Cf holds it for minutes at -40 °C (DR5). VREF comes from outside through 500 kohm and 1.2 nF, a time constant of 0.6 ms. It is within 0.2 mV of a 1.65 V step after 5.41 ms and of a 1.8 V step (VDD at 3.6 V) after 5.46 ms. We round this up to 5.5 ms, about 9.2 time constants of the VREF source. The same pulse covers the 1.1 ms that INM needs to reach VREF through the chain. The arithmetic is in the study notes beside the decks.

The settle bench runs with this shortest pulse of 5.5 ms and with VREF fed through 500 kohm and 1.2 nF. settle_ms counts from the fall of RST.

## Settle bench

benches/settle.sp ramps VDD and VSS apart from ground in 100 us, with IN on an ideal mid-supply source, VREF through 500 kohm and 1.2 nF, a 2 uA sink on IBIAS that fades out below 0.2 V, and 10 pF on OUT. RST follows VDD and falls 5.5 ms after the ramp, the shortest pulse of rule 2. The run ends 2.5 ms after the fall. settle_ms is the time from the fall to the last moment at which OUT lies more than 50 mV from VREF, and 0 when it never does. An OUT that never settles reads the whole 2.5 ms. The bench integrates with gear at reltol 1e-4 and abstol 1e-14 A, because the trapezoidal rule rings from step to step on INM after the fall, and at the default tolerances the run stopped where OUT leaves the rail during the power-up. settle.sp tightens reltol to 1e-5 for the extracted block (whole-block note, Settling).

The sources, the pulse and the figures live in benches/release_from_reset.inc. settle.sp runs them on the top cell preamp, and settle_cells.sp on preamp_opamp, preamp_caps and preamp_pseudo joined as in the top cell, so that signoff can run it on each extracted cell without the block's routes. signoff's settle row now runs settle.sp on the extracted block. settle_on_the_joined_cells_equals_the_top_cell_at_tt in tests/predictions.rs holds the two equal on the schematic.

The figures come from `signoff sim signoff/preamp.toml settle_cells --schematic --corner C` after `make views`, on the committed design. The extracted figures are in the pseudoresistor and reset cell note (Extraction).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| settle_ms | at most 1 | 0 | 0 | 0 |
| ringing_before_mv, over the last 0.5 ms before the fall | | 0.11 | 0.20 | 0.06 |
| fall_step_mv, from the fall to 20 us after it | | 10.80 | 7.75 | 14.54 |
| ringing_after_mv, over the last 0.5 ms of the run | | 0.26 | 0.54 | 0.34 |
| final_error_mv, 2.5 ms after the fall | | 25.3 | 17.5 | 30.6 |

OUT lies inside the band when RST falls and stays there, so settle_ms is 0 at every corner. Neither ripple figure shows ringing. The final error comes from the switch's step and from VREF, which is still 1.65 V × exp(-5.5/0.6), about 0.17 mV, short of its final value at the fall, and which the loop multiplies by about 120 once the path is open. Rule 2 allows 23 mV for VREF.

tests/settle_bench.rs runs the bench on ideal stand-ins of preamp whose OUT decays, re-enters the band, never settles or rings in known ways, and reads settle_ms within 1% of the hand value, 0.98 ms and 1.02 ms on either side of the row among them.

## Not covered

- The pulse is the shortest of rule 2, with a ramp of 100 us and IN on an ideal source. We ran no other ramp, pulse or source of IN, and no overload.
- The settle bench samples at 1 us at most, so a ring near the crossover of about 0.75 MHz would show only through ngspice's shorter steps. The loop bench with RST high covers the loop's stability there.
- The settle bench runs on the three cells extracted and joined. The top cell is not drawn yet, so the routes between them are not in it.
- The study Charge and resistance of the reset chain measured the channel charge of a PMOS switch. The NMOS switch's charge is known only from the step at the fall.
