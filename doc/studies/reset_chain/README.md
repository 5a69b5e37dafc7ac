# Reset chain at the corners and at the rails

We ran chain_rails.sp, the reset chain of the design file (four sg13_hv_pmos of 0.3 um by 50 um, gates on VSS, well on VDD) without its switch, on ngspice-45. The deck sets INM at half the supply and OUT 10 mV above it, then OUT at VSS and at VDD, and prints the resistance near INM and the current from OUT into the chain at each rail. A negative current flows from INM into OUT.

## Running the deck

The deck holds the typical corner. For another corner we replace the library, the temperature and vdd, as the loop below does.

```
export PDK=ihp-sg13g2
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
for corner in "tt 27 3.3" "ss 85 3.0" "ff -40 3.6" "tt -40 3.3" "tt 85 3.3" "ss -40 3.0" "ff 85 3.0"; do
    set -- $corner
    sed -e "s/mos_tt/mos_$1/; s/^.temp 27/.temp $2/; s/vdd=3.3/vdd=$3/" chain_rails.sp > corner.sp
    ngspice -b corner.sp | grep -E '^(chain_mohm|out_)'
done
```

## Results

| process | temperature (°C) | VDD (V) | chain near INM (Mohm) | OUT at VSS (nA) | OUT at VDD (nA) |
|---|---|---|---|---|---|
| tt | 27 | 3.3 | 45.9 | -3.14 | 149 |
| ss | 85 | 3.0 | 86.5 | -1.23 | 93.3 |
| ff | -40 | 3.6 | 25.4 | -7.53 | 239 |
| tt | -40 | 3.3 | 39.4 | -3.20 | 188 |
| tt | 85 | 3.3 | 50.9 | -3.19 | 124 |
| ss | -40 | 3.0 | 82.3 | -0.83 | 141 |
| ff | 85 | 3.0 | 52.9 | -2.85 | 108 |

The chain is not symmetric at the rails. With OUT at VDD every device has its source near VDD and conducts well. With OUT at VSS the devices next to OUT have little gate drive, since their gates sit on VSS too, and the chain carries only 0.8 nA to 7.5 nA. INM then moves at 0.03 V/ms to 0.2 V/ms on its 32 pF.

## Leakage of the open switch

switch_leakage.sp holds the reset switch of the design file open at ff and -40 °C, with RST on VSS and both diffusions at 1.8 V, half of 3.6 V. It runs as it stands, with the same .spiceinit.

| figure | value |
|---|---|
| current out of INM into the switch | 15.3 aA |

The drain and source currents are equal, so this is the diffusions' leakage to the substrate and not channel current. At fast the pseudoresistor lies above 1e13 ohm, and these 15 aA move OUT by a few mV. The op bench gives V(OUT) - VREF of 5.50 mV at fast with the switch and -0.31 mV without it, and -0.31 mV again with the switch's body moved onto INM.
