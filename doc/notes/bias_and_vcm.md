# Bias mirror and common-mode reference

## 1 Design

### 1.1 bias_mirror

The cell copies the 20 uA reference at `ibias` into two NMOS sinks (`ibn1`, `ibn2`) and, through an NMOS-to-PMOS turnaround, into two PMOS sources (`ibp1`, `ibp2`). Every copy is 1:1 and every branch is a low-voltage cascode.

On the NMOS side the reference current flows through R1 (rppd, 7.26 kohm) from the `ibias` pin, which drives the NMOS cascode gates, to the mirror gate node. The drain voltage of every NMOS mirror transistor is therefore VGS(mirror) + I R1 - VGS(cascode), about 0.25 V, and it is the same in the reference branch and in every copy while the cascodes are saturated.

The PMOS cascode gate is biased by a branch of its own. An extra NMOS copy (M15) draws the reference current from vdd through R2 (rppd, 15.5 kohm) and the diode-connected M16, a replica of the PMOS cascodes, so the PMOS mirror transistors run with VSD = I R2, about 0.33 V at tt. M15 has no cascode and runs about 6 % high at tt, which moves the cascode bias by a few millivolts only. The turnaround copy (M7, M8) feeds the PMOS mirror gate directly, and R2 is not in series with it. This leaves vdd - VSG(M9) for the turnaround, which is what keeps M7 and M8 saturated at 1.08 V.

The ports are listed below in subcircuit order.

| Port  | Direction | Function |
|-------|-----------|----------|
| vdd   | supply    | 1.08 V to 1.32 V |
| vss   | supply    | ground |
| ibias | input     | 20 uA reference, sourced into the pin |
| ibn1  | output    | 20 uA sink for amplifier 1 |
| ibp1  | output    | 20 uA source for amplifier 1 |
| ibn2  | output    | 20 uA sink for amplifier 2 |
| ibp2  | output    | 20 uA source for amplifier 2 |

The `ibias` pin sits at 0.42 V to 0.57 V across the corners (one VGS plus the R1 drop). At slow_cold this leaves 0.51 V across the reference source.

The devices are sized as follows.

| Device | Role                          | Size (um)       | ng |
|--------|-------------------------------|-----------------|----|
| R1, R2 | rppd string resistor          | 1/15 (3.9 kohm) |    |
| M1     | NMOS diode, replica of M3     | 5/0.5           | 1  |
| M2     | PMOS diode, replica of M4     | 25/0.5          | 5  |
| M3     | NMOS follower, sources        | 15/0.5          | 3  |
| M4     | PMOS follower, sinks          | 75/0.5          | 15 |
| C1     | cap_cmim                      | 36.5 x 36.5     |    |

## 2 Results

Both cells were netlisted with `make netlists` and simulated with benches/blocks/bias_vcm.sp, run as `scripts/run_block_bench.sh benches/blocks/bias_vcm.sp CORNER` for each corner below. The bench drives `ibias` from 20 uA in parallel with 10 Mohm. It loads each `ibn` pin with the PMOS bias diode of the amplifier (5/0.5 um) from vdd and each `ibp` pin with its NMOS bias diode (10/0.5 um) to vss. The settling time is measured from the start of a 1 us supply ramp until vcm stays within 10 mV of its final value.

The corners and crossings are defined as follows.

| Corner                  | MOS    | Passives | vdd (V) | Temperature (C) |
|-------------------------|--------|----------|--------:|----------------:|
| tt                      | mos_tt | typ      | 1.20    | 27              |
| slow_cold               | mos_ss | wcs      | 1.08    | -40             |
| slow_hot                | mos_ss | wcs      | 1.08    | 125             |
| fast_cold               | mos_ff | bcs      | 1.32    | -40             |
| fast_hot_low            | mos_ff | bcs      | 1.08    | 125             |
| slow_hot_fast_passives  | mos_ss | bcs      | 1.08    | 125             |
| fast_cold_slow_passives | mos_ff | wcs      | 1.32    | -40             |
| slow_cold_high          | mos_ss | wcs      | 1.32    | -40             |
| slow_cold_fast_passives | mos_ss | bcs      | 1.08    | -40             |

