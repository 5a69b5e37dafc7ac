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

A device's width follows from its current, length and inversion coefficient through the EKV fit of the typical corner. It is split into fingers of at most 20 um, in multiples of eight for M1, of four for M3 and of two for M6. M5 and M7 are whole multiples of M8's fingers at M8's length and width (DR4). Rz is a 1 um rhigh body sized to (CL + Cc)/(gm6 Cc) at the typical corner, equation 3.24. Ci is the count that brings the array's ratio, with each unit's coupling to INM, to 100. The coupling is 1.84 fF for a Ci unit and 1.47 fF for the Cf unit of 13.6 um in the array's extraction (Capacitor array note, Results), and we scale it with the unit's perimeter. With one Cf unit this gives 100 Ci units at every unit side of the space.

## Constraints

Every binding row of the limits file holds at each of its corners. The rows with samples are left to the margins, since the search has no mismatch. The figures come from the bias, noise and loop models of `sulgm predict`, with each branch current at its own VDS (DR3) and the pseudoresistor and reset path measured once per corner by ngspice.

| row or check | held as | margin |
|---|---|---|
| gain_5k, gain_2k6, gain_8k2 | closed-loop gain of the loop model | 0.3 dB |
| noise_3k | input-referred density at 3 kHz | 10% |
| supply_current | IBIAS plus the tail and second-stage currents | 10% |
| phase_margin | phase margin of the loop model | 15 deg |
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

The committed designs/preamp.toml came from `make design` on this machine's tables, with the area model that takes the op-amp's drawn outline (Op-amp layout). The search evaluated 275,152 points.

| part | size |
|---|---|
| M1, M2 | 32 fingers of 15.825 um, L = 1 um |
| M3, M4 | 4 fingers of 18.605 um, L = 8 um |
| M5, M7, M8 | 56, 24 and 2 fingers of 4.92 um, L = 2 um, 56 uA, 24 uA and 2 uA |
| M6 | 2 fingers of 16.24 um, L = 0.45 um |
| Cc, Rz | 7 units of 6.5 um, and 1 um by 35.24 um of rhigh |
| Ci, Cf | 100 and 1 units of 6.5 um |

Every device has an even finger count, since the op-amp's rows are built of two-finger units (DR13). M1 comes in multiples of eight fingers, so that the pair's floorplan can give each device the same fingers in each half of each of two rows, and M3 in multiples of four, so that the mirror's row runs A B B A.

The phase margin keeps 15 deg. The first design sized with the op-amp's outline kept 10 deg and read 53.5 deg at fast on the loop bench with the extracted op-amp (Op-amp layout, Phase margin). The design lies on the edge of the space in the Cf count, the least.

Predicted and measured figures are below. Predictions are from `make design`. Measured figures are from `signoff run signoff/preamp.toml` on the committed views, at tt, slow and fast, with the 40 mismatch seeds at tt. The phase margin is measured on the loop bench with preamp_opamp, preamp_caps and preamp_pseudo extracted, with `signoff sim signoff/preamp.toml loop --corner C`, and the other rows on the schematic.

| row | limit | predicted tt, slow, fast | binding corner | measured tt, slow, fast |
|---|---|---|---|---|
| gain_5k | 39 dB to 41 dB | 39.81, 39.82, 39.80 dB | fast | 39.81, 39.82, 39.80 dB |
| gain_2k6 and gain_8k2 | at least 37 dB | 39.81, 39.82, 39.80 dB | fast | 39.80 dB at worst, fast |
| noise_3k | at most 31 nV/rtHz | 24.56, 28.12, 20.74 | slow | 22.87, 26.27, 19.26 |
| supply_current | at most 100 uA | 82.18, 82.12, 82.24 | fast | 82.18, 82.12, 82.24 |
| phase_margin | at least 60 deg | 78.1, 79.8, 75.1 | fast | 70.2, 74.7, 63.2 |
| settle | at most 1 ms | 0, 0, 0 | tt | 0, 0, 0 |
| gain_5k_mismatch | 39 dB to 41 dB | margin only | | 39.78 dB at worst, sample 17 |
| noise_3k_mismatch | at most 31 nV/rtHz | margin only | | 22.93 nV/rtHz at worst, sample 18 |
| noise_1k, stretch | at most 12 nV/rtHz | 41.94, 48.15, 35.77 | slow | 39.18, 45.13, 33.33, missed |
| area | at most 150,000 um2 | 32,800 um2 | | 40,165 um2, the drawn block |

