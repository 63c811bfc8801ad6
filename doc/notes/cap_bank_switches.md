# Capacitor bank switches

## 1. Design

Each MFB biquad side contains one shunt bank (C1, node X to vss) and one feedback bank (C2, virtual ground vg to amplifier output). Both are built from a unit Cu = C/24 of cap_cmim. Bank A holds 17 fixed units and binary groups of 1, 2, 4 and 8 units, so code 7 gives 24 units. Bank B has the same groups, with a unit of its own (parameters cwb and clb), and its 17-unit group (bb) follows range_sel while its binary groups follow range_sel AND trim[i]. Bank B roughly doubles C in the 10 MHz range.

In cap_bank_shunt every switched group is an NMOS of minimum length from its plate to vss, with the drain (inner diffusion) on the plate. An off plate is held at 0 V by an always-on rhigh pull-down of 1.1 Mohm (banks_pulldown.md). In cap_bank_feedback the bottom plate (c1) of every unit is on out. A switched unit ends on a free plate that is connected to vg by an NMOS of L = 0.4 um (gate on_x, drain on vg), helped by a small PMOS (gate off_x, body vdd). A small NMOS (gate off_x) shorts the plate of an off unit to out. The vdd port of cap_bank_shunt is kept for the port order but is not connected.

range_trim_driver decodes on_a[i] = trim[i], on_bb = range_sel and on_b[i] = range_sel AND trim[i]. It is nine instances of one cell, driver_group, whose size parameter units scales the on buffer with the group's switch width. The cell has no loop. A NAND of its two inputs gives enable_b, and an inverter chain of L = 0.5 um devices gives a late copy of it. The on output is driven from NOR(enable_b, late_b), so it rises only after the late copy has risen too, and the off output from NOR(enable, late), so it rises only after both copies have fallen. Each edge of the input therefore turns the conducting side off at once and the other side on one chain delay later, which is the break-before-make gap. Two inverters buffer each output. The driver is static CMOS with no static current.

The first driver held its gap with a cross-coupled NOR pair in each group, fed back from the buffered outputs. Those latches made the whole filter's operating point fall back to source stepping (operating_point_cost.md), so the gap is now set by the chain alone and is checked at every corner by the own row driver_gap.

## 2. Instantiation

The figures in this note were taken with the first-cut units below, which gave the nominal capacitors of the plan, and with bank B equal to bank A. The units now instantiated in spice/addaf.spice differ from them by up to 7 % in bank A and 4 % in bank B after the Q predistortion, the re-centring of the trim and the retune of the 10 MHz range, described in filter_q_enhancement.md and shape_retune.md. Unit sizes are the smallest squares on a 10 nm grid that give C/24 with the kit's 1.5 fF/um2 and 40 aF/um.

| biquad | cell | cw, cl (um) | Cu typ (pF) | sw (um) |
|---|---|---|---|---|
| 1 | cap_bank_shunt | 13.34 | 0.2691 | 5 |
| 1 | cap_bank_feedback | 8.20 | 0.1022 | 12 |
| 2 | cap_bank_shunt | 20.76 | 0.6498 | 12 |
| 2 | cap_bank_feedback | 5.27 | 0.0425 | 6 |

A group of n units has a main switch of width n x sw. The shunt switch is drawn in 2n fingers of sw/2, the feedback switch in n fingers of sw, because fingers below about 5 um raise the threshold of the L = 0.4 um device by 10 to 20 mV, which is a large share of its 0.1 V overdrive.

## 3. Switch resistance at slow_cold

Ron was measured on group bb (17 units) as the real part of the admittance difference between range 1 and range 0 at code 0 and 200 MHz, and is scaled by 17/n for the other groups. Ron x C is the same for every group because width and capacitance both scale with n. The unit capacitance is taken at cap_wcs (1.1 x typical).

| bank | n = 1 | n = 2 | n = 4 | n = 8 | n = 17 | Ron x C (ns) | target (ns) |
|---|---|---|---|---|---|---|---|
| biquad 1 C1 | 156 ohm | 78 ohm | 39 ohm | 19.6 ohm | 9.2 ohm | 0.046 | 0.05 |
| biquad 2 C1 | 60 ohm | 30 ohm | 15 ohm | 7.5 ohm | 3.5 ohm | 0.043 | 0.05 |
| biquad 1 C2 | 824 ohm | 412 ohm | 206 ohm | 103 ohm | 48.5 ohm | 0.093 | 0.1 |
| biquad 2 C2 | 2.12 kohm | 1.06 kohm | 531 ohm | 266 ohm | 125 ohm | 0.099 | 0.1 |

