# Pseudoresistor and reset cell

preamp_pseudo holds the pseudoresistor pair MP1 and MP2 across Cf, the always-on reset chain MR1 to MR4 and the reset switch MS. `sulgm layout` draws it from whatever designs/preamp.toml holds, and the block's schematic calls it as XPSEUDO. It passes signoff's drc, lvs and pex and the kit's KLayout LVS, and the pseudoresistor sweep, the reset path and the settle bench run on its extracted netlist.

![preamp_pseudo drawn by KLayout from build/gds/preamp_pseudo.gds](pictures/preamp_pseudo.png)

The cell is 219.10 um long and 5.14 um high, so the whole picture shows little. The picture below is its west end, with MP1 in its well on INM, the switch, and the start of the chain's well.

![the west end of preamp_pseudo](pictures/preamp_pseudo_west.png)

`make pictures` draws both pictures from the GDS with doc/pictures/draw_cell.py, which cuts the second out with --span.

| port | net | pin |
|---|---|---|
| INM | source and N-well of MP1, source of MS | Metal3 on the west edge, over the west side of MP1's n+ ring |
| OUT | source and N-well of MP2, drain of MR1 | Metal3 on the east edge, over the east side of MP2's n+ ring |
| RST | gate of MS | Metal3 on the north edge, over the switch |
| VDD | N-well of the chain | Metal3 on the south edge, over the chain's n+ tie strip |
| VSS | gates of the chain, p+ ring | Metal3 on the south edge, 3 um west of VDD |

The schematic is `XMP1 MIDDLE MIDDLE INM INM`, `XMP2 MIDDLE MIDDLE OUT OUT`, the chain `XMR1 OUT VSS CHAIN1 VDD` to `XMR4 CHAIN3 VSS RESET VDD`, and `XMS RESET RST INM VSS`. The committed design has MP1 and MP2 of 1 um by 1 um, four chain devices of 0.3 um by 50 um and a switch of 0.3 um by 0.45 um.

## Floorplan

src/floorplan/pseudo.rs places every device, well, ring and pin from the design file alone, and the area model calls its outline at every point of the search. One band runs west to east.

- MP1 sits in an N-well on INM, with INM on the west edge, the side that will face the array. Its source and well take INM, and its gate and drain MIDDLE.
- The switch MS sits NW.d1 from MP1's well, with its source on INM toward MP1 and its drain on RESET toward the chain.
- The chain lies in one N-well on VDD, NW.b1 from MP1's well and NW.d1 from the switch. Its four gates lie in series on one strip of Activ, Gat.b1 apart, with a contact only at each end. The last device is at the west end on RESET and MR1 at the east end on OUT.
- MP2 sits in an N-well on OUT, NW.b1 east of the chain's, with OUT on the east edge.
- Each well holds its device inside a closed n+ ring on the well's net, so that MP1's well ties to its source on INM and MP2's to its source on OUT. The chain's ring runs its whole length, so its south side is the n+ tie strip along the chain. A p+ ring on VSS runs around the cell outside the wells and outside the ThickGateOx, and it is the switch's substrate tie.
- MIDDLE runs on a Metal3 track along the band from MP1's drain to MP2's drain, over the chain.
- No row has dummies, since none can end on its bulk net (DR13).

INM and OUT leave at opposite ends of the cell, so the block's INM route (DR15) lands on the west edge without running beside OUT (DR16). Their only coupling inside the cell is through MIDDLE.

Every p+ Activ must lie within 20 um of an n+ well tie (LU.a) and every n+ Activ within 20 um of a p+ substrate tie (LU.b). We hold 19 um, as for the pair. farthest_activ_from_a_tie_stays_under_19_um in tests/pseudo_floorplan.rs searches each device's Activ for the point farthest from its ring. For the committed design it gives 1.08 um for MP1 and MP2, 0.73 um for the chain and 2.24 um for the switch. widest_pseudoresistor_with_one_tie_strip_is_out_of_reach holds an MP1 of 20 um against one side of its ring alone at 20.58 um, past the limit, so that the search is seen to flag such a device.

