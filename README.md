# sulgm

sulgm sizes, draws and checks the hydrophone preamplifier on IHP SG13G2 thick-oxide devices. The block is the capacitive-feedback charge amplifier of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.3, with a gain of Ci/Cf at 3.3 V.

The design file designs/preamp.toml holds the whole block. `sulgm size` writes it, sized for the least area that holds every binding row at every corner, and the pseudoresistor and the reset path come from the hand-sized designs/fixed_parts.toml. From it the tool writes the SPICE netlists of the top cell preamp and its cells preamp_opamp, preamp_pair, preamp_caps and preamp_pseudo, which holds the pseudoresistor pair and the reset path that RST closes across Cf. It draws the block and its four cells and writes their GDS and LEF. preamp_caps is the Ci/Cf array of cap_cmim units with its dummy ring, preamp_pair is the input pair M1 and M2 as a common-centroid array of hv PMOS fingers inside its guard rings, preamp_opamp places preamp_pair with the mirror, the second stage, the bias family, Cc and Rz and routes them, preamp_pseudo holds MP1, MP2, the reset chain and the switch in one band, each PMOS in an N-well of its own, and preamp places the array, the op-amp and preamp_pseudo and routes INM, OUT and the supplies between them. src/floorplan computes where every unit, finger, dummy and ring of each cell sits, and the tiler, the netlister and the checks read it. Three checks of our own read any GDS. One compares the dummy units of each array with the design's floorplan and checks the guard rings of every N-well, one measures the enclosure of every cut, and one holds every Activ inside ThickGateOx by TGO.a or outside it by TGO.b. The kit's KLayout LVS deck compares each drawn cell with a second netlist of element lines.

The tool builds gm/ID, inversion-coefficient and noise tables of the kit's hv devices from ngspice at every corner, fits the EKV model to them, and reproduces the worked example of the two-stage op-amp in System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2. From the tables it predicts the block's supply current, gm1, noise, phase margin and closed-loop gain at every corner, the last two from a four-node model of the loop. The op, ac, noise, loop and settle benches in benches/ measure the schematic at the three corners of the specification, and the open_loop bench measures the op-amp's own gain under the closed loop's load. signoff runs every row of the specification on the extracted block. signoff/pending lists everything that is still open.

## Commands

Build every view of the default design:

```
make
```

Run the tests:

```
make test
```

`make` writes build/spice/preamp.spice, preamp_opamp.spice, preamp_pair.spice, preamp_caps.spice and preamp_pseudo.spice, the LVS netlists build/lvs/preamp.cir, preamp_caps.cir, preamp_pair.cir, preamp_opamp.cir and preamp_pseudo.cir, and the GDS and LEF of preamp, preamp_caps, preamp_pair, preamp_opamp and preamp_pseudo under build/gds and build/lef. `make test` runs the unit tests and the tests that drive the sulgm binary, ngspice and the GDS reader. tests/table_comparisons.rs builds the tt table and compares it with direct ngspice runs of single devices. tests/pseudoresistor.rs sweeps the pseudoresistor pair in ngspice, as the netlister writes it, and checks its incremental resistance against two operating points and the sweep of a cell file that stands in for an extracted one. tests/well_leakage.rs runs the N-well junction in ngspice and compares its leakage with a hand calculation from the kit's model card at 85 °C and -40 °C. tests/predictions.rs builds the tables of the three corners and compares the predicted supply current, gm1, noise, closed-loop gain, fL and phase margin with the benches on the schematic, the phase margin also for the design with one Cc unit fewer and with preamp_opamp extracted. tests/loop_bench.rs, tests/open_loop_bench.rs and tests/settle_bench.rs run the loop, open-loop and settle benches on ideal stand-ins of the cells whose figures are known by hand. tests/parasitics.rs runs `sulgm parasitics` on small hand-written extracted netlists. tests/sizing.rs runs `sulgm size` twice and compares the files, and runs it on a copy of the limits that no design can meet. The tests of the array checks and of the tiler's hand figures draw the hand-sized design of tests/cases/hand_design.toml, so that they do not follow the sized design. tests/pair_floorplan.rs holds the pair's floorplan against its rules, the drawn GDS and the area model, tests/guard.rs edits copies of the built pair and of the built preamp_pseudo and each copy must fail the ring check, and places the committed design's pair in a parent and checks it there. tests/pseudo_floorplan.rs holds preamp_pseudo's floorplan against its spacings, its latch-up reach and the drawn GDS. tests/row_blocks.rs holds the op-amp's MOS blocks, and tests/area_model.rs holds the drawn op-amp and preamp_pseudo equal to their outlines. tests/preamp_layout.rs holds the drawn block against its floorplan, follows each of its nets through every route and cut to every pin, keeps INM 10 um from OUT outside the array, checks its ports and edges, and has the tiler refuse wrong cells, pins and pads. tests/oxide.rs checks every GDS that `sulgm layout` writes, and copies of the pair with its ThickGateOx moved or removed. tests/hierarchy.rs writes cells that place other cells and reads them back flat, and tests/klayout_lvs.rs runs the kit's deck on each drawn cell and on netlists with one device changed.

