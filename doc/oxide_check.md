# Oxide check

Every device of the preamplifier is a thick-oxide device, so every Activ must lie inside ThickGateOx by TGO.a (0.27 um) or outside it by TGO.b (0.27 um). `sulgm oxide` reads each GDS flat, the top cell with the cells that it places, and holds every Activ to that rule. The check lives in src/check/oxide.rs.

## What it measures

The check first merges the rectangles of each layer, so that Activ and ThickGateOx drawn as many touching rectangles count as one shape each. Rectangles that meet only at a corner join as well, as in KLayout's merge. It then sorts every Activ region into one of three kinds.

- Inside, wholly within ThickGateOx. We measure the least distance from the Activ to the ground outside the oxide and compare it with TGO.a.
- Outside, wholly beyond ThickGateOx. We measure the least distance from the Activ to the oxide and compare it with TGO.b. Activ that touches the oxide from outside is 0 um away and fails.
- Across an edge of ThickGateOx, partly inside and partly outside. It always fails, and the report gives the area of the part outside and the box around it.

The report names each Activ region by its implant (p+ under pSD, n+ without pSD, or partly under pSD) and its box in um. For each short distance it also gives the point of the Activ where the distance is found. It prints the least enclosure and the least space over all regions, then a line CELL: PASS or FAIL for each file, and ends with oxide: PASS or FAIL. The search reaches 10 um from each Activ, so a larger distance prints as 10 um or more. The rule values are TGO_A_ACTIV_ENCLOSURE and TGO_B_ACTIV_SPACE of the kit's rules module, which the rules test holds against the kit's rule table.

## Why the kit's deck misses it

The kit's maximal deck writes TGO.a as `Activ.enclosed(ThickGateOx, 0.27.um)`, which measures only the Activ edges inside the oxide. It writes TGO.b as the separation between ThickGateOx and the Activ that does not interact with it, which leaves out any Activ that overlaps the oxide. An Activ across the oxide's edge therefore passes both rules. This is finding DR17 of the plan's review. With the ThickGateOx of preamp_pair moved 0.3 um east, its west edge runs through the n+ ring, and the review found that the kit's DRC deck, signoff's lvs, the kit's KLayout LVS and our ring and cut checks all pass that copy.

## Metric

Distances are Euclidean, KLayout's default metric, which the kit's deck uses for TGO.a and TGO.b. Two edges that face each other are measured straight across. Two corners that face each other diagonally are measured corner to corner, so an Activ 0.19 um east and 0.19 um north of the oxide's corner is 0.2687 um away and fails TGO.b. A projection metric would not measure that pair at all. The same holds inside, at the inner corner of an L-shaped oxide.

We compare squared distances in whole nm2, so the verdict is exact. We print distances rounded down to the nanometre, so that a distance short of the rule never prints as the rule. KLayout rounds its markers to the nearest nanometre instead, so the diagonal case above shows 0.269 um there and 0.268 um in our report.

While building the check we ran KLayout's own `enclosed_check` and `separation_check` with the default metric on the limit cases of the tests (0.265 um and 0.270 um with edges facing, inside and outside, and 0.190 um and 0.191 um each way at an outer and an inner corner). KLayout flagged the same cases as our check. On the built pair and op-amp, KLayout's merge gave the same region counts and least figures as the table below.

## Running it

```
sulgm oxide build/gds/preamp_pair.gds build/gds/preamp_opamp.gds
```

The command reports each file in turn. It exits 0 when every file passes, 1 when any fails, and 2 when any cannot be checked. A missing or unreadable file, a shape that is not an axis-aligned rectangle and a cell without Activ cannot be checked. A cell with Activ but no ThickGateOx fails, since a thick-oxide design always draws the oxide.

`make checks` runs it on every GDS of LAYOUTS apart from the cells of NO_DEVICE_CELLS, so a cell added to LAYOUTS is checked without another edit.

## Cells without devices

preamp_caps holds MIM units and no Activ, so the check has nothing to judge and refuses it with exit 2. The check has no special case for it. The Makefile lists it in NO_DEVICE_CELLS, runs the check on it all the same and wants exactly that refusal, and then prints "oxide: preamp_caps not judged, since it holds no Activ". If a listed cell gains Activ, `make checks` fails. It asks to take the cell off the list when the cell passes, and shows the report when it does not. The test every_built_cell_passes reads the same list from the Makefile.

## Results

`make checks` on the committed design printed these figures.

| cell | Activ regions (shapes) | inside | outside | across | least enclosure (um) | least space (um) | result |
|---|---|---|---|---|---|---|---|
| preamp_caps | 0 | | | | | | not judged, no Activ |
| preamp_pair | 4 (11) | 3 | 1 | 0 | 0.270 | 0.590 | PASS |
| preamp_opamp | 12 (31) | 9 | 3 | 0 | 0.270 | 0.590 | PASS |

The least enclosure equals TGO.a, because the floorplans draw the oxide TGO.a beyond the outermost tie ring. The least space is from the p+ ring around each N-well, which lies NW.e1 (0.62 um) and NW.f (0.24 um) beyond the n+ ring, 0.59 um past the oxide.

`cargo test --release --locked --test oxide` writes the pair with its ThickGateOx moved 0.3 um east to build/tests/oxide_pair_moved/moved.gds. `sulgm oxide` on that copy exits 1 with one finding.

```
n+ Activ at (1.190, 1.190) to (50.170, 36.060) um crosses an edge of ThickGateOx, with 1.046100 um2 outside it
within (1.190, 1.190) to (1.220, 36.060) um, TGO.a and TGO.b ask 0.270 um inside or 0.270 um outside
```

The 0.03 um strip is the part of the n+ ring's west side that the moved oxide no longer covers. On the east the p+ ring is now 0.29 um from the oxide, which still holds TGO.b.
