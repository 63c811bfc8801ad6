# Calibration comparator

## 1. Design

cal_comparator compares the replica node (inp) with the replica threshold (inn) on every rising edge of clk and holds the answer on out at CMOS levels until the next edge. out is high when v(inp) was above v(inn) at the edge.

A StrongARM latch with an NMOS input pair makes the decision, and a NOR SR latch holds it. The pair's gates sit behind two PMOS sampling switches (MS1, MS2) with 0.6 pF cap_cmim hold capacitors (C1, C2), because the 60 um2 gates would otherwise take their channel charge from the replica node at every decision. The switches open on the rising edge of clk, four inverter stages before the tail conducts, so the kick of the pair lands on the held nodes as a common-mode step and never reaches inp. They close again only after the precharge, including the tail (M11), has brought the latch back to the state in which it was sampled. The held gates then return to their sampled voltage and little charge is exchanged with the source when the switch closes. The PMOS switches carry the sample near the threshold, where an NMOS switch is off (0.83 V on a 1.08 V supply). A minimum NMOS beside each (MSN1, MSN2) lets the held nodes follow the inputs below the PMOS threshold, so that no charge from an earlier ramp is left on them (section 6). Half-width dummies (MD1, MD2) on the source side take back the channel charge of the PMOS switches.

The tail switch M0 is deliberately weak (1.5/0.5 um). It limits the tail current, so the pair integrates at a low overdrive and builds a larger difference on its drains before the NMOS latch pair (M3, M4) conducts. The offset of M3 and M4 reaches the input divided by that gain, which is the lever that brings the comparator within its offset budget. The price is a decision time of 3.5 ns at tt and 6.7 ns at slow_hot.

Both StrongARM outputs fall together for a few hundred picoseconds before they split. set and reset are therefore each gated by the opposite output (set = NOR(latch_p, not latch_n)), so the common dip never drives both inputs of the SR latch at once. Every StrongARM output drives one inverter and one NOR input in every state.

No node conducts between decisions. During precharge all five reset PMOS hold their nodes at vdd and the tail switch is off, and after a decision one side of the latch is at each rail.

## 2. Ports

The ports, in the order of the symbol, are listed below.

| Port | Direction | Function |
|------|-----------|----------|
| vdd  | supply    | 1.08 V to 1.32 V |
| vss  | supply    | ground |
| clk  | in        | 50 MHz, high evaluates, low precharges |
| inp  | in        | replica node, 0.68 V to 0.83 V |
| inn  | in        | threshold, 0.632 vdd |
| out  | out       | high when v(inp) > v(inn) at the last rising edge of clk |

## 3. Devices

The sizes and the reason for each group are given in the following table. The kit's mismatch model gives a threshold sigma of 3.9 mV um / sqrt(W L) for each lv NMOS and 2.2 mV um / sqrt(W L) for each lv PMOS.

| Device | W / L (um) | Reason |
|--------|------------|--------|
| M1, M2 | 40 / 1.5, 4 fingers | 60 um2, 0.50 mV each, 0.71 mV for the pair |
| M3, M4 | 24 / 0.5, 3 fingers | 12 um2, 1.13 mV each, divided by the pair's gain |
| M5, M6 | 4 / 0.5 | PMOS latch, reaches the input at 0.02 V/V, so left at 2 um2 |
| M0     | 1.5 / 0.5 | weak tail, sets the pair's gain |
| M7, M8 | 2 / 0.13 | reset of the outputs |
| M9, M10 | 2 / 0.26 | reset of the pair drains, 3 mV of mismatch each |
| M11    | 4 / 0.13 | tail reset to vdd, so that the held gates return to their sample |
| MS1, MS2 | 1 / 0.13 | sampling switches, kick on inp under 1 mV |
| MD1, MD2 | 0.5 / 0.13 | dummies of the switches |
| MSN1, MSN2 | 0.5 / 0.13 | NMOS halves of the switches, tracking below the PMOS threshold |
| C1, C2 | 20 x 20 cap_cmim | 0.6 pF hold, keeps the held gates above threshold after the kick |
| MC1 to MC6 | 1 / 0.13 and 0.5 / 0.13 | clock delay, clkd four stages and clkdd six stages after clk |
| MC4    | 4 / 0.13 and 2 / 0.13 | drives the tail and the five reset gates |
| MH1 to MH3 | 2 / 0.13 and 0.5 / 0.13 | hold = clk or clkdd |
| MB, MG, ML, MO | 0.5 to 2 / 0.13 | inverters, gating NORs, NOR latch, output inverter and a matching dummy load |

