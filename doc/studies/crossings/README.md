# Crossings of the operating ranges

The specification's three corners put the slow process with hot and low supply and the fast process with cold and high supply. The plan asks for one run at the crossings that these corners leave out. crossings.toml includes signoff/preamp.toml and adds four corners.

| corner | process | resistors and capacitors | VDD (V) | temperature (°C) |
|---|---|---|---|---|
| slow_cold | ss | wcs | 3.0 | -40 |
| fast_hot_low | ff | bcs | 3.0 | 85 |
| slow_fast_passives | ss | bcs | 3.0 | 85 |
| fast_slow_passives | ff | wcs | 3.6 | -40 |

`make crossings` runs every bench on the schematic at each of them, with `signoff sim doc/studies/crossings/crossings.toml BENCH --schematic --samples 0 --corner CORNER`, and keeps the output in build/crossings. It is not part of CI. The whole run took 23 s. The figures below come from that run on the hand-sized design.

## Results

| figure | limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| idd_ua | at most 100 | 72.01 | 72.11 | 72.06 | 72.12 |
| vout_offset_mv | | 8.83 | -0.39 | 0.03 | 5.50 |
| gain_2k6_db | at least 37 | 39.959 | 39.947 | 39.948 | 39.960 |
| gain_5k_db | 39 to 41 | 39.959 | 39.947 | 39.948 | 39.960 |
| gain_8k2_db | at least 37 | 39.959 | 39.947 | 39.948 | 39.959 |
| f_low_hz | | 0.00081 | 26.9 | 4.26 | 0.0014 |
| vn_3k_nv | at most 31 | 15.4 | 21.1 | 22.1 | 14.6 |
| vn_1k_nv | stretch, at most 12 | 25.9 | 34.4 | 36.1 | 24.2 |
| pm_deg | at least 60 | 90.1 | 80.4 | 80.2 | 90.6 |
| crossover_hz | | 862,000 | 694,000 | 679,000 | 890,000 |
| pm_reset_deg | | 90.1 | 80.3 | 80.2 | 90.7 |
| settle_ms | at most 1 | 0 | 0 | 0 | 0 |
| ringing_before_mv | | 0.87 | 0.44 | 0.73 | 0.30 |
| fall_step_mv | | 2.21 | 2.96 | 2.55 | 3.26 |
| final_error_mv | | 16.4 | 11.7 | 15.5 | 19.7 |

Every binding row of the hand-sized design holds at all four crossings. These figures and this conclusion belong to that design, and the table holds none of the committed design. The stretch row noise_1k is missed at each of them, as at the specification's corners. The largest offset of OUT, 8.8 mV at slow_cold, comes where the pseudoresistor is highest, so that the rounding current of the cap_cmim units moves OUT furthest. The noise at 3 kHz is worst with the slow process and the fast passives, 22.1 nV/rtHz, above the 21.9 nV/rtHz of the slow corner.

## Seen on the way

A first run without `--samples 0` also ran the 40 mismatch seeds of the mismatch rows at slow_cold, which the specification holds at tt only. The ac bench's operating point did not converge for seed 18 there ("Transient op failed, timestep too small"). We did not follow this further. The mismatch rows and their seeds at tt are met.
