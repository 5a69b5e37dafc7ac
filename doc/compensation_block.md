# Compensation block

The Miller capacitor Cc and the nulling resistor Rz of preamp_opamp form one block. src/floorplan/compensation.rs plans it from the design file, and src/layout/compensation.rs draws it at its own origin and returns it with its terminals. The op-amp's assembler copies it with `Cell::absorb` and routes to the terminals. The block has no labels, since the op-amp labels its own ports.

Rz runs from STAGE1 to ZERO with its body on VSS. Cc is cc_units cap_cmim units with their top plates on ZERO and their bottom plates on OUT, so the bottom plate's larger parasitic capacitance sits on the low-impedance output.

## Terminals

Each terminal is 1 um by 1 um with one edge on the block's bound. No shape of another net on the terminal's layer comes within 2 um of it.

| terminal | layer | place | net |
|---|---|---|---|
| STAGE1 | Metal3 | north edge, over the west head of the northern segment | Rz's near end |
| VSS | Metal3 | south edge, east corner | Rz's body tie |
| OUT | Metal4 | south edge, west corner, with four Via4 cuts to the plane | Cc's bottom plates |

Apart from ZERO's via stack and the OUT terminal, the block keeps Metal4 free for the op-amp's routes. It uses Metal5 and TopMetal1 for Cc.

## Floorplan

- Cc is one row of units of the array's side at the array's pitch (plate_span and site_origin of the array), with the MIM corner of the first unit 0.6 um inside the block. One Metal5 plane on OUT covers every bottom plate. Each unit has its Vmim cuts and TopMetal1 pad as in the array, and 2 um TopMetal1 straps join neighbouring pads on ZERO.
- A p+ tie on VSS runs the block's width just north of the plane. Its pSD keeps pSD.b and EXTB.c, 0.31 um, from the resistor's box.
- Rz lies north of the tie. It is one straight strip when its body and both heads, with the box around them, fit the block's width. Otherwise it is cut into the fewest segments that fit, stacked 0.82 um apart (two Sal.c and Sal.b) and joined head to head by Metal1. The segments' lengths sit on the 5 nm grid and add up to rz_length_um exactly. The first segments take one grid step more where the length does not divide.
- Each segment follows the note Own-drawn poly resistors and an hv PMOS chain on SG13G2, For a generator. GatPoly reaches 0.43 um past the body at each end, PolyRes and SalBlock cover the body alone, and the head contacts lie exactly Rhi.d from the SalBlock. One box of pSD, nSD and EXTBlock reaches 0.18 um around all the poly. No ThickGateOx is drawn.
- The northern segment carries STAGE1 at its west head. Via1 and Via2 rise there to a Metal3 lead that ends in the STAGE1 terminal.
- The far head of the southern segment carries ZERO. It lies on the west side for an even count and on the east side for an odd one. A stack of Via1 to Via4 rises there to a Metal5 island, whose TopVia1 joins a TopMetal1 bar. The bar runs at the island's height to the unit nearest to it, and drops onto that unit's pad. The drop covers the pad's width under the bar, because the bar's lower edge would otherwise face the pad across a notch narrower than TM1.b.
- The island stays at least 0.79 um from the OUT plane (M5.f 0.6 um), and the bar at least 0.88 um from every MIM (MIM.e 0.6 um).

## Size

All lengths are in um. n is the number of Rz segments, w the Rz width, s the unit side and N the unit count.

| quantity | value |
|---|---|
| width W | the larger of N (s + 1.8) - 0.6 and 4 |
| segments n | the fewest whose longest body is at most W - 1.22 |
| plane top P | s + 1.2 |
| resistor top | P + 0.85 + n w + 0.82 (n - 1) + 0.2 |
| bar top | centre of the southern segment's landing, on the grid, plus 0.82 |
| height H | the largest of the resistor top, the bar top, and, where ZERO's Metal3 landing or the VSS lead lies within 2 um of the STAGE1 terminal in x, the top of that shape plus 3 |

