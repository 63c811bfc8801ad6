# mnmc_amp Common-Mode Loop

## 1. Design

The output common mode is held by one loop. The outputs are averaged by two 20 kohm resistors, the average is compared with vcm in the CMFB pair, and the diode output cmfb_out sets the controlled part of the stage 2 PMOS loads through cmfb_in. The loop gain is measured with the break between cmfb_out and cmfb_in, by Middlebrook double injection, in the biquad 2 testbench. Its phase margin is 63 deg to 72 deg over the corners, biquads, ranges and C2 values. The first cut failed in four ways, which are described below with cause and fix.

## 2. Positive Loop Through the Filter

In the multiple-feedback biquad the virtual grounds carry half of the output common mode at DC. The gmf pair shares a tail current source whose drain follows the input common mode, and the output conductance of that source is about 0.3 mS at 0.5 mA. Its current change reaches the stage 2 outputs as a common-mode current, and from there the common-mode gain to the output is high. With the CMFB loop open, the amplifier had a common-mode gain of +25 dB from input to output, so the loop through the filter had a gain near 9. The loop gain at the CMFB break then started at 180 deg, and its phase margin could not be read.

A quarter-size replica of the gmf pair (MFRA, MFRB) now shares the gmf tail, with its gates on inp and inn and its drains joined. Its current is mirrored by MPR into MP2RA and MP2RB, each of which supplies one gmf drain current to a stage 2 output. The common-mode part of the gmf current therefore no longer reaches the stage 2 outputs, and the open common-mode gain from input to output is between -0.75 and +0.64 at the four corners. The replica costs 0.125 mA and about 40 fF at each input. The mirror ratio of 13 to 6 is slightly above the device ratio, to keep the residual gain low at slow_hot without a large static error at slow_cold.

A first fix mirrored the stage 1 load current into the stage 2 outputs instead. It cancelled the DC term, but Cm1 then coupled the output common mode into the stage 1 common mode, and the mirror returned it to the stage 2 outputs with positive sign. That fix was dropped.

## 3. Coupling Into the Bias Lines

All NMOS current sources first shared the ibp diode node, whose impedance is about 5 kohm. The output common mode coupled into it through the gate-drain capacitance of the output loads and the tails, so all tail currents followed the output common mode above a few hundred kHz. The CMFB loop gain rose by about 200 deg of phase between 1 kHz and 30 MHz.

The output loads now have a line of their own, and each line has an rppd and cap_cmim filter in the cell amp_bias_filter beside the amplifier, listed in the following table. A 0.2 pF capacitor across each output sense resistor then raised the CMFB phase margin from 40 deg to about 70 deg.

| Line | Devices | Filter |
|---|---|---|
| nb, NMOS tails | RBN, CBN | 0.26 kohm, 16 pF, on the 4 kohm of the MNT diode |
| no, NMOS output loads | RBO, CBO | 200 kohm, 3 pF |
| pb, fixed PMOS loads | RBP, CBP | 100 kohm, 2 pF to vdd |

### 3.1 Tail line

The tail line first had 100 kohm and 4 pF, and later 25 kohm and 16 pF. The tails M1T, MFT, M2T and MCT are wide (940 um together after the headroom change), and their drains follow the output common mode: t1 and tf through the input common mode, which C2 ties to the output above a few hundred kHz, and tc through the output sense network. Their Cgd inject that motion into nb, and MFT and M2T return it to the stage 2 outputs with positive sign. A series resistor raises the impedance of nb near 1 MHz, where this inner loop then had a gain above one. With the CMFB break open, biquad 1 at fast_cold showed a loop gain that rose from 35 dB to 46 dB near 1 MHz while its phase climbed through 180 deg to 264 deg, which marks right-half-plane poles of the open loop. The stability bench now refuses such a record instead of reading a margin from it.

Single runs of the filter's stability deck at fast_cold (biquad 1, 20 MHz range, code 0) with the extracted amplifier gave the peak of the CMFB loop gain over its DC value in the following table.

| RBN | CBN | Peak over DC (dB) | Phase excursion with loop gain above one |
|---|---|---|---|
| 25 kohm | 16 pF | 12.0 | through 180 deg, to 264 deg |
| 5 kohm | 16 pF | 18.8 | -108 deg to +33 deg |
| 2 kohm | 16 pF | 9.1 | -108 deg to +14 deg |
| 0.03 kohm | 4 pF | 7.9 | -116 deg to +3 deg |
| 0.03 kohm | 16 pF | 2.5 | -108 deg to -2 deg |
| 0.26 kohm (chosen) | 16 pF | 3.4 | -108 deg to 0 deg |

The tail line now rests on the diode's own 1/gm with 16 pF, a corner of about 2.5 MHz, and RBN only separates the two nodes. With it the CMFB loop gain of every biquad, range and code peaks at most 3.4 dB over its DC value at fast_cold and its phase stays below 0 deg while the gain is above one. The tail current noise is common mode, so the lower filter corner does not show in the differential noise.

## 4. Start-up Dip

With the same time constant on the tail and output-load lines, the output loads reached their current before the gm2 tail during a 1 us supply ramp at slow_cold. The stage 2 outputs then stayed high, and the outputs fell to about 15 mV for 0.4 us before recovering. The output-load line now has a time constant of 0.6 us, against 0.06 us for the tails, and the output common mode stays within 90 mV of the ramping vcm after the first 0.2 us.

## 5. Static Error at slow_cold

At slow_cold the NMOS tails lose up to 20 % of their current at their low drain voltage, while the PMOS loads at the stage 2 outputs do not. The controlled loads must absorb the difference, and with a fixed part of 80 uA per side the output common mode settled 32 mV below vcm. The fixed part is now 20 uA per side and the controlled part is larger, which raises the CMFB transconductance. The error is 16 mV at slow_cold and below 4 mV at the other corners.

## Source of figures

Every figure in this note outside section 3.1 comes from the schematic netlists, with no layout. They were made by benches/blocks/mnmc_amp_loop.sp for the phase margins at the four corners, and design-time decks around the same biquad 2 circuit, not kept in the repository, for the open common-mode gain, the bias-line coupling and the start-up dip. The tail-line figures of section 3.1 come from the extracted amplifier in the whole filter: the last row from `signoff sim signoff/addaf.toml stability --corner fast_cold`, the others from single-case copies of that run's deck with RBN and CBN changed, not kept in the repository. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