Every binding row holds. signoff judges phase_margin on the loop bench that joins the three extracted cells, so its row left signoff/pending once preamp_pseudo was drawn. The whole-block note gives every row on the extracted block, where each holds, so their pending rows are gone. With one Cf unit, one added unit halves the gain, so the extra_cf_unit fault is caught by spec:gain_5k on the extracted block (DR7). The input_pair_quarter fault is caught by spec:noise_3k. The drawn block is 22% larger than the area model, which is a listed miss.

## Area against noise at 1 kHz

The two stretch rows ask for 12 nV/rtHz at 1 kHz and 0.08 mm2. `sulgm size` runs the search again with the 1 kHz noise held at each of six targets with the 10% noise margin, on a bound of 600,000 points each.

| noise_1k target (nV/rtHz) | least area (um2) | vn_1k_nv at worst | vn_3k_nv at worst |
|---|---|---|---|
| 12 | none, 12.07 reached at best | | |
| 15 | none, 13.70 reached at best | | |
| 18 | none within 150,000 um2 | | |
| 24 | none, the search stopped at its bound with 32.2 deg of phase margin at best | | |
| 36 | 55,127 | 32.63 | 20.65 |
| 48 | 35,734 | 43.49 | 26.70 |

So the two stretch rows cannot both hold in this space, and 12 nV/rtHz cannot hold at all. Its largest unit is 16 um and its largest pair has IC 0.01.

## NMOS input (DR11)

The same search with an NMOS pair, tail and bias family and a PMOS mirror and second stage gives 44,554 um2 against 32,055 um2 for the PMOS pair, and stopped at its bound of 400,000 points. The NMOS pair takes 1,653 um2 of gate against 1,013 um2 for the PMOS one, in line with DR11. The NMOS op-amp is not drawn, so its blocks keep the earlier estimates of rows of whole groups, placed in the same bands and channels. The netlister draws only the PMOS-input op-amp, so the NMOS design stays in memory.

## Tail noise

The first sized design put the bias family at 0.3 um by 0.4 um, IC 30, because the noise model left the tail out. The noise bench then gave 131 nV/rtHz at slow. ngspice's noise contributions put 97% of the output noise on M8's flicker noise, and an AC current into the tail node showed 351 V/A at IN. The tail node moves by i/(2 gm1), and M1's gate-source capacitance, about 1.3 pF against 4.6 pF of Ci, puts that move onto INM, which the loop reads as an input. The noise model now holds this coupling and the first stage's imbalance, with M5's and M8's gate noise from the tables. On that design it gave 44.7 and 49.4 nV/rtHz at tt and slow against the bench's 49.5 and 53.6. A tail density past the tables' noise points, as in that tiny M8, now fails the point.

## Benchmark

`make bench` times `sulgm size` outside CI and keeps its output in build/bench/size.txt. The figures below are from one run on this machine's 8 cores while other jobs shared them. That run was before the area model took the op-amp's outline, and we have not timed the search since. The last `make design` took 3 min 55 s of wall time with the tables.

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
- The coupling of the array is scaled from the extraction of the 13.6 um unit. The 6.5 um array has not been extracted with the block.
- A feasible run of fewer than eight inversion coefficients can be missed by a line search, as the unit test a_run_shorter_than_the_stride_can_be_missed shows.

## Area model

The optimiser minimises the area of the preamplifier as src/optimize/area.rs models it. Each part of the block is a rectangle, and one routing allowance goes on top of their sum. The op-amp and the Ci/Cf array take their outlines from the floorplans that the tiler draws, so the model and the drawn cells share one calculation.