## 4. Offset contributions

Each device's share of the offset was found with nominal tt models by shifting its threshold alone, through a DC source in series with its gate, and reading the change of the offset in the testbench of section 5 with the ramp at 4.8 mV/us. The share of a pair is that sensitivity times the device's threshold sigma times sqrt(2). The first cut and the final design are compared in the following table.

| Group | Threshold sigma each, first cut / final (mV) | Sensitivity, first cut / final (V/V) | Share, first cut / final (mV) |
|-------|------|------|------|
| M1, M2 pair        | 0.50 / 0.50 | 1.00 / not rerun | 0.71 / 0.71 |
| M3, M4 latch NMOS  | 2.76 / 1.13 | 0.54 / 0.36 | 2.12 / 0.57 |
| M5, M6 latch PMOS  | 1.56 / 1.56 | 0.018 / not rerun | 0.04 |
| M7, M8 output reset | 4.31 / 4.31 | 0.020 / not rerun | 0.12 |
| M9, M10 drain reset | 4.31 / 3.05 | 0.059 / 0.001 (with M0 at 1/0.5) | 0.36 / below 0.01 |
| MG1P, MG3P gating NOR | 4.31 | 0.019 | 0.11 |
| MB1P, MB2P buffers | 6.10 | 0.008 | 0.07 |
| MS1, MS2, MB1N, MG1N, MG2N, MG2P | 4.3 to 15.3 | below 0.002 | below 0.05 each |
| sum of squares     | | | 2.27 / about 0.93 |

The sum for the first cut agrees with the 2.44 mV of its 20 mismatch samples. The final sum assumes that the groups that were not rerun kept their first-cut shares. The sensitivities below 0.01 V/V are at the resolution of one clock step (0.1 mV for a 10 mV shift).

The sizing trials that led there were run on 12 to 20 fixed-seed mismatch samples with a ramp of 9.6 mV/us, with the same seeds for every variant, so the samples pair up. They are listed below.

| Variant, changed from the first cut | Samples | Sigma (mV) | Same samples, first cut (mV) | Slowest delay at tt (ns) |
|---|---|---|---|---|
| first cut | 20 | 2.44 | 2.44 | 1.76 |
| M3, M4 at 16 / 0.5 | 20 | 1.82 | 2.44 | 2.23 |
| M5, M6 at 16 / 0.5 | 20 | 2.83 | 2.44 | 2.03 |
| M1, M2 at 80 / 1.5, M3, M4 at 16 / 0.5 | 12 | 1.95 | 2.85 | 2.13 |
| M1, M2 at 80 / 0.75, M3, M4 at 16 / 0.5 | 12 | 2.27 | 2.85 | 1.92 |

The tail switch was then weakened, and the latch NMOS enlarged again, with the sensitivity of M3 read at nominal tt as in the first table. The results are listed below.

| M0 | M3, M4 | Sensitivity of M3 (V/V) | Share of M3, M4 (mV) | Delay at tt (ns) |
|---|---|---|---|---|
| 8 / 0.13 (first cut) | 4 / 0.5 | 0.54 | 2.12 | 1.65 |
| 2 / 0.13 | 4 / 0.5 | 0.37 | 1.45 | 1.97 |
| 1 / 0.5 | 4 / 0.5 | 0.24 | 0.94 | 2.61 |
| 1 / 0.5 | 16 / 0.5, 2 fingers | 0.30 | 0.58 | 3.47 |
| 1 / 0.5 | 32 / 0.5, 4 fingers | 0.34 | 0.47 | 4.26 |
| 1.5 / 0.5 (final) | 24 / 0.5, 3 fingers | 0.36 | 0.57 | 3.32 |

Larger latch NMOS load their own outputs and the pair drains, so their sensitivity rises while their mismatch falls, and the delay grows. The final choice keeps the share of M3 and M4 below that of the input pair with the delay at tt under 3.5 ns.

Two side results follow from them. Wider PMOS latch devices add capacitance to the outputs and make the offset worse, although their own mismatch hardly counts. A pair of twice the area, or of the same area at half the length, did less than the weak tail, and at 120 um2 it also gave a systematic offset of -0.37 mV from the larger charge that the held nodes exchange with the 2 pF threshold node.

## 5. Measured figures

