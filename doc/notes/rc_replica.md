# Calibration replica

## 1. Design

rc_replica is the RC that rc_calibration times against the sample instant. R_rep charges the node ramp from vdd through a series string of the filter's 2 kohm rppd unit (w 1 um, l 7.51 um, b 0), so sheet resistance, end resistance and temperature coefficient track the filter's resistors. C_rep on ramp is a cap_cmim bank of the biquad 2 shunt-bank unit: 15 fixed units and a part unit of 0.34, plus binary groups of 1, 2, 4 and 8 units selected by trial[3:0]. The top plate (c0) of every unit is on ramp and the bottom plate (c1) is on vss or on the group's switch. In rc_sensor the sampling capacitors of cal_comparator add about 1.1 units on ramp, so at code c the node holds about 16.5 + c units and the search rounds to the nearest code.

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
| Cfix[14:0], Cg1 to Cg8 | 19.535 x 19.535 um | biquad 2 shunt-bank unit, 0.576 pF at typ |
| Cpart | 11.36 x 11.36 um | 0.34 unit, completes about 16.5 units with the comparator's load, centred on the filter |
| MS, MB (per group) | 4 um x units, L 0.5 um | Ron C of the pair at most 1 ns at slow_hot |
| MU (per group) | 0.3/0.13 um | lifts the pair's middle node when off |
| MT (per group) | 0.3/0.13 um | ties the off plate to ramp, least leakage at minimum L |
| MD | 2/0.13 um | Ron 0.46 kohm at slow_cold, 0.3 % of R_rep |
| Rdt[9:0], Rdb[16:0] | 27 x rppd 1/7.51 um | vth 0.630 vdd, 22 uA at 1.2 V |
| Cvth | 36.5 x 36.5 um | 2 pF, 25 ns with the divider's 12.6 kohm |
| MIP, MIN | 0.6/0.13 um, 0.3/0.13 um | trial complements, one tie gate each |

The discharge switch sets the start level of ramp at vdd Ron/R_rep, which moves the crossing by Ron/R_rep (0.3 %). That share is constant enough over the corners to be centred with the unit count.

## 3. Figures

Every figure below comes from `scripts/run_block_bench.sh benches/blocks/rc_replica.sp CORNER` after `scripts/netlist_cell.sh rc_replica build/netlist`, in one ngspice process on one thread (about 20 s per corner). The bench runs each of the 16 codes as rc_calibration drives them (release of 102 clocks, then 25 clocks of discharge with the code changed at the rising edge of rc_reset, then the measured release) and times ramp through vth with an ideal comparison. tau is the least-squares slope of the crossing time against 15.34 + c through the origin, the cell's own fixed part, so y_rep and y_search here read about one code above those of rc_sensor. y_search is the code at which the crossing meets T_s, interpolated between codes, less one half. The residual is the largest change in the crossing at code 0, 15, 8 and 7 after a first release at code 15, 0, 7 and 8. measure_failures was 0 at every corner.

The replica's figures are listed below per corner.

| Corner | tau (ns) | y_rep | y_search | dnl_steps | residual (steps) | divider (uA) | Ron C (ns) |
|---|---|---|---|---|---|---|---|
| tt | 82.45 | 8.17 | 8.18 | 0.003 | 0.00004 | 22.2 | 0.47 |
| slow_cold | 98.60 | 4.24 | 4.20 | 0.002 | 0.00000 | 18.4 | 0.44 |
| slow_hot | 100.88 | 3.79 | 3.77 | 0.023 | 0.00002 | 17.9 | 0.91 |
| fast_cold | 66.67 | 13.86 | 13.93 | 0.003 | 0.00003 | 27.2 | 0.29 |
| fast_hot_low | 67.74 | 13.39 | 13.24 | 0.078 | 0.00001 | 21.9 | 0.67 |
| slow_hot_fast_passives | 68.06 | 13.25 | 13.29 | 0.020 | 0.00001 | 21.8 | 0.74 |
| fast_cold_slow_passives | 98.68 | 4.22 | 4.19 | 0.002 | 0.00002 | 22.5 | 0.35 |
| slow_cold_high | 98.68 | 4.22 | 4.19 | 0.002 | 0.00002 | 22.5 | 0.36 |

vth/vdd is 0.6296 at every corner. The divider current is read as the supply current with ramp at rest at vdd, so it includes the leakage. The residual is under 0.001 step at every corner.

## 4. Centring in the sensor

