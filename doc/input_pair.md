# Input pair cell

preamp_pair holds M1 and M2 of the op-amp as a common-centroid array of hv PMOS fingers in one N-well on TAIL, inside two guard rings. `sulgm layout` draws it from the design file beside preamp_caps, and preamp_opamp calls it as the subcircuit XPAIR. It is the first own-drawn cell with transistors.

![preamp_pair drawn by KLayout from build/gds/preamp_pair.gds](pictures/preamp_pair.png)

`make pictures` draws the picture above with doc/pictures/draw_cell.py, which shows Activ, GatPoly, the contacts, pSD, NWell and the metals up to Metal4.

## Ports

| port | net | layer |
|---|---|---|
| INM | gate of M1 | Metal3 trunk over the west side of the n+ ring |
| VREF | gate of M2 | Metal3 trunk over the east side of the n+ ring |
| MIRROR | drain of M1 | Metal4 trunk |
| STAGE1 | drain of M2 | Metal4 trunk |
| TAIL | common source and N-well | Metal2 at the west edge |
| VSS | p+ ring | Metal1 |

The schematic is `XM1 MIRROR INM TAIL TAIL` and `XM2 STAGE1 VREF TAIL TAIL`. No device of the schematic touches VSS, which is the substrate tie around the well.

## Floorplan

src/floorplan/pair.rs computes from the design file where every finger, dummy, tie strip and ring sits, and the four nets of every dummy. The tiler draws from it, and the LVS netlister and the checks read it without importing the tiler.

- Each row is built of two-finger units with the source outward (S G D G S), and neighbouring units share their source. The row holds repeated A B B A groups. M1 is A in the even rows and M2 in the odd rows, so the second row runs B A A B and every row reads the same from both ends.
- Each device therefore has the same number of fingers in each row and in each half of each row, and M1 and M2 share one centroid. A finger count that cannot be split so is refused. Each device needs a multiple of eight fingers, and `sulgm size` proposes only such counts for M1.
- Each row ends in a dummy finger whose gate and outer diffusion are on TAIL, and whose inner diffusion is the first unit's source, also TAIL. All four nets of every dummy are one, so both LVS runs drop it (DR13).
- The floorplan tries every row count that splits evenly and keeps the most nearly square cell, then the smaller.
- A closed n+ ring ties the well, with an n+ tie strip on TAIL between every two rows (DR14). A closed p+ ring on VSS lies outside the well and outside the ThickGateOx, so that NW.f applies to it.
- Every gate has a contacted poly strap at both ends of its fingers. In each row the gate pads of one device rise to a Metal2 bus and those of the other to a Metal3 bus, and the two swap from one gap between rows to the next, so that M1 and M2 see the same wiring.
- Three Metal2 buses run over each row, TAIL in the middle and the two drains on either side. The drains swap sides from row to row, and both drain buses and both Metal4 drain trunks run the same length.

The figures of this note are those of the design that was committed when the pair was drawn, with M1 and M2 each 64 fingers of 19.88 um at L = 0.4 um. The floorplan puts them in two rows of 32 units and two dummies, and each row is 51.84 um of Activ. Today's committed design has 32 fingers of 15.825 um at L = 1 um, in a cell of 51.36 um by 37.25 um, which preamp_opamp places (Op-amp layout).

## Results

Every figure below comes from `signoff run signoff/preamp.toml -v` and `make klayout-lvs` on that design, and from `cargo test --release --test pair_floorplan -- --nocapture`.

| check | result |
|---|---|
| signoff drc | no violation |
| signoff lvs | 2 devices and 6 ports match |
| signoff pex | 438.2 fF of wiring capacitance |
| signoff lef | 6 pins, 55.92 um by 45.36 um, no metal outside a PIN or OBS |
| kit KLayout LVS, deep mode | match, with the 4 dummies dropped by the deck, 3 s to 5 s a run |
| sulgm cuts on Cont, Via1, Via2 and Via3 | every cut inside its metals with the kit's enclosure |
| farthest p+ Activ from an n+ tie | 10.52 um, against LU.a's 20 um and our limit of 19 um |

The kit's KLayout LVS reads a second netlist, build/lvs/preamp_pair.cir, of M element lines and the dummies whose nets are not all one. For this design it holds M1 and M2 alone. A test gives the deck a copy with M1 5 nm wider, and it reports a mismatch.

We also checked that the checks bite. With the middle tie strip deleted from a copy of the GDS, drc fails on LU.a twice. A schematic with l=0.45u fails lvs on L, and one with M2's gate on INM fails it on the wiring. Pairs of 64 fingers of 20 um, of 16 fingers (the input_pair_quarter fault), of 48 fingers, and of 24 fingers of 12 um in three rows passed drc, lvs, pex and lef. These were single runs while we built the cell, and CI runs only the committed design.

## Area

The cell measures 55.92 um by 45.36 um, 2,536.5 um2. The optimiser's area model takes the pair's outline from the floorplan's spacings without building its rows, and outline_is_the_planned_bounding_box holds the two equal over 256 pairs. The model and the cell therefore agree exactly, and the floorplan's bounding box equals the drawn GDS to the nanometre. The tests floorplan_bounds_match_the_drawn_gds and area_model_matches_the_built_pair hold both within the 1% and 5% that we allow. Before the model read the floorplan, it padded rows to whole A B B A groups in row counts that the floorplan cannot split, and over 672 pairs of 8 to 256 fingers it missed by 5% or more in 149 of them.

## Extracted capacitance

The table sums the wiring capacitance on each net in signoff's pex netlist of the pair. The device capacitances come from the models and are not in it.

| net | wiring capacitance (fF) | largest part | what the sizing used |
|---|---|---|---|
| INM | 142.5 | 85.5 to TAIL, 29.1 to MIRROR, 17.6 to VREF | 100 fF of routing for all of INM, in the noise divider |
| MIRROR | 121.4 | 83.4 to TAIL | none, the loop model takes device capacitances only |
| STAGE1 | 121.4 | 83.4 to TAIL | none, the same |
| VREF | 140.4 | 84.2 to TAIL | none |

- The pair alone puts 142.5 fF on INM, more than the 100 fF that the noise model allows for the whole of INM's routing. With Ci of 5.42 pF, the extra 42.5 fF raises the noise divider by about 0.8% and the noise by the same. The array's exit and the route to the pair will add more. The extracted block will show the full figure, and the allowance should then follow it.
- MIRROR and STAGE1 carry the same wiring, as the symmetric buses intend. About 0.12 pF on each is small against the mirror node's gate capacitance of two 36 um by 8 um NMOS, but the loop model does not hold it. The phase margin on the extracted op-amp will show its effect.
- The 29.1 fF from INM to MIRROR against 29.0 fF from VREF to STAGE1 shows how closely the two sides match.

## Limits

- The tiler refuses fingers shorter than about 4.2 um, which cannot hold three Metal2 buses, and it refuses an NMOS pair, which the plan does not draw.
- The gate trunks lie on opposite sides of the cell, so INM and VREF see close but not equal wiring, 142.5 fF against 140.4 fF.
- Several spaces sit exactly at their rule, the gate pad to the contact column's Metal1 at 0.18 um and the Metal2 landing at 0.144 um2. The gate pads stack Cont, Via1 and Via2.
- `sulgm cuts` does not check the upper-metal endcaps M2.c1 to M4.c1, which the kit's rule table does not hold. The kit's deck checks them.