| command | reads | writes |
|---|---|---|
| `sulgm netlist` | design file | build/spice/preamp.spice with the top cell and its cells, and each cell on its own, and prints Ci, Cf and Cc in fF and Rz in ohm. With --lvs FOLDER it also writes the LVS netlist CELL.cir of each drawn cell, with M, C and R element lines and without the dummies whose four nets are one |
| `sulgm layout` | design file | the GDS and LEF of preamp_caps, preamp_pair, preamp_opamp, preamp_pseudo and preamp, and prints each cell's size |
| `sulgm rings GDS` | a GDS file and the design file | a report of the dummy units of each capacitor array, site by site against the design's floorplan, and of the guard rings around every N-well with hv PMOS fingers. The n+ ring with its tie strips inside the well and the p+ ring outside it must each be a closed loop of Activ and Metal1 with contacts at most 1 um apart, and in preamp_pair, and in each preamp_pair that the cell places, every finger must sit where the floorplan puts it. In a cell with hv PMOS fingers that places preamp_caps, as preamp does, the units inside each placed preamp_caps are compared with the floorplan and the op-amp's Cc units are left to the guard check. Exit 1 on any failure and 2 when a file cannot be read |
| `sulgm cuts GDS` | a GDS file and the kit's rule table | a report of the least enclosure of the cuts of each layer given, from Cont, Via1 to Via4, TopVia1, TopVia2 and Vmim, by default Vmim, Via4 and TopVia1, by their lower and upper metal, exit 1 when a cut lies partly outside its metal or short of the kit's rule and 2 when the file or table cannot be read or a layer has no cuts |
| `sulgm oxide GDS [GDS ...]` | GDS files | a report for each file of every Activ that crosses an edge of ThickGateOx, lies inside it by less than TGO.a or outside it by less than TGO.b, with Euclidean distances as the kit's deck measures them, and the least enclosure and space. Exit 1 when a file fails or holds Activ without ThickGateOx, and 2 when a file cannot be read or holds no Activ |
| `sulgm example` | nothing | prints the worked example of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.2, gm6, fSP, ID1 and Rz beside the thesis's figures, our Cc of equation 3.22 beside its 27 pF, and the first guess of Cc at beta 1 and 1/115, exit 1 when a figure is more than 2% from the thesis |
| `sulgm tables` | the kit's hv models through ngspice, and the corners of signoff/preamp.limits.toml | build/tables/CORNER.csv, CORNER.noise.csv and CORNER.ekv.csv for each corner, one ngspice run each, and prints the EKV fit and the input-pair comparison, exit 1 when the PMOS input pair does not need the smaller gate area and 2 when a run or its output fails |
| `sulgm predict` | the design file and the tables | prints the supply current, gm1, gm3, gm6, Cin, the noise divider and the noise at 1 kHz and 3 kHz, with and without VREF's source, at every corner, then Rinc and fL of the pseudoresistor from an ngspice sweep, the phase margin, crossover and closed-loop gain of the loop model, the closed reset path from an ngspice run with its zero against the crossover, the leakage of MP1's N-well to the substrate from an ngspice run of the kit's nearest junction and the shift of OUT from VREF that it gives, flagged past 0.3 V, the bias voltages, and the capacitances of the loop's devices and nodes. With --pseudo-netlist FILE the sweep and the reset path run on the preamp_pseudo of an extracted netlist in place of the schematic. Exit 2 when a table, the design, a sweep or the loop model fails |
| `sulgm parasitics --netlist FILE --nets A,B` | an extracted SPICE netlist, such as build/extracted/preamp_opamp.spice from `signoff extract` | prints for each net, by its exact name, the sum in fF of the capacitors that touch it and the share to every other net, largest first, with the pieces NET__N of "rc" extraction counted with NET. Exit 2 when a net has no capacitor, a capacitor line cannot be read, or the file is empty or missing |
| `sulgm size` | the tables, signoff/preamp.limits.toml and designs/fixed_parts.toml | designs/preamp.toml or the file of --out, with the predicted figures and binding corner of each row, and prints them, the area part by part, the points evaluated, the least area against noise at 1 kHz and the NMOS-input optimum. Exit 2 with each missed row, its limit and the best figure reached when no design holds every row, and then no file is written |
| `make tables` | | runs `sulgm tables` for every corner |
| `make design` | the tables | runs `sulgm size` into build/design/preamp.toml and copies it over designs/preamp.toml |
| `make bench` | the tables | times `sulgm size` outside CI, into build/bench/size.txt |
| `make predict` | | runs `sulgm predict` on the tables |
| `make checks` | the built views | runs `sulgm rings` on every drawn cell, `sulgm cuts` on every built GDS, Cont to Via3 on the pair, every cut layer on the op-amp, Cont to Via2 on preamp_pseudo and every cut layer with TopVia2 on preamp, and `sulgm oxide` on every built GDS of LAYOUTS. The cells of NO_DEVICE_CELLS, today preamp_caps, hold no Activ, so the oxide check must refuse them |
| `make klayout-lvs` | the built views | runs the kit's run_lvs.py in deep mode on each drawn cell and on preamp against its LVS netlist through scripts/klayout_lvs.py, exit 1 on a mismatch and 2 when the result cannot be decided |
| `make pictures` | the GDS of the pair, the op-amp, preamp_pseudo and preamp | draws doc/pictures/preamp_pair.png, preamp_opamp.png, preamp_pseudo.png, preamp_pseudo_west.png and preamp.png with KLayout, outside CI |
| `make crossings` | the built netlists | runs every bench on the schematic at the four crossings of the operating ranges, outside CI, into build/crossings |

