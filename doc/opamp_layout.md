# Op-amp layout

preamp_opamp is the two-stage Miller op-amp of the preamplifier, drawn by `sulgm layout` from whatever designs/preamp.toml holds. It places preamp_pair as a subcell, draws the mirror, the second stage, the bias family, Cc and Rz as blocks of its own, and routes them on Metal3 and Metal4. It passes signoff's drc, lvs, pex and lef and the kit's KLayout LVS, and the loop bench runs on its extracted netlist.

![preamp_opamp drawn by KLayout from build/gds/preamp_opamp.gds](pictures/preamp_opamp.png)

`make pictures` draws the picture above from the GDS with doc/pictures/draw_cell.py.

| port | direction | pin |
|---|---|---|
| VDD | supply | Metal3 on the bias family's south edge |
| VSS | ground | Metal3 on the bias family's south edge |
| VREF | input | Metal3 track end on the west edge |
| INM | input | Metal3 track end on the west edge |
| OUT | output | Metal3 track end on the east edge |
| IBIAS | inout | Metal3 track end on the west edge |

## Floorplan

src/floorplan/opamp.rs places the blocks from their outlines alone, so that the area model can call it at every point of the search.

- The bias family lies along the south edge.
- Above it the south channel holds six Metal3 tracks, INM, VREF, VSS, TAIL, OUT and IBIAS from the top down.
- One band above the channel holds, from west to east, preamp_pair, the mirror, the second stage and the compensation block, all on one base line and 2 um apart (BLOCK_SPACE, which holds NW.b1 between wells of different nets).
- Over the band the north channel holds the MIRROR and STAGE1 tracks.

Each MOS block uses Activ to Metal3 inside its bounds, and the compensation block also uses Metal4 to TopMetal1 for ZERO's stack and the OUT terminal. Every block offers each net as a terminal on its north or south edge. src/layout/opamp.rs drops from every terminal to its net's track on Metal4, with Via3 at both ends. The pair's gate trunks leave its south edge and its drain trunks its north edge, so MIRROR and STAGE1 rise straight into the north channel. TAIL leaves the pair's west edge on Metal2 and drops west of it, and VSS rises from the middle of the pair's p+ ring. The bias family's VSS drops over the block to its south edge on Metal4, which the blocks keep free.

The order of the south tracks keeps a drop from above and a drop from below apart in height wherever they could share an x. The assembler refuses a terminal on an edge that its net's channel does not reach, a block that is not the size of its outline, and any route within Mn.e's wide space of another net. Its tests route stand-in blocks and find every net in one piece.

| block | devices | size for the committed design (um) | note |
|---|---|---|---|
| preamp_pair | M1, M2 | 51.36 x 37.25 | Input pair note |
| mirror | M3, M4 | 86.40 x 23.76 | Mirror, second-stage and bias-family blocks |
| second stage | M6 | 5.92 x 20.77 | Mirror, second-stage and bias-family blocks |
| compensation | Cc, Rz | 57.50 x 9.87 | Compensation block |
| bias family | M5, M7, M8 | 204.36 x 11.61 | Mirror, second-stage and bias-family blocks |
| preamp_opamp | all | 209.78 x 60.66 | |

The mirror now comes in multiples of four fingers, two units of each device, so that its row runs A B B A. The bias family's row sets the op-amp's width.

## Hierarchy and netlists

The GDS holds preamp_pair as a struct of its own with one reference, as the schematic calls it as XPAIR. The blocks around it are copied flat into preamp_opamp, because the schematic has their devices in preamp_opamp itself. `sulgm netlist --lvs` writes build/lvs/preamp_opamp.cir for the kit's deck with the preamp_pair subcircuit, M lines for M3 to M8, one R line for each Rz segment with its body on VSS, and C lines for Cc. Every row-end dummy of the op-amp's blocks has all four terminals on one net, so the netlist leaves them out.

## Checks

These come from `signoff run signoff/preamp.toml -v`, `make klayout-lvs` and `make checks` on the committed design.

| check | result |
|---|---|
| signoff drc | no violation |
| signoff lvs | 16 devices and 6 ports match |
| signoff pex | 755.6 fF of wiring |
| signoff lef | 6 pins, 209.78 um by 60.66 um, no metal outside a PIN or OBS |
| kit KLayout LVS | match, with the pair compared as its own cell |
| `sulgm rings` | both N-wells pass, and the pair's 68 fingers sit where its floorplan places them in the placed preamp_pair |
| `sulgm cuts` | Cont, Via1 to Via4, TopVia1 and Vmim pass |

