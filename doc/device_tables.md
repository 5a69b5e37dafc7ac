# Device tables

The sizing starts from tables of the kit's own hv devices, sg13_hv_nmos and sg13_hv_pmos, built by ngspice from the PSP models of the ihp-sg13g2 kit. `sulgm tables` builds them, `make tables` runs it, and CI runs it on every change. The tables feed the EKV fit, the noise figures and, in later parts, the bias, noise and loop models and the optimiser.

## What a table holds

Each corner is one ngspice run with one model load. One deck holds a device of each flavour at each length, all 10 um wide.

| flavour | lengths (um) |
|---|---|
| sg13_hv_nmos | 0.45, 1, 2, 4, 8 |
| sg13_hv_pmos | 0.4, 1, 2, 4, 8 |

- DC sweeps of VGS from 0 to 3.6 V in 10 mV steps, at VDS of 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4 and 3.6 V and VSB of 0, 0.5, 1 and 2 V. Each point gives ID, gm, gds, gmb, cgg, cgs, cgd, the overlaps cgsol and cgdol, the drain junction capacitance cjd and vth, each per um of width.
- A second copy of every device is biased by a current at nine densities from 0.25 nA/um to 4 uA/um, with the drain held at 1.0 V and VSB at 0. A `.noise` run from 1 Hz to 100 kHz gives the gate-referred noise density at each bias.
- The corners are those of the specification (tt, slow, fast) with tt at -40 °C (tt_cold) and 85 °C (tt_hot) added. The corners come from signoff/preamp.limits.toml. The MOS tables use only the process and temperature of a corner, since the decks hold no resistor or capacitor.

The corners run in parallel, one ngspice thread and one run folder (build/tables/run_CORNER) each, and a progress bar counts the 131 steps of each deck. A run takes about 25 s, and the five corners take about 35 s on eight cores.

