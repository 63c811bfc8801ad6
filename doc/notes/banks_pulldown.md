# Shunt bank off-plate pull-down

## 1. Design

Every switched group of cap_bank_shunt has an always-on rhigh resistor from its plate to vss (RPA0 to RPB3, w 0.5 um, l 338.1 um, body vss). An off plate therefore rests at 0 V, as it does when its switch is on, and a range or code change gives no common-mode step at node X. The fixed 17 units of bank A have no plate of their own and need none.

The resistance is chosen so that the pull-down is open beside a unit at the cutoff and still settles a plate well before a range change can follow power-up. The following table gives the simulated resistance of one pull-down at each corner. The kit's model reads about 10 % above the symbol's formula because it narrows the resistor twice by 0.04 um.

| Corner | Resistance |
|---|---|
| tt | 1.10 Mohm |
| slow_cold | 1.59 Mohm |
| slow_hot | 1.09 Mohm |
| fast_cold | 0.96 Mohm |
| ff, 125 C, 1.08 V, passives bcs | 0.65 Mohm |

rhigh is used at its minimum width because its parasitic capacitance hangs on the off plate, in series with the off group. At the same resistance rhigh puts 16.1 fF on the plate and rppd (w 0.5 um, l 1946 um) 92.5 fF, both read at 10 MHz.

## 2. Earlier pull-downs

The first pull-down was a long NMOS with its gate at vdd. A resistance of 1 Mohm needs a 0.3 um wide channel about 150 um long, and its gate capacitance (about 0.4 pF) hangs on the plate through the distributed channel resistance. In a single-unit test of biquad 2 the off group still showed 55 fF to 80 fF and 270 kohm to 375 kohm at node X at 10 MHz, against 9 fF with the switch alone. Every strong-inversion device with 1 Mohm of channel has this channel capacitance, so a long device in triode was not taken up again.

The second was a diode-connected NMOS (W/L = 0.3/1 um) that conducts only in weak inversion. It added under 1 fF, but at -40 C it and the off switch held the plate through teraohms. The operating point then needed the simulator option rshunt, and a plate that had been off since power-up was left at about 0.34 V after 10 us at slow_cold.

## 3. Effect at node X

Each off group adds about 1/R at node X, because its unit impedance at the cutoff is far below R. The table gives the parallel resistance at node X of biquad 2's shunt bank at code 0 in the 20 MHz range, where all nine switched groups are off.

| Corner | R at 1 MHz | R at 20 MHz | C at 1 MHz |
|---|---|---|---|
| tt | 126 kohm | 124 kohm | 10.40 pF |
| slow_cold | 186 kohm | 184 kohm | 11.31 pF |
| slow_hot | 107 kohm | 106 kohm | 11.40 pF |
| fast_cold | 114 kohm | 111 kohm | 9.47 pF |

Against the 1.5 mS of the three 2 kohm resistors at node X this is under 0.8 %, and its small damping of each section is included in the unit retune (shape_retune.md). The plate of the largest group (bb of biquad 2, 11.5 pF) settles with a time constant of about 13 us at tt and 20 us at slow_cold.

## 4. Operating point

With the pull-down every plate has a DC path through a kit device, and rshunt is removed from the sign-off configuration and from benches/blocks/cap_banks.sp. The operating point at slow_cold then needed the solver option noopiter, for a reason in the first range_trim_driver that is unrelated to the plates (bench_operating_point.md); the loop-free driver has since removed that option (operating_point_cost.md). The ac, noise and startup benches and the bank's block bench converge at slow_cold by gmin stepping, and the plates read 0 V to within 1e-15 V.

## Source of figures

Every figure in this note comes from the schematic netlists. The resistances and plate capacitances of section 1 come from a design-time deck of one rhigh and one rppd resistor at each corner (operating point at 0.3 V and AC at 10 MHz), which is not kept in the repository. The table of section 3 comes from benches/blocks/cap_banks.sp (scripts/run_block_bench.sh benches/blocks/cap_banks.sp CORNER) with the current units of both biquads. The figures of the long NMOS and of the diode in section 2 come from design-time single-unit decks of biquad 2's shunt bank, not kept in the repository. The operating points of section 4 come from signoff sim of the ac, noise and startup benches at slow_cold.