The operating point and start-up results are listed below. The copy error is the largest deviation of the four outputs from 20 uA.

| Corner                  | ibias (uA) | ibn1, ibn2 (uA) | ibp1, ibp2 (uA) | Copy error (%) | vcm - vdd/2 (mV) | Settling (us) |
|-------------------------|-----------:|----------------:|----------------:|---------------:|-----------------:|--------------:|
| tt                      | 20.07      | 19.97           | 19.97           | 0.17           |             +5.6 | 0.99          |
| slow_cold               | 20.05      | 19.88           | 19.88           | 0.61           |             +8.8 | 0.98          |
| slow_hot                | 20.06      | 19.96           | 19.97           | 0.20           |             +0.9 | 0.98          |
| fast_cold               | 20.09      | 20.02           | 20.04           | 0.18           |             +2.6 | 0.99          |
| fast_hot_low            | 20.07      | 20.24           | 20.25           | 1.26           |             -4.2 | 0.98          |
| slow_hot_fast_passives  | 20.06      | 19.91           | 19.92           | 0.44           |             +0.1 | 0.98          |
| fast_cold_slow_passives | 20.08      | 20.03           | 20.04           | 0.21           |             +3.1 | 0.99          |
| slow_cold_high          | 20.08      | 19.98           | 19.98           | 0.12           |             +2.8 | 0.99          |
| slow_cold_fast_passives | 20.05      | 19.87           | 19.88           | 0.64           |             +8.6 | 0.98          |

The copies are within 1.3 % of 20 uA at every corner. vcm is within 9 mV of vdd/2, against a limit of 20 mV, with the block unloaded. It follows vdd/2 during the ramp, so it has settled when the ramp ends. With the output pin forced instead of loaded, a sink moves by 0.30 % to 0.37 % for 0.2 V on its pin (tt, slow_cold, slow_hot, and slow_hot_fast_passives) and a source by less than 0.03 % for 0.15 V.

## 3 Saturation margins

The saturation margin is VDS minus the model VDSAT (`vdss` of the PSP instance), and the bench prints it as `margin_<device>_mv`. The current sources are listed below in mV. M5, M6, M13 and M14 have the same margins as M3, M4, M11 and M12.

| Corner                  | M3, M5 | M4, M6 | M7 | M8  | M11, M13 | M12, M14 |
|-------------------------|-------:|-------:|---:|----:|---------:|---------:|
| tt                      | 73     | 256    | 74 | 271 | 120      | 432      |
| slow_cold               | 84     | 126    | 84 | 142 | 151      | 253      |
| slow_hot                | 64     | 38     | 64 | 50  | 88       | 276      |
| fast_cold               | 75     | 471    | 76 | 489 | 145      | 591      |
| fast_hot_low            | 51     | 154    | 52 | 166 | 53       | 407      |
| slow_hot_fast_passives  | 39     | 63     | 40 | 73  | 35       | 329      |
| fast_cold_slow_passives | 101    | 446    | 101 | 465 | 201      | 535      |
| slow_cold_high          | 91     | 359    | 92 | 376 | 187      | 458      |
| slow_cold_fast_passives | 59     | 150    | 60 | 166 | 103      | 301      |

Every current source is saturated with at least 34 mV of margin. The smallest margins are those of the mirror transistors at slow_hot_fast_passives, where the low R1 and R2 meet the large VDSAT of hot devices, and of the sink cascodes at slow_hot, where the amplifier diode leaves 0.48 V on the `ibn` pins.

The reference-branch devices, the cascode-bias sink M15 and the two vcm_buffer followers (M3 sourcing, M4 sinking) are listed below in mV.