The feedback switches have little headroom. The gate drive at slow_cold is vdd - vcm = 0.54 V. With 0.54 V of source-to-bulk bias the threshold of the L = 0.4 um switch is 0.42 V to 0.44 V (depending on finger width), so the overdrive is only 0.10 V to 0.12 V. The PMOS is off at that corner. L = 0.4 um was chosen because Ron per width is flat between 0.4 and 0.5 um, while the channel capacitance per width is 20 % lower than at 0.5 um. Shorter lengths lose to the rising threshold (L = 0.13 um gives ten times the resistance).

## 4. Virtual-ground capacitance

The capacitance that the switches of one feedback bank put on vg (with out held at AC ground, C2 itself subtracted) is listed below, measured at the range cutoff. An on switch contributes its whole channel and both junctions, an off switch its vg junction and overlap.

| bank | corner | code 7, 20 MHz | code 15, 20 MHz | code 7, 10 MHz | code 15, 10 MHz |
|---|---|---|---|---|---|
| biquad 1 C2 | tt | 0.75 pF | 1.20 pF | 2.09 pF | 2.99 pF |
| biquad 1 C2 | slow_cold | 0.72 pF | 1.12 pF | 1.93 pF | 2.73 pF |
| biquad 2 C2 | tt | 0.38 pF | 0.61 pF | 1.06 pF | 1.51 pF |
| biquad 2 C2 | fast_cold | 0.40 pF | 0.65 pF | 1.14 pF | 1.63 pF |

These values do not fit the amplifier budget of about 0.6 pF per side for the whole virtual ground. The ratio of switch capacitance to switched C2 is set by Ron x C and the 0.1 V overdrive, not by the sizing, so it can only be lowered by relaxing the 0.1 ns target (Cvg scales with sw, Ron x C with 1/sw) or by more gate drive. This must be settled at the biquad level before the amplifier compensation is fixed.

## 5. Off groups in the fast hot crossing

With mos_ff at 125 C and 1.08 V, the subthreshold leakage of the off shunt switches is the only path from an off plate to vss. The table gives the parallel resistance and capacitance at node X of the biquad 2 shunt bank at code 0 in the 20 MHz range, where every switched group is off.

| corner | R at 1 MHz | R at 20 MHz | C at 1 MHz | C at 20 MHz |
|---|---|---|---|---|
| tt | 4.5 Mohm | 4.3 Mohm | 11.41 pF | 11.41 pF |
| slow_hot | 613 kohm | 606 kohm | 12.53 pF | 12.53 pF |
| fast_cold | 22 Mohm | 18 Mohm | 10.31 pF | 10.31 pF |
| ff, 125 C, 1.08 V | 24.5 kohm | 23.3 kohm | 12.89 pF | 11.43 pF |

These figures were taken with the diode pull-down. With the rhigh pull-down every off group adds about 1/R at X, which sets the shunt resistance at every corner (banks_pulldown.md). In the fast hot crossing the off groups are partly reconnected at 1 MHz (1.5 pF extra), where C1 has no effect on the response because X is close to AC ground. At the cutoff the off groups are open again and leave a 23 kohm shunt at X, about 3 % of the admittance of the three 2 kohm resistors. Its effect on the passband gain near the cutoff should be checked at the biquad level in that crossing.

## 6. Capacitance per code

The bench measures one side of biquad 2 at the nominal cutoff of each range. The residual of the off groups (junctions of the off switches) adds about 2 % to C1 at code 7, and C2 is within 0.1 % of 24 units.

