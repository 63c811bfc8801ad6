# Crossings

## 1. Cases

The four locked corners tie the passives and the supply to the transistor corner. The crossings below break those ties, and each block's shortest testbench was run once at each of them, outside CI.

| Crossing | MOS | Passives | vdd (V) | Temperature (C) |
|---|---|---|---|---|
| fast_hot_low | mos_ff | bcs | 1.08 | 125 |
| slow_hot_fast_passives | mos_ss | bcs | 1.08 | 125 |
| fast_cold_slow_passives | mos_ff | wcs | 1.32 | -40 |
| slow_cold_high | mos_ss | wcs | 1.32 | -40 |

Each block bench was run from the project root with the command below, which sets the model sections, the temperature and the supply of the crossing.

```
scripts/run_block_bench.sh benches/blocks/BENCH.sp CROSSING
```

## 2. Amplifier

benches/blocks/mnmc_amp_loop.sp closes mnmc_amp with amp_bias_filter in biquad 2 (20 MHz range, nominal values) and breaks both loops. Its figures are listed below, with the smallest VDS minus VDSAT of any current source.

| Figure | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|
| DM phase margin (deg) | 72.0 | 72.2 | 74.5 | 78.9 |
| DM unity-gain frequency (MHz) | 334 | 300 | 684 | 538 |
| CM phase margin (deg) | 65.8 | 65.6 | 69.8 | 69.6 |
| DC gain, loaded (dB) | 55.8 | 57.4 | 65.5 | 66.0 |
| Supply current (mA) | 7.25 | 6.61 | 7.43 | 6.75 |
| Smallest saturation margin (mV), device | 105, MFT | 23, MFT | 206, MFT | 125, MFT |

Every current source of the amplifier is saturated at every crossing, and the full table is in amp_operating_points.md, section 2.

## 3. Bias and Common-Mode Reference

benches/blocks/bias_vcm.sp loads bias_mirror with the amplifier's bias diodes and vcm_buffer with the CMFB gates. Its figures are listed below.

| Figure | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|
| Worst copy error (%) | 1.26 | 0.44 | 0.21 | 0.13 |
| vcm minus vdd/2 (mV) | -4.2 | +0.1 | +3.1 | +2.8 |
| vcm settling after the ramp (us) | 0.98 | 0.98 | 0.99 | 0.99 |
| Current drawn (uA) | 308 | 243 | 329 | 263 |
| Smallest margin of the other devices (mV), device | 19, M10 | 34, M9 | 40, M10 | 91, M3 |
| Reference cascode M2 against VDSAT (mV) | -132 | -74 | -8 | +75 |

Every device of bias_mirror except M2 is saturated at every crossing. The reference cascode M2 runs linear at the hot crossings, as at slow_hot, and stays in signoff/pending with its reason (bias_and_vcm.md, section 3).

## 4. Capacitor Banks and Driver

benches/blocks/cap_banks.sp measures the banks of biquad 2 driven by range_trim_driver, here the loop-free driver of driver_group cells and the class-AB vcm_buffer. Its figures are listed below with tt for reference. C1 and C2 are the bank capacitances at the cutoff of each range at code 7, and the off-group resistance is the parallel resistance that the off groups of the shunt bank put on node X at 1 MHz (range 0, code 0).

| Figure | tt | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|---|
| C1, 20 MHz range, code 7 (pF) | 14.21 | 12.85 | 12.85 | 15.58 | 15.58 |
| C2, 20 MHz range, code 7 (pF) | 1.014 | 0.915 | 0.915 | 1.113 | 1.113 |
| C1, 10 MHz range, code 7 (pF) | 30.17 | 27.20 | 27.19 | 33.14 | 33.14 |
| C2, 10 MHz range, code 7 (pF) | 2.002 | 1.807 | 1.807 | 2.198 | 2.198 |
| Switch load on the virtual ground, 10 MHz range, code 15 (fF) | 1515 | 1542 | 1396 | 1634 | 1502 |
| Ron of the bb shunt switch (ohm) | 3.1 | 4.2 | 4.6 | 2.5 | 2.5 |
| Ron of the bb feedback switch (ohm) | 66 | 83 | 131 | 36 | 57 |
| Break before make, bb group, make and break gaps (ps) | 376, 676 | 508, 813 | 636, 1087 | 250, 446 | 305, 560 |
| Break before make, a3 group, make and break gaps (ps) | 398, 532 | 508, 654 | 653, 854 | 265, 351 | 328, 429 |
| Off-group resistance at node X (kohm) | 126 | 21 | 72 | 184 | 186 |

The break-before-make gaps stay positive at every crossing. The off groups' resistance falls to 21 kohm at fast_hot_low, where the off switches leak. The filter run of section 5 shows its effect on the response there.

## 5. Calibration Replica and Comparator

benches/blocks/rc_replica.sp times the replica's ramp through its threshold at each of the 16 trial codes with an ideal comparison, without the comparator, whose load would lower every ideal code by about one. y_rep is the replica's ideal code, the fractional code at which the search rounds, and the non-linearity is the largest deviation of a step of the crossing time from the mean step. Its figures are listed below with tt for reference.

