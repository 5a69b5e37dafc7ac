# Sizing for least area

`sulgm size` sizes the preamplifier of System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.3, for the least area that holds every binding row of the specification at every corner. It reads the device tables of the corners, the rows and corners of signoff/preamp.limits.toml and the hand-sized parts of designs/fixed_parts.toml, and it writes designs/preamp.toml. `make design` rebuilds that file, and CI rebuilds it into build/design/preamp.toml, where signoff's rebuilt check compares it with the committed one byte for byte.

## Variables

| variable | values |
|---|---|
| length of M1, M3, M6 and the bias family | the tables' lengths, 0.4 um or 0.45 um to 8 um |
| inversion coefficient of each of the four | 48 values from 0.01 to 30, evenly spaced in log, at the typical corner |
| tail current, and second-stage current | 8 to 32 and 4 to 28 times IBIAS, in steps of 4, which are M5's and M7's widths over M8's |
| MIM unit side | 4.0 um to 16.0 um in steps of 0.5 um |
| Cf units | 1 to 4 |
| Cc units | 1 to 12 |

A device's width follows from its current, length and inversion coefficient through the EKV fit of the typical corner. It is split into fingers of at most 20 um, an even count for M1, M3 and M6. M5 and M7 are whole multiples of M8's fingers at M8's length and width (DR4). Rz is a 1 um rhigh body sized to (CL + Cc)/(gm6 Cc) at the typical corner, equation 3.24. Ci is the count that brings the array's ratio, with each unit's coupling to INM, to 100. The coupling is 1.84 fF for a Ci unit and 1.47 fF for the Cf unit of 13.6 um in the array's extraction (Capacitor array note, Results), and we scale it with the unit's perimeter. With one Cf unit this gives 100 Ci units at every unit side of the space.

## Constraints

Every binding row of the limits file holds at each of its corners. The rows with samples are left to the margins, since the search has no mismatch. The figures come from the bias, noise and loop models of `sulgm predict`, with each branch current at its own VDS (DR3) and the pseudoresistor and reset path measured once per corner by ngspice.

| row or check | held as | margin |
|---|---|---|
| gain_5k, gain_2k6, gain_8k2 | closed-loop gain of the loop model | 0.3 dB |
| noise_3k | input-referred density at 3 kHz | 10% |
| supply_current | IBIAS plus the tail and second-stage currents | 10% |
| phase_margin | phase margin of the loop model | 10 deg |
| area | the area model below | none, the model holds a routing allowance |
| settle | 0 ms once the reset switch's step lies inside the 50 mV band | the step at most half the band |
| switch_step | half the switch's channel charge and its source overlap over the RST swing, over Cf | in the limit of 25 mV |
| reset_separation | the crossover over the zero of the closed reset path with Cf, at least 10 (DR10) | in the limit |
| headroom | VDS above VDsat of M5 and M7 | at least 100 mV |
| saturation | VDS above VDsat of M1, M2, M4 and M6 | at least 100 mV |

VDsat is UT (2 sqrt(IC + 1/4) + 3) with IC from the EKV fit of each corner. The worst corner of a row is the one where its figure lies least inside the limit after the margin, and it decides whether the row holds. The cargo test worst_corner_in_both_orders holds that choice, and the fault best_corner plants the opposite choice.

## Search

A full grid of this space has 1.95e14 points. The search goes in stages (DR6).

1. For each pair length, mirror length, Cf count and tail current, and each unit side in order of least possible area, it finds M1 and M3. For each mirror inversion coefficient at every eighth value, and then at four, two and one values to either side of the best, a line search finds the largest pair inversion coefficient that holds the noise rows. The rest of the design sits at the middle of the space. Noise falls as the unit grows, so a tuple that misses learns by bisection the least unit side at which its family can hold noise, and smaller units of it are skipped.
2. For each stage-one candidate in order of least possible area, it sizes the bias family for each second-stage current with the noise, current and headroom rows, and then M6 for each length and Cc count with every row and check. Cc counts rise until the smallest design of the next count cannot beat the best one.
3. The headroom of M5 and M7 and the saturation of the other devices are checked at every corner in the same evaluation.

