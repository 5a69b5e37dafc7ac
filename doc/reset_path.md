# Reset path

The reset path MR connects OUT to INM across Cf while RST is high. We need it because the pseudoresistor alone takes minutes to release the charge left on Cf at -40 °C. At ff and -40 °C the pair carries 1.8 fA at 0.3 V, and OUT needs 232 s to come within 0.1 V of VREF (DR5). The settle row asks for OUT within 50 mV of VREF 1 ms after RST falls.

The path is not a hard switch. A short across Cf turns the op-amp into a unity-gain follower, and Cc is sized for a feedback factor near 1/115, so the follower would ring or oscillate while RST is high (DR10). With a reset resistance R the feedback factor falls from 1 to Cf/(Ci + Cf + Cin) between the pole 1/(2 pi R (Ci + Cf + Cin)) and the zero 1/(2 pi R Cf). We keep that zero at least ten times below the normal crossover near 125 kHz. For Cf of 0.28 pF this needs R of about 50 Mohm, which puts the zero at 11 kHz. The path is a chain of long, narrow hv PMOS devices in the cell preamp_pseudo, beside the pseudoresistor pair.

| pin | use |
|---|---|
| OUT | one end of the chain |
| INM | the reset switch, between the chain's other end and the summing node |
| RST | active high, closes the reset switch |
| VDD | N-well of the chain |
| VSS | gate of the chain, which is always on |

## Normal operation

While RST is low the reset switch is open and the chain hangs from OUT alone. The pseudoresistor sets the DC level of INM, and the loop sees only the switch's junction and overlap capacitance on INM. That capacitance adds to Cin, and the switch's off-state leakage sits in parallel with the pseudoresistor. Neither is simulated yet. The leakage matters most at 85 °C, where the pseudoresistor is down to 1.4e9 ohm at 0.6 V.

## Power-up and overload

RST is high while VDD comes up and after an overload. The switch connects the chain to INM, and the op-amp drives INM towards VREF through about 50 Mohm.

The release has two phases. While OUT sits at a rail the loop is open, and INM charges through the chain into Ci + Cf + Cin, about 32 pF, with a time constant of 1.6 ms. From 0 V with OUT at 3.3 V, INM reaches 1.65 V after about 1.1 ms. Once OUT leaves the rail the loop is linear, and the remaining error decays with R Cf of about 14 us. These figures treat the chain as a linear 50 Mohm. With a volt or more across it the chain is not linear, and only the settle bench will give the real release time.

## Rule 1: only a minimum-size switch is clocked

The chain stays on at all times. A single minimum-size switch between the chain and INM is the only device that RST drives.

We clock only the switch because of the chain's channel charge. When a device turns off, its channel charge leaves through source and drain, and the part that reaches INM lands on Cf. The settle row allows 50 mV on the Cf in use, so the charge budget at INM is 50 mV × Cf, 14 fC for the hand-sized Cf of 0.28 pF. A larger Cf raises the budget in proportion.

| device | resistance | channel charge | OUT step on 0.28 pF |
|---|---|---|---|
| chain, W 0.3 um, L 210 um | 50.1 Mohm | 95.6 fC | 171 mV for half of it |
| switch, W 0.3 um, L 0.4 um | 57 kohm | 0.60 fC | 2.2 mV for all of it |

Both rows come from reset_chain_charge.sp at tt and 27 °C, with the gate stepped from 0 V to 3.3 V, the bulk at 3.3 V and source and drain at 1.65 V. In that bias the chain has 0.36 V of overdrive and 71 kohm per square (reset_chain_resistance.sp, tt, 27 °C). If the chain were clocked, half of its charge would use the settle window more than three times over. The switch uses 4% of the budget even if all of its charge reaches INM. The decks and their figures lie in doc/studies/issue7.

The switch's flavour and how RST drives its gate are left to the part *Sizing as code, part 3: the loop model, the loop and settle benches, and the reset path*. The charge figure above is for an hv PMOS, and any switch that is used has to be simulated against the same budget.

## Rule 2: how long RST stays high

RST stays high until VREF is within 0.2 mV of its final value, and for at least 5.5 ms after VDD reaches its final value.

After release the loop amplifies any remaining rise of VREF by (Ci + Cf + Cin)/Cf, about 115. A shortfall of 0.2 mV gives 23 mV at OUT, under half of the 50 mV settle window. A release at 2 ms leaves VREF 58.9 mV low, which would drive OUT 6.8 V and so into a rail, where Cf holds it for minutes at -40 °C (DR5). VREF comes from outside through 500 kohm and 1.2 nF, a time constant of 0.6 ms. It is within 0.2 mV of a 1.65 V step after 5.41 ms and of a 1.8 V step (VDD at 3.6 V) after 5.46 ms. We round this up to 5.5 ms, about 9.2 time constants of the VREF source. The same pulse covers the 1.1 ms that INM needs to reach VREF through the chain. The arithmetic is in the study notes beside the decks.

The settle bench runs with this shortest pulse of 5.5 ms and with VREF fed through 500 kohm and 1.2 nF. settle_ms counts from the fall of RST.

## Status

Neither rule is built or simulated in a bench yet. The chain, the switch, preamp_pseudo and the settle bench belong to the part *Sizing as code, part 3: the loop model, the loop and settle benches, and the reset path*, and the pending list keeps unbuilt:cell:reset_switch and preamp:spec:settle open until then. The figures above come from single kit devices at tt, 27 °C and 3.3 V, and from hand arithmetic. The chain's resistance at the other corners and over 3.0 V to 3.6 V is not simulated yet. That part has to show that the zero stays ten times below the crossover over that spread.
