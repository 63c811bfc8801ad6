# Bias mirror and common-mode reference

## 1 Design

### 1.1 bias_mirror

The cell copies the 20 uA reference at `ibias` into two NMOS sinks (`ibn1`, `ibn2`) and, through an NMOS-to-PMOS turnaround, into two PMOS sources (`ibp1`, `ibp2`). Every copy is 1:1. All branches are low-voltage cascodes with self-biased cascode gates. The reference current flows through R1 (rppd, 7.8 kohm) from the `ibias` pin, which drives the NMOS cascode gates, to the mirror gate node. The 156 mV drop sets the drain voltage of the mirror transistors, and it is the same in the reference branch and in every copy. The PMOS side is built the same way around R2 (4.7 kohm), which is kept small to leave headroom for the turnaround cascode.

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

The `ibias` pin sits at 0.52 V to 0.63 V across the corners (one VGS plus the R1 drop). At slow_cold this leaves 0.45 V across the reference source.

The devices are sized as follows.

| Devices            | Role                    | W/L (um) | ng |
|--------------------|-------------------------|----------|----|
| M1, M3, M5, M7     | NMOS mirror             | 10/4     | 2  |
| M2, M4, M6, M8     | NMOS cascode            | 20/1     | 4  |
| M9, M11, M13       | PMOS mirror             | 40/2     | 4  |
| M10, M12, M14      | PMOS cascode            | 40/1     | 4  |
| R1                 | rppd, NMOS cascode bias | 1/30     |    |
| R2                 | rppd, PMOS cascode bias | 1/18     |    |

### 1.2 vcm_buffer

The common-mode reference is a symmetric string from vdd to vss: R1, the diode-connected replica M1, the tap, R2 and the diode-connected M2. The source follower M3 has its gate on the replica gate and runs at the replica current density, because its sink M4 mirrors the string current off M2 in the same 3:1 ratio. vcm therefore sits at the tap. C1 (cap_cmim, 2.0 pF at typical) decouples vcm to vss. The output drives only gates and needs no DC current.

M1 and M3 have their source at about vdd/2 and their body at vss. In the SG13G2 models this body effect raises their VGS by 58 mV to 66 mV, which with matched diodes puts the tap 27 mV to 32 mV below vdd/2. M2 and M4 are therefore drawn at about half the width of M1 and M3, so that M2 runs at twice the current density and its VGS rises by a similar amount. The fix and its residual temperature dependence are described in bias_vcm_body_effect.md.

The ports are listed below in subcircuit order.

| Port | Direction | Function |
|------|-----------|----------|
| vdd  | supply    | 1.08 V to 1.32 V |
| vss  | supply    | ground |
| vcm  | output    | vdd/2 for the CMFB pairs and the input source |

The devices are sized as follows.

| Device | Role                 | Size (um)       | ng |
|--------|----------------------|-----------------|----|
| R1, R2 | rppd string resistor | 1/23 (6.0 kohm) |    |
| M1     | replica diode        | 10/1            | 2  |
| M2     | lower diode          | 5.2/1           | 1  |
| M3     | follower             | 30/1            | 6  |
| M4     | follower sink        | 15.6/1          | 3  |
| C1     | cap_cmim             | 36.5 x 36.5     |    |

## 2 Results

Both cells were netlisted with scripts/netlist_cell.sh and simulated with benches/blocks/bias_vcm.sp at the four corners and at the crossing (mos_ff, res_bcs, 1.08 V, 125 C). The bench drives `ibias` from 20 uA in parallel with 10 Mohm and loads each `ibn` pin with a PMOS diode (10/0.5 um) from vdd and each `ibp` pin with an NMOS diode (2/1 um) to vss. The settling time is measured from the start of a 1 us supply ramp until vcm stays within 10 mV of its final value.

The operating point and start-up results are listed below.

| Corner    | ibias (uA) | ibn1, ibn2 (uA) | ibp1, ibp2 (uA) | vcm - vdd/2 (mV) | Settling (us) |
|-----------|-----------:|----------------:|----------------:|-----------------:|--------------:|
| tt        | 20.06      | 20.13           | 20.16           | -2.0             | 0.99          |
| slow_cold | 20.04      | 20.06           | 20.03           | -8.4             | 0.98          |
| slow_hot  | 20.05      | 20.09           | 20.06           | +3.0             | 0.98          |
| fast_cold | 20.08      | 20.18           | 20.26           | -4.5             | 0.99          |
| crossing  | 20.06      | 20.22           | 20.28           | +8.6             | 0.98          |

The copies are within 1.1 % of the reference current at every corner. vcm is within 8.7 mV of vdd/2, against a limit of 20 mV. It follows vdd/2 during the ramp, so it has settled when the ramp ends.

## 3 Headroom at slow_cold

The saturation margin is VDS minus the model VDSAT of the device that sets each output impedance. It is listed below at slow_cold, with fast_cold for comparison.

| Device                     | Drain at slow_cold (V) | Margin slow_cold (mV) | Margin fast_cold (mV) |
|----------------------------|-----------------------:|----------------------:|----------------------:|
| bias_mirror M4, ibn1       | 0.507                  | 170                   | 512                   |
| bias_mirror M12, ibp1      | 0.545                  | 288                   | 635                   |
| bias_mirror M8, turnaround | 0.415                  | 80                    | 439                   |
| vcm_buffer M4, sink        | 0.532                  | 401                   | 479                   |

The mirror transistors (M1, M3, M5, M7, M9, M11, M13) run with VDS close to VDSAT and, at the hot corners, slightly below it. Their accuracy does not depend on it, because every copy has the same drain voltage as its reference.

## 4 Current drawn

The current drawn at tt is listed below. The bias_mirror figure includes the 20 uA reference and the 40 uA that the sinks draw through the amplifier loads.

| Cell        | Current at tt (uA) | Budget (uA) |
|-------------|-------------------:|------------:|
| bias_mirror | 120.8              | 150         |
| vcm_buffer  | 125.2              | 200         |

The vcm_buffer current follows the string current, which depends on vdd - 2 VGS. It falls to 66 uA at slow_cold and rises to 185 uA at fast_cold. The bias_mirror current stays within 120 uA to 121 uA.

## 5 Limitations

The turnaround cascode (bias_mirror M8) is 13 mV below VDSAT at slow_hot, and the reference cascode M2 is 23 mV below VDSAT at slow_hot and 78 mV below at the crossing. The copies remain within 1.1 %, but the output impedance of the turnaround is reduced at those corners.

The following checks were not run: mismatch (Monte Carlo) on the copies and on vcm, the vcm disturbance when the CMFB pairs switch on a range change, noise on vcm and on the bias outputs, and supply ramps slower than 1 us.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by benches/blocks/bias_vcm.sp run with the corner lines of scripts/run_block_bench.sh at the four corners and at ff, 1.08 V, 125 C. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
