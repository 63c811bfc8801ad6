# mnmc_amp Schematic, Drawn

## 1. Design

The schematic xschem/mnmc_amp.sch is drawn as a circuit with wires, signal left to right: inputs, stage 1, feedforward with its replica, stage 2, output stage, compensation, and the CMFB at the right. Each device carries the reason for its size beside it. It replaces the sheet that xschem/generators/amplifier.py typed out as a grid of labelled devices, and that generator is retired. The bias-line filters moved to a cell of their own, amp_bias_filter, so that the drawn core holds only the signal path, the CMFB and the bias diodes.

## 2. Comparison With the Generated Netlist

The sorted device lines of the generated netlist (49 devices) were compared once with those of the drawn schematic (45 devices), both netlisted by scripts/netlist_cell.sh. Thirty-four lines are identical, including every size, finger count and junction area. The differences are listed in the following table, and each is intended.

| Devices | Generated | Drawn | Reason |
|---|---|---|---|
| RBN, CBN, RBO, CBO, RBP, CBP | in mnmc_amp | in amp_bias_filter | bias-line filters moved out of the drawn core |
| MNB | 2/0.5, the one ibp diode | removed | split into MNT and MNO |
| MNT | none | 10/0.5 | tail diode at 2 uA/um |
| MNO, MPO | none | 2/0.5 and 5/0.5 | own diode for the output loads, fed from the PMOS line |
| M1T, MFT, M2T, MCT | 72, 70, 40, 22 um | 330, 320, 190, 100 um | tails at 2 uA/um for headroom |
| MFA, MFB, MFRA, MFRB | L 0.3 um | L 0.5 um | lower threshold, higher tail VDS |

The tail and output-load changes are explained in amp_tail_headroom.md and the filter values in amp_cm_loop.md, section 3.

## Source of figures

The generated netlist was written by xschem/generators/amplifier.py as last committed before its retirement, and the drawn one by `make netlists`. The comparison used the device lines of both files, sorted, with no simulation.