| part | how we count it |
|---|---|
| op-amp preamp_opamp | the bounding box of the op-amp's floorplan (Op-amp layout), from the outlines of the pair, the mirror, the second stage, the compensation block and the bias family. An NMOS-input op-amp, which the plan does not draw, places rows of whole groups with their rings in the same bands and channels |
| Ci/Cf array | the width and height of the cell that the tiler draws, from `array::outline` |
| pseudoresistor MP1 MP2 | each device one finger in its own N-well with an n+ ring |
| reset chain and switch | the chain on one strip with its gates Gat.b1 apart and a tie strip along it, and the switch the same way |
| routing | 0.25 times the sum of the four parts above, for the top cell's routes and the spaces between the cells |

Every block outline is arithmetic on the spacings of its floorplan and builds no rows, since the optimiser calls it at every point of the search.

### Overheads

Each overhead of the pseudoresistor, the reset path and the NMOS-input blocks is one named constant in src/optimize/area.rs or src/floorplan, built from the rule constants in src/kit/rules.rs. tests/rules.rs compares every rule constant with the kit's rule table.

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
| gate to gate in the reset chain | 0.25 | Gat.b1 |

The routing allowance is 0.25, as in the plan's budget, and it is applied once to the sum of the parts.

### Results

The committed designs/preamp.toml gives these areas. They are printed by `cargo test --release --test area_model breakdown_of_the_committed_design -- --nocapture`.

| part | area (um2) |
|---|---|
| op-amp preamp_opamp | 12725 |
| Ci/Cf array | 12388 |
| pseudoresistor and reset path preamp_pseudo | 1126 |
| routing | 6560 |
| total | 32799 |

The op-amp and the array take about equal parts, and the bias family's row sets the op-amp's width. Before the model took the op-amp's outline it gave 22,139 um2 for the design of that time, whose op-amp parts it summed without their placement.

We compared the model with every drawn cell that we have.

| cell | drawn (um) | model (um) | test |
|---|---|---|---|
| preamp_caps of designs/preamp.toml, 6.5 um units | 111.3 x 111.3 | 111.3 x 111.3 | outline_is_the_drawn_bounding_box |
| the hand-sized array, 13.6 um units | 203.6 x 203.6 | 203.6 x 203.6 | the same |
| array of 6.0 um units, 2 Cf, 200 Ci | 143.8 x 143.8 | 143.8 x 143.8 | the same |
| array of 20.0 um units, 4 Cf, 36 Ci | 221.4 x 221.4 | 221.4 x 221.4 | the same |
| preamp_pair of designs/preamp.toml | 51.36 x 37.25 | 51.36 x 37.25 | area_model_matches_the_built_pair |
| preamp_opamp of designs/preamp.toml, of the hand-sized design, and of one with a long bias row | equal to the model | | opamp_area_is_the_drawn_bounding_box |
| preamp_pseudo of designs/preamp.toml, and with a longer chain | equal to the model | | pseudo_area_is_the_drawn_bounding_box, pseudo_area_grows_with_the_chain |

The array outline equals the drawn bounding box to the nanometre, and it refuses exactly the arrays that the tiler refuses. The test outline_refuses_where_the_tiler_refuses checks this for 320 arrays of 6.0 um units and for units of 2.00 um and 2.02 um, where the two exits first clear each other. Until preamp_pseudo was drawn the model estimated the pseudoresistor and the reset path as tied strips, which it compared with the chain and hv MOS study cells, and the strips were 3% to 13% a side smaller than the hv MOS cells. The model now takes the cell's outline from its floorplan, so those estimates and their tests, with the listed miss two_finger_strips_match_the_hv_mos_study, went with them.

### Limits

- The top cell is not drawn, so the routing allowance has not been compared with a layout.
- The op-amp's outline is not monotonic in the pair's fingers. Where the pair's floorplan turns from two rows to three the op-amp can shrink, so the staged search, which takes the smallest pair that holds the noise rows, can miss a smaller op-amp (listed miss total_grows_with_the_input_pair).
- An NMOS-input op-amp, which the plan does not draw, keeps the earlier estimates of its blocks.
