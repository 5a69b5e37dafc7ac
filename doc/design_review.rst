Design review findings
======================

The review of the plan found ten cases, DR1 to DR10, in which the plan failed, a later study of single devices found DR11 and DR12, the review of the layout plan found DR13 to DR15, and the review of the sized design and the drawn pair found DR16 and DR17. The plan now carries a fix for each. Every row below gives the failing case with its numbers, the severity, the fix, and the test or run that is to cover it. Each row names the part that builds its test by the part's title.

So far the project has built the Ci/Cf capacitor array cell preamp_caps with its checks, the device tables with the EKV fit and the worked example, the design file of the whole block with its netlists, the bias, noise and loop models, the reset path in the schematic, the op, ac, noise, loop and settle benches on the schematic, the optimiser that writes the design file, the input pair cell preamp_pair with the kit's KLayout LVS, the op-amp cell preamp_opamp around it, the pseudoresistor and reset cell preamp_pseudo, and the whole block preamp. DR1 to DR5 and DR7 to DR12 are covered on the schematic, DR1 also with the op-amp extracted, DR15 by the block, DR16 in part, since the sizing does not take the extracted coupling yet, DR6 in part, since its test against the full grid is a listed miss, DR13 and DR14 for every drawn cell, and DR17 by our own check while the kit's deck has the gap. The other findings wait for the parts that the Status column names. The two weaknesses that random layout faults found in the array are in the second table, with what covers each.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 24 19 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test
     - Status
   * - DR1
     - high
     - At the noise budget's operating point the optimiser drives Cc to one or two MIM units (0.19 pF to 0.28 pF). The two-pole placement leaves out the first-stage node (0.3 pF to 0.6 pF) and the mirror node (several pF). A four-node solve gives 44° to 63° where the placement gives 70°, so phase_margin fails at slow and fast.
     - The loop gain T(jf) comes from a four-node small-signal model. The tables add cgs, cgd and the drain junction capacitance. Equations 3.18 to 3.24 stay for the worked example.
     - sulgm predict against the loop bench at tt and slow, within 10°, for the sized design and for one with one Cc unit fewer.
     - Covered on the schematic for the hand-sized design, which stands in for the sized one until the optimiser exists. The loop model of ``sulgm predict`` solves the mirror node, the first-stage output with C1, the node between Rz and Cc, and OUT with the load and the feedback network, from the tables at each device's bias. benches/loop.sp measures T with a Tian probe. tests/predictions.rs compares them at tt and slow for three Cc units and for two, and they agree within 0.2° (84.32° against 84.36° at tt with three units, 76.50° against 76.67° with two). The loop model note gives the figures. With preamp_opamp drawn, the same test also runs the loop bench on the extracted op-amp at tt and slow. For the committed design the model gives 78.0° and 79.8° and the extracted op-amp 70.0° and 74.5°, and at fast 75.1° against 63.0°. The sizing keeps 15° of phase margin since a design sized with 10° read 53.5° at fast with the op-amp extracted (Op-amp layout).
   * - DR2
     - medium
     - With the crossover at beta GBW, the unity-feedback relation reduces to Cc = gm1/(2 pi fc). At fc of 125 kHz and gm1 of 0.45 mS this gives 573 pF, the loop crosses at 1.1 kHz, and the gain at 5 kHz is 26.5 dB.
     - K = fSP/GBW, which is beta tan(PM) in the closed loop. The loop model decides Cc, and the relation gives only the first guess.
     - A unit test that Cc scales with beta, 31.8 pF at beta 1 and 0.28 pF at beta 1/115 for the worked example.
     - Covered. cc_scales_with_beta and cc_proportional_to_beta hold the scaling, and cc_first_guess_at_beta_1_and_1_over_115 gives 31.8 pF and 0.277 pF. The loop model that decides Cc belongs to *Sizing as code, part 3: the loop model, the loop and settle benches, and the reset path*.
   * - DR3
     - high
     - Nothing rewards long mirrors, so the optimiser picks 0.5 um. At ff, -40 °C and 3.6 V a 0.5 um mirror into 1.8 V copies 1.49 times its reference, and the planned 2 + 2 + 40 + 30 uA becomes 96 uA to 115 uA against the 100 uA row.
     - Each branch current is read from the tables at the device's own VDS at each corner.
     - sulgm predict against the op bench at all three corners, within 5%.
     - Covered. The bias model of ``sulgm predict`` reads M5's and M7's currents from the tables at their own VDS at every corner, with the tail node found from M1's and M3's bias. tests/predictions.rs compares the predicted supply current with the op bench on the schematic at tt, slow and fast, and it agrees within 0.01% against the 5% allowed. The hand-sized design uses L = 4 um for the bias family, and its supply current stays between 72.06 uA and 72.12 uA over the five table corners. The sized design's optimiser holds the supply current row with its 10% margin at every corner from the same model, and the op bench gives 73.97 uA to 74.06 uA against predictions of 73.96 uA to 74.06 uA.
   * - DR4
     - medium
     - M8 biases both M5 and M7. With M5 at IC 18 and M7 at IC 9 at the same length, M7 draws 60 uA instead of 30 uA, and the supply current is 102 uA against a prediction of 72 uA.
     - M5, M7 and M8 form one bias family with one length, one IC, and widths in whole multiples of M8.
     - A unit test that rejects a design that breaks the family, and the op bench comparison of DR3.
     - Covered. The design file gives M5, M7 and M8 each as fingers of one width, and it is refused when their lengths or finger widths differ or when M5's or M7's finger count is no whole multiple of M8's. Unit tests in the design module refuse each of these, and tests/predictions.rs refuses a design with M7 at another length in ``sulgm predict``. One length and one finger width at one gate voltage give the three one IC. The op bench comparison is that of DR3. ``sulgm size`` searches one length and one inversion coefficient for the family and gives M5 and M7 as whole multiples of M8's fingers, 32 and 4 times M8's two fingers in the sized design.
   * - DR5
     - medium
     - After power-up or an overload Cf holds about 1.7 V. At ff and -40 °C the pseudoresistor pair carries 1.8 fA at 0.3 V, and OUT needs 23 s to come within 0.3 V of VREF and 232 s within 0.1 V (1,120 s at ss). A larger pseudoresistor conductance would raise fL to 2.7 kHz at ff and 85 °C.
     - A reset path MR across Cf on a new pin RST, and a settle row of 1 ms. It is not a hard switch (DR10). The two rules that the second review added apply to it, as the reset path note states.
     - The settle bench at every corner, a transient from power-up with RST released.
     - Covered on the schematic. preamp_pseudo holds an always-on chain of four hv PMOS of 0.3 um by 50 um and an hv NMOS switch on RST. benches/settle.sp ramps the supply, holds RST high for 5.5 ms and releases it, and OUT lies within 50 mV of VREF from the fall on at tt, slow and fast, so settle_ms is 0 against the 1 ms row. The reset path note gives the figures.
   * - DR6
     - medium
     - Thirteen gridded variables with five to eight values each give 1e9 to 1e11 evaluations, hours on eight cores against the 60 minutes of CI.
     - A staged search (noise and area, then the loop, then headroom), line searches on IC, and a count bound that is printed. CI rebuilds the committed design file and compares.
     - A unit test that the staged search and the full grid pick the same design on a small grid, and the rebuild comparison in CI.
     - Covered in part. ``sulgm size`` searches in two stages with line searches on every inversion coefficient and a bound of 400,000 points, and it evaluated 153,845 points of the 1.95e14 of the full grid for the committed design. CI rebuilds the design into build/design/preamp.toml, and signoff's rebuilt check compares it with the committed file. tests/sizing.rs runs the search twice and compares the files byte for byte. The test against the full grid, staged_search_and_full_grid_pick_the_same_design, is a listed miss. On a grid of 663,552 points around the sized design the full grid picks 22,315 um2 and the staged search finds nothing, because stage one judges noise with the bias family at the middle of the space. The sizing note gives the case.
   * - DR7
     - medium
     - Area is nearly flat in the Cf unit count N. At N = 10 one added unit lowers the gain by 0.83 dB to 39.2 dB, inside the 39 dB to 41 dB window at every corner, so the fault survives.
     - None to the design, because a design is never made weaker so that a fault gets caught. The area model counts each unit's strap and via, which favours few large units. If the sized design has N of 9 or more, the fault is listed as a miss.
     - The extra_cf_unit fault in signoff, caught by spec:gain_5k through the ac bench.
     - Covered for the sized design. ``sulgm size`` chose one Cf unit of 6.0 um and 100 Ci units, so one added unit still halves the gain, and the extra_cf_unit fault, rewritten for the sized file, is caught by spec:gain_5k/schematic. No design choice was made for the fault's sake.
   * - DR8
     - low
     - At the default gmin an 8.6 pA residual gives Rinc of 3.2e10 ohm at 27 °C instead of 3.7e12 ohm. At tt and -40 °C a central difference at 0 V gives -1.1e15 ohm.
     - Rinc is the secant over ±100 mV with gmin and abstol at 1e-18, a bound above 1e13 ohm, and a failed table for a sweep that is not monotonic. Benches that set the DC level of INM use the same tolerances, and the op bench prints V(OUT) - VREF.
     - A unit test on a fixture sweep with a sign flip, which must fail, and Rinc at tt and -40 °C, which must be positive.
     - Covered. ``sulgm predict`` sweeps the pair as the netlister writes it at every corner, with INM at half the supply, and takes the secant over ±100 mV with gmin and abstol at 1e-18. Rinc is 3.28e12 ohm at tt and 27 °C, within 0.1% of two separate operating points. The fixture sweep with a sign flip fails as not monotonic. At tt and -40 °C a 10 mV step adds about 8e-18 A, less than the 1e-17 A that ngspice leaves unresolved at 1.65 V. The sweep therefore writes the residual current of its INM source beside the current, and a step back within twice the largest residual counts as flat. The secant at -40 °C is then positive and above the bound, and a sweep whose whole span lies within that resolution fails. The benches use the same tolerances, and the op bench prints V(OUT) - VREF, -0.31 mV to -0.45 mV over the three corners.
   * - DR9
     - low
     - A mid-supply divider of two 1 Mohm resistors puts 91 nV/rtHz on VREF, which reaches IN as 105 nV/rtHz against the 31 nV/rtHz row.
     - VREF has a noise limit of 8 nV/rtHz at 3 kHz in the pin table and the datasheet.
     - A noise bench variant with VREF through 500 kohm and 1.2 nF, vn_3k_vref_nv printed beside vn_3k_nv.
     - Covered. benches/noise.sp runs .noise twice, with VREF fed through 1 milliohm and then through 500 kohm, with 1.2 nF on VREF in both. On the schematic vn_3k_vref_nv is 20.2, 23.7 and 16.4 nV/rtHz at tt, slow and fast beside vn_3k_nv of 18.5, 21.9 and 14.7. ``sulgm predict`` adds the same source through the same divider and agrees within 4.4% at tt.
   * - DR10
     - medium
     - A hard reset switch sets the feedback factor to 1 while Cc is sized for 1/115. With a 1 pF Cc and gm1 of 0.45 mS the unity-gain crossover is near 70 MHz, past the second pole, so the follower rings or oscillates. At release any offset of INM from VREF appears about 100 times larger at OUT.
     - The reset path has a resistance R that keeps the zero 1/(2 pi R Cf) ten times below the normal crossover, about 50 Mohm for a Cf of 0.28 pF, made as a chain of long, narrow hv PMOS devices. Its time constant R Cf is about 14 us.
     - The settle bench at every corner, which must show OUT within 50 mV of VREF and no ringing after release.
     - Covered on the schematic. The closed path measures 25.7 Mohm to 88.6 Mohm over the five table corners in ``sulgm predict``, and its zero with Cf lies 40.7 to 92.4 times below the loop model's crossover, which tests/predictions.rs requires to be ten times or more at tt, slow and fast. On the committed design the loop bench with RST high lies within 0.4° of RST low at tt, slow and fast, on the schematic and on the extracted cells (reset path note, Power-up and overload). The settle bench shows 0.25 mV to 0.90 mV peak to peak in the last 0.5 ms before release and 0.12 mV to 0.35 mV at the end of the run.

   * - DR11
     - medium
     - The NMOS input pair was chosen from one point that misleads. At 10 um by 10 um and 10 uA the NMOS is quieter (75 against 109 nV/rtHz at 1 kHz), but that PMOS is in strong inversion. At 1,000 um2, L = 1 um and 20 uA the PMOS gives 14.3 nV/rtHz against 20.6 nV/rtHz for the NMOS, and in weak inversion its flicker coefficient is about 400 nV·um against 650 nV·um. For 12 nV/rtHz at 1 kHz the pair and the Ci/Cf array come to about 0.07 mm2 with PMOS at 40 uA a device and 0.13 mm2 with NMOS.
     - A PMOS input pair, as in the thesis, with an NMOS mirror and second stage and a PMOS bias family. The pair's well is tied to its common source. The optimiser prints the NMOS-input optimum beside the chosen one.
     - The table build prints both flavours' gate-referred noise at 1,000 and 10,000 um2 of gate at 10 uA and 40 uA, and the choice is checked against those figures.
     - Covered for the tables. ``sulgm tables`` prints the figures at every corner and checks which flavour needs less gate area for the pair's noise budget at 3 kHz. An NMOS pair needs 1.85 to 2.28 times the PMOS pair's area, so the choice holds. At 10,000 um2, 10 uA and 3 kHz the NMOS is slightly quieter, because the white floor dominates there. The device tables note gives the figures. The NMOS-input optimum belongs to *Optimiser: least area at the worst corner*. ``sulgm size`` also runs the whole search with an NMOS input and prints its optimum beside the PMOS one, 32,639 um2 against 22,139 um2, with 1,917 um2 of NMOS pair gate against 1,018 um2 of PMOS.
   * - DR12
     - medium
     - The PSP operating point's cgg is the intrinsic gate capacitance only. At the least-area pair sizes the overlap adds 33% to 54% for NMOS and 11% to 22% for PMOS, so a Cin from cgg alone understates the noise factor (Ci + Cf + Cin)/Ci and can cost one or two Cf units when it is corrected.
     - Cin is cgg plus the gate overlap capacitances, from the tables at each corner.
     - Cin of one device from the tables compared with an ngspice .ac measurement of the gate's input current at the same bias, within 10%.
     - Covered for the tables. The tables hold cgsol and cgdol beside cgg at every point, and the tool's gate capacitance is their sum. tests/table_comparisons.rs compares it with -Im(Ig)/(2 pi f) of one 37 um device in an ngspice .ac run at 10 kHz, and it agrees within 0.5% for both flavours, while cgg alone misses by 15% for the PMOS and 31% for the NMOS. The noise model of ``sulgm predict`` uses this Cin of M1 plus 100 fF for the routing of INM in the divider (Ci + Cf + Cin)/Ci. On the schematic at tt the op point gives 1.787 pF against 1.789 pF from the tables, and the predicted noise agrees with the noise bench within 4.1%.
   * - DR13
     - high
     - In an A B B A row whose neighbours share the common source, the diffusions run MIRROR, TAIL, STAGE1, TAIL, MIRROR, so each end dummy shares a drain and sits in the well on TAIL. The kit's KLayout deck drops a dummy only when all four terminals are one net, so it keeps D = G = S = MIRROR with B = TAIL, and a schematic without it does not match. The same holds for the mirror row, a single-finger M8, the reset chain and MP1 and MP2.
     - Every matched row is built of two-finger units with the source outward, so that it ends on its source net, which is its bulk net. Each dummy has gate and both diffusions on that net, and every device has an even finger count, M8 included. Rows that cannot end on their bulk net have no dummies. The floorplan records each dummy's four nets, and the LVS netlist leaves a dummy out only when all four are one net.
     - The kit's KLayout LVS on each drawn cell in CI, and a floorplan test that fails when a dummy with two nets would be left out.
     - Covered for the input pair. The design file refuses an odd finger count, and ``sulgm size`` proposes even counts, so the sized M8 now has two fingers. ``make klayout-lvs`` runs the kit's deck in CI on preamp_caps and preamp_pair against the LVS netlists that ``sulgm netlist --lvs`` writes, and both match. The deck drops the pair's four row-end dummies, which sit on TAIL. tests/klayout_lvs.rs gives the deck the pair's netlist with M1 5 nm wider and sees a mismatch. lvs_netlist_keeps_every_dummy_with_two_nets plants a dummy with two nets in each row kind of the pair and finds it in the LVS netlist. The op-amp's mirror, M6 and bias family are rows of two-finger units with their dummies on VSS or VDD, and the mirror comes in multiples of four fingers so that it runs A B B A. ``make klayout-lvs`` matches preamp_opamp with the pair as its own cell, and its LVS netlist leaves out the op-amp's dummies, whose four nets are one. preamp_pseudo's rows, MP1, MP2, the reset chain and the switch, cannot end on their bulk nets, so they have no dummies, and ``make klayout-lvs`` matches the cell (Pseudoresistor and reset cell).
   * - DR14
     - medium
     - LU.a in the maximal deck grows the n+ ties 20 um inside the N-well and flags any p+ Activ left outside. Two rows of 20 um fingers with the ring 0.58 um away leave two slivers of 19.5 um by 0.58 um in the middle of the array that no tie reaches.
     - Every point of p+ Activ lies within 20 um of an n+ well tie, measured inside the well. The floorplan puts an n+ tie strip on the well's net between every two rows of a PMOS array, and the ring check accepts it as part of the ring.
     - signoff drc on preamp_pair with two rows of 20 um fingers, and a floorplan test of the farthest p+ point from a tie, which fails above 19 um.
     - Covered. The pair has a tie strip on TAIL between its rows, and the bias family's single row lies in a closed n+ ring on VDD, which ``sulgm rings`` checks in preamp_opamp. farthest_p_activ_from_a_tie_stays_under_19_um gives 10.08 um for two rows of 19 um fingers, 10.58 um for two rows of 20 um, 6.58 um for three rows of 12 um and 10.52 um for the committed pair, and without the strips two rows of 20 um give 20.58 um. signoff drc passed a pair of two rows of 20 um fingers in a run outside CI, and with the tie strip deleted from a copy of the committed pair it failed LU.a. In CI, signoff drc passes the committed pair and ``sulgm rings`` fails a copy with one tie strip deleted.
   * - DR15
     - low
     - The array's INM is the TopMetal1 pads of the active units inside a ring of VSS dummies, and Metal5 below them is the IN plane and the OUT island. An escape on TopMetal1 between two dummies has 0.6 um after MIM.e on each side, against TM1.a of 1.64 um.
     - INM leaves the array on TopMetal2 over a side of the dummy ring that the OUT and IN exits do not use, and drops to Metal3 through a via stack outside the array.
     - signoff drc and lvs on preamp, and the extracted INM-to-ground and INM-to-OUT capacitance printed beside the values that the sizing used.
     - Covered. preamp takes INM out of the array on TopMetal2 over the east side of the dummy ring and down a stack 2 um east of the array, and passes signoff's drc and lvs and the kit's KLayout LVS. The extracted block puts 286.5 fF on INM, 155.9 fF of it to nets other than IN and OUT, against the 100 fF of routing that the noise model allows, and 1.07 fF from INM to OUT, against none in the sizing (Whole block, Extracted coupling).
   * - DR16
     - high
     - One Cf unit of 6 um leaves about 4.5 fF for coupling from INM to OUT outside the array. With 0, 2, 4 and 6 fF added at tt the closed-loop gain at 5 kHz is 39.69, 39.39, 39.10 and 38.82 dB, so about 4.5 fF from the block's routes, the pseudo cell's wiring or an INM route beside OUT takes gain_5k below 39 dB.
     - INM and OUT never cross or run side by side outside the array, and INM is shielded where OUT is near. The block's extracted coupling from INM to OUT and to ground is measured net by net and route by route, and the sizing takes it as an input with the run that made it.
     - The spec group's ac bench on the extracted block at the three corners and the 40 seeds, and the extracted coupling printed beside the figure that the sizing used.
     - Covered in part. The block's own INM and OUT routes lie 26.2 um apart at their nearest, and the extracted block holds 1.07 fF from INM to OUT, 1.06 fF of it inside the array and none from the block's routes. gain_5k reads 39.95 dB at worst on the extracted block at the three corners and 39.92 dB over the 40 seeds (Whole block). The sizing does not take the extracted coupling as an input yet.
   * - DR17
     - medium
     - With the ThickGateOx of preamp_pair moved 0.3 um east, its west edge runs through the Activ of the n+ ring. The kit's DRC deck, signoff's lvs, the kit's KLayout LVS and both own checks pass, because TGO.a measures only Activ edges inside the oxide and TGO.b only Activ outside it.
     - An own check finds every Activ that crosses an edge of ThickGateOx, and every Activ inside it by less than TGO.a or outside it by less than TGO.b, on every built GDS. A pending row with a 'tool:' reason records the deck's gap while the own check stands in.
     - The own check on a copy of the built pair with its ThickGateOx moved 0.3 um, which must fail.
     - Our check stands in. ``sulgm oxide`` merges Activ and ThickGateOx and measures Euclidean distances as the kit's deck does (Oxide check). tests/oxide.rs fails the moved copy of the pair, on its own and placed in a parent, and holds cases of 0.265 um and 0.270 um inside and outside and at a diagonal corner. ``make checks`` runs it on every built GDS with devices. We ran signoff's drc and lvs on the moved copy once outside CI, and both passed. The row check:thick_oxide_crossing stays in signoff/pending with its 'tool:' reason.

