# Whole block

preamp is the top cell of the hydrophone preamplifier. `sulgm layout` draws it from whatever designs/preamp.toml holds. It places preamp_caps, preamp_opamp, which places preamp_pair, and preamp_pseudo as subcells, and routes INM, OUT, IN, VREF, IBIAS, RST and the supplies between them. It passes signoff's drc, lvs, pex and lef and the kit's KLayout LVS, and every row of the specification now runs on its extracted netlist and holds, so `signoff run signoff/preamp.toml` ends SIGNOFF PASS.

![preamp drawn by KLayout from build/gds/preamp.gds](pictures/preamp.png)

`make pictures` draws the picture above from the GDS with doc/pictures/draw_cell.py. TopMetal2 is the orange strip at the array's east edge.

| port | direction | pin |
|---|---|---|
| VDD | supply | the Metal4 strap under the op-amp |
| VSS | ground | the Metal3 strap under the op-amp |
| IN | input | Metal3 on the south edge, under the array's IN exit |
| OUT | output | the Metal4 riser on the east edge |
| VREF | input | Metal3 on the south edge, in the gap west of the op-amp |
| IBIAS | inout | Metal3 on the south edge, in the gap west of the op-amp |
| RST | input | Metal3 on the north edge, over preamp_pseudo's switch |

## Floorplan

src/floorplan/preamp.rs places every cell, strap and route column from the outlines of the three cells alone, so that `floorplan::preamp::outline` gives the block's size from the design without drawing it.

- The array lies at the west end, with its IN and OUT exits on its south edge.
- preamp_opamp stands 13 um east of the array, with preamp_pair at its west end, nearest the array.
- preamp_pseudo lies over the op-amp, with INM at its west end and OUT at its east end.
- The gap between the array and the op-amp holds, from west to east, the stack that brings INM down from TopMetal2, the INM column, the VREF and IBIAS columns, and the west end of the south ground strap.
- The south band holds, from the edge up, the OUT route on Metal4, the ground strap on Metal3 level with the array's Metal5 frame, and the supply strap on Metal4 under the op-amp.
- Between the op-amp and preamp_pseudo a ground strap on Metal3 and a supply strap on Metal4 run under preamp_pseudo's supply pins.
- The east column holds the VDD riser, the VSS riser and the OUT riser, whose east edge is the block's.

| cell | lower-left corner (um) | size (um) |
|---|---|---|
| preamp_caps | 0, 3.00 | 111.30 x 111.30 |
| preamp_opamp | 124.30, 9.00 | 209.78 x 60.66 |
| preamp_pseudo | 124.30, 76.66 | 219.10 x 5.14 |
| preamp | 0, 0 | 351.40 x 114.30 |

The array sets the height. The space over preamp_pseudo, about 227 um by 32 um, holds only the RST route.

## Routes

src/layout/preamp.rs draws every route from the placed cells' ports and the floorplan.

- INM leaves the array on TopMetal2 from the pad of the easternmost Ci unit of the centre row, over the east side of the dummy ring, which the IN and OUT exits do not use (DR15). A stack of TopVia2, TopVia1, Via4 and Via3 takes it down to Metal3 2 um east of the array. A Metal3 column runs from the op-amp's INM pin up to preamp_pseudo's INM pin, and the stack joins it at the array's mid-height.
- OUT drops on Metal4 from the array's Cf exit to the south band, runs east under the op-amp to the east column and rises to the OUT pins of the op-amp and of preamp_pseudo, which it reaches on Metal3.
- IN drops from the array's exit to Metal3 and passes under the OUT route to the south edge.
- VREF and IBIAS drop from the op-amp's west pins to the south edge on Metal3, below INM, and pass under the OUT route.
- RST rises from preamp_pseudo's switch to the north edge.
- The op-amp's and preamp_pseudo's supply pins drop onto the straps on Metal3. A Metal4 jumper joins the south ground strap to the array's frame through Via4 under the frame's south-east corner.

INM and OUT never cross or run side by side outside the array (DR16). tests/preamp_layout.rs measures the block's own INM and OUT routes 26.2 um apart at their nearest, the INM column against the OUT route in the south band, with the ground jumper on Metal4 between them. The nearest OUT metal of any cell to the block's INM lies inside the op-amp, 4.8 um from the stub that enters the op-amp's INM pin. It is the op-amp's own OUT track in its south channel, with the VREF, VSS and TAIL tracks between.

The tiler refuses a cell that is not the size of its outline, a pin on another layer than the route expects, a missing port, and an array pad too small for a TopVia2 with its TopMetal1 enclosure. Before it writes anything it checks every route of the block against the metal of every cell, with Mn.e on Metal3 and Metal4, M5.f on Metal5, TM1.b on TopMetal1 and TM2.b on TopMetal2.

## Netlists

