# mnmc_amp Operating Points

## 1. Design

The amplifier has three stages with NMOS input pairs and no cascodes. The first stage (gm1, 0.66 mA) has PMOS loads whose gates take the 40 kohm resistive average of the two stage 1 outputs. The feedforward pair (gmf, 0.5 mA) drives the stage 2 outputs directly. The second stage (gm2, 0.4 mA) is cross-connected, so it is non-inverting and both Miller capacitors see an inverting path. The output stage is a PMOS common source with an NMOS current-source load of 2.5 mA per side. Cm1 (0.85 pF) and Cm2 (1.5 pF) meet at a common node that connects to the output through Rz (115 ohm).

The common-mode feedback compares the resistive average of the outputs with vcm in one NMOS pair (0.2 mA). Its diode output (cmfb_out) drives the controlled part of the stage 2 PMOS loads through cmfb_in. The fixed part of those loads is 20 uA per side, mirrored from ibn.

Two additions to the basic three-stage topology are explained in amp_cm_loop.md. A quarter-size replica of the gmf pair shares the gmf tail, and its drain current is mirrored into the stage 2 outputs. Every bias line from ibn and ibp is filtered by an rppd resistor and a cap_cmim capacitor.

Each NMOS current source is a multiple of the 2 um by 0.5 um finger of the ibp diode, and each PMOS current source a multiple of the 5 um by 0.5 um finger of the ibn diode. No finger is wider than 10 um, which is the limit of the kit's own schematic check.

The main devices are listed in the following table with their typical currents.

| Device | Role | W / L (um) | Fingers | Current at tt |
|---|---|---|---|---|
| M1A, M1B | gm1 pair | 100 / 0.5 | 10 | 323 uA each |
| MP1A, MP1B | stage 1 loads | 320 / 0.3 | 32 | 323 uA each |
| MFA, MFB | gmf pair | 80 / 0.3 | 8 | 250 uA each |
| MFRA, MFRB | gmf replica | 20 / 0.3 | 2 | 62 uA each |
| M2A, M2B | gm2 pair | 120 / 0.3 | 12 | 195 uA each |
| M3A, M3B | output devices | 300 / 0.15 | 30 | 2.49 mA each |
| MN3A, MN3B | output loads | 234 / 0.5 | 117 | 2.49 mA each |
| MCA, MCB | CMFB pair | 60 / 0.5 | 6 | 100 uA each |

## 2. Operating Points at slow_cold

The following table gives the operating points at mos_ss, 1.08 V and -40 C, taken from the operating point of the biquad 2 testbench (20 MHz range, nominal values). Vth and VDSAT are the values reported by the PSP model.

| Device | ID (uA) | VGS (V) | Vth (V) | Overdrive (V) | VDS (V) | VDSAT (V) |
|---|---|---|---|---|---|---|
| M1A (gm1) | 270 | 0.416 | 0.352 | 0.064 | 0.456 | 0.110 |
| M1T (gm1 tail) | 540 | 0.524 | 0.374 | 0.150 | 0.116 | 0.155 |
| MP1A (stage 1 load) | 270 | 0.508 | 0.454 | 0.054 | 0.508 | 0.109 |
| MFA (gmf) | 195 | 0.436 | 0.390 | 0.046 | 0.332 | 0.105 |
| MFT (gmf tail) | 491 | 0.524 | 0.374 | 0.150 | 0.096 | 0.155 |
| M2A (gm2) | 160 | 0.420 | 0.395 | 0.024 | 0.276 | 0.098 |
| M2T (gm2 tail) | 320 | 0.524 | 0.374 | 0.150 | 0.153 | 0.155 |
| MP2RA (replica load) | 220 | 0.618 | 0.440 | 0.178 | 0.651 | 0.173 |
| MP2CA (CMFB load) | 115 | 0.603 | 0.440 | 0.163 | 0.651 | 0.164 |
| M3A (output PMOS) | 2341 | 0.651 | 0.499 | 0.152 | 0.556 | 0.166 |
| MN3A (output NMOS) | 2345 | 0.524 | 0.374 | 0.150 | 0.524 | 0.155 |
| MCA (CMFB pair) | 72 | 0.386 | 0.355 | 0.031 | 0.340 | 0.099 |
| MCT (CMFB tail) | 173 | 0.524 | 0.374 | 0.150 | 0.138 | 0.155 |

The input common mode in the filter is the mean of the source and output common modes, 0.532 V here, because the output settles 16 mV below vcm. The stage 1 output sits at vdd minus the load VSG, 0.572 V.

## 3. Headroom Against the Budget

The headroom at slow_cold is compared with the budget in the following table. The output device figures assume a 0.15 V single-ended peak around the simulated output common mode of 0.524 V.