benches/comparator_offset.sp drives the comparator from the replica's own impedances. inp is a 144 kohm resistor (R_rep at tt) onto 13.8 pF (C_rep at code 7), whose far end is ramped at 5 mV/us, which moves inp by 0.1 mV per clock. inp starts in its steady lag 4 mV below the threshold and ends 4 mV above it after 1.6 us, with time steps of 0.5 ns at most. inn comes from 0.632 vdd through the divider's Thevenin resistance of 12.6 kohm with 2 pF. An identical copy of both networks without the comparator gives the undisturbed inputs. Note that the real replica ramps about 80 times faster, so the slow ramp is only a means to resolve the offset.

The printed figures are defined in the following table.

| Figure | Definition |
|--------|------------|
| offset_mv    | v(inp) - v(inn) at the clock edge whose decision first takes out high |
| kickback_mv  | largest excursion of inp against its copy, from 0.5 ns before that edge to the end of its clock period |
| delay_ps     | clock edge to out at vdd/2 for that decision, with less than 0.05 mV at the input |
| load_mv      | lag of inp behind its copy just before that edge |
| load_ff      | mean current into the comparator over the ten clocks before that edge, divided by the ramp rate |
| aperture_ns  | time constant of hold_p settling onto inp, less the time from the clock edge to the opening of the switch |
| inn_shift_mv | shift of inn against its copy just before that edge |

A sample whose offset lies outside the sweep never takes out high, and the deck then stops with an error instead of printing a figure. The load current is taken as the lag over R_rep less the charge that the lag still puts on C_rep, so that it holds before the lag has settled. The aperture is fitted to three points of the settling after the switch closes, which removes the static part of the lag. The static part (charge of the switch, kick returned by the held node) is a few microvolts and would otherwise read as tens of nanoseconds at this ramp rate.

The nominal figures below were made with `scripts/run_block_bench.sh benches/comparator_offset.sp CORNER` after `scripts/netlist_cell.sh cal_comparator build/netlist`, on an earlier form of the deck with a ramp of 2.4 mV/us over plus and minus 9 mV and steps of 0.1 ns at most. The deck was then shortened to its present form, which costs a quarter of the time in each of the 30 mismatch runs. At tt the present deck gives -0.099 mV offset, 0.15 mV kickback, 3477 ps delay and 3.65 ns aperture, within 0.01 mV and 1 % of the earlier deck, and 537 fF of load_ff, whose static part scales with the inverse of the ramp rate (section 7). With the NMOS halves of the sampling switches added (section 6), the present deck gives at tt -0.057 mV offset, 0.14 mV kickback, 3312 ps delay, 3.63 ns aperture and 611 fF of load_ff. The corner and crossing table below predates that change.

| Corner | offset (mV) | kickback (mV) | delay (ps) | load_mv (mV) | load_ff (fF) | aperture (ns) | inn_shift (mV) |
|--------|------|------|------|------|------|------|------|
| tt        | -0.105 | 0.15 | 3455 | -0.11 | 402 | 3.62 | 0.17 |
| slow_cold | 0.033 | 0.03 | 4567 | -0.19 | 607 | 3.84 | 0.05 |
| slow_hot  | -0.249 | 0.08 | 6748 | -0.14 | 436 | 4.10 | 0.14 |
| fast_cold | 0.009 | 0.21 | 2235 | -0.13 | 458 | 1.97 | 0.15 |
| fast_hot_low | -0.135 | 0.20 | 5069 | -0.11 | 449 | 2.78 | 0.21 |
| slow_hot_fast_passives | -0.173 | 0.09 | 5999 | -0.11 | 351 | 3.58 | 0.14 |
| fast_cold_slow_passives | -0.030 | 0.22 | 2297 | -0.20 | 796 | 2.33 | 0.16 |
| slow_cold_high | -0.094 | 0.11 | 2997 | -0.14 | 556 | 4.27 | 0.13 |

The mismatch figures come from `signoff sim signoff/addaf.toml comparator_offset --corner tt --samples 30 -j 2 --out build/try/comp2_offset`. signoff loads the kit's mos_tt_mismatch section, whose sg13_lv subcircuits draw delvto, factuo, w and l with agauss for each instance, and sets `.option seed` to the sample number. The results are listed below.

| Figure | Value |
|--------|-------|
| samples with a flip inside the sweep | 30 of 30 |
| mean | -0.16 mV |
| sigma | 0.83 mV |
| three sigma about the mean | -2.63 mV to 2.32 mV |
| range | -1.69 mV to 1.69 mV |
| delay over the samples | 3.40 ns to 3.98 ns |
| kickback over the samples | 0.13 mV to 0.16 mV |

The row comparator_offset (three sigma within 3 mV at tt) is met. Note that 30 samples give the sigma to about 13 % at one standard error, so the margin to the 1 mV budget is of that order.

## 6. Failures met and their fixes

