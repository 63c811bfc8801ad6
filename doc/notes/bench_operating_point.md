# Operating point at slow_cold

## 1. Failure

At slow_cold the ac bench of the whole filter gave a 10 MHz trim search in which every even code read as the 20 MHz range, and after a change of unit sizes it stopped with "Transient op failed, timestep too small". Every other operating point of the search failed in dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient operating point.

## 2. Cause

Three causes worked together.

1. The off plates of the shunt banks were held at DC only by a weak-inversion pull-down diode and the leakage of the off switch. At -40 C both are in the teraohm range.
2. The transient fallback takes each source's value at time 0, not its DC value. The range pin's source carries a PWL for the range-change bench, whose value at time 0 was still the 20 MHz level, so the search altered only the DC value and lost bank B whenever the fallback ran.
3. At ss and -40 C the first Newton pass on range_trim_driver fails, and every stepping method that ngspice tries after it fails as well. The driver alone (no banks, no filter) shows this, and so does a single group of it (one crossed NOR pair with its inverters). A 1e16 ohm element on most of its nodes, or a gmin stepping that starts from the beginning, lets it converge. The failure therefore lies in the order of the solver steps and not in a floating node.

## 3. Fix

The benches alter the PWL of the range pin together with its DC value, so a fallback can no longer lose the range.

The shunt-bank plates now have an rhigh pull-down of 1.1 Mohm (banks_pulldown.md), so every node of the filter has a DC path through a kit device. The sign-off configuration no longer sets rshunt, which had put 1 Tohm from every node to ground. Instead it sets noopiter, so that each operating point starts with gmin stepping and skips the failing first pass. No element is added to the circuit. benches/blocks/cap_banks.sp carries the same option.

Without noopiter, the first operating point of the ac search (code 0, 20 MHz range) fell back to a transient operating point, which stopped with "timestep too small". A transient operating point that succeeds also leaves the off plates wrong, at 0.25 V to 0.32 V instead of 0 V, because it ends long before the 15 us to 20 us time constant of a plate. Two other solver settings were tried and dropped. A relative pivot threshold of 1e-8 (pivrel) was enough for the nominal filter but not for the second mismatch sample of the offset bench, and the KLU solver failed on that sample too.

The table lists how the operating points of each run were reached at slow_cold with the option and without rshunt.

| Run | Operating points | Reached by gmin stepping | Transient fallback |
|---|---|---|---|
| ac bench | 34 | 34 | 0 |
| noise bench | 17 | 17 | 0 |
| startup bench | 1 | 1 | 0 |
| offset bench, 30 samples | 30 | 28 | 2 |
| benches/blocks/cap_banks.sp | 11 | 11 | 0 |

## 4. Remaining weakness

Mismatch samples 11 and 12 of the offset bench fail gmin stepping from the start and fall back to a transient operating point, which succeeds. Sample 11 is the reverse of the driver's case: without noopiter its gmin stepping after the failed first pass converges (with rshunt=1e12), and a finer gmin stepping (gminfactor=3) converges it with noopiter as well, at an offset of 3.528 mV against 3.530 mV from the fallback. The offset is a DC figure, so the fallback does not move it. The finer stepping was not kept because it fails the first operating point of the ac search and sample 12. A change to range_trim_driver that lets its first Newton pass converge would remove the need for noopiter and with it these fallbacks.

## 5. Later change

The driver was redrawn without a loop and vcm_buffer was made to sink as well as source (operating_point_cost.md). noopiter has left the sign-off options and benches/blocks/cap_banks.sp, and every operating point, including offset samples 11 and 12 at slow_cold, now converges by dynamic gmin stepping with no transient fallback. Sections 2 to 4 describe the first cut.

## Source of figures

Every figure in this note comes from the schematic netlists of the banks, driver and bias cells with the extracted amplifier. The failures before the fix come from the ac bench at slow_cold (signoff sim signoff/addaf.toml ac --corner slow_cold). The solver trials come from operating-point decks cut from those runs (the decks of the ac bench and of offset samples 2, 11 and 12, with the .control part replaced by a single op), from the driver alone and from one group of it, which are not kept in the repository. The table of section 3 comes from the bench runs named there, at slow_cold.