`outline` computes W and H from this arithmetic alone, and outline_equals_the_planned_bounds holds them equal to the plan's bounds over 480 sizes. The drawn cell's bounding box equals the bounds in every test case.

For the design of the time the block was built (9 units of 6 um, Rz of 1 um by 82.605 um) the row is 69.6 um wide and leaves 68.38 um for a body, so Rz folds into segments of 41.305 um and 41.3 um. Both ends then lie on the west side, and STAGE1's terminal rises 3 um above ZERO's landing. The block is 69.6 um by 12.02 um, 836.6 um2. A straight Rz of 40 um gives 69.6 um by 9.37 um. Today's committed design has 7 units of 6.5 um and a straight Rz of 35.24 um, in a block of 57.5 um by 9.87 um.

## Netlists

The schematic of preamp_opamp writes one rhigh for each drawn segment, in series from STAGE1 through RZ1, RZ2 and so on to ZERO, because each segment brings its own two heads. A straight Rz stays one XRZ. The LVS netlist build/lvs/preamp_opamp.cir holds the .subckt preamp_pair of the pair, then preamp_opamp with XPAIR, M3 to M8 with their total widths, one R line for each segment with its body on VSS, and one C line for each Cc unit. The row-end dummies of the op-amp's MOS rows have all four terminals on one net, so none is written.

`sulgm netlist` prints rz_ohm for the drawn segments. For the folded Rz of 82.605 um that was 122,431.7 ohm, 160 ohm (0.13%) above the single body that the loop model takes.

## Results

We wrote each block as a cell of its own with examples/compensation_block.rs, for the design of that time and five others, with port labels on its terminals, its schematic and its netlist for the kit's LVS, and ran `signoff run --only drc,lvs,pex` on a scratch configuration and scripts/klayout_lvs.py on each.

| design | block (um) | signoff drc | signoff lvs | pex wiring | kit KLayout LVS |
|---|---|---|---|---|---|
| 9 units of 6 um, Rz 1 um by 82.605 um, 2 segments | 69.6 x 12.02 | no violation | 11 devices, 3 ports | 36.5 fF | match |
| Rz of 40 um, straight | 69.6 x 9.37 | no violation | 10 devices, 3 ports | 29.0 fF | match |
| 1 unit of 4 um, Rz 0.5 um by 82.605 um, 21 segments | 5.2 x 33.15 | no violation | 22 devices, 3 ports | 18.7 fF | match |
| 12 units of 16 um, Rz 2 um by 150 um, straight | 213.0 x 20.25 | no violation | 13 devices, 3 ports | 122.1 fF | match |
| 3 units of 13.6 um, Rz 0.505 um by 0.5 um | 45.6 x 19.2 | no violation | 4 devices, 3 ports | 18.5 fF | match |
| 9 units of 6 um, Rz 1 um by 150 um, 3 segments | 69.6 x 12.89 | no violation | 12 devices, 3 ports | 47.7 fF | match |

`sulgm cuts` on Cont, Via1 to Via4, TopVia1 and Vmim passed on all six. The kit's deck merges the segments in series on both sides and compares the body terminal. A copy of the first netlist with R1's body on OUT mismatched, as it should.

These were single runs while we built the block. CI runs neither the scratch configuration nor the block's own kit LVS, since the block is checked as part of preamp_opamp once the assembler draws it.

## Not done here

- With Rz folded into two segments in series, the slow loop bench of the design with one Cc unit fewer once printed a singular matrix at the node inside the second segment before gmin stepping recovered, and our runner takes that line as fatal. Today's Rz is straight, so no test covers a folded Rz in a bench.
- A short Rz, or one folded into an even count, raises STAGE1's terminal 3 um above ZERO's landing. A route of STAGE1 away from ZERO's column on Metal2 would save that height.