## Netlists

`sulgm netlist --lvs` writes build/lvs/preamp_pseudo.cir with one M line for each of the seven devices. tests/klayout_lvs.rs runs the kit's deck on the built cell, which matches, and on a netlist with MR2 1 um shorter, which must mismatch.

## Checks

These come from `signoff run signoff/preamp.toml --only drc,lvs,pex -v`, `make klayout-lvs` and `make checks` on the committed design.

| check | result |
|---|---|
| signoff drc | no violation |
| signoff lvs | 7 devices and 5 ports match |
| signoff pex | 70.83 fF of wiring |
| kit KLayout LVS | match |
| `sulgm rings` | the n+ ring of each of the three N-wells is closed around its fingers, and the p+ ring around each well |
| `sulgm cuts` | Cont, Via1 and Via2 pass |
| `sulgm oxide` | no Activ across an edge of ThickGateOx, least enclosure 0.270 um, least space 0.590 um |

tests/guard.rs runs the ring check on copies of the built cell. A copy with MP1's n+ ring opened, one with the chain's tie strip deleted and one with the p+ ring deleted each fail, and so do a missing and a garbled GDS.

## Extraction

`signoff extract signoff/preamp.toml preamp_pseudo` wrote build/extracted/preamp_pseudo.spice, and `sulgm parasitics --netlist build/extracted/preamp_pseudo.spice --nets INM,OUT,middle,RST` sums its wiring. Magic names the MIDDLE net in lower case.

| net | wiring (fF) | largest shares (fF) |
|---|---|---|
| INM | 1.60 | VSS 0.79, MIDDLE 0.71 |
| OUT | 2.00 | VSS 0.98, MIDDLE 0.83, VDD 0.19 |
| MIDDLE | 17.95 | VSS 12.55, VDD 3.71, OUT 0.83, INM 0.71 |
| RST | 0.55 | VSS 0.41 |

The extraction holds no capacitor from INM to OUT. Through MIDDLE, which the pair holds at a high impedance, the two series couplings of 0.71 fF and 0.83 fF meet 17.9 fF to the supplies, which leaves about 0.03 fF from INM to OUT. DR16 leaves about 4.5 fF for the whole block, so the cell uses under 1% of it. Its 1.6 fF on INM adds to the 100 fF of INM routing that the noise model allows for all of INM.

The pseudoresistor sweep and the reset path ran with `make predict` on the schematic and with `sulgm predict --pseudo-netlist build/extracted/preamp_pseudo.spice` on the extracted cell, both on the tables of `make tables`.

| corner | Rinc, schematic (ohm) | Rinc, extracted (ohm) | fL, schematic (Hz) | fL, extracted (Hz) | reset path, schematic (Mohm) | reset path, extracted (Mohm) |
|---|---|---|---|---|---|---|
| tt | 3.262e12 | 3.264e12 | 0.757 | 0.757 | 46.73 | 46.73 |
| slow | 1.311e11 | 1.313e11 | 17.15 | 17.13 | 88.62 | 88.62 |
| fast | above 1e13 | above 1e13 | below 0.274 | below 0.274 | 25.72 | 25.72 |

The drawn cell adds junctions and 71 fF of wiring, and none of it moves Rinc by more than 0.2% or the closed reset path at all.

The settle bench ran with `signoff sim signoff/preamp.toml settle_cells --corner C`, with and without `--schematic`. Without it the bench joins the extracted preamp_opamp, preamp_caps and preamp_pseudo.

| figure | limit | tt, schematic | tt, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|---|
| settle_ms | at most 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| ringing_before_mv | | 0.11 | 0.11 | 0.20 | 0.21 | 0.06 | 0.06 |
| fall_step_mv | | 10.80 | 10.66 | 7.75 | 7.76 | 14.54 | 14.30 |
| ringing_after_mv | | 0.26 | 0.51 | 0.54 | 0.52 | 0.33 | 0.51 |
| final_error_mv | | 25.3 | 26.9 | 17.5 | 19.0 | 30.6 | 31.9 |

