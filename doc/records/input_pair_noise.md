# Input pair against the noise stretch row

Attempts on the stretch row input_noise (at most 300 uV rms from 1 Hz to 1 kHz, a .noise estimate) by resizing the comparator's input pair xa and xb (both the same) and the mirror load xlm and xlo in cells/comparator.spice. Bench noise, schematic (`signoff sim signoff/henmark_trip.toml noise --corner C --schematic`), every other device as in the design. The design's own pair, 0.3u/10u, gives 461 uV at typical on the schematic and 458, 433 and 497 uV on the extracted core (CI run).

| pair | load | typical | slow_cold | fast_hot | injection at fast_hot |
|---|---|---|---|---|---|
| 0.3u/10u | 0.5u/150u | 461 | | | 0.563 pA (CI run, extracted core) |
| 0.3u/40u | 0.5u/150u | 399 | | | |
| 0.3u/100u | 0.5u/150u | 389 | | 370 | |
| 0.6u/20u | 0.5u/150u | 343 | | | |
| 0.6u/60u | 0.5u/150u | 337 | | 337 | |
| 1.2u/40u | 0.5u/150u | 297 | | | |
| 1.2u/40u | 2u/150u | 300 | | | |
| 0.3u/10u | 2u/150u | 461 | | | |
| 2u/10u | 0.5u/150u | 293 | 271 | 316 | |
| 3u/10u | 0.5u/150u | 281 | 259 | 304 | |
| 4u/10u | 0.5u/150u | 274 | 252 | 298 | 8.12 pA (bench injection, schematic, junctions scaled with W) |

Noise in uV rms at the comparator input. The load does not matter, and a longer pair helps little. The pair's flicker noise falls with its width, and 300 uV at fast_hot needs about 4 um. The pair's junctions leak into VDIV in proportion to the same width: at 4 um the injection row (at most 1 pA, so that the held divider droops by less than the trim step between refreshes) reads 8.1 pA at fast_hot, and at the design's 0.3 um it already reads 0.56 pA, so the width can grow by no more than about 1.7 times. Even 0.6u/20u, just beyond that width, gives 343 uV at typical. The stretch row is therefore out of reach while the injection row holds.
