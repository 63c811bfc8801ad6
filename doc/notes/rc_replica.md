# Calibration replica

## 1. Design

rc_replica is the RC that rc_calibration times against the sample instant. R_rep charges the node ramp from vdd through a series string of the filter's 2 kohm rppd unit (w 1 um, l 7.51 um, b 0), so sheet resistance, end resistance and temperature coefficient track the filter's resistors. C_rep on ramp is a cap_cmim bank of the biquad 2 shunt-bank unit: 16 fixed units and one half unit, plus binary groups of 1, 2, 4 and 8 units selected by trial[3:0]. The top plate (c0) of every unit is on ramp and the bottom plate (c1) is on vss or on the group's switch. At code c the bank holds 16.5 + c units, so the search rounds to the nearest code.

Each group's bottom plate goes to vss through two NMOS in series (L 0.5 um) driven by its trial bit. When the bit is low, a small PMOS lifts the node between them to vdd and a minimum NMOS, driven by the bit's complement, ties the plate to ramp. An off group thus holds no charge after the discharge, and there is no pull-down on any plate. rc_reset discharges ramp through one NMOS. vth comes from a divider of 27 units of the same rppd (10 above vth, 17 below), decoupled by a 2 pF cap_cmim. The inverters for the trial complements are inside the cell.

The ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | supply | ground |
| rc_reset | input | high: ramp discharged, trial may change |
| trial0 to trial3 | input | replica bank code, trial0 is the 1-unit group |
| ramp | output | replica node, to the comparator's inp |
| vth | output | threshold, 17/27 vdd, to the comparator's inn |

## 2. Sizes

The replica picks code c when 16.5 + c < T_s/tau <= 17.5 + c, where T_s = 1.98 us is the sample instant after release and tau = R_rep Cu ln(vdd/(vdd - vth)) is the crossing time per unit. The unit count and the divider ratio set y_rep = T_s/tau - 17 to 7 at tt. One unit of R_rep moves y_rep by about 0.34 code, so the divider ratio is the finer trim: with 72 units, 17/27 (ln factor 0.993) gives 7.02, while 11/30 (ln factor 1.003) with 71 units gave 7.13. The count is held in one place of the schematic, the instance range Rrep[71:0] and its two bus labels.

The devices are sized as follows.

| Device | Size | Reason |
|---|---|---|
| Rrep[71:0] | 72 x rppd 1/7.51 um | 144 kohm at tt, y_rep 7.02 |
| Cfix[15:0], Cg1 to Cg8 | 19.535 x 19.535 um | biquad 2 shunt-bank unit, 0.576 pF at typ |
| Chalf | 13.81 x 13.81 um | half the unit's area, 0.501 unit |
| MS, MB (per group) | 4 um x units, L 0.5 um | Ron C of the pair at most 1 ns at slow_hot |
| MU (per group) | 0.3/0.13 um | lifts the pair's middle node when off |
| MT (per group) | 0.3/0.13 um | ties the off plate to ramp, least leakage at minimum L |
| MD | 2/0.13 um | Ron 0.46 kohm at slow_cold, 0.3 % of R_rep |
| Rdt[9:0], Rdb[16:0] | 27 x rppd 1/7.51 um | vth 0.630 vdd, 22 uA at 1.2 V |
| Cvth | 36.5 x 36.5 um | 2 pF, 25 ns with the divider's 12.6 kohm |
| MIP, MIN | 0.6/0.13 um, 0.3/0.13 um | trial complements, one tie gate each |

The discharge switch sets the start level of ramp at vdd Ron/R_rep, which moves the crossing by Ron/R_rep (0.3 %). That share is constant enough over the corners to be centred with the unit count.

## 3. Figures

Every figure below comes from `scripts/run_block_bench.sh benches/blocks/rc_replica.sp CORNER` after `scripts/netlist_cell.sh rc_replica build/netlist`, in one ngspice process on one thread (about 20 s per corner). The bench runs each of the 16 codes as rc_calibration drives them (release of 102 clocks, then 25 clocks of discharge with the code changed at the rising edge of rc_reset, then the measured release) and times ramp through vth with an ideal comparison. tau is the least-squares slope of the crossing time against 16.5 + c through the origin. y_search is the code at which the crossing meets T_s, interpolated between codes, less one half. The residual is the largest change in the crossing at code 0, 15, 8 and 7 after a first release at code 15, 0, 7 and 8. measure_failures was 0 at every corner.

The replica's figures are listed below per corner.

| Corner | tau (ns) | y_rep | y_search | dnl_steps | residual (ps) | divider (uA) | Ron C (ns) |
|---|---|---|---|---|---|---|---|
| tt | 82.44 | 7.02 | 7.01 | 0.004 | 2 | 22.2 | 0.47 |
| slow_cold | 98.59 | 3.08 | 3.04 | 0.002 | 1 | 18.4 | 0.44 |
| slow_hot | 100.87 | 2.63 | 2.61 | 0.025 | 1 | 17.9 | 0.91 |
| fast_cold | 66.66 | 12.70 | 12.76 | 0.003 | 1 | 27.2 | 0.29 |
| fast_hot_low | 67.72 | 12.24 | 12.12 | 0.082 | 1 | 21.9 | 0.67 |
| slow_hot_fast_passives | 68.05 | 12.10 | 12.12 | 0.021 | 0 | 21.8 | 0.74 |
| fast_cold_slow_passives | 98.67 | 3.07 | 3.02 | 0.002 | 2 | 22.5 | 0.35 |
| slow_cold_high | 98.67 | 3.07 | 3.02 | 0.002 | 2 | 22.5 | 0.36 |

vth/vdd is 0.6296 at every corner. The divider current is read as the supply current with ramp at rest at vdd, so it includes the leakage. The residual is under 0.001 step at every corner.

## 4. Failure and fix

The first cut switched each group with a single NMOS of L 0.5 um, 1.2 um of width per unit. An off group's plate sits at ramp, so its switch leaks from ramp to vss with VGS = 0. At ff and 125 C an L 0.5 um NMOS leaks 34 nA per um at VDS 0.7 V (the shorter L = 0.13 um device leaks 4.7 nA per um, its threshold being higher), and the 8-unit switch alone drew 0.3 uA against the 3 uA that R_rep delivers at the crossing. At fast_hot_low the crossing fell from 1784 ns at code 7 to 1775 ns at code 8 (dnl_steps 1.17, y_rep 10.19 against y_search 11.36), and at slow_hot dnl_steps was 0.11. The same cut also gave Ron C of 1.57 ns at slow_hot, since it had been sized at slow_cold.

The switch is now two NMOS in series with the node between them lifted to vdd by MU while the group is off. The upper device then sees VGS = -v(ramp) and a source above its body, and the lower one leaks from vdd. Each device is 4 um per unit, so the pair meets Ron C of 1 ns at slow_hot. dnl_steps fell to 0.025 at slow_hot and 0.082 at fast_hot_low.

## 5. Open points

- dnl_steps at fast_hot_low is 0.082, above the 0.05 step of the bank non-linearity budget. The leakage paths left are the upper switch, which still conducts while ramp is near 0 V after the release, and the ties of the on groups. Their shares were not separated.
- The unit is the biquad 2 shunt-bank unit (19.535 um) of spice/addaf.spice. The 5.255 um unit is that biquad's feedback-bank unit (0.042 pF). With it R_rep would be about 975 units, whose own capacitance to the substrate (about 1 fF per unit in the kit's model) would be about as large as the 1 pF bank.
- The switches are single-finger devices of up to 32 um, and a layout will split them into fingers.