`sulgm cuts` reads each enclosure from the kit's rule table for the KLayout deck. The upper-metal endcaps M2.c1 to M5.c1 have no key there, so our check leaves them to the kit's maximal deck.

A cell may place other cells, moved but neither turned nor mirrored. Its GDS holds each distinct cell once, with a reference for each instance, and two different cells of one name are refused. Its LEF has the size of its whole bounding box, its own ports as pins, and the metal of its instances as obstructions. The checks read a GDS flat in the frame of its top cell, the one cell that no other references, or of the cell that --cell names. They read placed cells turned by quarter turns or mirrored in place, and refuse other angles and magnification. The labels of placed cells are kept apart from the top cell's, since they name the placed cells' ports. The ring check names a net by them only where no label of the top cell names it.

## What it needs

- Rust with cargo, and the crates gds21, lef21, clap, serde, serde_json, toml, chrono, rust_decimal, indicatif and rayon from crates.io. chrono gives the GDS its fixed dates, rust_decimal the LEF its coordinates, serde_json reads the kit's rule table, indicatif shows the progress of the table build and the search, and rayon runs the search in parallel.
- ngspice with the ihp-sg13g2 kit under $PDK_ROOT, for the tables and the tests that compare with ngspice.
- KLayout with its Python module, for the kit's LVS deck and the picture, and the kit's run_lvs.py. PYTHON_EXE names the Python, python3 when unset.
- signoff, the project's sign-off command, which runs the kit's DRC deck, Magic and netgen LVS, extraction, the LEF check and the planted faults. Only a last line of SIGNOFF PASS is signed off. `signoff run signoff/preamp.toml` ends SIGNOFF PASS on the committed design, with every row of the specification met on the extracted block. signoff/pending still lists the cells of the next release, the hand-over and the kit's two gaps, which are the project's own rows.

.ci/run installs what is missing, runs `make test`, builds every view and the tables from source, rebuilds the sized design into build/design/preamp.toml, runs `make predict`, `make checks`, `make klayout-lvs` and `signoff run signoff/preamp.toml`, prints signoff/pending and runs the listed misses. signoff's rebuilt check fails when the rebuilt design differs from the committed one. The run fails when the tests, the tables, the sizing, the predictions, our own checks, the kit's KLayout LVS or signoff fail.

## Benches

The benches are plain ngspice decks that signoff runs with the corner's models and the extracted block. `signoff sim signoff/preamp.toml BENCH --schematic` runs one on the schematic.