PSP reports a PMOS with the signs of an NMOS, so the PMOS rows hold positive currents, and all voltages are magnitudes. The PSP cgg is the intrinsic gate capacitance only (finding DR12 of the plan's review), and the tool's gate capacitance is cgg + cgsol + cgdol.

### Files

| file | contents |
|---|---|
| build/tables/CORNER.csv | the DC grid, one row for each device and bias, with gm/ID and IC |
| build/tables/CORNER.noise.csv | one row for each noise bias, with the fitted flicker terms and the spectrum |
| build/tables/CORNER.ekv.csv | IS and n of each length, with the fit's error |

A failed corner leaves no table written, and the tables of the requested corners are removed before the run starts. So a set of files in build/tables always comes from one complete run.

### How the noise devices are biased

A current source sets the drain current, and a behavioural source drives the gate from the drain voltage through a limited gain of about 1000, so that the drain settles at 1.0 V within 2.2 mV at every corner. The gate voltage then carries the device's drain noise divided by gm, which is the gate-referred noise. The tool refuses a bias point whose drain sits more than 10 mV from 1.0 V or whose current is more than 1% off. A 1 Tohm resistor keeps the drain node solvable while the device is still off during the operating-point search. Its noise is below 0.01% of the device's at the lowest density.

We stop the spectrum at 100 kHz, because above that the gate-drain capacitance starts to load the loop at the lowest densities, and the gate noise power falls by about 10% at 1 MHz at the lowest density.

## EKV fit

For each length and corner we fit the specific current IS and the slope factor n of equation 3.15 of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2, gm = 2 ID / (n UT (1 + sqrt(1 + 4 IC))), with IC = ID/IS. The fit uses the sweep at VDS 1.65 V and VSB 0, over IC from 0.01 to 10, by least squares on the relative error of gm/ID. The first guess takes n from the weak-inversion gm/ID and IS from the current at which gm/ID falls to 0.618 of its peak (IC = 1).

These are the fits at tt. IS is given for one square, W = L.

| flavour | L (um) | IS (nA) | n | rms error | greatest error |
|---|---|---|---|---|---|
| nmos | 0.45 | 397 | 1.355 | 0.34% | 0.54% |
| nmos | 1 | 270 | 1.316 | 0.67% | 1.56% |
| nmos | 2 | 249 | 1.342 | 0.79% | 1.96% |
| nmos | 4 | 240 | 1.360 | 0.98% | 2.34% |
| nmos | 8 | 235 | 1.371 | 1.14% | 2.61% |
| pmos | 0.4 | 110 | 1.471 | 0.45% | 0.85% |
| pmos | 1 | 110 | 1.510 | 0.39% | 0.85% |
| pmos | 2 | 105 | 1.512 | 0.46% | 0.95% |
| pmos | 4 | 101 | 1.511 | 0.42% | 0.89% |
| pmos | 8 | 98 | 1.510 | 0.41% | 0.89% |

Over all five corners the greatest error of gm/ID is 3.2% (nmos, L = 8 um, fast) and the rms error stays below 1.5%. IS per square runs from 148 nA (tt_cold) to 474 nA (tt_hot) for the NMOS and from 70 nA to 147 nA for the PMOS. These figures come from `sulgm tables` at commit 5918f67, which printed the fit of every corner.

## Flicker noise

Each noise spectrum is fitted to Sv = (K/Cox) / (W L f^a) + white/W. The flicker terms come from a line in log-log below 100 Hz once the white floor is taken off, and the floor from the top frequency, over twenty rounds. A fit that misses the spectrum anywhere by more than 10% fails the table. Every fit of the five corners stays within 0.4%.

At tt the PMOS has a slope a of 1.15 and the NMOS of 1.00. In weak inversion, at L = 1 um and up to 40 nA/um, sqrt(K/Cox) at 1 kHz is 399 nV·um to 426 nV·um for the PMOS and 626 nV·um to 652 nV·um for the NMOS, the values that the plan gives. The PMOS figure grows with gate drive in strong inversion, to 850 nV·um at 4 uA/um for L = 1 um and to 1,800 nV·um for L = 8 um, which is why a single small PMOS in strong inversion looks noisier than an NMOS.

## Input pair

The plan chose a PMOS input pair from finding DR11. The table build prints both flavours' gate-referred noise at 1,000 and 10,000 um2 of gate, L = 1 um, at 10 uA and 40 uA, and checks the choice at every corner. These are the figures at tt, for one device, in nV/rtHz.

| gate area (um2) | ID (uA) | NMOS at 1 kHz | PMOS at 1 kHz | NMOS at 3 kHz | PMOS at 3 kHz |
|---|---|---|---|---|---|
| 1,000 | 10 | 21.2 | 14.9 | 13.3 | 10.2 |
| 1,000 | 40 | 20.1 | 14.1 | 11.9 | 8.3 |
| 10,000 | 10 | 9.1 | 8.3 | 7.3 | 7.6 |
| 10,000 | 40 | 7.2 | 5.4 | 4.9 | 4.2 |

The check asks which flavour needs less gate area for the pair's share of the noise budget at 3 kHz, 19 nV/rtHz for the pair or 13.4 nV/rtHz for each device. The choice holds when the PMOS needs less at both currents.

| corner | NMOS at 10 uA (um2) | PMOS at 10 uA (um2) | NMOS at 40 uA (um2) | PMOS at 40 uA (um2) | NMOS over PMOS |
|---|---|---|---|---|---|
| tt | 978 | 452 | 773 | 375 | 2.16, 2.06 |
| slow | 1,567 | 723 | 1,072 | 496 | 2.17, 2.16 |
| fast | 601 | 263 | 508 | 274 | 2.28, 1.85 |
| tt_cold | 653 | 288 | 553 | 292 | 2.27, 1.89 |
| tt_hot | 1,441 | 672 | 985 | 462 | 2.14, 2.13 |

The numbers favour the PMOS pair. For the same noise at 3 kHz an NMOS pair needs 1.85 to 2.28 times the gate area of a PMOS pair at every corner, about twice as much, as the plan expects. At tt that is about 1,000 um2 of extra gate for the pair at 10 uA a device.

There is one point where the NMOS is the quieter device. At 10,000 um2, 10 uA and 3 kHz, at every corner, the NMOS gives 7.3 nV/rtHz against 7.6 nV/rtHz at tt. At that size the flicker term has fallen below the white floor, and in weak inversion the white floor goes as n/gm, where the NMOS's n of 1.32 beats the PMOS's 1.51. Such a pair holds more than twenty times the gate area that the budget needs, so the point does not change the choice. These figures come from the same run at commit 5918f67.

## Comparisons with ngspice

tests/table_comparisons.rs builds the tt table once with `sulgm tables --corner tt` and compares it at one point of each kind with a direct ngspice run of one device at another size, each in its own run folder. The figures below come from `cargo test --release --test table_comparisons` at the commit that added the test.

| figure | device and bias | table | ngspice | difference | tolerance |
|---|---|---|---|---|---|
| ID per um | pmos, L 1 um, W 37 um, VGS 0.6 V, VDS 1.2 V | 23.72 nA | 23.69 nA | -0.12% | 2% |
| gm per um | same | 515.3 nS | 514.2 nS | -0.20% | 2% |
| ID per um | nmos, L 1 um, W 37 um in 4 fingers, same bias | 101.7 nA | 101.9 nA | +0.24% | 2% |
| gm per um | same | 2.308 uS | 2.314 uS | +0.25% | 2% |
| Sv at 1 kHz | pmos, L 2 um, W 40 um, 400 nA | 3.499e-15 V²/Hz | 3.500e-15 V²/Hz | +0.05% | 10% |
| Sv at 3 kHz | same | 2.095e-15 V²/Hz | 2.096e-15 V²/Hz | +0.06% | 10% |
| sqrt(K/Cox) at 1 kHz | same | 395.4 nV·um | 395.5 nV·um | +0.03% | 10% |
| Sv at 1 kHz | nmos, L 2 um, W 40 um, 385 nA | 6.417e-15 V²/Hz | 6.391e-15 V²/Hz | -0.42% | 10% |
| Sv at 3 kHz | same | 2.897e-15 V²/Hz | 2.885e-15 V²/Hz | -0.42% | 10% |
| sqrt(K/Cox) at 1 kHz | same | 649.1 nV·um | 648.3 nV·um | -0.13% | 10% |
| Cin per um | pmos, L 1 um, W 37 um, VGS 0.6 V, VDS 1.2 V | 2.220 fF | 2.217 fF | -0.15% | 10% |
| Cin per um | nmos, same | 2.456 fF | 2.445 fF | -0.44% | 10% |
| n | pmos, L 1 um, fit against hand | 1.510 | 1.538 | +1.8% | 5% |
| IS | same, for W 10 um | 1.099 uA | 1.191 uA | +8.3% | 20% |
| n | nmos, L 1 um, fit against hand | 1.316 | 1.338 | +1.7% | 5% |
| IS | same, for W 10 um | 2.702 uA | 2.803 uA | +3.7% | 20% |

- The gm and ID run is a plain `.op` with the gate and drain on voltage sources.
- The noise run holds the gate at the table's VGS and the drain at 1.0 V with voltage sources, senses the drain current with a CCVS, and reads the gate-referred noise as inoise with the gate source as input. The flicker coefficient takes off the white floor at 1 MHz.
- The gate capacitance is -Im(Ig)/(2 pi f) at 10 kHz with a 1 V AC source on the gate. Without the overlap, cgg alone misses the measured Cin by 15% for the PMOS and 31% for the NMOS, beyond the 10% that finding DR12 allows. The overlap itself, cgsol + cgdol, agrees within 1.4%.
- The hand calculation of the EKV terms takes n = 1/(UT max(gm/ID)) and IS at the current where gm/ID falls to 0.618 of its peak, from the same sweep as the fit. The fit's least squares over IC 0.01 to 10 moves them by the amounts shown.

Each tolerance is well inside a factor of 2, which moves a figure by 50% or more.

### Wide NMOS fingers

A single sg13_hv_nmos finger wider than about 20 um does not follow the 10 um table per um. At L = 1 um, VGS 0.6 V and VDS 1.2 V, one 37 um finger carries 8.7% less current per um than the table, because its VTH is 3.4 mV higher, while a 20 um finger stays within 1.4% and four fingers of 9.25 um within 0.3%. The NMOS noise comparison shows the same effect, since the single 40 um finger carries 3.9% less current than the table at the table's VGS. The noise is compared at the measured current, so it still holds. The test of a single 37 um finger stays in tests/table_comparisons.rs as a listed miss, ignored by `make test`. The sizing must therefore split NMOS devices into fingers of 20 um or less. We did not run the PMOS at finger widths above 37 um.

## Worked example

`sulgm example` recomputes the worked example of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2, from GBW 25 MHz, PM 70°, CL 10 pF, gm1 5 mS, IC 0.1, kappa 0.7 and UT 0.026 V.

| figure | ours | thesis | difference |
|---|---|---|---|
| gm6 (mS) | 4.316 | 4.3 | +0.37% |
| fSP (MHz) | 68.69 | 68.7 | -0.02% |
| ID1 (uA) | 202.7 | 200 | +1.36% |
| Rz (ohm) | 317.5 | 318 | -0.15% |

Rz uses the thesis's Cc of 27 pF. Our own Cc from equation 3.22 with K = tan(70°) is 31.8 pF, printed beside the thesis's 27 pF as a comparison only. In a closed loop of feedback factor beta the separation factor is K = fSP/GBW = beta tan(PM) (finding DR2), so the first guess of Cc scales with beta, 31.8 pF at beta 1 and 0.277 pF at beta 1/115. The command exits 1 when a figure is more than 2% from the thesis. tests/worked_example.rs holds each figure within 2%, and the gm6_cot fault of signoff/preamp.toml replaces tan with cot in gm6 and must make that test fail.

## Bad input

Each of these stops `sulgm tables` with exit 2 and a message, and leaves no table. tests/tables_input.rs holds each case.

- ngspice is not on PATH.
- A sweep file that is cut short, one that holds a garbled number, and one that is missing.
- A run that stops before the end of its deck, an ngspice line that starts with "Error", and an ngspice exit status that is not 0.
- An unknown corner name, a limits file for the kit nokit, and a missing limits file.
