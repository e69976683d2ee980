# Crossings

The limits file holds five corners. The specification's ranges also allow crossings that none of them names, and each block's shortest bench was run once at those before the corners were closed. `make crossings` runs them outside CI: the pattern bench for the control, decoder, write drivers and array, the read bench for the column, the snm bench for the bitcell, the offset bench for the sense amplifier (30 mismatch samples), and the leakage bench for the array in hold.

| Run | Corner | Process | Supply | Temperature | Resistor and capacitor corners |
|---|---|---|---|---|---|
| slow_cold | slow | ss | 1.08 V | -40 C | wcs |
| low_hot | fast, fs, sf | ff, fs, sf | 1.08 V | 105 C | bcs for fast, typical for fs and sf |
| sf_high_hot | sf | sf | 1.32 V | 105 C | typical |
| passives | ss_passives_fast | ss | 1.08 V | 105 C | bcs |
| passives | ff_passives_slow | ff | 1.32 V | 105 C | wcs |

The first three use `signoff sim signoff/weyrbl.toml ... --corner ... --at ...`, and the passives runs use `crossings/weyrbl_crossings.toml`, which includes the project's configuration and adds the two corners, so CI never runs them. Every figure below comes from the schematic with estimated wire loads, since the runs were made from a copy of the project taken before the column's extraction replaced its schematic in the array benches. The runs wrote their tables under `build/crossings/RUN/spec/`. Their pattern deck was older than the one CI runs now: reltol 1e-3 and a step of up to 1 ns in the first three runs, and in the passives runs a step of up to 200 ps with a 1 TOhm shunt and a gmin of 1e-11 S on every node. The design failure note on 'timestep too small' tells why the deck has changed since.

## Results

The read rows were run before the timed row pulse and the retention mode, and no longer describe the circuit.

| Figure | slow_cold | low_hot fast | low_hot fs | low_hot sf | sf_high_hot | ss_passives_fast | ff_passives_slow | Limit |
|---|---|---|---|---|---|---|---|---|
| Pattern bit errors | 0 | did not run, see below | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, ns | 2.89 | 2.81 | 2.80 | 2.83 | 2.88 | 2.83 | 2.88 | at most 6 |
| Sense window, mV | 264 | 270 | 267 | 267 | 271 | 270 | 266 | at least 150 |
| Bitline shift, mV | 0.004 | 0.046 | 0.018 | 0.28 | 0.004 | 0.50 | 0.003 | at most 15 at fast |
| Hold SNM, least of 30, mV | 462 | 376 | 387 | 403 | 478 | 462 (at -40 C) | 489 (at -40 C) | at least 180 at slow and -40 C |
| Offset sigma, 30 samples, mV | 5.17 | 5.95 | 5.78 | 5.60 | 6.01 | 5.48 | 6.41 | at most 10 |
| Hold leakage per bit, nA | 0.0035 | 12.0 | 3.2 | 2.6 | 3.1 | 0.0093 at 25 C, 0.27 at 105 C | 0.86 at 25 C, 14.0 at 105 C | 1.5 at fast and 25 C, 20 at 105 C (stretch) |

The snm rows of the passives runs keep the row's -40 C, and their leakage rows keep 25 C for the specification's row and the corner's 105 C for the stretch row, as the table says. The hold leakage row of the specification applies at 25 C. At 105 C the figures are held to the stretch row's 20 nA, which every crossing meets, and the table prints them as misses of the 25 C row only because `--at temp=105` overrode that row's temperature.

The first slow_cold offset run used the bench as it was before its other fifteen sense amplifiers were set to read 1, with their bitlines 550 mV under VDD, and gave a mean of -20 mV and a sigma of 5.14 mV. The table gives its rerun with the bench as it stands (`signoff sim signoff/weyrbl.toml offset --corner slow --at temp=-40`), with a mean of +25 mV and a sigma of 5.17 mV. The means of the other runs lie between +20 and +22 mV, the shift that the other columns' data causes (see the datasheet).

## The pattern bench at fast, 1.08 V and 105 C

The pattern bench stopped 0.45 ns after the first clock edge with 'timestep too small' at a node inside the bench's own clock buffer (sg13g2_buf_8), so that crossing gave no figure. The same run with the maximum step held to 200 ps, or with reltol at 1e-4 in place of 1e-3, went past the edge, and the pattern deck now holds its step to 200 ps. The case is kept as the project's row `pattern_fast_low_supply` in `signoff/weyrbl.toml`, which CI runs, so the figure for this crossing is that row's in the README.