| corner | range | C1 code 0 | C1 code 7 | C1 code 15 | C2 code 0 | C2 code 7 | C2 code 15 |
|---|---|---|---|---|---|---|---|
| tt | 20 MHz | 11.41 pF | 15.90 pF | 21.04 pF | 0.723 pF | 1.020 pF | 1.360 pF |
| tt | 10 MHz | 22.33 pF | 31.31 pF | 41.59 pF | 1.445 pF | 2.040 pF | 2.720 pF |
| slow_cold | 20 MHz | 12.51 pF | 17.45 pF | 23.10 pF | 0.793 pF | 1.120 pF | 1.493 pF |
| slow_cold | 10 MHz | 24.52 pF | 34.41 pF | 45.71 pF | 1.586 pF | 2.240 pF | 2.986 pF |
| slow_hot | 20 MHz | 12.53 pF | 17.47 pF | 23.12 pF | 0.794 pF | 1.120 pF | 1.494 pF |
| slow_hot | 10 MHz | 24.54 pF | 34.43 pF | 45.74 pF | 1.587 pF | 2.241 pF | 2.988 pF |
| fast_cold | 20 MHz | 10.31 pF | 14.35 pF | 18.97 pF | 0.652 pF | 0.920 pF | 1.226 pF |
| fast_cold | 10 MHz | 20.13 pF | 28.20 pF | 37.44 pF | 1.303 pF | 1.840 pF | 2.453 pF |

For biquad 1 at tt the same bench gives C1 = 6.59 pF and C2 = 2.452 pF at code 7 in the 20 MHz range.

## 7. Driver timing

The break-before-make gap is the time from the falling output crossing 10 % of vdd to the rising output crossing 10 %, with the load of both biquads and both sides on every output. The block bench gives the gaps of groups bb and a3 and the 10 % to 90 % rise of on_bb, here for the loop-free driver against the first driver with its cross-coupled NOR pairs.

| corner | bb make | bb break | a3 make | a3 break | on_bb rise 10-90 % | first driver: bb make, break, a3 make, break, on_bb rise |
|---|---|---|---|---|---|---|
| tt | 376 ps | 676 ps | 398 ps | 532 ps | 178 ps | 112, 140, 127, 92, 173 ps |
| slow_cold | 392 ps | 839 ps | 443 ps | 623 ps | 207 ps | 189, 256, 209, 174, 200 ps |
| slow_hot | 636 ps | 1087 ps | 653 ps | 854 ps | 257 ps | 176, 230, 199, 154, 248 ps |
| fast_cold | 250 ps | 446 ps | 265 ps | 351 ps | 130 ps | 72, 86, 81, 54, 127 ps |

The driver bench (benches/driver.sp, own row driver_gap) switches every input at once with all nine groups loaded by the eight banks and 50 fF of wire each, and prints the smallest gap of any group on either edge, with the delay from the input to the on output of group bb.

| corner | smallest gap | group and edge | on_bb delay |
|---|---|---|---|
| tt | 271 ps | a2 and b2, make | 0.90 ns |
| slow_cold | 264 ps | a2 and b2, make | 1.18 ns |
| slow_hot | 438 ps | a2 and b2, make | 1.43 ns |
| fast_cold | 177 ps | a2 and b2, make | 0.62 ns |
| ff, 1.08 V, 125 C | 351 ps | a2 and b2, make | 1.05 ns |
| ss, 1.32 V, -40 C | 208 ps | a2 and b2, make | 0.80 ns |

The first cut of driver_group gave the off output stage of the groups of one and two units the same 0.6 um NMOS as the group of four, so their off edge was as slow as that group's while their small on stage was fast. The make gap of group a1 was then 14 ps at slow_cold. The off stage now has at least 1.2 um, and the smallest make gap at slow_cold rose to 264 ps. The make edge is the tighter one in every group, because the off side falls through two buffers after the NAND while the on side waits for the chain.

In the feedback bank the on switch stops conducting once on_x falls below about vcm + Vth, and the short switch starts only above the same level, so the margin seen by the switches is larger than the logic gap.

## 8. Verification

The figures above come from benches/blocks/cap_banks.sp at tt, slow_cold, slow_hot, fast_cold and the ff, 125 C, 1.08 V crossing, with the biquad 2 banks under test. The biquad 1 figures come from the same deck with the banks under test swapped to the biquad 1 sizes (tt and slow_cold only). Neither mismatch, charge injection at a range change, nor the start-up rest level of the off plates was simulated in a transient.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. Sections 3 to 6 were made by benches/blocks/cap_banks.sp with the first-cut biquad 2 units at the four corners and at ff, 1.08 V, 125 C, and the same deck with the biquad 1 units at tt and slow_cold. The first table of section 7 comes from the same block deck on the loop-free driver (`scripts/run_block_bench.sh benches/blocks/cap_banks.sp CORNER`), its first-driver column from the first cut, and the second table from `signoff sim signoff/addaf.toml driver --corner CORNER`, with `--at temp=125 --at vdd=1.08` on fast_cold and `--at vdd=1.32` on slow_cold for the two crossings. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