Weaknesses found by random layout faults
----------------------------------------

The built preamp_caps was altered one shape at a time, twelve times, and each copy went through the drc and lvs checks of signoff and through ``sulgm rings``. LVS caught three, and seven left a legal layout with the same circuit. The other two are these rows. Both stand in signoff/pending under the names in the first column.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Row
     - Failing case
     - What covers it
     - Status
   * - check:corner_dummies
     - The dummy MIM at (141.2, 18.0) um, one of the 20 corner dummies inside the ring, was deleted. drc, lvs and the ring check all passed, because netgen merges or drops the shorted dummies and the ring check looked at the outer ring only.
     - ``sulgm rings`` now compares every site of the array with the design's floorplan. Each dummy site must hold a MIM unit with both plates on VSS, and a missing one is reported by row, column and position. The tests delete that corner dummy and a ring dummy from copies of the built GDS, and both fail. CI runs the check on the built array.
     - Covered, and the row is dropped from signoff/pending.
   * - check:cut_enclosure
     - The TopVia1 cut at (202.39, 85.56) um was moved 1 um east, so that it hangs 0.21 um past Metal5 and 0.58 um past TopMetal1. The kit's DRC deck passes it. TV1.c and TV1.d are written with ``enclosed``, which measures only cut edges that lie inside the metal. Cont, Via1 to Via4 and TopVia2 use the same form.
     - ``sulgm cuts`` stands in for the deck's enclosure rules. Every Vmim, Via4 and TopVia1 cut of the array, and every Cont, Via1, Via2 and Via3 cut of the input pair, must lie wholly inside its lower and its upper metal with the enclosure of the kit's rule table, read from the kit's files. The tests move that cut on a copy and fail it, and CI runs the check on every built GDS.
     - Our check stands in. The row stays in signoff/pending with its 'tool:' reason, since the kit's deck still passes the case.