| Quantity | Budget (V) | slow_cold (V) |
|---|---|---|
| gm1 tail, VDS of M1T | 0.14 | 0.116 |
| gmf tail, VDS of MFT | 0.14 | 0.096 |
| CMFB tail, VDS of MCT | 0.14 | 0.138 |
| gm2 tail, VDS of M2T | 0.12 | 0.153 |
| MN3A at the negative peak | 0.39 | 0.374 |
| M3A at the positive peak | 0.39 | 0.406 |

The gm1, gmf and CMFB tails miss the budget. At slow_cold the NMOS threshold of 10 um fingers is 0.35 V to 0.39 V, not 0.2 V, and wider devices would raise the input capacitance above 0.6 pF. The tails then deliver 79 % to 86 % of their typical current, which the gain-bandwidth and phase margin figures below already include. The negative output peak misses by 16 mV because of the common-mode error at this corner. The THD of one biquad at 0.62 Vppd and 2 MHz is -95 dB at slow_cold, so the shortfall has no visible effect on linearity.

## 4. Figures at the Four Corners

The following table collects the block figures. Phase margins and gain come from benches/blocks/mnmc_amp_loop.sp (biquad 2, 20 MHz range, nominal values). The worst phase margin is taken over both biquads, both ranges and C2 at 0.71, 1.0 and 1.33 of nominal, and it always falls on biquad 2 in the 10 MHz range with the largest C2.

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Supply current (mA) | 6.85 | 6.23 | 6.56 | 7.18 |
| Output common mode minus vcm (mV) | -1.5 | -16.2 | -3.6 | +1.8 |
| DC gain, loaded (dB) | 61.2 | 63.6 | 56.8 | 64.3 |
| Gain-bandwidth (GHz) | 0.80 | 0.79 | 0.53 | 1.14 |
| Input capacitance per side at 100 MHz (pF) | 0.61 | 0.62 | 0.58 | 0.66 |
| DM phase margin, nominal (deg) | 75.8 | 79.1 | 78.5 | 71.3 |
| DM unity-gain frequency, nominal (MHz) | 468 | 506 | 302 | 664 |
| DM phase margin, worst case (deg) | 64.9 | 67.7 | 69.4 | 56.3 |
| CM phase margin, nominal (deg) | 67.2 | 68.5 | 70.5 | 63.7 |
| CM phase margin, worst case (deg) | 66 | 64 | 68 | 63 |
| gm1 tail VDS (V) | 0.243 | 0.116 | 0.194 | 0.311 |
| gm2 tail VDS (V) | 0.396 | 0.153 | 0.318 | 0.524 |
| Fixed stage 2 load over gm2 tail | 0.10 | 0.13 | 0.11 | 0.10 |
| Input noise at 20 MHz (nV/rtHz) | 3.8 | 3.2 | 5.1 | 3.0 |
| Start-up, CM within 10 mV of final (us) | 0.98 | 1.18 | 0.99 | 0.98 |

The gain-bandwidth is the loaded open-loop gain times frequency at 20 MHz. The input capacitance is the imaginary part of the input admittance in the closed loop, so it includes the Miller part of Cgd. The noise is the differential input-referred density of the amplifier with a 4 kohm and 2 pF load per side. It is above the 3 nV/rtHz aim at tt because the stage 1 loads, held at low overdrive for headroom, add about as much noise power again as the input pair. Thirty mismatch samples (mos_tt_mismatch and mos_ss_mismatch, seed 7) give an input offset sigma of 0.73 mV at tt and 0.68 mV at slow_cold.

## 5. Start-up

The start-up testbench ramps vdd, vcm and both bias currents from zero to full in 1 us, with the amplifier closed in biquad 2. After the first 0.2 us the output common mode stays within 90 mV of the ramping vcm at every corner, and it settles within 10 mV of its final value no later than 0.2 us after the ramp ends. A second run holds both outputs at vdd through 10 ohm for 1 us and then releases them. The outputs return within 50 mV of vcm 10 ns after the release at all four corners.

The fixed part of the stage 2 PMOS loads is 10 % to 13 % of the gm2 tail current, far below the 60 % limit. When the outputs start at 0 V the CMFB is off and the replica pair carries no current, so only the fixed loads oppose the gm2 tail.

## 6. What Was Not Run

The filter-level THD was not run, only one biquad in the 10 MHz range. The switch capacitance of the capacitor banks was not added at the virtual grounds. Because it lowers the feedback factor, it is expected to raise the phase margins reported here. Noise was not integrated over the band, and no layout parasitics were included.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by benches/blocks/mnmc_amp_loop.sp (biquad 2, 20 MHz range, nominal values) run with scripts/run_block_bench.sh at each corner, and for the offset, input capacitance and start-up figures design-time decks not kept in the repository. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
