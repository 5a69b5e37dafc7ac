# Capacitor array

The cell preamp_caps holds the input capacitor Ci and the feedback capacitor Cf of the charge amplifier in System and Analog Front-End Design for Wireless Optogenetics and Marine Mammal Science, section 3.3. The midband gain is Ci/Cf, and we aim for 100 (40 dB). Both capacitors are built from one square cap_cmim unit, so that the ratio rests on unit counts and not on absolute capacitance. The hand calculation, floorplan and results below are those of the first, hand-sized array of 13.6 um units, which tests/cases/hand_design.toml keeps for the tests of the array checks. `sulgm size` now chooses the unit and the counts (sizing note). The sized design has 100 Ci units and one Cf unit of 6.0 um in the same 13 by 13 sites, 104.8 um by 104.8 um, and `make checks` and signoff's drc, lvs and pex pass on it.

| port | layer | net |
|---|---|---|
| INM | TopMetal1, the pad of the Cf unit | top plates of every Ci and Cf unit, the summing node |
| IN | Metal4, at the south edge | bottom plates of Ci |
| OUT | Metal4, at the south edge | bottom plate of Cf |
| VSS | Metal5, the south side of the frame | both plates of every dummy unit |

## Hand calculation

We size the unit from the plan's budgets rather than from tables, which do not exist yet.

- Cf is one unit. The reset path of DR10 is sized for a Cf of 0.28 pF, and the area model of the plan counts each unit's strap and via, which favours few large units. One unit is the fewest.
- The unit is 0.28 pF. With the kit's typical cmim_core model (1.5 fF/um2 of area and 40 aF/um of perimeter) a square of side a gives 1.5 a² + 0.16 a fF. For 280 fF this is a = 13.61 um, and we take 13.6 um on the 10 nm grid. That gives 277.44 fF of area and 2.18 fF of perimeter, 279.6 fF in all.
- Ci is 100 units, 27.96 pF. The noise budget of the plan assumes a noise factor (Ci + Cf + Cin)/Ci of about 1.15, which leaves room for about 4 pF of input-pair gate and routing on INM. A smaller Ci raises the factor and the noise.
- The plan asks Ci to be corrected for the parasitic feedback capacitance. The extraction below puts 1.47 fF between INM and OUT and 184 fF between INM and IN. The ratio then moves from 100 to 100.13, which is 0.01 dB, so we keep 100 units.
- The cap corners (cap_bcs at 0.9 and cap_wcs at 1.1 times the typical area term) move Ci and Cf together and leave the ratio alone.

One Cf unit has a consequence for the planned fault extra_cf_unit. A second Cf unit halves the gain, a 6 dB step, far outside the 39 dB to 41 dB window. That holds for this hand-sized design only.

## Floorplan

The 101 active units sit in an 11 by 11 block inside a ring of 48 dummy units, 13 by 13 sites in all.

- Cf takes the centre site. Ci takes the 100 sites nearest the centre, in pairs that mirror through the centre, so that Ci and Cf share one centroid.
- The 20 sites left in the corners of the inner block are dummies too. Each is strapped on TopMetal1 to a dummy one step nearer the ring.
- The units are 1.8 um apart, on a 15.4 um pitch. The plan gives 14.2 um, which keeps only the 0.6 um MIM space of MIM.b. Between a Cf and a Ci unit the two bottom plates belong to different nets, and each keeps the 0.6 um Metal5 enclosure of MIM.c. With the 0.6 um space of M5.f between wide plates this needs 1.8 um, and we use it everywhere so that every unit sees the same neighbourhood.
- The tiler refuses two odd unit counts, since only the centre site stands alone. With no odd count the inner block is even, so that no dummy is left at the centre with no path to the ring.

## Wiring

- Each unit has a 10 by 10 array of Vmim cuts under a TopMetal1 pad. Neighbouring active pads are joined by 2 um TopMetal1 straps across the middle of their shared edge.
- Bottom plates are Metal5 squares that enclose the MIM by 0.6 um. Plates of the same net are bridged across the gaps, so that Ci forms one plane on IN, the dummies one plane on VSS, and Cf an island on OUT.
- A 2 um Metal5 frame runs around the ring. Each ring dummy extends its TopMetal1 pad outwards over the frame and ties it down with a row of TopVia1 cuts, so that both plates of every dummy sit on VSS.
- OUT leaves the Cf plate through four Via4 cuts and runs south on a 1 um Metal4 line, a quarter unit west of the column centre. IN leaves the southernmost Ci plate of the same column the same way, a quarter unit east. Both lines end at the south edge. The straps run along the column centre, away from both lines.
- Before it writes anything, the tiler checks that no two shapes of different nets touch on Metal4, Metal5 or TopMetal1.