Cases from the second review
----------------------------

The second review brought two cases against the reset path of DR5 and DR10. Both hold for the plan, case 1 with smaller numbers than it gave. Each rule stands in the reset path note. The reset path is now built in the schematic under both rules, and the settle bench holds it. Its layout stays on the pending list under unbuilt:cell:reset_switch.

The decks are in the study Charge and resistance of the reset chain, with their results and the arithmetic of case 2. Both decks use single kit devices at tt and 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 6 24 36 22 12

   * - Case
     - The case
     - What we found
     - Rule now
     - Outcome
   * - 1
     - Clocking the whole 50 Mohm chain with RST dumps its channel charge onto Cf. The case put the chain at 30 kohm per square, 500 um of channel at 0.3 um width and about 0.7 pC, so half of it would move OUT by more than 1 V. The settle row allows 14 fC on 0.28 pF (50 mV).
     - With the gate at 0 V, the bulk at 3.3 V and the channel at 1.65 V the threshold is 1.29 V and the overdrive 0.36 V. A square is 71.4 kohm, so 50 Mohm needs 210 um at 0.3 um width, 63 um2 of gate (reset_chain_resistance.sp, tt). That device measures 50.1 Mohm and a cgg of 291 fF, and 95.6 fC leave through source and drain when its gate rises to 3.3 V. Half of that moves OUT by 171 mV, 3.4 times the settle window. A 0.3 um by 0.4 um switch moves 0.60 fC, 2.2 mV on 0.28 pF (reset_chain_charge.sp, tt). The charge is seven times below the case's figure but 6.8 times the budget.
     - The chain stays on. Only a minimum-size switch between the chain and INM is clocked by RST, and its charge into INM stays within 50 mV on the Cf in use.
     - Built in the schematic. The switch is an hv NMOS of 0.3 um by 0.45 um, and the settle bench measures a step of 2.2 mV to 3.9 mV at the fall of RST over the three corners.
   * - 2
     - No rule sets how long RST stays high. Released 2 ms after VDD steps, VREF behind 500 kohm and 1.2 nF is still 59 mV low, OUT goes to the rail, and Cf holds it for minutes at -40 °C. Even with an ideal VREF, INM charges through 50 Mohm into about 32 pF, which takes 1.6 ms and not 14 us.
     - The hand calculation gives 1.65 V × exp(-2/0.6) = 58.9 mV at 2 ms, and 58.9 mV × 115 = 6.8 V, so OUT saturates. The minutes are DR5's figures, not rerun. 50 Mohm × 32.2 pF = 1.6 ms holds while OUT sits at a rail, and the plan's 14 us holds once the loop is linear. VREF comes within 0.2 mV after 0.6 ms × ln(1.65/0.2e-3) = 5.41 ms, and after 5.46 ms for a 1.8 V step at VDD of 3.6 V. A shortfall of 0.2 mV leaves 23 mV at OUT.
     - RST stays high until VREF is within 0.2 mV of its final value and for at least 5.5 ms after VDD reaches its final value. The settle bench runs with that 5.5 ms pulse and VREF through 500 kohm and 1.2 nF.
     - Built in the settle bench. The error 2.5 ms after the fall is 15.5 mV to 20.3 mV over the three corners, within the 23 mV that the rule allows for VREF's last rise.
