# Retune of the capacitor units for the Butterworth shape

## 1. Failure

The ac bench compares each range's response with the Butterworth magnitude of its own measured cutoff, from 100 kHz to 1.5 times that cutoff (shape_10m and shape_20m, at most 0.5 dB at every corner, 0.2 dB the aim at tt). With bank B a copy of bank A the 10 MHz range missed at every corner and the 20 MHz range came close to the limit at fast_cold. The table gives the figures at the code picked by the trim search of each corner, with the rhigh pull-down already in place.

| Corner | Code | shape20 (dB) | shape10 (dB) |
|---|---|---|---|
| tt | 7 | 0.195 | 0.952 |
| slow_cold | 3 | 0.056 | 0.900 |
| slow_hot | 2 | 0.250 | 0.805 |
| fast_cold | 13 | 0.490 | 1.084 |

## 2. Cause

The capacitor ratios of bank A were predistorted against the Q rise that the amplifier's finite gain-bandwidth causes in the 20 MHz range. Bank B copied bank A, so the 10 MHz range took the same correction with about half of the rise and ended over-damped. A second-order fit of each section at tt gave the high-Q section 7 % below its nominal Q (1.307) in the 10 MHz range. The 20 MHz correction had been set at tt, while the rise scales with 1/GBW, so fast_cold (highest GBW, least rise) read 0.49 dB and slow_hot 0.25 dB.

## 3. Fix

Both bank cells take a unit of their own for bank B (cwb, clb), passed by mfb_biquad as c1wb, c1lb, c2wb and c2lb and set per biquad in spice/addaf.spice. The fixed part and the binary groups of each bank keep one unit, so the trim steps are unchanged and the code stays monotonic in both ranges.

The section responses of both ranges were simulated at the four corners at the picked codes and fitted with a second-order section plus a third-order residual. Scaling each fitted section's Q and pole frequency predicted the shape figure of any unit change at every corner. The Q changes below were chosen to balance slow_hot against fast_cold in the 20 MHz range and to bring the 10 MHz range to its Butterworth Q. Every change was made at constant pole frequency of the range's tt cutoff at code 7, so C1 scales with Q/f and C2 with 1/(Q f). Bank A sets the 20 MHz range, and bank B makes up the difference to the 10 MHz total.

| Range | Biquad 1 Q | Biquad 2 Q | Frequency scale |
|---|---|---|---|
| 20 MHz | unchanged | +1.0 % | 0.995 |
| 10 MHz | +1.5 % | +6.0 % | 0.961 |

The following table gives the resulting units. Every unit is a square on the 0.005 um grid of cap_cmim, well inside its 1.14 um minimum width and 5625 um2 maximum area. The switch widths are unchanged. Bank B's shunt unit of biquad 2 is 17 % above bank A's and 4 % above the first cut, so its Ron C scales from 0.043 ns to about 0.045 ns at slow_cold, inside the 0.05 ns target. The other bank B units stay within 1.5 % of the first cut.

| Bank | Unit side before (um) | Bank A now (um) | Bank B now (um) |
|---|---|---|---|
| Biquad 1 C1 | 12.64 | 12.67 | 13.30 |
| Biquad 1 C2 | 8.08 | 8.10 | 8.26 |
| Biquad 2 C1 | 19.39 | 19.535 | 21.16 |
| Biquad 2 C2 | 5.27 | 5.255 | 5.185 |

## 4. Result

The ac bench gives the following figures with the new units. The fit had predicted 0.07, 0.37 and 0.36 dB for the 20 MHz range at tt, slow_hot and fast_cold. The trim search stays monotonic in both ranges at every corner.

| Corner | Code 20 MHz | Cutoff error 20 MHz | Code 10 MHz | Cutoff error 10 MHz | shape20 (dB) | shape10 (dB) |
|---|---|---|---|---|---|---|
| tt | 7 | -0.05 % | 7 | -0.15 % | 0.067 | 0.033 |
| slow_cold | 3 | +0.27 % | 3 | -0.00 % | 0.094 | 0.021 |
| slow_hot | 2 | +2.24 % | 2 | +1.92 % | 0.370 | 0.087 |
| fast_cold | 13 | -0.82 % | 13 | -0.87 % | 0.357 | 0.143 |

The 20 MHz range is now limited by the spread of the gain-bandwidth, 0.37 dB at both extremes. A 0.5 % error of the high-Q section's Q moves one extreme by about 0.06 dB, so about 1 % of Q is left before the 0.5 dB limit at either extreme.

## Source of figures

Every figure in this note comes from the schematic netlists of the banks, driver and bias cells with the extracted amplifier. The table of section 4 comes from the ac bench at each corner (signoff sim signoff/addaf.toml ac --corner CORNER). In the table of section 1 the tt row comes from the ac bench and the other rows from design-time AC decks of the whole filter at the four corners at codes 7, 3, 2 and 13, which wrote both section responses and are not kept in the repository. The same decks gave the fitted Q values and the predicted figures, and at tt they agree with the ac bench to 0.001 dB.