The first fixed part was 16 units and a half unit, sized for an ideal comparator. With cal_comparator on ramp the calibration_margin bench found the sensor's ideal code 0.97 to 1.11 codes below the filter's at every corner and in both ranges, so a die near a rounding boundary landed at 8.1 % to 9.6 % error. The comparator's two 0.6 pF sampling capacitors, recharged from ramp in every cycle, load it like a fixed capacitor. The fixed part was cut to 15 units and a part unit, whose size was set twice more: once when the comparator's sampling switches gained their NMOS halves (cal_comparator.md, section 6), and once when the benches took the sample instant as the comparator's aperture (3.6 ns at tt) before the clock edge. With the part unit of 0.34 the bench gives the following ideal codes and gaps (sensor minus filter).

| Corner | Sensor ideal code | Filter, 20 MHz | Gap | Filter, 10 MHz | Gap | calibration_margin |
|---|---|---|---|---|---|---|
| tt | 6.892 | 6.983 | -0.091 | 6.960 | -0.068 | 3.24 % |
| slow_cold | 2.927 | 3.049 | -0.122 | 2.986 | -0.059 | 4.08 % |
| slow_hot | 2.516 | 2.426 | +0.091 | 2.379 | +0.138 | 3.84 % |
| fast_cold | 12.614 | 12.752 | -0.138 | 12.731 | -0.117 | 2.79 % |

The gaps lie within plus and minus 0.14 code, centred between their extremes. R_rep and the divider were left as they were, because a constant shift of the fixed part centres the four corners as well as a change of R_rep would. The figures come from `signoff sim signoff/addaf.toml calibration_margin --corner CORNER` on the present cells, with the extracted amplifier in the filter.

## 5. Failure and fix

The first cut switched each group with a single NMOS of L 0.5 um, 1.2 um of width per unit. An off group's plate sits at ramp, so its switch leaks from ramp to vss with VGS = 0. At ff and 125 C an L 0.5 um NMOS leaks 34 nA per um at VDS 0.7 V (the shorter L = 0.13 um device leaks 4.7 nA per um, its threshold being higher), and the 8-unit switch alone drew 0.3 uA against the 3 uA that R_rep delivers at the crossing. At fast_hot_low the crossing fell from 1784 ns at code 7 to 1775 ns at code 8 (dnl_steps 1.17, y_rep 10.19 against y_search 11.36), and at slow_hot dnl_steps was 0.11. The same cut also gave Ron C of 1.57 ns at slow_hot, since it had been sized at slow_cold.

The switch is now two NMOS in series with the node between them lifted to vdd by MU while the group is off. The upper device then sees VGS = -v(ramp) and a source above its body, and the lower one leaks from vdd. Each device is 4 um per unit, so the pair meets Ron C of 1 ns at slow_hot. dnl_steps fell to 0.025 at slow_hot and 0.082 at fast_hot_low (0.023 and 0.078 with the present fixed part).

## 6. Open points

- dnl_steps at fast_hot_low is 0.078, above the 0.05 step of the bank non-linearity budget. The leakage paths left are the upper switch, which still conducts while ramp is near 0 V after the release, and the ties of the on groups. Their shares were not separated.
- The unit is the biquad 2 shunt-bank unit (19.535 um) of spice/addaf.spice. The 5.255 um unit is that biquad's feedback-bank unit (0.042 pF). With it R_rep would be about 975 units, whose own capacitance to the substrate (about 1 fF per unit in the kit's model) would be about as large as the 1 pF bank.
- The switches are single-finger devices of up to 32 um, and a layout will split them into fingers.
- The co-simulated rounding cases fail at tt. With the replica set 0.04 code either side of the half-way point 6.5 by a capacitor on ramp, the searches must pick 6 and 7. Three designs were tried. With PMOS-only sampling switches in the comparator both searches picked 7: a trace of the search below the half-way point showed the ramp of its last bit 8 mV to 11 mV above a standalone run of the same code from 1.1 us after its release, because the hold capacitor on inp kept the level of the previous bit's ramp while the ramp was below the PMOS threshold and shared it when the switch conducted again (0.45 code early). A transient with the same rc_reset and trial waveforms from sources, without Icarus, gave the same trace, so the effect lies in the circuit. With NMOS halves added to the switches both searches picked 6, and they still did with the benches' sample instant moved 3.6 ns earlier by the comparator's aperture. The search therefore still decides more than 0.04 code (3.3 ns) later than the standalone crossings predict, and the cause of the remainder is not traced. The rounding row stays open in signoff/pending. The calibration_margin row rests on standalone crossings with the 3.6 ns sample instant, and it is missed at slow_cold, where the comparator decides far later after the crossing (doc/datasheet.md, section 5.2).