## Results

The cell is 203.6 um by 203.6 um, 41,453 um2 (`make views`). The checks below ran on it.

| check | result | run |
|---|---|---|
| kit DRC deck | no violation | `signoff run signoff/preamp.toml`, drc |
| Magic and netgen LVS | 169 devices and 4 ports match | the same run, lvs |
| extraction | 689.5 fF of wiring | the same run, pex |
| LEF abstract | size, pins and cover pass | the same run, lef |
| dummy units against the floorplan | all 68 dummy sites hold a unit with both plates on VSS, 101 active units | `make checks`, `sulgm rings` |
| Vmim enclosure | 16,900 cuts, least 0.920 um of MIM (MIM.d 0.360 um) and 0.420 um of TopMetal1 (TV1.d 0.420 um) | `make checks`, `sulgm cuts` |
| Via4 enclosure | 8 cuts, least 0.165 um of Metal4 (V4.c 0.005 um, endcap V4.c1 0.050 um) and 3.665 um of Metal5 (M5.c 0.005 um) | the same run |
| TopVia1 enclosure | 480 cuts, least 0.790 um of Metal5 (TV1.c 0.100 um) and 0.420 um of TopMetal1 (TV1.d 0.420 um) | the same run |
| Ci, tool against ngspice | 27,961.6 fF against 27,961.6 fF | `make test`, reported_capacitance_matches_ngspice |
| Cf, tool against ngspice | 279.616 fF against 279.616 fF | the same test |
| planted fault mim_spacing | caught by drc, MIM.b | `signoff run signoff/preamp.toml`, faults |

The least enclosures agree with the drawn geometry. Ten 0.42 um Vmim cuts at a 1.26 um pitch leave 0.92 um of a 13.6 um unit on each side. A TopVia1 cut centred on the 2 um frame keeps 0.79 um of Metal5 outside it, and the tie's TopMetal1 ends exactly TV1.d past the cut. Two 0.19 um Via4 cuts 0.29 um apart leave 0.165 um of a 1 um exit on each side. The test least_enclosures_match_the_hand_calculation compares the MIM, Metal5 and Metal4 figures with this arithmetic.

The extracted coupling capacitances are these, from the pex netlist of the same run.

| between | capacitance |
|---|---|
| INM and IN | 184 fF |
| INM and OUT | 1.47 fF |
| INM and VSS | 31.8 fF |
| INM and substrate | 37.8 fF |
| IN and OUT | 16.5 fF |

The ngspice comparison uses the same cmim_core model as the tool, so it agrees to every printed digit. It is there to catch a slip in the tool's area and perimeter terms, such as a lost factor of 2 or a swapped coefficient, and it allows 1%.

## Own layout checks

Twelve single-shape faults in this array showed two gaps in the kit's checks, and we close both with checks of our own.

- A deleted dummy inside the ring passed DRC, LVS and the ring check, because netgen merges or drops shorted dummies. `sulgm rings` now builds the floorplan from the design file and compares every site with it. Each dummy site must hold a MIM unit with both plates on VSS, and each Ci or Cf site must hold an active unit. A missing or wrongly tied unit is reported by row, column and position. Where the array in the GDS has another number of sites than the floorplan, only its outer ring is checked and the mismatch is reported.
- A TopVia1 cut moved 1 um east passed the kit's DRC deck, because the deck's enclosure rules use `enclosed`, which sees only the cut edges inside the metal. We ran the kit's run_drc.py on that copy and it reported no violation. `sulgm cuts` measures how far the metal covers each cut on each side, against the value of the kit's rule table. The moved cut fails it, with 0.210 um hanging past Metal5 and the cut wholly outside the tie's TopMetal1. signoff/pending keeps check:cut_enclosure open, since the kit's deck still passes the case.
- `sulgm cuts` takes Cont on Activ or GatPoly and Via1 to Via4 from the same table, ready for the transistors. It does not check the upper-metal endcaps M2.c1 to M5.c1, which have no key in the table.

## Not done here

- Mismatch of the units is not simulated, and no bench measures the gain yet.
- The array is placed in no top cell yet, so INM, IN and OUT are not routed to the op-amp.
- The INM pin lies inside the array on TopMetal1. The top cell will have to reach it from TopMetal2 over the dummy ring.