A plain StrongARM with the pair's gates on inp pulled inp down by 200 mV at each decision. The channel charge of the 64 um2 pair came from the 1 pF node. The sampling switches and hold capacitors were added.

With the switches closed on the falling edge of clk, inp was kicked by 10 mV. The held gates were still low from the decision while the tail floated up slowly through the pair. The tail reset M11 was added, and the switches now close after clkdd, two stages after the precharge.

With 2 um switches the kick on inp was 1.2 mV at tt with the first cut's 1 Mohm and 1 pF source, from the switches' own channel charge. They were halved to 1 um, which gave 0.89 mV at tt and still 1.20 mV at fast_cold. The real replica node has 13.8 pF at code 7, and with it the kick is 0.22 mV at most over the corners and crossings of section 5.

A NAND SR latch on the StrongARM outputs gave the wrong answer for a 0.1 mV input. Its input capacitance depended on the latch state, so the two outputs were unequally loaded. Buffering with inverters then made out pulse high for 0.2 ns on every decision, because both outputs dip together before they split. The gating NORs removed the pulse.

The first cut's offset was 2.4 mV at one sigma (20 samples, 9.6 mV/us ramp), and three of its 30 samples did not flip inside a sweep of plus and minus 4 mV, so the row reported no value. Its budget had counted only the pair. The latch NMOS M3 and M4 (2 um2) reached the input at 0.54 V/V, because the strong 8/0.13 tail switch ran the pair at a high overdrive, and they made 2.1 mV of the total. The weak tail and 12 um2 latch NMOS bring their share to 0.57 mV, and the sweep is now plus and minus 9 mV with a loud failure when no flip is found.

A first version of the present testbench took the aperture as the lag of hold_p - hold_n behind inp - inn, divided by the ramp rate. At 2.4 uV per nanosecond that lag is dominated by static differences between the two held nodes, and it read between -70 ns and +6 ns from one variant to the next. The time constant is now fitted to the settling instead.

With PMOS-only switches the co-simulated search did not round as the replica's standalone crossings predicted (rc_replica.md, section 6). A PMOS switch stops conducting while the replica ramp is below its threshold, about 0.45 V, so the hold capacitor on inp kept the level that the previous ramp had left on it, 0.4 V to 0.48 V, instead of following the discharged ramp. When the ramp came back up through 0.5 V to 0.6 V the switch conducted again and shared that charge with the replica node. After earlier bits of a search the node rose 8 mV to 11 mV above a run from rest, and the search decided as if the replica sat 0.45 code higher. An NMOS in parallel with each PMOS switch makes the held node follow the ramp down to 0 V.

## 7. Loading of the replica

The comparator loads the replica node by recharging the hold capacitors and the pair's gates from inp in every cycle. load_ff is 350 fF to 800 fF over the corners and crossings, which is 2.5 % to 6 % of C_rep at code 7 and has to be part of the replica's C_rep and timing design. At 2.4 mV/us part of the mean current is static charge from the imbalance of each switch and its dummy, which does not scale with the ramp. It spreads load_ff from 342 fF to 636 fF over the 30 mismatch samples, and at the real slope of 0.2 V/us it is about 80 times smaller against the capacitive part.

The decision is taken from the input of 2.0 ns (fast_cold) to 4.3 ns (slow_cold_high) before the clock edge, which at 0.2 V/us is 0.4 mV to 0.9 mV of the replica ramp. The delay belongs to the sampling instant of the timing budget and not to the offset.

inn is raised by 0.05 mV to 0.21 mV through the divider's 12.6 kohm. offset_mv is read at the pins, so this shift adds to the offset that the replica sees.

## 8. Open items

The NMOS halves of the sampling switches (section 6) raised the offset spread. In the CI run on b034075 the 30 samples at tt read a mean of +0.09 mV and a sigma of 0.97 mV, so three sigma about the mean reaches -2.83 mV to +3.01 mV, just outside the 3 mV of the row comparator_offset, which stands in signoff/pending. The NMOS halves are minimum devices and have not been sized or given dummies for matching yet.

The delay reaches 6.75 ns at slow_hot (clock edge to out, 0.05 mV at the input), against 3.2 ns for the first cut. It still ends inside the 10 ns evaluation half of the 50 MHz clock, with about 3 ns of margin, but the weak tail trades speed for offset and there is no further room in that direction.

The shares of the input pair, the PMOS latch, the output resets and the gating NORs were not measured again on the final design (section 4). The 30-sample sigma of 0.83 mV agrees with the estimate of about 0.93 mV within the accuracy of 30 samples.