Each line search evaluates every eighth inversion coefficient from the top, and bisects between the largest one that holds and the next above it. This is exact where the coefficients that hold form one run of eight or more. The search stops once no later candidate can have less area than the best design found. It counts the points that it evaluates, each at every corner, and stops at 400,000. The count is compared before each batch of eight candidates, so a run stops at the same place every time. Candidates and options run in parallel on rayon, and their results are put in a fixed order, so the same tables give the same design file. The test same_tables_write_the_same_design_file runs `sulgm size` twice and compares the files.

An infeasible specification stops with exit 2 and names each row that no point met, with its limit, its margin and the best figure that a point reached at a corner where it missed. No design file is written. The test noise_of_five_nanovolts_stops_with_the_row_and_writes_nothing runs a copy of the limits with noise_3k at 5 nV/rtHz.

## Sized design

The committed designs/preamp.toml came from `make design` on this machine's tables. The search evaluated 153,845 points, 7.9e-10 of the full grid.

| part | size |
|---|---|
| M1, M2 | 64 fingers of 19.88 um, L = 0.4 um |
| M3, M4 | 2 fingers of 18.145 um, L = 8 um |
| M5, M7, M8 | 64, 8 and 2 fingers of 1.325 um, L = 4 um, 64 uA, 8 uA and 2 uA |
| M6 | 2 fingers of 4.565 um, L = 0.45 um |
| Cc, Rz | 9 units, 0.49 pF, and 1 um by 101.745 um of rhigh |
| Ci, Cf | 100 and 1 units of 6.0 um, 5.42 pF and 54 fF |

Every device has an even finger count, since the op-amp's rows are built of two-finger units (DR13), and M1 comes in multiples of eight fingers, so that the pair's floorplan can give each device the same fingers in each half of each of two rows. M8 therefore has two fingers of half the width that one finger had before, and M5 and M7 follow it.

The design lies on the edge of the space in five variables. The tail current is the greatest, the second-stage current and the Cf count are the least, and the inversion coefficients of the mirror and of the bias family are the greatest. The supply current row and its margin limit the tail current, so a wider space would not move it far.

Predicted and measured figures on the schematic are below. Predictions are from `make design`. Measured figures are from `signoff run signoff/preamp.toml` on the committed views, at tt, slow and fast, with the 40 mismatch seeds at tt.

| row | limit | predicted tt, slow, fast | binding corner | measured tt, slow, fast |
|---|---|---|---|---|
| gain_5k | 39 dB to 41 dB | 39.65, 39.65, 39.64 dB | fast | 39.69, 39.70, 39.68 dB |
| gain_2k6 and gain_8k2 | at least 37 dB | 39.65, 39.65, 39.64 dB | fast | 39.68 dB at worst, fast |
| noise_3k | at most 31 nV/rtHz | 24.41, 27.92, 20.67 | slow | 23.20, 26.53, 19.70 |
| supply_current | at most 100 uA | 74.02, 73.96, 74.06 | fast | 74.02, 73.97, 74.06 |
| phase_margin | at least 60 deg | 73.0, 75.2, 70.9 | fast | 74.8, 76.4, 72.7 |
| settle | at most 1 ms | 0, 0, 0 | tt | 0, 0, 0 |
| switch step, from fall_step_mv | 25 mV in the search | 12.04, 9.16, 15.74 mV | fast | 12.42, 8.90, 16.72 mV |
| gain_5k_mismatch | 39 dB to 41 dB | margin only | | 39.66 dB at worst, sample 3 |
| noise_3k_mismatch | at most 31 nV/rtHz | margin only | | 23.29 nV/rtHz at worst, sample 10 |
| noise_1k, stretch | at most 12 nV/rtHz | 43.24, 49.82, 36.92 | slow | 41.34, 47.60, 35.33, missed |
| area | at most 150,000 um2 | 22,140 um2 | | not measured, no layout |