| Corner                  | M1  | M2   | M9  | M10 | M15 | vcm_buffer M3, M4 |
|-------------------------|----:|-----:|----:|----:|----:|------------------:|
| tt                      | 85  | -24  | 118 | 106 | 234 |          430, 449 |
| slow_cold               | 101 | 75   | 150 | 182 | 71  |          423, 443 |
| slow_hot                | 77  | -95  | 86  | 79  | 55  |          346, 361 |
| fast_cold               | 81  | 17   | 142 | 96  | 418 |          503, 514 |
| fast_hot_low            | 31  | -132 | 50  | 19  | 202 |          322, 336 |
| slow_hot_fast_passives  | 58  | -74  | 34  | 132 | 117 |          343, 357 |
| fast_cold_slow_passives | 106 | -8   | 197 | 40  | 354 |          509, 520 |
| slow_cold_high          | 101 | 75   | 185 | 148 | 271 |          527, 536 |
| slow_cold_fast_passives | 77  | 100  | 103 | 231 | 126 |          421, 441 |

The NMOS reference cascode M2 is the only device below VDSAT. In this reference branch the drain of M2 is the mirror gate, so VDS(M1) + VDS(M2) = VGS(M1), and both can be saturated only while VGS(M1) exceeds the sum of the two VDSAT. At fast_hot_low VGS(M1) is 0.28 V against VDSAT of 0.23 V for M1 and 0.16 V for M2. A narrower or longer mirror raises VGS but raises its VDSAT almost as much, and the sinks need the low VDSAT, so R1 is set for the sinks instead. M2 is drawn twice as wide as the copy cascodes, which brought the worst copy error in the design sweeps from 1.8 % to 1.0 % (at fast_hot_low) because it needs less VGS in the linear region.

## 4 Current drawn

The current drawn at tt is listed below. The bias_mirror figure includes the 20 uA reference, the 40 uA that the sinks draw through the amplifier loads and the 21 uA of the PMOS cascode bias.

| Cell        | Current at tt (uA) | Budget (uA) |
|-------------|-------------------:|------------:|
| bias_mirror | 141.1              | 150         |
| vcm_buffer  | 135.8              | 200         |
| Both        | 276.9              | 350         |

The vcm_buffer current follows the string current, which depends on vdd - VGS(M1) - VSG(M2). It falls to 54 uA at slow_cold and rises to 213 uA at fast_cold, 7 % over the budget that holds at tt. The bias_mirror current stays within 139 uA to 143 uA.

In the whole filter, where the input network returns its common-mode current into vcm, `signoff sim signoff/addaf.toml power --corner CORNER` gave vcm_error +7.0 mV at tt, +5.2 mV at slow_cold, +2.2 mV at slow_hot and +4.3 mV at fast_cold (limit 20 mV), and 16.98 mW at tt. At a range change the function bench at tt shows a 30 mV common-mode kick at the outputs that is back within 5 mV after 1 ns and peaks again at -4.6 mV after 9.5 ns, where the first buffer took 21.5 ns to settle within 5 mV.

## 5 Limitations

The NMOS reference cascode M2 runs below VDSAT at tt and at every hot corner, for the reason given in section 3. The copies remain within 1.3 %.

The following checks were not run: mismatch (Monte Carlo) on the copies and on vcm, noise on vcm and on the bias outputs, supply ramps slower than 1 us, and the filter-level benches at corners other than the two named in section 4.

## Source of figures

The block figures in this note come from the schematic netlists, with no layout. The tables of sections 2 and 3 were made by benches/blocks/bias_vcm.sp run with scripts/run_block_bench.sh at the nine corners listed in section 2. The output-resistance figures came from a design-time deck of bias_mirror alone with the output pins forced, not kept in the repository. The filter-level figures of section 4 came from the power bench at the four corners and the function bench at tt (its function_wave.dat record), with the extracted amplifier and the present vcm_buffer. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
