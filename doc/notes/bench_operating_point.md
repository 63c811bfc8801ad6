# Operating point at slow_cold

## 1. Failure

At slow_cold the ac bench of the whole filter gave a 10 MHz trim search in which every even code read as the 20 MHz range, and after a change of unit sizes it stopped with "Transient op failed, timestep too small". Every other operating point of the search failed in dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient operating point.

## 2. Cause

Two causes worked together.

1. The off plates of the shunt banks are held at DC only by the weak-inversion pull-down diode and the leakage of the off switch. At -40 C both are in the teraohm range, so the Jacobian is nearly singular at those nodes and the stepping methods fail.
2. The transient fallback takes each source's value at time 0, not its DC value. The range pin's source carries a PWL for the range-change bench, whose value at time 0 was still the 20 MHz level, so the search altered only the DC value and lost bank B whenever the fallback ran.

## 3. Fix

The benches now alter the PWL of the range pin together with its DC value. The sign-off configuration sets rshunt=1e12, a 1 Tohm shunt from every node to ground, which gives the solver a DC path and moves no figure: against the smallest unit capacitor it acts below 1 Hz. With it the operating points at slow_cold converge directly, and the 10 MHz search at slow_cold is monotonic (code 3, +0.14 %).

The pull-down itself stays as drawn. A resistive pull-down of about 1 Mohm would give the plates a defined DC level without the option, and is listed as open in signoff/pending (shunt_bank_pulldown).

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout, and was made by the ac bench at slow_cold (signoff sim signoff/addaf.toml ac --corner slow_cold) before and after the fix.
