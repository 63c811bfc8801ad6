# Shunt bank off-plate pull-down

## 1. Failure

The first pull-down for an off plate of cap_bank_shunt was a long NMOS with its gate at vdd. A resistance of 1 Mohm needs a 0.3 um wide channel about 150 um long, and its gate capacitance (about 0.4 pF) hangs on the plate through the distributed channel resistance. In a single-unit test of biquad 2 the off group still showed 55 fF to 80 fF and 270 kohm to 375 kohm at node X at 10 MHz, against 9 fF with the switch alone. Nine off groups would add about 0.6 pF, which is about 10 % of C1 in biquad 1 (an estimate from the single-unit figures), so the off groups were not open at the cutoff.

## 2. Fix

Every strong-inversion device with 1 Mohm of channel has this channel capacitance, so the pull-down was changed to a diode-connected NMOS (W/L = 0.3/1 um) that only conducts in weak inversion. It adds under 1 fF to the off group and over 5 Mohm at every corner. The vdd port of the cell is no longer used but is kept for the port order.

## 3. Remaining weakness

A plate that has been off since power-up is lifted towards vcm by the top plate. The diode pulls it down to about 0.34 V within 10 us at slow_cold, after which it drifts down slowly (0.27 V after 100 us), so a first range change can still give a common-mode step at node X of up to about 0.4 times that voltage. A plate that has once been on stays at 0 V because every leakage path goes to vss.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by design-time single-unit decks of biquad 2's shunt bank, not kept in the repository. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
