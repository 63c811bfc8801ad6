# mnmc_amp Tails Below VDSAT at slow_cold

## 1. Failure

In the first cut the gm1 and gmf tails (M1T, MFT) ran below the model VDSAT at slow_cold: VDS of 0.116 V and 0.096 V against a VDSAT of 0.155 V. Every row still passed, but the tail currents and the common-mode rejection of the pairs then followed the input common mode.

## 2. Cause

Every NMOS tail was a multiple of a 2 um by 0.5 um diode fed with 20 uA, so the tails ran at 10 uA/um with an overdrive of 0.15 V at slow_cold. A tail's drain sits at the input common mode less one VGS of its pair. At slow_cold, 1.08 V and -40 C, the input common mode is about 0.53 V and the pair's VGS about 0.42 V, so no sizing of the tail alone can raise its VDS.

## 3. Fix

The tails now have their own diode, MNT, 10 um by 0.5 um at the same 20 uA, so they run at 2 uA/um. The tails keep the 0.5 um length and take five times the width: M1T 330 um, MFT 320 um, M2T 190 um and MCT 100 um, each in 10 um fingers. The output loads keep 10 uA/um through a diode of their own (MNO, fed by MPO from the PMOS line), because their drains sit at the output and have headroom to spare. The feedforward pair and its replica went from 0.3 um to 0.5 um length, where the kit's NMOS threshold is lower, so their VGS drops and tf rises.

The margins after the fix are 15 mV (M1T) and 12 mV (MFT) at slow_cold, and at least 22 mV at every other corner and crossing (amp_operating_points.md, section 2). The wider tails add about 0.3 pF of gate-drain capacitance to the tail line, which then coupled the output common mode into it (amp_cm_loop.md, section 3.1).

## Source of figures

The figures before the fix are those of the first cut's operating-point note, made on the schematic netlists with benches/blocks/mnmc_amp_loop.sp at slow_cold. The figures after the fix were made by the same bench, with `scripts/run_block_bench.sh benches/blocks/mnmc_amp_loop.sp CORNER` at each corner and crossing.
