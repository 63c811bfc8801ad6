# Bias current sources out of saturation at 1.08 V and 125 C

## 1 Failure

With the amplifier's bias diodes as loads, several current sources of bias_mirror ran below the PSP VDSAT (`vdss`). The turnaround cascode M8 was 13 mV below it at slow_hot, and the PMOS mirrors M9, M11 and M13 were 20 mV to 80 mV below it at every corner (VSD 0.13 V to 0.15 V against 0.15 V to 0.22 V). The reference cascode M2 was 78 mV below it at ff, 1.08 V, 125 C.

## 2 Cause

The VDSAT of long devices rises steeply with temperature in the SG13G2 models. At 20 uA a 10/4 um NMOS has 0.28 V at 125 C against 0.17 V at -40 C. Three effects then took the headroom.

1. The NMOS mirrors were 10/4 um. With the 5/0.5 um PMOS diode of the amplifier the `ibn` pins sit at 0.48 V at slow_hot, and the 0.28 V of the mirror plus 0.17 V of the cascode left no margin.
2. The PMOS cascode gate was biased by R2 in series with the turnaround branch. The turnaround stack therefore had to hold VSG(M10) + VSD(M9) + VDS(M8) + VDS(M7) in 1.08 V. At slow_hot the old sizes needed about 1.16 V for all four devices to be saturated with 20 mV of margin each, so R2 was kept short and the PMOS mirrors ran below VDSAT.
3. In the reference branch VDS(M1) + VDS(M2) = VGS(M1), and at the hot corners VGS(M1) is smaller than the two VDSAT added together.

## 3 Fix

The NMOS mirrors were shortened to 10/2 um and the NMOS cascodes widened to 60/1 um, which lowers the VDSAT of the sink stack at 125 C from 0.45 V to about 0.38 V. R1 was shortened from 30 um to 28 um to centre the mirror VDS in the window left between the hot corners with low passives and slow_hot.

The PMOS cascode gate now has its own branch: an NMOS copy (M15) draws 20 uA through R2 (1/60 um) from vdd and a diode-connected replica (M16) of the 80/1 um PMOS cascodes. The PMOS mirror VSD equals the R2 drop, and the turnaround copy now drives the PMOS mirror gate directly, so the turnaround keeps vdd - VSG(M9). This costs 20 uA. The PMOS mirrors became 20/2 um, which keeps the reference cascode M10 saturated at every corner.

The reference cascode M2 cannot be kept saturated at the hot corners with this reference branch. It was drawn twice as wide as the copy cascodes, which brought the worst copy error in the design sweeps from 1.8 % to 1.0 %.

Every current source now has at least 34 mV of margin at the four corners and the five crossings, the copies are within 1.3 % of 20 uA, and bias_mirror with vcm_buffer draws 266 uA at tt. The full tables are in bias_and_vcm.md.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. The figures before the fix come from design-time operating-point decks of the earlier cell, not kept in the repository. The single-device VDSAT figures come from a design-time sweep at 20 uA, also not kept. The figures after the fix were made by benches/blocks/bias_vcm.sp run with scripts/run_block_bench.sh at every corner and crossing that script lists.
