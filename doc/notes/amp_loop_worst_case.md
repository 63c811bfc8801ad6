# mnmc_amp Differential Loop Worst Case

## 1. Design

The differential loop is closed by the multiple-feedback network of each biquad. Above a few tens of MHz the feedback factor is set by C2 against the input capacitance of the amplifier, which is 0.61 pF per side at tt. The loop gain is measured with Middlebrook double injection at the virtual grounds, over both biquads, both ranges, C2 at 0.71, 1.0 and 1.33 of nominal, and the four corners.

## 2. Failure

The worst case was expected at the smallest C2 of biquad 2 in the 20 MHz range. The simulations show the opposite, because a larger C2 raises the feedback factor and with it the loop crossover. The worst case is biquad 2 in the 10 MHz range with C2 at 1.33 of nominal (2.71 pF), where the feedback factor is about 0.8. With Cm2 equal to Cm1 at 1 pF the phase margin there was 51 deg at tt and 41 deg at fast_cold. The feedforward path, whose gain-bandwidth is gmf over Cm2, was then as fast as the main path and held the open-loop gain up near the crossover.

## 3. Fix

Cm2 was raised to 1.5 pF, so that gmf over Cm2 stays below gm1 over Cm1, and Cm1 was set to 0.85 pF for a gain-bandwidth of 0.8 GHz at tt. Rz is 115 ohm. With 60 ohm the worst case falls to 48 deg at tt, and with 150 ohm to 47 deg at fast_cold. The following table gives the worst-case and nominal phase margins that result.

| Case | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Biquad 2, 10 MHz, C2 at 1.33 (deg) | 64.9 | 67.7 | 69.4 | 56.3 |
| Biquad 2, 20 MHz, C2 at 0.71 (deg) | 81.3 | 84.1 | 83.8 | 78.2 |
| Biquad 2, 20 MHz, nominal (deg) | 75.8 | 79.1 | 78.5 | 71.3 |

Biquad 1, which drives the next biquad's 2 kohm input instead of 2 pF, has at least 78 deg in every case. The gain margin of the worst case is 17 dB at tt and 15 dB at fast_cold.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by design-time decks of biquad 2 and biquad 1 with nominal kit resistors and capacitors, not kept in the repository, which swept C2 at 0.71, 1.0 and 1.33 of nominal at the four corners; the filter-level stability bench (benches/stability.sp) gives the signed-off figures. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