The schematic already had the layout's hierarchy, with XOPAMP, XCAPS and XPSEUDO in preamp. `sulgm netlist --lvs` now also writes build/lvs/preamp.cir for the kit's deck, with the LVS netlists of the three cells and preamp calling them by name. The block adds no device of its own.

## Checks

These come from `signoff run signoff/preamp.toml -v`, `make klayout-lvs` and `make checks` on the committed design.

| check | result |
|---|---|
| signoff drc | no violation |
| signoff lvs | 192 devices and 7 ports match |
| signoff pex | 1,174 fF of wiring |
| signoff lef | 7 pins, 351.4 um by 114.3 um, no metal outside a PIN or OBS |
| kit KLayout LVS | match, 6.0 s, with each cell compared as its own circuit |
| `sulgm rings` | all 68 dummy sites of the placed preamp_caps hold a unit with both plates on VSS, five N-wells closed, and the 68 fingers of the placed preamp_pair where its floorplan puts them |
| `sulgm cuts` | Cont, Via1 to Via4, TopVia1, TopVia2 and Vmim pass, TopVia2 with 1.050 um of TopMetal1 (TV2.c 0.500 um) and 0.550 um of TopMetal2 (TV2.d 0.500 um) |
| `sulgm oxide` | no Activ across an edge of ThickGateOx, least enclosure 0.270 um, least space 0.590 um |

The ring check now compares the array's sites with its floorplan where the array is placed in a cell with hv PMOS fingers, and leaves the seven Cc units outside it unchecked, since Cc has no dummy ring.

The fault feedback_open leaves out the Metal4 drop from the array's Cf exit to the OUT route, so the bottom plate of Cf is open from OUT. signoff's lvs fails on it with one cap_cmim bottom plate missing from OUT, and the kit's KLayout LVS, run by the fault feedback_open_klayout, reports the OUT pin of preamp_caps unmatched.

## Extracted coupling

`signoff extract signoff/preamp.toml preamp preamp_caps preamp_opamp preamp_pseudo` wrote the flat netlists, and `sulgm parasitics --nets INM` read them. The block's routes are the extracted block less its three cells. The figures are in fF.

| part | INM to OUT | INM to IN | INM to VSS and substrate | INM to VREF | INM to the op-amp's inner nets | INM to other nets | all of INM |
|---|---|---|---|---|---|---|---|
| preamp_caps | 1.062 | 129.470 | 25.841 | | | | 156.373 |
| preamp_opamp | 0.009 | | 6.267 | 12.414 | 100.447 | | 119.137 |
| preamp_pseudo | 0, and 0.03 through MIDDLE | | 0.794 | | | 0.809 | 1.603 |
| block routes | 0.000 | 0.050 | 8.839 | 0.471 | 0.012 | 0.046 | 9.419 |
| preamp, extracted | 1.071 | 129.520 | 41.741 | 12.885 | 100.459 | 0.855 | 286.532 |
| sizing | 0 | 0 | 100 of routing in all, beside M1's gate | | | | |

- The op-amp's inner nets are TAIL (76.0 fF), MIRROR (20.9 fF) and STAGE1 (3.6 fF), all from its south channel, where INM runs beside TAIL. The other nets are preamp_pseudo's MIDDLE, RST, VDD and the reset node.
- MIDDLE holds 0.713 fF to INM, 0.832 fF to OUT and 17.9 fF in all, so the series path through it adds 0.03 fF between INM and OUT.
- The sizing took Cf alone between INM and OUT, and 100 fF of INM routing in the noise divider (INM_ROUTING). The extracted INM has 155.9 fF to nets other than IN and OUT.
- The array's 129.5 fF from INM to IN lies in parallel with Ci and adds 2.0% to it, while the 1.07 fF from INM to OUT adds 1.7% to Cf. The extracted block's gain is 0.14 dB above the schematic's, and its noise at 3 kHz 2% to 3% lower, since the capacitance from INM to IN lowers the noise divider (Ci + Cf + Cin)/Ci.

The block's own routes are compared with a hand estimate from the area and fringe capacitances of the kit's Magic extraction rules. The estimate takes no shielding into account.

| route of the block | estimate (fF) |
|---|---|
| Metal3 INM column and its two stubs, 73.7 um2 and 143 um of edge | 5.37 |
| Metal4, Metal5 and TopMetal1 pads of the stack, edges only | 1.13 |
| TopMetal2 exit over the ring dummy and its tie, and its stack pad | 1.31 |
| INM stub beside the VREF stub at the op-amp's edge, 7 um at 0.6 um | 0.48 |
| sum | 8.29 |
| extracted, the block less its cells | 9.42 |

The estimate falls 12% short of the extraction. No INM route of the block lies within Magic's 8 um side halo of an OUT route, so the block adds no INM-to-OUT capacitance.

## Specification on the extracted block

`signoff sim signoff/preamp.toml BENCH --corner C`, with and without `--schematic`, gave these at each corner, and the mismatch rows come from the 40 seeds at tt. The whole `signoff run` gave the same worst figures.