| bench | figures |
|---|---|
| benches/op.sp | idd_ua, the current from VDD with the 2 uA of IBIAS, vout_offset_mv and input_offset_uv |
| benches/ac.sp | gain_2k6_db, gain_5k_db and gain_8k2_db with 10 pF on OUT, and f_low_hz and f_high_hz |
| benches/noise.sp | vn_1k_nv and vn_3k_nv at IN, and vn_3k_vref_nv with VREF through 500 kohm and 1.2 nF |
| benches/loop.sp | pm_deg and crossover_hz of the loop by Tian probe at the op-amp's output with 10 pF on OUT, and pm_reset_deg and crossover_reset_hz with RST high |
| benches/open_loop.sp | gain_10_db, ugf_hz, phase_ugf_deg and pm_open_deg of the op-amp alone, with 10 pF, Cf and the pseudoresistor on OUT and INM held by a DC servo |
| benches/settle.sp | settle_ms from the fall of RST after power-up until OUT stays within 50 mV of VREF, and the ripple before and after the fall |
| benches/settle_cells.sp | the same figures on preamp_opamp, preamp_caps and preamp_pseudo joined as in the top cell, so that signoff runs them on each extracted cell without the block's routes |

The op, ac, noise, loop and open_loop benches move their ground onto INM before they measure, because ngspice's rounding in the cap_cmim units would otherwise move the DC level of OUT by hundreds of mV. The hand-sizing note explains this and gives the figures. The settle bench cannot move its ground during the run, so its ground ends at mid-supply, near INM. Both settle benches take their sources, reset pulse and figures from benches/release_from_reset.inc. The loop and open_loop benches join preamp_opamp, preamp_caps and preamp_pseudo themselves, the first so that it can break the loop at the op-amp's output and the second so that it can hold INM with its servo.

## Listed misses

A test that fails on a real weakness stays in the suite as an ignored test whose reason starts with "listed miss". `make test` skips it, and .ci/run runs the ignored tests at the end and prints their results without failing on them.

| test | what misses |
|---|---|
| table_comparisons, nmos_gm_and_id_match_a_single_wide_finger | a single 37 um sg13_hv_nmos finger carries 8.7% less current per um than the 10 um table, so the tables hold only for fingers of about 20 um or less (see the device tables note) |
| sizing, staged_search_and_full_grid_pick_the_same_design | on a small grid around the sized design the full grid picks 22,315 um2 and the staged search finds nothing, because stage one judges noise with the bias family at the middle of the space (see the sizing note) |
| area_model, total_grows_with_the_input_pair | the op-amp's outline shrinks where the pair's floorplan turns from two rows to three, so the staged search can miss a smaller op-amp (see the sizing note) |
| predictions, open_loop_unity_gain_frequency_matches_gm1_over_cc_at_tt | the op-amp's unity-gain frequency lies past its second pole, far below gm1/(2 pi Cc) (see the loop model note) |
| preamp_layout, area_model_is_the_drawn_block_within_5_percent | the area model gives 32,800 um2 for the committed design and the drawn block 40,165 um2, because the block's spaces are more than the model's quarter of the cells (see the block note) |

## Documents

- doc/capacitor_array.md, the array's hand calculation, floorplan and results.
- doc/device_tables.md, the device tables, the EKV fit, the flicker noise, the input-pair comparison and the worked example.
- doc/design_review.rst, the findings of the plan's review and the tests that cover them.
- doc/input_pair.md, the input pair cell, its floorplan, picture, check results, area and extracted capacitance.
- doc/opamp_layout.md, the op-amp cell, its floorplan, picture, checks, extraction, phase margin and area.
- doc/row_blocks.md, the mirror, second-stage and bias-family blocks of the op-amp.
- doc/compensation_block.md, the Cc and Rz block of the op-amp, its terminals, size, netlists and check results.
- doc/pseudo_layout.md, the pseudoresistor and reset cell, its floorplan, picture, checks, extraction and well leakage.
- doc/block.md, the whole block, its floorplan, routes, picture, checks, extracted coupling, the specification on the extracted block, and its area.
- doc/oxide_check.md, the check of Activ against the edges of ThickGateOx, its metric and its results.
- doc/hand_sizing.md, the hand calculation of the first design file, the predictions and the bench figures on the schematic.
- doc/sizing.md, the optimiser, its margins and search, the sized design predicted and measured, the area model, and the benchmark.
- doc/loop_model.md, the four-node loop model, the loop bench and their figures.
- doc/reset_path.md, the reset path, its two rules and the settle bench.
- doc/studies/crossings, the benches at the crossings of the operating ranges.
- doc/studies/reset_chain, the reset chain at the corners and at the rails.
- doc/studies/reset_chain_charge, the charge and resistance of the reset chain.