| Figure | tt | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|---|
| Crossing time per unit (ns) | 82.45 | 67.74 | 68.06 | 98.68 | 98.68 |
| y_rep | 8.17 | 13.39 | 13.25 | 4.22 | 4.22 |
| Largest non-linearity (steps) | 0.003 | 0.078 | 0.020 | 0.002 | 0.002 |
| Divider current (uA) | 22.2 | 21.9 | 21.8 | 22.5 | 22.5 |

The replica follows the passives, as the filter does, so y_rep at a crossing is that of the corner with the same passives. The non-linearity at fast_hot_low is 0.078 step, over the 0.05 step of the calibration budget (rc_replica.md, section 5). It comes from the leakage of the trial switches of ff devices at 125 C, which the locked corners do not combine with bcs passives.

The comparator deck benches/comparator_offset.sp was run at the crossings too, on its earlier form with a 2.4 mV/us ramp (cal_comparator.md, section 5). Its figures are listed below with tt for reference.

| Figure | tt | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|---|
| Offset, nominal devices (mV) | -0.105 | -0.135 | -0.173 | -0.030 | -0.094 |
| Kick on the replica node (mV) | 0.15 | 0.20 | 0.09 | 0.22 | 0.11 |
| Decision delay (ps) | 3455 | 5069 | 5999 | 2297 | 2997 |
| Aperture before the clock edge (ns) | 3.62 | 2.78 | 3.58 | 2.33 | 4.27 |

The kick stays under 1 mV and the decision ends inside the 10 ns evaluation half of the clock at every crossing.

The calibration bench (co-simulated search on the transistor sensor, then the filter's AC) was run at the four crossings with `scripts/run_crossing_command.sh CROSSING CELLS python3 benches/calibration/calibration_bench.py search`, on the cell netlist of the CI run on b034075. The code at -40 C follows from the sensor's crossings at -40 C, and the drift error is the cutoff at 125 C with that code held.

| Crossing | Code | Calibrated error, 20 MHz / 10 MHz | Code at -40 C | Error at 125 C with the -40 C code, 20 MHz / 10 MHz |
|---|---|---|---|---|
| fast_hot_low | 12 | -1.84 % / -0.86 % | 13 | -5.02 % / -3.93 % |
| slow_hot_fast_passives | 12 | -0.72 % / -0.78 % | 13 | -3.97 % / -3.92 % |
| fast_cold_slow_passives | 3 | +0.50 % / +0.32 % | 3 | -4.40 % / -3.61 % |
| slow_cold_high | 3 | +0.39 % / +0.21 % | 3 | -2.67 % / -2.73 % |

The calibrated cutoff is within 5 % at every crossing. A code picked at -40 C and held at 125 C puts the 20 MHz cutoff at -5.02 % at fast_hot_low, just outside the limit, so the datasheet requires a new search after a temperature change (section 5.3 of the datasheet). Both ranges use the same code, but in the 10 MHz range the same code lands up to 1.1 % higher.

## 6. Whole Filter

Two of the crossings can be reached from a locked corner by changing only the temperature and the supply, so the filter's ac bench was run there with the extracted amplifier:

```
signoff sim signoff/addaf.toml ac --corner fast_cold --at temp=125 --at vdd=1.08
signoff sim signoff/addaf.toml ac --corner slow_cold --at vdd=1.32
```

The first is fast_hot_low and the second slow_cold_high. The figures are listed below.

| Row | Limit | fast_hot_low | slow_cold_high |
|---|---|---|---|
| cutoff_20m, after trim (%) | within 5 | +1.74 (code 11) | +0.40 (code 3) |
| cutoff_10m, after trim (%) | within 5 | -0.90 (code 12) | +0.23 (code 3) |
| gain_20m / gain_10m (dB) | within 0.5 | -0.096 / -0.096 | -0.008 / -0.008 |
| peaking_20m / peaking_10m (dB) | at most 0.5 | 0.003 / 0.002 | 0.021 / 0.000 |
| attenuation_20m / attenuation_10m (dB) | at least 60 | 77.5 / 78.8 | 80.1 / 79.8 |
| shape_20m / shape_10m (dB) | at most 0.5 | 0.40 / 0.18 | 0.06 / 0.02 |

Every row is met at both. The passband gain at fast_hot_low is 0.04 dB lower than at fast_cold, which is the cost of the off-switch leakage and the hot resistors together. The ss transistors with bcs passives and the ff transistors with wcs passives cannot be reached from a locked corner, and only the block benches above were run there. No block stopped working or missed a row at a crossing, so no own row was added.

## Source of figures

The figures of sections 2 to 4 come from the schematic netlists, with no layout, made by the commands of section 1. Those of section 5 come from the two commands given there, which simulate the extracted amplifier and the schematics of the other cells. All were made on the cells of the change that added this note.
