# Charge and resistance of the reset chain

We checked the two cases of the second review against the reset path of DR5 and DR10 with two single-device decks and one hand calculation. The decks use the kit's hv PMOS at tt and 27 °C and ran on ngspice-45. Each deck echoes its figures as "name = number".

## Running a deck

ngspice needs the kit's `.spiceinit` beside the deck and `PDK` set to the IHP kit.

```
export PDK=ihp-sg13g2
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
ngspice -b reset_chain_resistance.sp
ngspice -b reset_chain_charge.sp
```

## Case 1: charge of the reset chain

Both decks hold the gate at 0 V, the bulk at 3.3 V, the source at 1.65 V and the drain at 1.64 V. The resistance is the 10 mV drop over the drain current.

| figure | value | deck |
|---|---|---|
| threshold with 1.65 V source to bulk | 1.29 V | reset_chain_resistance.sp |
| overdrive (vgt) | 0.36 V | reset_chain_resistance.sp |
| resistance per square, L 2 um | 65.1 kohm | reset_chain_resistance.sp |
| resistance per square, L 10 um | 70.4 kohm | reset_chain_resistance.sp |
| resistance per square, L 50 um | 71.4 kohm | reset_chain_resistance.sp |
| length for 50 Mohm at 0.3 um width | 210 um | reset_chain_resistance.sp |
| resistance at W 0.3 um, L 210 um | 50.1 Mohm | reset_chain_charge.sp |
| gate area | 63 um2 | reset_chain_charge.sp |
| cgg | 291 fF | reset_chain_charge.sp |
| channel charge out of source and drain, gate 0 V to 3.3 V | 95.6 fC | reset_chain_charge.sp |
| gate charge, same step | 380 fC | reset_chain_charge.sp |
| OUT step for half the channel charge on 0.28 pF | 171 mV | reset_chain_charge.sp |
| switch W 0.3 um, L 0.4 um, on resistance | 57 kohm | reset_chain_charge.sp |
| switch channel charge | 0.60 fC | reset_chain_charge.sp |
| OUT step for all of the switch charge on 0.28 pF | 2.2 mV | reset_chain_charge.sp |

The case assumed about 1 V of overdrive and 30 kohm per square. With the bulk at 3.3 V the body effect lifts the threshold to 1.29 V, so the overdrive is 0.36 V and a square is 71 kohm. The chain is then 700 squares, 210 um long and 63 um2 of gate, against the case's 1700 squares, 500 um and 150 um2. Its channel charge is 95.6 fC, about seven times below the case's 0.7 pC. The gate charge of 380 fC is larger, because the depletion charge under the gate returns through the well and not through INM or OUT.

The settle row allows 50 mV on Cf, which is 0.28 pF × 50 mV = 14 fC. The 95.6 fC are 6.8 times that budget, and half of them move OUT by 171 mV. The case's numbers are too large, but its conclusion holds. A switch of 0.3 um by 0.4 um (the shortest hv PFET gate, Gat.a4) moves 0.60 fC, which is 4% of the budget even if all of it reaches INM.

With `tran 0.2n 3u` in place of `tran 2n 3u` in reset_chain_charge.sp the charges change by less than 0.2%.

## Case 2: how long RST stays high

This is a hand calculation. VREF rises through 500 kohm and 1.2 nF, so its time constant is 0.6 ms. Ci is 100 units of 0.28 pF, Cf is one unit, and the noise factor of 1.15 puts Ci + Cf + Cin at 1.15 × 28 pF = 32.2 pF.

| figure | arithmetic | value |
|---|---|---|
| VREF shortfall at 2 ms | 1.65 V × exp(-2 / 0.6) = 1.65 V × 0.0357 | 58.9 mV |
| noise gain | (Ci + Cf + Cin) / Cf = 32.2 pF / 0.28 pF | 115 |
| OUT step from that shortfall | 58.9 mV × 115 | 6.8 V |
| INM time constant while OUT sits at a rail | 50 Mohm × 32.2 pF | 1.6 ms |
| INM from 0 V to 1.65 V with OUT at 3.3 V | 1.6 ms × ln(3.3 / 1.65) | 1.1 ms |
| release time constant once the loop is linear | 50 Mohm × 0.28 pF | 14 us |
| VREF within 0.2 mV of a 1.65 V step | 0.6 ms × ln(1.65 / 0.2e-3) = 0.6 ms × 9.02 | 5.41 ms |
| VREF within 0.2 mV of a 1.8 V step (VDD 3.6 V) | 0.6 ms × ln(1.8 / 0.2e-3) = 0.6 ms × 9.10 | 5.46 ms |
| OUT error left by 0.2 mV on VREF | 0.2 mV × 115 | 23 mV |

The 6.8 V step is far beyond the supply, so OUT goes to a rail after a release at 2 ms. We did not rerun the minutes that Cf then holds OUT at -40 °C. They come from the pseudoresistor figures of DR5.

The 1.6 ms and the plan's 14 us describe two phases. While RST is high and OUT sits at a rail, the loop is open and INM charges through the chain into Ci + Cf + Cin. With VREF near 1.65 V the chain can carry at most (3.3 V - 1.65 V) / 50 Mohm = 33 nA, so INM follows VREF only while VREF rises more slowly than 33 nA / 32.2 pF = 1.0 V/ms. Once OUT leaves the rail the loop is linear and the remaining error decays with R Cf. The case holds.

The 0.2 mV limit leaves 23 mV at OUT, under half of the 50 mV settle window. VREF reaches it 5.46 ms after VDD settles at 3.6 V, so we round the minimum RST pulse up to 5.5 ms, about 9.2 time constants of the VREF source.