Every binding row holds on the schematic, and the rows stay in signoff/pending until the block is laid out and extracted. With one Cf unit, one added unit halves the gain, so the extra_cf_unit fault is caught by spec:gain_5k/schematic (DR7). The input_pair_quarter fault is caught by spec:noise_3k/schematic.

## Area against noise at 1 kHz

The two stretch rows ask for 12 nV/rtHz at 1 kHz and 0.08 mm2. `sulgm size` runs the search again with the 1 kHz noise held at each of six targets with the 10% noise margin, on a bound of 600,000 points each.

| noise_1k target (nV/rtHz) | least area (um2) | vn_1k_nv at worst | vn_3k_nv at worst |
|---|---|---|---|
| 12 | none, 12.07 reached at best | | |
| 15 | none, 13.70 reached at best | | |
| 18 | none within 150,000 um2 | | |
| 24 | 113,387 | 21.70 | 14.86 |
| 36 | 41,044 | 32.66 | 20.45 |
| 48 | 25,321 | 43.51 | 26.38 |

So the two stretch rows cannot both hold in this space, and 12 nV/rtHz cannot hold at all. Its largest unit is 16 um and its largest pair has IC 0.01.

## NMOS input (DR11)

The same search with an NMOS pair, tail and bias family and a PMOS mirror and second stage gives 32,639 um2 against 22,139 um2 for the PMOS pair. The NMOS pair takes 1,917 um2 of gate against 1,018 um2 for the PMOS one, in line with DR11. The netlister draws only the PMOS-input op-amp, so the NMOS design stays in memory.

## Tail noise

The first sized design put the bias family at 0.3 um by 0.4 um, IC 30, because the noise model left the tail out. The noise bench then gave 131 nV/rtHz at slow. ngspice's noise contributions put 97% of the output noise on M8's flicker noise, and an AC current into the tail node showed 351 V/A at IN. The tail node moves by i/(2 gm1), and M1's gate-source capacitance, about 1.3 pF against 4.6 pF of Ci, puts that move onto INM, which the loop reads as an input. The noise model now holds this coupling and the first stage's imbalance, with M5's and M8's gate noise from the tables. On that design it gave 44.7 and 49.4 nV/rtHz at tt and slow against the bench's 49.5 and 53.6. A tail density past the tables' noise points, as in that tiny M8, now fails the point.

## Benchmark

`make bench` times `sulgm size` outside CI and keeps its output in build/bench/size.txt. The figures below are from one run on this machine's 8 cores while other jobs shared them, and the design file it wrote equals the committed one.

| quantity | figure |
|---|---|
| wall time of the whole command | 78.4 s, with 6 min 18 s of processor time |
| searches in that time | the least-area search, six searches of the trade against noise at 1 kHz, and the NMOS-input search |
| points of the least-area search | 154,248, 97,751 in stage one and 56,497 in stage two, before the pair's area came from its floorplan |
| ngspice runs of the sizing | 3 for the tables, one a corner, and 6 for the pseudoresistor and the reset path |
| ngspice runs for the same points in a simulation-in-the-loop search | 1,850,976, the op, ac, noise and loop benches at 3 corners for each point |

`sulgm size --design-only` runs the least-area search alone. One run of it, with the same jobs beside it, took 14.0 s of wall time and 38 s of processor time, with its ngspice runs for the fixed parts, and wrote the same file.

## Listed misses and limits

- The test staged_search_and_full_grid_pick_the_same_design is a listed miss. Its grid of 663,552 points lies around the sized design. The full grid picks a design of 22,315 um2, and the staged search, after 470 points, finds none. Stage one judges noise with the bias family at the middle of the space, and the family sets both the tail current at slow and the tail noise that reaches INM. Stage one therefore keeps pairs and mirrors that no family of stage two completes. Before the tail noise was modelled, the same test on a grid around the first sized design gave 19,887 um2 against the grid's 18,745 um2. Moving the bias family into stage one would remove the coupling. We have not built that, and the full search may miss designs of less area for the same reason.
- The search has no mismatch. The margins stand in for it, and the 40 seeds of signoff hold the two mismatch rows.
- The coupling of the array is scaled from the extraction of the 13.6 um unit. The 6.0 um array has not been extracted with the block.
- A feasible run of fewer than eight inversion coefficients can be missed by a line search, as the unit test a_run_shorter_than_the_stride_can_be_missed shows.

