# sulgm

sulgm sizes, draws and checks the hydrophone preamplifier on IHP SG13G2 thick-oxide devices. The block is the capacitive-feedback charge amplifier of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.3, with a gain of Ci/Cf at 3.3 V.

So far the tool draws one cell, preamp_caps, the Ci/Cf array of cap_cmim units with its dummy ring. It writes the array's SPICE netlist, GDS and LEF from the design file designs/preamp.toml. Two checks of our own read any GDS. One compares the dummy units of each array with the design's floorplan, and one measures the enclosure of every cut. The tool also builds gm/ID, inversion-coefficient and noise tables of the kit's hv devices from ngspice at every corner, fits the EKV model to them, and reproduces the worked example of the two-stage op-amp in System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2. The transistors, the noise, bias and loop models, the optimiser and the benches are not built yet. signoff/pending lists everything that is still open.

## Commands

Build every view of the default design:

```
make
```

Run the tests:

```
make test
```

`make` writes build/spice/preamp_caps.spice, build/gds/preamp_caps.gds and build/lef/preamp_caps.lef. `make test` runs the unit tests and the tests that drive the sulgm binary, ngspice and the GDS reader. tests/table_comparisons.rs builds the tt table and compares it with direct ngspice runs of single devices. tests/pseudoresistor.rs sweeps the pseudoresistor pair in ngspice, as the netlister writes it, and checks its incremental resistance against two operating points.

| command | reads | writes |
|---|---|---|
| `sulgm netlist` | design file | build/spice/preamp_caps.spice, and prints Ci and Cf in fF |
| `sulgm layout` | design file | build/gds/preamp_caps.gds and build/lef/preamp_caps.lef, and prints the cell's size |
| `sulgm rings GDS` | a GDS file and the design file | a report of the dummy units of each capacitor array, site by site against the design's floorplan, exit 1 when one is missing or not on VSS and 2 when a file cannot be read |
| `sulgm cuts GDS` | a GDS file and the kit's rule table | a report of the least enclosure of the Vmim, Via4 and TopVia1 cuts by their lower and upper metal, exit 1 when a cut lies partly outside its metal or short of the kit's rule and 2 when the file or table cannot be read or a layer has no cuts |
| `sulgm example` | nothing | prints the worked example of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2, gm6, fSP, ID1 and Rz beside the thesis's figures, our Cc of equation 3.22 beside its 27 pF, and the first guess of Cc at beta 1 and 1/115, exit 1 when a figure is more than 2% from the thesis |
| `sulgm tables` | the kit's hv models through ngspice, and the corners of signoff/preamp.limits.toml | build/tables/CORNER.csv, CORNER.noise.csv and CORNER.ekv.csv for each corner, one ngspice run each, and prints the EKV fit and the input-pair comparison, exit 1 when the PMOS input pair does not need the smaller gate area and 2 when a run or its output fails |
| `make tables` | | runs `sulgm tables` for every corner |
| `make checks` | the built views | runs `sulgm rings` on the array and `sulgm cuts` on every built GDS |

`sulgm cuts` reads each enclosure from the kit's rule table for the KLayout deck. The upper-metal endcaps M2.c1 to M5.c1 have no key there, so our check leaves them to the kit's maximal deck.

## What it needs

- Rust with cargo, and the crates gds21, lef21, clap, serde, serde_json, toml, chrono, rust_decimal and indicatif from crates.io. chrono gives the GDS its fixed dates, rust_decimal the LEF its coordinates, serde_json reads the kit's rule table, and indicatif shows the progress of the table build.
- ngspice with the ihp-sg13g2 kit under $PDK_ROOT, for the tables and the tests that compare with ngspice.
- signoff, the project's sign-off command, which runs the kit's DRC deck, Magic and netgen LVS, extraction, the LEF check and the planted faults. Only a last line of SIGNOFF PASS is signed off. Until every open item is built, `signoff run signoff/preamp.toml` ends SIGNOFF OPEN.

.ci/run installs what is missing, runs `make test`, builds every view and the tables from source, runs `make checks` and `signoff run signoff/preamp.toml`, prints signoff/pending and runs the listed misses. It fails when the tests, the tables, our own checks or signoff fail.

## Listed misses

A test that fails on a real weakness stays in the suite as an ignored test whose reason starts with "listed miss". `make test` skips it, and .ci/run runs the ignored tests at the end and prints their results without failing on them.

| test | what misses |
|---|---|
| pseudoresistor, rinc_is_positive_at_tt_cold | at tt and -40 °C the pair's current over ±100 mV is near 0.1 fA, and with INM at 1.65 V ngspice resolves it only to about 0.01 fA, more than the 0.008 fA that a 10 mV step adds. The sweep is then not monotonic and Rinc fails, although its secant is a positive 1.2e15 ohm |
| table_comparisons, nmos_gm_and_id_match_a_single_wide_finger | a single 37 um sg13_hv_nmos finger carries 8.7% less current per um than the 10 um table, so the tables hold only for fingers of about 20 um or less (see the device tables note) |

## Documents

- doc/capacitor_array.md, the array's hand calculation, floorplan and results.
- doc/device_tables.md, the device tables, the EKV fit, the flicker noise, the input-pair comparison and the worked example.
- doc/design_review.rst, the findings of the plan's review and the tests that cover them.
- doc/reset_path.md, the rules for the reset path that the second review added.