The ring check now reads the way a finger runs from the GatPoly that crosses it, so that a bias row of fingers shorter than their length reads as one row. It leaves the MIM units of a cell that also holds hv PMOS fingers to the guard check alone, since Cc has no dummy ring.

## Extraction

We ran `signoff sim signoff/preamp.toml BENCH --corner C`, with and without `--schematic`, on the committed design. Without `--schematic` the loop and open-loop benches join the extracted preamp_opamp and preamp_caps with the schematic of preamp_pseudo. The model's figures come from `sulgm predict` on the tables of `make tables`.

| corner | pm, model (deg) | pm, schematic (deg) | pm, extracted (deg) | crossover, model (MHz) | crossover, schematic (MHz) | crossover, extracted (MHz) |
|---|---|---|---|---|---|---|
| tt | 78.0 | 75.2 | 70.0 | 1.36 | 1.62 | 1.79 |
| slow | 79.8 | 78.3 | 74.5 | 1.07 | 1.26 | 1.38 |
| fast | 75.1 | 70.2 | 63.0 | 1.78 | 2.16 | 2.39 |

The extracted op-amp loses 3.8 to 7.2 deg against its schematic and crosses 10% higher. With preamp_pseudo extracted as well, the loop bench gives 70.2, 74.7 and 63.2 deg at tt, slow and fast, and crosses at 1.77, 1.36 and 2.36 MHz. tests/predictions.rs compares the model with the extracted loop bench at tt and slow within 10 deg, and it passes with 8.0 and 5.3 deg.

The open-loop bench, benches/open_loop.sp, drives VREF with the op-amp biased at its closed-loop point and loaded by 10 pF and the feedback network.

| corner | gain at 10 Hz (dB) | unity-gain frequency, schematic (MHz) | extracted (MHz) | phase at unity gain, schematic (deg) | extracted (deg) |
|---|---|---|---|---|---|
| tt | 89.07 | 35.3 | 34.9 | -182.1 | -176.7 |
| slow | 88.60 | 30.2 | 29.6 | -180.3 | -175.1 |
| fast | 89.52 | 42.2 | 42.0 | -183.6 | -178.0 |

A alone has no phase margin, as expected for a Cc sized for a feedback factor near 1/100. Its gain at 10 Hz is the same after extraction.

`sulgm parasitics` on build/extracted/preamp_opamp.spice, which `signoff extract signoff/preamp.toml preamp_opamp` wrote, gives the wiring capacitance of each node, counted to ground and to every other net. The model's figures are its node capacitances at tt.

| node | extracted wiring (fF) | model (fF) | share |
|---|---|---|---|
| mirror node | 206.8 | 3,732 | 5.5% |
| STAGE1, C1 | 76.9 | 268 | 29% |
| OUT | 114.5 | 56.8 without CL, 10,122 with CL and the feedback load | 1.1% of the loaded node |
| TAIL | 259.9 | not in the model | |
| INM inside the op-amp | 119.1 | 100 of routing for all of INM | |

The model holds none of this wiring. STAGE1's 77 fF against 268 fF of C1 is the largest share, and the mirror node runs the length of the mirror row to its diode's terminal at the east end.

## Phase margin

The first design sized with the drawn op-amp's outline kept the sizing's 10 deg margin on the phase margin. Its model gave 70.2 deg at fast, the schematic loop bench 60.7 deg and the loop bench with the extracted op-amp 53.5 deg, below the row's 60 deg. We raised the margin to 15 deg (PHASE_MARGIN_DEG in src/optimize/rows.rs). A margin of 20 deg left the search at its bound of 400,000 points before it had ruled out every candidate, so no design was written. The re-sized design has 7 Cc units in place of 5, M6 of two 16.24 um fingers, and 82.2 uA of supply current in place of 74.2 uA.

## Area

The area model takes preamp_opamp's outline from the floorplan, so the model and the drawn cell agree exactly. opamp_area_is_the_drawn_bounding_box in tests/area_model.rs draws the committed design, the hand-sized one and one with a long bias row, and holds the drawn bounding box equal to the outline and the model within 5%. The committed op-amp is 12,725 um2 of the model's 32,800 um2 for the block.

## Not covered

- The MIRROR track runs the mirror row's length to the diode's terminal at its east end. A mirrored copy of the block would bring it next to the pair, and the assembler has no mirroring.
- The loop model holds no wiring capacitance. The 15 deg margin stands for it, from this one design.
- The outline is no longer monotonic in the pair's fingers, since the pair's floorplan turns from two rows to three (listed miss total_grows_with_the_input_pair).
- The crossings were not rerun on the re-sized design, and the loop bench with the extracted op-amp ran at the three corners only.
