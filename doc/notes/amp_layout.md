# mnmc_amp Layout

## 1. Floor Plan

The amplifier is drawn by layout/mnmc_amp.py from the kit's PCells, one device at a time, at coordinates written in the script. It occupies 30,422 um2. The devices stand in six columns, in signal order from left to right, each with its NMOS rows at the bottom and its PMOS rows at the top, listed in the following table.

| Column | x (um) | Contents |
|---|---|---|
| 0 | 0 | bias diodes MNO, MPO, MPB |
| 1 | 10 | tail diode MNT and gm1 tail, gm1 pair, stage 1 loads, RAVA and RAVB |
| 2 | 52 | gmf tail, gmf pair with its replica, replica mirror |
| 3 | 90 | gm2 tail and pair, stage 2 loads |
| 4 | 118 | output stage mirrored about the horizontal axis, Cm1 and Cm2, RZA and RZB |
| 5 | 228 | CMFB tail, pair and diodes, output sense resistors and capacitors |

Every row sits on its own substrate or well tap strip, and the supplies run as Metal3 trunks at the left of each column into Metal4 rails. The farthest N+ point lies 10.4 um from a substrate tie, against 20 um for LU.b.

## 2. Matching

The matched groups are drawn as listed below. Every row ends in dummy fingers.

| Devices | Arrangement |
|---|---|
| M1A, M1B | ABBA over two rows, the second row crossed (BAAB), so the pair is common-centroid in both directions |
| MP1A, MP1B | interdigitated ABBA, crossed between the two rows |
| MFA, MFB with MFRA, MFRB | one row, ABABBABA with the replica halves at both ends |
| M2A, M2B | ABAB BABA in one row |
| MCA, MCB | ABABAB in one row |
| M3A and M3B, MN3A and MN3B | mirror images about the axis, so each half sees the same wiring |
| Cm1 and Cm2 of each half | one shared bottom plate (the node za or zb), the two halves mirrored |
| RAVA and RAVB, RCMA and RCMB | side by side, same orientation |

## 3. Wiring

The output lines carry 2.5 mA each. The SG13G2 process specification (section 2.15, maximum current densities) allows 2 mA/um on Metal2 to Metal5 at 105 C, and the script takes half of that for 125 C as its own assumption. Each output runs as three 2.4 um Metal3 trunks, 7.2 um in all against 2.5 um needed. The wide lines keep the specification's wide-line spaces with at least 0.06 um of margin, which scripts/rule_check.py reports on every build.

The extraction (capacitance only) adds 1,482 fF of wiring capacitance in all. The high-impedance nodes take the largest share: about 155 fF on each stage 1 output, 126 fF on each stage 2 output and 140 fF on each output.

## 4. Schematic Against Extracted

The figures that moved when the extracted amplifier replaced the schematic one are listed in the following table, at tt. The schematic column still has the estimated wire loads of the biquad nets, which stay because those nets are not drawn.

| Figure | Schematic | Extracted |
|---|---|---|
| Amplifier alone in biquad 2, 10 MHz range, code 15: phase margin (deg) | 64.5 | 61.9 |
| Same: unity-gain frequency (MHz) | 410 | 381 |
| Same: gain-bandwidth (MHz) | 797 | 790 |
| Same: DC gain (dB) | 63.1 | 63.1 |
| Filter, worst differential phase margin (deg) | 64.4 | 61.8 |
| Filter, worst common-mode phase margin (deg) | 64.4 | 64.2 |
| Cutoff at code 7, 20 MHz range (MHz) | 20.023 | 20.052 |
| Cutoff at code 7, 10 MHz range (MHz) | 9.998 | 10.002 |
| Noise, 1 kHz to 20 MHz, 20 MHz range (uVrms) | 193.5 | 194.0 |

The wiring capacitance on the stage 1 and stage 2 outputs lowers the unity-gain frequency by 7 % and costs 2.6 deg of differential phase margin. The gain-bandwidth at 20 MHz, which sets the cutoff, moves by only 1 %, so the cutoffs at code 7 move by 0.15 % and 0.04 %, and the trim picks the same code. The noise moves by 0.3 %.

The final CI run and the schematic runs of the README, made on the retuned banks, show the same pattern at every corner. The worst differential phase margin goes from 59.0 deg to 56.9 deg at fast_cold, the worst cutoff error from +1.99 % to +2.24 % at slow_hot, and the noise from 245.6 uVrms to 246.6 uVrms at slow_hot. The offset of 30 mismatch samples reads 6.8 mV at tt on the extracted netlist against 9.1 mV on the schematic. In the extracted netlist every finger is a device with its own mismatch draw, which may account for this, but it was not analysed further.

## Source of figures

Section 4 was made on commit ced42f6 with `signoff sim signoff/addaf.toml BENCH --corner tt` (benches ac, noise, stability) and `signoff sim signoff/amp.toml amp --corner tt`, each once with `--schematic` and once on the extracted netlist. The area, the wiring capacitance and the node capacitances come from the extraction of `signoff run signoff/amp.toml`, and the LU.b and wide-line margins from `make rules`. The bank sizes changed after that commit, so the cutoffs and margins in the README, which come from the final CI run, differ slightly.