OUT stays inside the 50 mV band from the fall at every corner, extracted or not. The extracted cells move the final error by 1.3 mV to 1.6 mV and the ripple after the fall by under 0.3 mV.

With the extracted cells at fast the bench first stopped on a timestep too small where OUT leaves the rail during the power-up. At the same time the reset path's deck, which held gmin at 1e-18 for the pseudoresistor's sweep, failed its operating point on the extracted cell at fast. Both came from the drain and source junctions that extraction adds to the chain in its VDD well. The settle bench now runs at abstol 1e-14 A (Reset path, Settle bench), which takes about 150 s a run on the extracted cells against 20 s on the schematic, and the reset path's deck keeps ngspice's default gmin and abstol, which lie below 1e-4 of the closed path's conductance and current. The loop bench on the three extracted cells gives 70.2, 74.7 and 63.2 deg of phase margin at tt, slow and fast (Op-amp layout, Extraction).

## Well leakage

MP1's N-well sits on INM, so its junction to the substrate leaks into the summing node, and the pseudoresistor carries that current to OUT. The schematic and the extracted netlist hold no such diode. `sulgm predict` takes the well's area and perimeter from the floorplan, 4.68 um by 4.00 um, and runs the kit's nearest junction model, ddnwpsub in diodes.lib, reverse biased by half the supply at each corner. It sums the junction's bottom and sidewall currents, douter and douteredge0, with gmin at 1e-30 so that ngspice adds nothing of its own. tests/well_leakage.rs holds the run within 1e-5 of a hand calculation from the model card at 85 °C and -40 °C.

| corner | leakage (A) | Rinc (ohm) | shift of OUT, leakage times Rinc (mV) | shift on the swept curve (mV) |
|---|---|---|---|---|
| tt, 27 °C | 4.46e-16 | 3.26e12 | 1.5 | 2.7 |
| slow, 85 °C | 1.16e-12 | 1.31e11 | 152 | past the sweep's +100 mV |
| fast, -40 °C | 5.0e-22 | above 1e13 | above 5e-3 | between 0 and +20 |

The figures come from `make predict` on the schematic. The shift on the swept curve is where the pair's current, with the cell's own leakage into INM on top, equals the well's leakage. At slow it lies past the ±100 mV that the sweep spans, so only the product of leakage and Rinc gives a figure there. The pair conducts more steeply beyond 100 mV, so 152 mV is the larger of the two. Every corner stays within 0.3 V of VREF, and no pending row is needed.

The estimate rests on the choice of model. The ESD diode card dsub_2kv_mod of sg13g2_esd.lib, scaled to the same well, gives 5.6 pA at 85 °C. With Rinc that is 0.74 V, and on a sweep extended past 100 mV about 0.32 V, past the 0.3 V. We take ddnwpsub because it is the kit's junction of an N-well to the substrate, the outer junction of its isolation box, while the ESD card belongs to the pad protection cells. The slow corner's shift is therefore known only to within this spread, and only a measurement would decide it.

## Area

The area model takes preamp_pseudo's outline from its floorplan, so the model and the drawn cell agree exactly. pseudo_area_is_the_drawn_bounding_box in tests/area_model.rs draws the committed design and holds the drawn bounding box equal to the outline and the model within 5%, and pseudo_area_grows_with_the_chain draws a longer chain. The cell is 1,126 um2 of the model's 32,800 um2 for the block. Before it was drawn the model took strip estimates for it, and the sizing re-ran with the drawn outline. It chose the same devices, and the model's block grew from 32,050 um2 to 32,800 um2.

## Not covered

- The cell is a long thin band, 219 um by 5 um, set by the chain's four 50 um gates in a row. The block's floorplan has not placed it yet, and a folded chain would be shorter.
- The leakage of the well rests on the kit's junction model and a voltage of half the supply. The pseudoresistor beyond ±100 mV is not swept.
- MIDDLE carries 18 fF to the supplies. With the pair's 1e11 ohm to 1e13 ohm this puts a pole below 0.1 Hz inside the pseudoresistor, far below the band, and the ac bench on the extracted block will show it.
