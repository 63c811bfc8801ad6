# Feedback switch finger width

## 1. Failure

The feedback switches were first drawn in 2n fingers of sw/2. At slow_cold the biquad 2 bank (3 um fingers) measured Ron x C = 0.12 ns on group bb, above the 0.1 ns target, although a 5 um finger device had promised 0.085 ns.

## 2. Cause and fix

At 0.54 V of gate drive the overdrive is only about 0.1 V, and the threshold of the L = 0.4 um device rises by about 10 mV per step from 6.5 um to 5 um to 3 um fingers. The switches are now drawn with one finger of sw per unit, which brings biquad 2 to 0.099 ns and biquad 1 to 0.093 ns.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by design-time single-group decks of cap_bank_feedback, not kept in the repository. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
