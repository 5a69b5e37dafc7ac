# Mirror, second-stage and bias-family blocks

preamp_opamp places three blocks of single MOS rows beside preamp_pair. Each block is one row of two-finger units, drawn S G D G S with the source outward, with a dummy finger at each end and a closed tie ring around it. src/floorplan/row_block.rs plans each block from the design file alone, and src/layout/row_block.rs draws it at its own origin and returns its cell and its terminals. The op-amp's assembler copies each cell and routes to its terminals on Metal4.

| block | devices | row | rings |
|---|---|---|---|
| mirror | `XM3 MIRROR MIRROR VSS VSS`, `XM4 STAGE1 MIRROR VSS VSS` | A B B A groups, M3 as A | p+ ring on VSS |
| second stage | `XM6 OUT STAGE1 VSS VSS` | M6's units | p+ ring on VSS |
| bias family | `XM8 IBIAS IBIAS VDD VDD`, `XM5 TAIL IBIAS VDD VDD`, `XM7 OUT IBIAS VDD VDD` | M8 in the middle, M7 and M5 spread to both sides | n+ ring on VDD in an N-well on VDD, p+ ring on VSS outside it |

## Terminals

Every terminal is a Metal3 square of 1 um on the block's north or south bound. No other Metal3 of the block comes within 2 um of it, and the block draws nothing on Metal4.

| block | north edge | south edge |
|---|---|---|
| mirror | MIRROR over the east end, STAGE1 in the middle | VSS in the middle, on the p+ ring |
| second stage | STAGE1 in the middle | VSS over the west end, on the p+ ring, and OUT over the east end |
| bias family | OUT over the west end, TAIL in the middle, IBIAS over the east end | VSS at the west corner, on the p+ ring, and VDD in the middle, on the n+ ring |

The ends lie 0.29 um beyond the row's Activ, half way to its ring. The op-amp's VSS drop crosses the bias family on Metal4, so the bias family's VSS sits at the west corner, 1.28 um from the OUT terminal above it.

## Floorplan

- Dummies have their gate and both diffusions on the bulk net, which is also every unit's source, so all four of their nets are one and both LVS runs drop them (DR13).
- Each unit's drain rises by Via1 to a Metal2 stub, which runs out of the row to the Metal3 bus of its net. The buses lie beside the row, 0.38 um wide and 0.24 um apart, the innermost from the Activ's edge. This works for every finger down to the contacted 0.3 um, where Metal2 buses over the Activ would not fit.
- The gates join on a Metal2 bar through their pads on the other side of the row. In the mirror and the bias family the gate net is also the diode's drain, so a Metal2 riser past the row's east end joins the bar to the innermost bus, and goes on to that net's terminal.
- Sources run on Metal1 from every source column to the tie ring on both sides, between the gate pads.
- Fingers narrower than 0.56 um hold one contact in the middle of each diffusion, under a Metal1 column of 0.35 um by 0.26 um, and their gate pads sit 0.16 um to 0.37 um past the Activ, so that the GatPoly stays within the 0.4 um of pSD of a PMOS row. Wider fingers keep the pair's columns and pads, and the pair's GDS is byte for byte the same as before.
- The ThickGateOx covers every Activ of an NMOS block by TGO.a, ring included. In the bias family it covers the n+ ring, and the p+ ring lies outside it, as in the pair.
- A single row in its ring leaves every point of a 20 um finger within 10.58 um of a tie, so no block needs a tie strip.

### Bias row order

M8's units fill the middle, then M7's and M5's units run outward on both sides in mirror image, M7's spread evenly among M5's. An odd count leaves one unit over. M8's goes in the middle, and a second device's goes next to it, so that its centroid lies half a unit pitch over its unit count from the row's centre. Where all three counts are odd, M5's and M7's lie on either side of M8's and each is at most one unit pitch off. The committed design has 1, 32 and 4 units, and all three centroids lie on the row's centre.

## Outline

`outline(block, &Design)` gives the width and height in nm by arithmetic alone, and the test outline_is_the_planned_and_drawn_bounding_box holds it equal to the plan's bounds and the drawn bounding box over 27 blocks. With A the row's Activ length of n units of gate length L,

- A = (2n + 2) L + (2n + 1) 380 + 680, with n the sum of the devices' fingers over two,
- the edge E is 1150 for NMOS (tie space 580, ring 300, TGO.a 270) and 2070 for PMOS, the pair's,
- the drain band is max(E, 380 b + 240 (b - 1) + 3000) for b buses, and the gate band max(E, 3000 - W),

| block | width | height |
|---|---|---|
| mirror | A + 2300 | max(1150, 3000 - W) + W + 4000 |
| second stage | A + 2300 | max(1150, 3000 - W) + W + 3380 |
| bias family | A + 4140 | max(2070, 3000 - W) + W + 4620 |

| block, committed design | size (um) | area (um2) |
|---|---|---|
| mirror | 86.40 by 23.755 | 2052.4 |
| second stage | 5.92 by 20.77 | 123.0 |
| bias family | 204.36 by 11.61 | 2372.6 |

## Results

We wrote each block with `cargo run --release --example row_blocks -- DESIGN FOLDER`, which adds Metal3 labels on the terminals and a schematic of the device lines, and ran `signoff run --only drc,lvs` on a scratch configuration that lists the three cells. "Committed" in the table below is the design of that time, with a bias family of 1.325 um by 4 um fingers. The blocks of today's committed design are checked inside preamp_opamp by signoff and the kit's KLayout LVS in CI (Op-amp layout).

| design | drc | lvs |
|---|---|---|
| committed | no violation in all three | 2, 1 and 3 devices match with all ports |
| bias family of 5 um fingers | no violation | match |
| M3 8 fingers of 20 um by 0.45 um, M6 0.3 um by 0.45 um, family 5 um by 0.4 um with 3 M5 units | no violation | match |
| every finger 0.3 um at 10 um, M6 20 um by 10 um | no violation | match |
| fingers of 0.555 um and 0.56 um, either side of the narrow geometry | no violation | match |
| the fewest units, 0.3 um fingers at the least lengths | no violation | match |

A schematic with L = 8.5 um, one with M7's drain on TAIL and one with M6's gate on OUT each failed lvs. `cargo test --release --test row_blocks` holds the unit order, the centroids, the dummy nets, the outline, the terminals and their clearance, the grid, the oxide, the nets and a planted short.

## Limits

- The blocks refuse a finger under 0.3 um or over 20 um, a length under Gat.a3 or Gat.a4 or over 10 um, a size off the grid, a mirror count that is no multiple of four, an odd count, an M5 or M7 that is no multiple of M8, and the NMOS-input op-amp.
- `sulgm rings` once read a finger longer than wide as a row of its own, and found 76 rows in one space in a bias family of 1.325 um by 4 um fingers. It now takes a finger's direction from the GatPoly that crosses it, and ring_check_passes_on_a_bias_row_of_fingers_longer_than_wide holds that case.
- Dummy fingers take the row's length, so the mirror's two dummies of 8 um take 19% of its row.