| row | limit | schematic, tt / slow / fast | extracted, tt / slow / fast | worst extracted |
|---|---|---|---|---|
| gain_5k (dB) | 39 to 41 | 39.81 / 39.82 / 39.80 | 39.95 / 39.95 / 39.96 | 39.95 at slow |
| gain_2k6 (dB) | at least 37 | 39.81 / 39.82 / 39.80 | 39.95 / 39.95 / 39.96 | 39.95 at tt |
| gain_8k2 (dB) | at least 37 | 39.81 / 39.82 / 39.80 | 39.95 / 39.95 / 39.96 | 39.95 at slow |
| noise_3k (nV/rtHz) | at most 31 | 22.87 / 26.27 / 19.26 | 22.27 / 25.79 / 18.60 | 25.79 at slow |
| supply_current (uA) | at most 100 | 82.18 / 82.12 / 82.24 | 82.18 / 82.12 / 82.24 | 82.24 at fast |
| phase_margin (deg) | at least 60 | 75.2 / 78.3 / 70.2 | 70.2 / 74.7 / 63.2 | 63.2 at fast |
| settle (ms) | at most 1 | 0 / 0 / 0 | 0 / 0 / 0 | 0 at every corner |
| area (um2) | at most 150,000 | | 40,165 | 40,165 |
| gain_5k_mismatch (dB) | 39 to 41 | 39.78 to 39.84 | 39.92 to 39.98 | 39.92 |
| noise_3k_mismatch (nV/rtHz) | at most 31 | 22.83 to 22.93 | 22.24 to 22.31 | 22.31 |

The phase margin comes from the loop bench on the three extracted cells joined, as before, and the settle row's schematic column from settle_cells.sp (reset path note). Every row is met, and their pending rows are gone. Of the stretch rows, noise_1k reads 44.6 nV/rtHz at slow against 12, and area_small is met with 40,165 um2 against 80,000.

## Settling

signoff runs benches/settle.sp on the extracted block at reltol 1e-5. At 1e-4, where the schematic and the joined cells run, the extracted block stopped on a timestep too small at tt and fast about 0.6 ms into the power-up, where VREF rises past INM and OUT leaves the negative rail at about 0.1 V/us. The reset chain then turns on within microseconds, and the quasi-static model takes part of the channel charge of each 50 um gate from the floating node between two gates. On the schematic at slow that node swung to -4.2 V just before such a stop. Changes of abstol, gmin, itl4, trtol, chgtol, vntol, pivrel, the integration order and the method each left the stop in place or moved it to another corner, and a maximum step of 0.2 us ran too long. At reltol 1e-5 the extracted block runs at every corner in about 4.5 minutes, but the schematic stops at slow and fast, so settle_cells.sp and the schematic keep 1e-4.

| figure | tt | slow | fast |
|---|---|---|---|
| settle_ms | 0 | 0 | 0 |
| fall_step_mv, from the fall to 20 us after it | 10.31 | 7.41 | 13.76 |
| final_error_mv, 2.5 ms after the fall | 26.5 | 18.7 | 31.3 |
| ringing_after_mv, over the last 0.5 ms | 0.50 | 0.51 | 0.51 |

OUT never leaves the 50 mV band after the fall. The swing of the chain's inner nodes happens 5 ms before the fall, and the chain conducts steadily by then, so it does not reach these figures. It does leave the bench fragile, since a change of the netlist may bring the stop back at some corner.

## Area

| part | drawn (um2) | area model of `sulgm size` (um2) |
|---|---|---|
| preamp_caps | 12,388 | 12,388 |
| preamp_opamp | 12,725 | 12,725 |
| preamp_pseudo | 1,126 | 1,126 |
| routes and spaces | 13,926 | 6,560, a quarter of the cells |
| preamp | 40,165 | 32,799 |

The drawn block is 22% larger than the model, because the array sets the height and preamp_pseudo the width, and the spaces over preamp_pseudo and between the cells are more than the model's quarter. area_model_is_the_drawn_block_within_5_percent in tests/preamp_layout.rs is a listed miss with both figures. We tried the block's bounding box as the area model, and `sulgm size` then chose another design, with a 6.0 um unit, 80 fingers of 19.65 um by 0.4 um in M1, 90.5 uA and 38,230 um2. That design was not drawn. We leave the area model as it is until the sizing is centred on the extracted block, which rebuilds the design in any case.

## Not covered

- The loop bench still joins the three extracted cells, without the block's routes. It was not compared with a probe in a copy of the extracted top netlist.
- `make crossings` was not run on the extracted block, and the 40 seeds at slow and fast ran only through `signoff sim`.
- The per-route figures are a hand estimate, checked only in their sum against the extraction.
- The settle bench runs on the extracted block only at reltol 1e-5 and on the schematic only at 1e-4 (Settling).
- The ring check leaves the seven Cc units unchecked, and it proves the dummies' ground only up to the array's own VSS port, which LVS joins to the block's.
