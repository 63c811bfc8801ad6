# Q enhancement of the biquads

## 1. Failure

The first filter run used the ideal capacitor ratios of the plan (biquad 1 C1 6.46 pF and C2 2.45 pF, biquad 2 C1 15.6 pF and C2 1.02 pF at code 7). The ac bench gave a peaking of 0.31 dB at tt and 0.48 dB at slow_hot in the 20 MHz range, against the limit of 0.5 dB. A second-order fit of each section's response at tt, code 7 (fit over 100 kHz to 40 MHz of the two section transfer functions) gave the following pole frequencies and Q values.

| Section | Planned Q | Fitted f0 | Fitted Q |
|---|---|---|---|
| Biquad 1 | 0.541 | 18.78 MHz | 0.585 |
| Biquad 2 | 1.307 | 18.53 MHz | 1.494 |

## 2. Cause

Both sections run with a finite loop gain near the cutoff. The amplifier's unity-gain frequency in the loop is 360 MHz to 470 MHz at tt, and the virtual ground carries the input pairs and the C2 switches (0.4 pF to 3 pF), so the excess phase of the loop raises Q. At slow_hot the gain-bandwidth is lower and the enhancement larger.

## 3. Fix

The capacitor ratios are predistorted, at constant C1 C2, by half of the Q error seen at tt in each section: the Q target of biquad 1 is scaled by 0.962 and that of biquad 2 by 0.935. Half of the correction was chosen because the full correction left a droop of 0.8 dB at 0.7 of the cutoff at tt, and fast_cold, where the gain-bandwidth is highest, would droop further.

The lower Q also lowers the -3 dB frequency of the whole filter, to 18.7 MHz at code 7 at tt, which moved the trim search to code 5 there and left only one code of margin at slow_hot. Every unit was therefore scaled by 0.934 to put code 7 back on 20 MHz at tt. The C2 switch widths follow the C2 units so that Ron C is unchanged. The following table gives the units after this step.

| Bank | Unit side first cut (um) | Unit side after this step (um) | Switch width (um) |
|---|---|---|---|
| Biquad 1 C1 | 13.34 | 12.64 | 5 |
| Biquad 1 C2 | 8.20 | 8.08 | 12 |
| Biquad 2 C1 | 20.76 | 19.39 | 12 |
| Biquad 2 C2 | 5.27 | 5.27 | 6 |

Bank B copied these units, so the 10 MHz range took the same correction with about half the Q rise and came out over-damped. Bank B now has units of its own and bank A's correction is centred between slow_hot and fast_cold, as described in shape_retune.md, which lists the units now in spice/addaf.spice.

## 4. Result

The ac bench (signoff sim at each corner, schematic) then gives the following figures in the 20 MHz range.

| Corner | Code picked | Cutoff error | Cutoff at code 7 | Peaking |
|---|---|---|---|---|
| tt | 7 | -0.10 % | 19.98 MHz | 0 dB |
| slow_hot | 2 | +2.12 % | 16.18 MHz | 0.07 dB |
| fast_cold | 13 | -0.76 % | 24.83 MHz | 0 dB |

At tt a first trial with the intermediate units (before the scaling) was 0.37 dB down at 0.7 of the cutoff, against 0.24 dB for an ideal Butterworth response.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. The peaking before the fix and the table of section 4 come from the ac bench (signoff sim at each corner). The fitted pole frequencies and Q values and the droop at 0.7 of the cutoff come from a design-time AC deck of the whole filter at tt, code 7, whose section transfer functions were fitted by least squares, and which is not kept in the repository.
