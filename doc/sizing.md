## Area model

The optimiser minimises the area of the preamplifier as src/optimize/area.rs models it. We draw no geometry for this. Each part of the block is a rectangle worked out from the kit's rules and the tiler's constants, and one routing allowance goes on top of their sum. The Ci/Cf array takes its outline from the tiler itself, so the model and the drawn cell share one calculation.

| part | how we count it |
|---|---|
| input pair M1 M2 | both devices' fingers in two or more rows of whole A B B A groups, a dummy at each row end, an n+ ring with a tie strip between rows in one N-well, and a p+ ring outside the well |
| mirror M3 M4 | both devices' fingers in rows with dummies, inside a p+ ring with tie strips between rows |
| bias family M5 M7 M8 | all three devices' fingers at M8's width and length, in rows with dummies, in one N-well with its n+ ring |
| second stage M6 | its fingers in rows with dummies, inside a p+ ring |
| Ci/Cf array | the width and height of the cell that the tiler draws, from `array::outline` |
| Cc | cc_units units of the array's side at the array's pitch, in the most nearly square block, with the Metal5 plate enclosure and no dummy ring |
| Rz | the rhigh body with its heads, box and p+ body tie, folded into the most nearly square number of segments |
| pseudoresistor MP1 MP2 | each device one finger in its own N-well with an n+ ring |
| reset chain and switch | the chain on one strip with its gates Gat.b1 apart and a tie strip along it, and the switch the same way |
| routing | 0.25 times the sum of the nine parts above |

A row of fingers shares its source and drain diffusions. For each MOS block we try every number of rows and keep the one with the shortest longer side, and of equals the smaller. A row is filled to whole two-finger units, and to whole groups of four fingers of each device in the pair, so that each device has the same fingers in each half of each row. The empty places of a short last row count as area. The flavour of each block comes from `design.flavour(role)`, so the NMOS-input variant gets NMOS rows for the pair and the bias family and PMOS rows for the mirror and the second stage.

Cc is set by its value and not by a ratio, so we give its units no dummy ring.

### Overheads

Each overhead is one named constant in src/optimize/area.rs or src/layout/array.rs, built from the rule constants in src/kit/rules.rs. tests/rules.rs compares every rule constant with the kit's rule table.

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
| input pair M1 M2 | 2845 |
| mirror M3 M4 | 858 |
| bias family M5 M7 M8 | 2647 |
| second stage M6 | 181 |
| Ci/Cf array | 41453 |
| Cc | 912 |
| Rz | 52 |
| pseudoresistor MP1 MP2 | 37 |
| reset chain and switch | 494 |
| routing | 12370 |
| total | 61850 |

The array is two thirds of the total. The pair is two rows of 40 fingers and measures 62.40 um by 45.60 um, as the hand calculation in the test pair_by_hand shows. Cc of three units takes a block of two by two sites. Rz folds into four segments of 5.75 um, which gives a block of 6.97 um by 7.51 um.

We compared the model with every drawn cell that we have.

| cell | drawn (um) | model (um) | test |
|---|---|---|---|
| preamp_caps of designs/preamp.toml | 203.6 x 203.6 | 203.6 x 203.6 | outline_is_the_drawn_bounding_box |
| array of 6.0 um units, 2 Cf, 200 Ci | 143.8 x 143.8 | 143.8 x 143.8 | the same |
| array of 20.0 um units, 4 Cf, 36 Ci | 221.4 x 221.4 | 221.4 x 221.4 | the same |
| study_hv_pmos_chain | 202.82 x 2.42 | 202.67 x 2.42 | chain_matches_the_chain_study |
| study_rhigh | 24.22 x 2.05 | 24.22 x 2.05 | straight_and_folded_rhigh_match_the_resistor_study |
| study_rhigh_folded | 8.89 x 5.69 | 8.89 x 5.69 | the same |
| study_hv_nmos | 4.10 x 4.05 | 3.60 x 3.52 | two_finger_strips_match_the_hv_mos_study, ignored as a listed miss |
| study_hv_pmos | 4.45 x 4.40 | 4.30 x 4.12 | the same |

The array outline equals the drawn bounding box to the nanometre, and it refuses exactly the arrays that the tiler refuses. The test outline_refuses_where_the_tiler_refuses checks this for 320 arrays of 6.0 um units and for units of 2.00 um and 2.02 um, where the two exits first clear each other. The chain study has a gate contact 0.15 um past one end, which the model leaves out. The hv MOS study cells carry a Metal1 wire for their G port 0.77 um past the Activ, and their top edge lies 0.90 um above the Activ where the model has the 0.37 um gate strap. A device inside a block needs no such port wire, but we have not drawn one that would show it.

### Limits

- No op-amp cell is drawn yet, so the MOS blocks and the routing allowance have not been compared with a layout.
- Each MOS block has a closed tie ring and a tie strip between rows. The plan gives M6 and the bias family no ring, so we may count them a little large.
- An NMOS pair, which the plan does not draw, keeps the p+ ring of the PMOS pair outside its own ring.
- The total grows in steps. A finger of M1 that fits the last group of a row, or a Cc unit that fits the block, adds no area.