## Area model

The optimiser minimises the area of the preamplifier as src/optimize/area.rs models it. We draw no geometry for this. Each part of the block is a rectangle worked out from the kit's rules and the tiler's constants, and one routing allowance goes on top of their sum. The Ci/Cf array takes its outline from the tiler itself, so the model and the drawn cell share one calculation.

| part | how we count it |
|---|---|
| input pair M1 M2 | the bounding box of the pair's floorplan, which the tiler draws (see the input pair note). An NMOS pair, which the plan does not draw, keeps rows of whole A B B A groups with a dummy at each row end, an n+ ring with a tie strip between rows and a p+ ring outside |
| mirror M3 M4 | both devices' fingers in rows with dummies, inside a p+ ring with tie strips between rows |
| bias family M5 M7 M8 | all three devices' fingers at M8's width and length, in rows with dummies, in one N-well with its n+ ring |
| second stage M6 | its fingers in rows with dummies, inside a p+ ring |
| Ci/Cf array | the width and height of the cell that the tiler draws, from `array::outline` |
| Cc | cc_units units of the array's side at the array's pitch, in the most nearly square block, with the Metal5 plate enclosure and no dummy ring |
| Rz | the rhigh body with its heads, box and p+ body tie, folded into the most nearly square number of segments |
| pseudoresistor MP1 MP2 | each device one finger in its own N-well with an n+ ring |
| reset chain and switch | the chain on one strip with its gates Gat.b1 apart and a tie strip along it, and the switch the same way |
| routing | 0.25 times the sum of the nine parts above |

A row of fingers shares its source and drain diffusions. For each MOS block we try every number of rows and keep the one with the shortest longer side, and of equals the smaller. A row is filled to whole two-finger units. The empty places of a short last row count as area. The flavour of each block comes from `design.flavour(role)`, so the NMOS-input variant gets NMOS rows for the pair and the bias family and PMOS rows for the mirror and the second stage.

Cc is set by its value and not by a ratio, so we give its units no dummy ring.

### Overheads

Each overhead is one named constant in src/optimize/area.rs, src/floorplan or src/layout/array.rs, built from the rule constants in src/kit/rules.rs. tests/rules.rs compares every rule constant with the kit's rule table.

| overhead | value (um) | from |
|---|---|---|
| diffusion at a row end | 0.34 | Cnt.f 0.11 + Cnt.a 0.16 + Cnt.c 0.07 |
| diffusion between two gates | 0.38 | Cnt.f + Cnt.a + Cnt.f |
| gate strap past the Activ | 0.37 | Cnt.e 0.14 + Cnt.a + Cnt.d 0.07 |
| tie Activ | 0.30 | Cnt.a + 2 Cnt.c |
| device Activ to tie Activ | 0.58 | the spacing that both hv MOS studies drew and signed off, which clears the gate strap and the end cap Gat.c 0.18 with Gat.d 0.07 |
| beyond a PMOS block's outer tie | 0.62 | NW.e1 |
| beyond an NMOS block's outer tie | 0.27 | TGO.a |
| PMOS strip, beyond the device | 0.62 | NW.c1 |
| NMOS strip, beyond the device | 0.37 | the gate strap, which reaches past TGO.c 0.34 |
| the pair's p+ ring outside the well | 0.57 a side | NW.f 0.24 + tie Activ 0.30 + pSD.c1 0.03 |
| dummies | one finger at each row end | DR13 |
| gate to gate in the reset chain | 0.25 | Gat.b1 |
| rhigh head beyond the body | 0.43 | Rhi.d 0.20 + Cnt.a + Cnt.d |
| rhigh box of pSD, nSD and EXTBlock | 0.18 | Rhi.c, Rhi.e |
| rhigh side away from the tie | 0.20 | Sal.c |
| rhigh segment to segment | 0.82 | 2 Sal.c + Sal.b 0.42 |
| rhigh box and body tie | 0.85 | box 0.18 + pSD.b and EXTB.c 0.31 + 2 pSD.c1 + tie Activ 0.30 |
| MIM pitch | side + 1.8 | `unit_space()`, 2 MIM.c 0.6 + M5.f 0.6 |
| MIM plate enclosure | 0.6 | MIM.c |
| array frame | 2.0 | the tiler's Metal5 frame, which holds every dummy tie |

