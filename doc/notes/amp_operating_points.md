# mnmc_amp Operating Points

## 1. Design

The amplifier has three stages with NMOS input pairs and no cascodes. The first stage (gm1, 0.66 mA) has PMOS loads whose gates take the 40 kohm resistive average of the two stage 1 outputs. The feedforward pair (gmf) and its quarter-size replica share one 0.64 mA tail and drive the stage 2 outputs directly. The second stage (gm2, 0.38 mA) is cross-connected, so it is non-inverting and both Miller capacitors see an inverting path. The output stage is a PMOS common source with an NMOS current-source load of 2.34 mA per side. Cm1 (0.85 pF) and Cm2 (1.5 pF) meet at a common node that connects to the output through Rz (115 ohm).

The common-mode feedback compares the resistive average of the outputs with vcm in one NMOS pair (0.2 mA). Its diode output (cmfb_out) drives the controlled part of the stage 2 PMOS loads through cmfb_in. The fixed part of those loads is 20 uA per side, mirrored from ibn. The replica pair and the bias-line filters are described in amp_cm_loop.md.

The NMOS tails are multiples of the 10 um by 0.5 um diode MNT, which takes the 20 uA of ibp, so they run at 2 uA/um. The output loads are multiples of a second diode, MNO (2 um by 0.5 um), fed with 20 uA by MPO from the PMOS line, so they run at 10 uA/um with their own filtered gate line. Each PMOS current source is a multiple of the 5 um by 0.5 um ibn diode. No finger is wider than 10 um.

The main devices are listed in the following table. The currents are the design ratios at 20 uA of bias.

| Device | Role | W / L (um) | Fingers | Design current |
|---|---|---|---|---|
| M1A, M1B | gm1 pair | 100 / 0.5 | 10 | 330 uA each |
| M1T | gm1 tail | 330 / 0.5 | 33 | 660 uA |
| MP1A, MP1B | stage 1 loads | 320 / 0.3 | 32 | 330 uA each |
| MFA, MFB | gmf pair | 80 / 0.5 | 8 | 256 uA each |
| MFRA, MFRB | gmf replica | 20 / 0.5 | 2 | 64 uA each |
| MFT | gmf tail | 320 / 0.5 | 32 | 640 uA |
| M2A, M2B | gm2 pair | 120 / 0.3 | 12 | 190 uA each |
| M2T | gm2 tail | 190 / 0.5 | 19 | 380 uA |
| M3A, M3B | output devices | 300 / 0.15 | 30 | 2.34 mA each |
| MN3A, MN3B | output loads | 234 / 0.5 | 117 | 2.34 mA each |
| MCA, MCB | CMFB pair | 60 / 0.5 | 6 | 100 uA each |
| MCT | CMFB tail | 100 / 0.5 | 10 | 200 uA |

## 2. Current Sources Against VDSAT

Every current source of the amplifier is listed in the following table as VDS minus the VDSAT of the PSP model (`vdss`), in mV, at the four corners and the four crossings. A positive figure is a saturated device. The two halves of each symmetric pair have the same figure, so one is given. MP1A is the stage 1 load, MP2RA, MP2FA and MP2CA are the replica, fixed and controlled parts of the stage 2 load, and MPO feeds the output-load diode.

| Device | tt | slow_cold | slow_hot | fast_cold | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|---|---|---|---|
| M1T | 117 | 15 | 28 | 208 | 109 | 28 | 208 | 128 |
| MFT | 113 | 12 | 23 | 206 | 105 | 23 | 206 | 125 |
| M2T | 263 | 52 | 147 | 413 | 302 | 147 | 413 | 258 |
| MCT | 145 | 38 | 62 | 233 | 145 | 62 | 233 | 152 |
| MN3A | 421 | 372 | 307 | 514 | 325 | 307 | 514 | 504 |
| MP1A | 301 | 397 | 251 | 310 | 157 | 251 | 310 | 401 |
| MP2RA | 358 | 479 | 326 | 355 | 198 | 326 | 355 | 473 |
| MP2FA | 358 | 466 | 323 | 360 | 206 | 323 | 360 | 469 |
| MP2CA | 355 | 491 | 324 | 349 | 186 | 324 | 349 | 476 |
| MPO | 528 | 373 | 340 | 708 | 443 | 340 | 708 | 610 |

The gm1 and gmf tails are the tightest, with 12 mV to 15 mV at slow_cold. Their drain voltage is set by the input common mode less one VGS of the pair, which the supply and the threshold fix, so the margin can only come from VDSAT. The step from 10 uA/um to 2 uA/um that closed it is described in amp_tail_headroom.md. The current sources of bias_mirror, which feed ibn and ibp, are tabled in the same way in bias_and_vcm.md, section 3.

## 3. Figures at the Corners

The following table collects the block figures from the loop testbench (biquad 2, 20 MHz range, nominal values).

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot_low | slow_hot_fast_passives | fast_cold_slow_passives | slow_cold_high |
|---|---|---|---|---|---|---|---|---|
| Supply current (mA) | 6.95 | 6.12 | 6.61 | 7.44 | 7.25 | 6.61 | 7.43 | 6.75 |
| Output common mode (V) | 0.608 | 0.527 | 0.545 | 0.673 | 0.565 | 0.545 | 0.673 | 0.660 |
| DC gain, loaded (dB) | 62.1 | 64.2 | 57.8 | 65.1 | 55.8 | 57.4 | 65.5 | 66.0 |
| DM unity-gain frequency (MHz) | 427 | 429 | 280 | 624 | 334 | 300 | 684 | 538 |
| DM phase margin (deg) | 74.8 | 79.1 | 76.3 | 71.3 | 72.0 | 72.2 | 74.5 | 78.9 |
| CM phase margin (deg) | 67.6 | 69.3 | 70.8 | 64.3 | 65.8 | 65.6 | 69.8 | 69.6 |

The worst loops are closed in the filter, where biquad 2 in the 10 MHz range at code 15 carries the largest feedback capacitors. The stability rows of the sign-off give those at every corner on the extracted amplifier, and the amplifier's own configuration closes it alone in that network (README, section 3).

## 4. Start-up

The fixed part of the stage 2 PMOS loads is about 10 % of the gm2 tail current at every corner, far below the 60 % limit. When the outputs start at 0 V the CMFB is off and the replica pair carries no current, so only the fixed loads oppose the gm2 tail and the outputs cannot stay latched low. The start-up row of the sign-off and its own row startup_common_mode judge this on the whole filter.

## Source of figures

Every figure in sections 2 and 3 comes from the schematic netlists, with no layout. They were made by benches/blocks/mnmc_amp_loop.sp with the bias-line filter of amp_bias_filter, run once at each corner and crossing with `scripts/run_block_bench.sh benches/blocks/mnmc_amp_loop.sp CORNER`. The filter-level figures in the README come from the extracted amplifier and supersede any that differ.