The routing allowance is 0.25, as in the plan's budget, and it is applied once to the sum of the parts.

### Results

The committed designs/preamp.toml gives these areas. They are printed by `cargo test --release --test area_model breakdown_of_the_committed_design -- --nocapture`.

| part | area (um2) |
|---|---|
| input pair M1 M2 | 2537 |
| mirror M3 M4 | 1447 |
| bias family M5 M7 M8 | 1447 |
| second stage M6 | 41 |
| Ci/Cf array | 10983 |
| Cc | 520 |
| Rz | 207 |
| pseudoresistor MP1 MP2 | 37 |
| reset chain and switch | 494 |
| routing | 4428 |
| total | 22139 |

The array is half of the total. The hand-sized design of the hand-sizing note came to 61,850 um2, of which the array of 13.6 um units took 41,453 um2, and its pair of two rows of 40 fingers measures 62.40 um by 45.60 um, as the hand calculation in the test pair_by_hand shows.

We compared the model with every drawn cell that we have.

| cell | drawn (um) | model (um) | test |
|---|---|---|---|
| preamp_caps of designs/preamp.toml, 6.0 um units | 104.8 x 104.8 | 104.8 x 104.8 | outline_is_the_drawn_bounding_box |
| the hand-sized array, 13.6 um units | 203.6 x 203.6 | 203.6 x 203.6 | the same |
| array of 6.0 um units, 2 Cf, 200 Ci | 143.8 x 143.8 | 143.8 x 143.8 | the same |
| array of 20.0 um units, 4 Cf, 36 Ci | 221.4 x 221.4 | 221.4 x 221.4 | the same |
| preamp_pair of designs/preamp.toml | 55.92 x 45.36 | 55.92 x 45.36 | area_model_matches_the_built_pair |
| study_hv_pmos_chain | 202.82 x 2.42 | 202.67 x 2.42 | chain_matches_the_chain_study |
| study_rhigh | 24.22 x 2.05 | 24.22 x 2.05 | straight_and_folded_rhigh_match_the_resistor_study |
| study_rhigh_folded | 8.89 x 5.69 | 8.89 x 5.69 | the same |
| study_hv_nmos | 4.10 x 4.05 | 3.60 x 3.52 | two_finger_strips_match_the_hv_mos_study, ignored as a listed miss |
| study_hv_pmos | 4.45 x 4.40 | 4.30 x 4.12 | the same |

The array outline equals the drawn bounding box to the nanometre, and it refuses exactly the arrays that the tiler refuses. The test outline_refuses_where_the_tiler_refuses checks this for 320 arrays of 6.0 um units and for units of 2.00 um and 2.02 um, where the two exits first clear each other. The chain study has a gate contact 0.15 um past one end, which the model leaves out. The hv MOS study cells carry a Metal1 wire for their G port 0.77 um past the Activ, and their top edge lies 0.90 um above the Activ where the model has the 0.37 um gate strap. A device inside a block needs no such port wire, but we have not drawn one that would show it.

### Limits

- Of the op-amp's cells only the input pair is drawn, and its area comes from its floorplan. The other MOS blocks and the routing allowance have not been compared with a layout.
- Each MOS block has a closed tie ring and a tie strip between rows. The plan gives M6 and the bias family no ring, so we may count them a little large.
- An NMOS pair, which the plan does not draw, keeps the p+ ring of the PMOS pair outside its own ring.
- The total grows in steps. A finger of M1 that fits the last group of a row, or a Cc unit that fits the block, adds no area.
