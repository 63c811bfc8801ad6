# Addaf datasheet

Addaf is a fully differential fourth-order Butterworth low-pass filter on IHP SG13G2, placed ahead of the baseband ADC of an automotive FMCW radar receiver. It has two cutoffs, 20 MHz for short-range mode and 10 MHz for long-range mode, and a 4-bit trim of about 4 % a step that an on-chip RC calibration sets. Two multiple-feedback biquads are cascaded, the low-Q section (Q 0.541) first. Each is closed by a three-stage fully differential amplifier with multipath nested Miller compensation, whose feedforward input stage adds a left-half-plane zero, so the amplifier needs no cascodes. Resistors are rppd, capacitors cap_cmim and every transistor is sg13_lv. A real-number SystemVerilog model, fitted at each corner to the transistors, serves chip simulation.

## 1. Block diagram

The filter, its bias and drive, and the calibration logic with its replica sensor are arranged as shown below.

```
 cal_req, cal_apply                                   range_sel
        |                                                 |
 +------v-------------------------+  trim[3:0]  +---------v-----------------+
 | rc_calibration (logic, 50 MHz) |------------>| range_trim_driver         |
 +---+----------------------^-----+             | 9 x driver_group          |
     | trial[3:0], rc_reset | rc_fast           +----+----------------+-----+
 +---v----------------------+-----+                  |                |
 | rc_sensor: rc_replica and      |            +-----v------+   +-----v-------+
 | cal_comparator                 |  inp, inn->| biquad 1   |-->| biquad 2    |--> outp, outn
 +--------------------------------+  (100 ohm  | Q 0.541    |   | Q 1.307     |    (2 pF each)
                                      source)  +-----^------+   +-----^-------+
                                                     |                |
                                               +-----+----------------+-----+
                                               | bias_mirror (ibias 20 uA)  |  vcm_buffer --> vcm
                                               +----------------------------+
```

## 2. Pins

The analog top cell addaf has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V analog supply and ground |
| inp, inn | input | differential input, common mode at vcm, driven from 100 ohm differential |
| outp, outn | output | differential output, 2 pF load each |
| vcm | output | common-mode reference, vdd/2 |
| ibias | input | 20 uA reference current sunk into the IP |
| range_sel | input | 0 selects 20 MHz, 1 selects 10 MHz |
| trim0 to trim3 | input | cutoff trim, binary, code 7 is nominal |

The calibration logic rc_calibration has the following ports.

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | asynchronous reset, active low, released synchronously to clk |
| cal_req | input | a rising edge starts a search, and restarts one in progress |
| cal_apply | input | loads trim from the result register, taken only while cal_done is high |
| rc_fast | input | replica comparator, asynchronous, high once the replica has crossed its threshold |
| rc_reset | output | high discharges the replica |
| trial[3:0] | output | bank code of the replica during a search |
| trim[3:0] | output | code of the filter's banks |
| cal_busy | output | high during a search |
| cal_done | output | high once a result is held, low from the start of a search |

## 3. Operating conditions

The filter is specified over the conditions below, which are the four sign-off corners.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| slow_hot | ss | 1.08 V | 125 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |

THD is given at 1.08 V and power at tt only.

## 4. Electrical characteristics

The following table gives every row over the four corners, after trim at the code that a sweep picks, or at the code of the co-simulated calibration where the row says so. The source is the transistor netlist with both amplifiers extracted from their drawn layout (capacitance only) and every other cell as its schematic. Every figure comes from the CI run of `signoff run signoff/addaf.toml` on commit b034075, except the untrimmed cutoff errors, which come from the ac bench run alone at each corner (`signoff sim signoff/addaf.toml ac --corner CORNER`) on 8729bb4, whose circuits and benches are those of b034075 and whose trimmed cutoffs equal that run's. Output noise is an estimate from .noise.

| Parameter | Row | Condition | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|---|---|
| -3 dB cutoff error, 20 MHz range | cutoff_20m | code by sweep | -0.82 (fast_cold) | -0.05 | +2.24 (slow_hot) | % |
| -3 dB cutoff error, 10 MHz range | cutoff_10m | code by sweep | -0.88 (fast_cold) | -0.15 | +1.93 (slow_hot) | % |
| -3 dB cutoff error at code 7 (untrimmed), 20 MHz / 10 MHz range | cutoff_20m, cutoff_10m (spread reported) | code 7 | -19.05 / -18.97 (slow_hot) | -0.07 / -0.16 | +24.15 / +23.86 (fast_cold) | % |
| -3 dB cutoff error, 20 MHz range | cutoff_calibrated_20m | code by the co-simulated search | -0.81 (fast_cold) | -0.07 | +2.22 (slow_hot) | % |
| -3 dB cutoff error, 10 MHz range | cutoff_calibrated_10m | code by the co-simulated search | -0.86 (fast_cold) | -0.16 | +1.92 (slow_hot) | % |
| Worst calibrated error of a die within half a step of the corner's RC | calibration_margin | threshold moved by 3 mV | 2.79 (fast_cold) | 3.24 | 4.08 (slow_cold) as printed; missed at slow_cold (section 5.2) | % |
| Passband gain, 20 MHz range | gain_20m | 100 kHz | -0.055 (fast_cold) | -0.038 | -0.013 (slow_cold) | dB |
| Passband gain, 10 MHz range | gain_10m | 100 kHz | -0.055 (fast_cold) | -0.038 | -0.013 (slow_cold) | dB |
| Peaking, 20 MHz range | peaking_20m | | 0.000 | 0.005 | 0.151 (slow_hot) | dB |
| Peaking, 10 MHz range | peaking_10m | | 0 | 0 | 0.004 (slow_hot) | dB |
| Attenuation at 10 fc, 20 MHz range | attenuation_20m | | 78.9 (fast_cold) | 79.2 | 80.0 (slow_hot) | dB |
| Attenuation at 10 fc, 10 MHz range | attenuation_10m | | 79.2 (slow_hot) | 79.4 | 79.6 (slow_cold) | dB |
| Largest deviation from Butterworth up to 1.5 fc, 20 MHz range | shape_20m | | 0.070 (tt) | 0.070 | 0.372 (slow_hot) | dB |
| Largest deviation from Butterworth up to 1.5 fc, 10 MHz range | shape_10m | | 0.020 (slow_cold) | 0.035 | 0.144 (fast_cold) | dB |
| THD | thd, thd_stretch | 0.6 Vppd, 2 MHz, 10 MHz range, 1.08 V | -91.8 (slow_cold) | -87.8 | -81.9 (slow_hot) | dB |
| Output noise, 1 kHz to 20 MHz, estimate from .noise | noise | 20 MHz range, code by sweep | 161 (fast_cold) | 197 | 247 (slow_hot) | uVrms |
| Output offset, three sigma of 30 mismatch samples | offset | no offset trim | 6.72 (fast_cold) | 6.82 | 6.96 (slow_hot) | mV |
| Supply power | power | tt, 1.2 V, 27 C, idle | | 16.98 | | mW |
| 15 MHz tone, 20 MHz over 10 MHz range | function, function_typical | transient with a range change | 13.7 (slow_hot) | 13.9 | 14.0 (slow_cold) | dB |
| Output common-mode settling after a range change | range_change_settling | within 5 mV | 1.0 (tt) | 1.0 | 1.5 (slow_cold) | ns |
| Differential loop phase margin | stability_dm | both amplifiers and ranges, codes 0 and 15 | 56.9 (fast_cold) | 61.8 | 66.7 (slow_cold) | deg |
| Common-mode loop phase margin | stability_cm | both amplifiers and ranges, codes 0 and 15 | 60.6 (fast_cold) | 64.3 | 67.9 (slow_hot) | deg |
| Start-up time | startup | supply ramp to output common mode within 10 mV | 1.98 (fast_cold) | 2.60 | 3.21 (slow_hot) | us |
| Output common mode after start-up, against vdd/2 | startup_common_mode | worst biquad | -7.8 (slow_cold) | 15.0 | 16.6 (fast_cold) | mV |
| vcm against vdd/2 | vcm_error | idle | 2.2 (slow_hot) | 7.0 | 7.0 (tt) | mV |
| Smallest break-before-make gap of the bank drive | driver_gap | every group, both edges | 177 (fast_cold) | 271 | 438 (slow_hot) | ps |
| Comparator offset, mean and three sigma of 30 mismatch samples | comparator_offset | tt, slow ramp | -2.83 | 0.09 | +3.01 | mV |

The limits are those of the specification and of the project's own rows: cutoff within 5 %, calibration margin at most 5 %, gain within 0.5 dB, peaking at most 0.5 dB, attenuation at least 60 dB, shape at most 0.5 dB, THD at most -46 dB (stretch -55 dB), noise at most 300 uVrms, offset within 15 mV, power at most 25 mW, function at least 10 dB, settling at most 200 ns (stretch), phase margins at least 45 deg, start-up at most 5 us, start-up common mode within 50 mV, vcm within 20 mV, break-before-make gap at least 0 and comparator offset within 3 mV. Every row is met at every corner except comparator_offset, whose three sigma reaches 3.01 mV (sigma 0.97 mV), the co-simulated rounding check (section 5.4), and calibration_margin, which is missed at slow_cold although its bench prints 4.08 % there (section 5.2). All three stand in signoff/pending. The drawn amplifier alone, closed in biquad 2's network at code 15 of the 10 MHz range, has a phase margin of 57.0 deg to 66.8 deg over the corners (signoff/amp.toml).

## 5. Trim and calibration

### 5.1 Calibration sensor

The trim is set on chip by rc_calibration around rc_sensor, which holds the replica rc_replica and its comparator cal_comparator. R_rep is a string of 72 units of the filter's 2 kohm rppd resistor (144 kohm at tt), so sheet resistance, end resistance and temperature coefficient track the filter's resistors. It charges the node ramp onto a cap_cmim bank of biquad 2's shunt-bank unit (0.576 pF at typical): 15 fixed units, a part unit of 0.34 and binary groups of 1, 2, 4 and 8 units switched by trial[3:0]. An off group's plate is tied to ramp, so it holds no charge, and the replica has no pull-down. The threshold vth is 17/27 of vdd from a 27-unit rppd divider (18 uA to 27 uA), decoupled by 2 pF. cal_comparator is a StrongARM latch behind complementary sampling switches with 0.6 pF hold capacitors, followed by an SR latch. It decides on every rising clock edge and draws no static current. Its sampling capacitors load ramp like about 1.1 units, which complete the fixed part to about 16.5 units, so the search rounds to the nearest code.

The logic reads the comparator through a two-flop synchronizer, so the decision that it uses is that of the clock edge 99 clocks (1.98 us) after the release of the replica, and the comparator holds the ramp as it stood its aperture (3.6 ns at tt) before that edge. R_rep and the units are set so that the replica crosses vth at that instant with about 24 units at tt, and the fixed part is centred on the filter's own ideal codes (doc/notes/rc_replica.md, section 4).

### 5.2 Codes picked and calibrated cutoffs

The following table gives the codes at each corner. The sweep code is the one whose -3 dB frequency lies nearest the target (ac bench), and the calibrated code is the one that rc_calibration, running in Icarus through ngspice's d_cosim, picks from the transistor sensor (calibration bench). The ideal codes are the fractional codes at which the filter's cutoff meets its target and at which the sensor rounds (calibration_margin bench). Source: the CI run on b034075, transistors with the extracted amplifier.

| Corner | Sweep code | Calibrated code | Filter ideal code, 20 MHz / 10 MHz | Sensor ideal code | Calibrated error, 20 MHz / 10 MHz | Worst die within half a step |
|---|---|---|---|---|---|---|
| tt | 7 | 7 | 6.983 / 6.960 | 6.892 | -0.07 % / -0.16 % | 3.24 % |
| slow_cold | 3 | 3 | 3.049 / 2.986 | 2.927 | +0.25 % / -0.07 % | 4.08 % |
| slow_hot | 2 | 2 | 2.426 / 2.379 | 2.516 | +2.22 % / +1.92 % | 3.84 % |
| fast_cold | 13 | 13 | 12.752 / 12.731 | 12.614 | -0.81 % / -0.86 % | 2.79 % |

A search takes 10.17 us from the release of reset at every corner, and it picks the sweep's code at every corner. At slow_hot both the filter's ideal code (2.43 and 2.38) and the sensor's (2.52) lie near the half-way point 2.5, so a die a little slower than that corner can take code 3 and land near -3 % (section 5.3). The worst-die column is the calibration_margin row: the largest calibrated error over a global RC shift of half a step either way about the corner, with the comparator threshold moved by plus and minus 3 mV. The row is missed at slow_cold, where its 4.08 % is not a bound. The bench finds the search's code from standalone crossings with a fixed sample instant 3.6 ns before the deciding (99th) clock edge, the comparator's aperture at tt from the slow-ramp deck of comparator_offset, at every corner. At slow_cold the clocked comparator, fed by the replica's ramp, decides far later after the crossing than that, so a die near a rounding boundary there takes the code below the one that the bench gives it, and lands up to a step higher. The co-simulated search at the corner itself still picks the sweep's code 3, whose ramp crosses vth 45 ns before the deciding edge (crossing_c03_ns, 1934.7 ns after the release edge, in the run of `signoff sim signoff/addaf.toml calibration_margin --corner slow_cold` on 8729bb4, replica and comparator as schematics), so the calibrated rows are met. The budget of the error is compared with the measured terms below.

| Term | Budget | Measured | Source |
|---|---|---|---|
| rounding, half of the largest step (code 2, 1/19) | 2.6 % | 2.6 % | unit count |
| sensor against filter, after centring | 0.6 % | 0.14 code, 0.71 % at slow_hot (10 MHz range) | calibration_margin, code gaps |
| comparator offset, three sigma | 0.75 % | 3.01 mV, 0.75 % | comparator_offset, 30 samples at tt |
| non-linearity of the filter and replica banks | 0.55 % | 0.077 step (filter, 10 MHz range, slow_hot) and 0.024 step (replica), 0.53 % | calibration_margin |
| sampling instant, comparator aperture and delay | 0.3 % | aperture 2.0 ns to 4.3 ns, 0.1 % to 0.2 %; does not hold at slow_cold, where the comparator decides far later after the crossing | comparator_offset deck, nominal |
| sum | 4.8 % | worst die 4.08 % (slow_cold) with the 3.6 ns sample instant; missed at slow_cold | calibration_margin |

The filter's own steps in the 10 MHz range deviate by up to 0.077 step, over its 0.05-step share, and are open in signoff/pending. The co-simulated rounding check of section 5.4 shows a further effect that the standalone crossings of the margin bench do not contain.

### 5.3 Drift and recalibration

At a fixed code the cutoff falls by about 0.024 % per degree, because the rppd resistors rise with temperature. The following table gives the code picked at -40 C and held at 125 C, with its cutoff errors, from the calibration bench (the code at -40 C follows from the sensor's crossings at -40 C by the search rule, and equals the co-simulated code at the two cold corners).

| Corner | Code at the corner | Code at -40 C | Error at 125 C with the -40 C code, 20 MHz / 10 MHz |
|---|---|---|---|
| tt | 7 | 7 | -2.46 % / -2.26 % |
| slow_cold | 3 | 3 | -2.84 % / -3.01 % |
| slow_hot | 2 | 3 | -2.84 % / -3.01 % |
| fast_cold | 13 | 13 | -4.81 % / -3.69 % |

Both ranges always use the same code, because bank B follows the same trim bits, but one code can serve the two ranges differently by up to 1.1 % (fast_cold at 125 C). The code picked at -40 C differs from the code picked at 125 C at slow_hot (3 against 2), and a code picked at -40 C and held at 125 C drifts to -4.81 % at fast_cold, close to the limit. Held the other way, the cutoff rises: a code picked at 125 C and held at -40 C leaves the ±5 % band at slow_hot in both ranges, since code 2, picked at slow_hot, gives +5.53 % in the 20 MHz range and +5.08 % in the 10 MHz range at slow_cold conditions (the code-2 cutoff runs of `signoff sim signoff/addaf.toml calibration_margin --corner slow_cold` on 8729bb4, with the extracted amplifier). The rule that the radar recalibrate whenever the die temperature has moved by more than 35 C since the last search, or on every request between chirps where that cannot be bounded, rests on the worst-die error of 4.08 %. That figure does not hold at slow_cold (section 5.2), and there the rule leaves no margin. A search takes 10.2 us and can run in any gap between chirps (section 5.4). At the crossings, which combine the MOS corners with other passives, supply and temperature (runs outside CI, doc/notes/crossings.md), the calibrated cutoff stays within 5 %, but the code picked at -40 C and held at 125 C reaches -5.02 % in the 20 MHz range at ff with bcs passives, 1.08 V and 125 C.

### 5.4 Calibration sequence

A search starts after reset and on each rising edge of cal_req. For each bit, most significant first, the logic sets the trial bit, discharges the replica for 25 clocks, releases it for 100 clocks plus two clocks of comparator synchronizer, and keeps the bit when rc_fast is high. The replica node holds 16.5 + trial units with the comparator's load, so its threshold lies half a step below each code and the search rounds to the nearest code. A search takes 508 clocks (10.16 us at 50 MHz) from the request edge, and 509 clocks from the release of reset. A request during a search restarts it. trim loads from the result only on cal_apply, which the radar's sequencer must give in a gap between chirps, so the filter's code never changes during a chirp or follows the trials. Reset sets trim to 7, trial to 0, rc_reset high and cal_busy and cal_done low.

The rounding was checked by co-simulated searches at tt with the replica moved by a capacitor on ramp to 0.04 code either side of the half-way point 6.5, as the standalone crossings of the sensor place it. Both searches picked code 6, where 6 and 7 are due, so the check (row calibration_rounding) is not met: the search decides more than 0.04 code (3.3 ns) later than the standalone crossings predict, after the comparator's 3.6 ns aperture has been allowed for. An earlier form of the comparator, with PMOS-only sampling switches, left charge on its hold capacitor from one bit to the next and decided 0.45 code early. The remaining cause is not traced, and the row stays open (doc/notes/rc_replica.md, section 6).

### 5.5 Logic verification and implementation

The logic was checked as listed below. The bench and reset figures come from the same CI run, in Icarus 13.

| Check | Figure | Result |
|---|---|---|
| Self-checking bench (calibration_bench) over 57 RC ratios from 0.75 to 1.41, trim held while busy, close requests, apply with no result, reset in a search | failures | 0 |
| Reset test (calibration_reset) | unknown outputs | 0 |
| Stock OpenROAD flow, 50 MHz, slow and fast Liberty, 5 % derate: setup slack, slow / fast | ns | 9.715 / 9.885 |
| Hold slack, slow / fast | ns | 0.335 / 0.113 |
| Derate read back from the timing run | % | 5.00 |
| Detailed routing and antenna violations | count | 0 |

The setup figures are those of the rc_fast input, which is bounded by a 10 ns maximum delay into its synchronizer. The flow's synthesis gives 143 cells with 31 flip-flops, placed on a 120 um by 120 um die.

## 6. Model

### 6.1 Use in a chip simulation

The model addaf_model (rtl/addaf_model.sv) is a real-number filter at a fixed step of 1 ns. Its pins are inp and inn (the source's open-circuit voltages, real), outp and outn (real), range_sel and trim[3:0]. Each biquad is a trapezoidal update of its two states with pole frequency and Q per range and code, followed by the DC gain, the input-referred offset and hard clipping of the differential output. Between the fitted codes 0, 7 and 15 the model takes the banks' unit weights (1/f0 and Q linear in 17 + code). An input-referred noise density is injected at each biquad's input from a seeded generator, so the sections shape it, and a small flat floor is added at the output. A chip simulation loads one parameter file per corner, named by the parameter PARAMS or by +addaf_params=FILE, and may set +addaf_seed=N or +addaf_noise=0. The model bench writes the file (addaf_model_CORNER.params in its run folder), and the file states the corner and whether the netlist was schematic or extracted. A file with a missing, unknown, repeated or garbled key stops the simulation with a message naming it.

### 6.2 Accuracy against the transistors

The model bench fits the parameters at each corner from AC runs of both sections at codes 0, 7 and 15 in both ranges, the .noise spectra at code 7, the operating point and a slow sine out to clipping, then runs the model in Icarus. The following table compares the model's -3 dB frequency at the swept code (rows model_cutoff_10m and model_cutoff_20m, within 3 %) and its integrated noise from 1 kHz to 20 MHz in the 20 MHz range with the transistors. Source: the model bench of the CI run on b034075, extracted amplifier. The model bench also prints the cutoffs at the code that the logic picks from an ideal replica RC of one rppd and one cap_cmim unit (fc20_ideal_replica_err_pct), which the calibration bench's transistor sensor has replaced as the source of the calibrated rows.

| Corner | Code (both ranges) | Transistor fc, 20 MHz | Model fc, 20 MHz | model_cutoff_20m | Transistor fc, 10 MHz | Model fc, 10 MHz | model_cutoff_10m | .noise at code 7 | Model noise at code 7 | Clip level |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 19.986 MHz | 19.893 MHz | -0.47 % | 9.984 MHz | 9.968 MHz | -0.16 % | 196.8 uVrms | 180.3 uVrms | 1.114 V |
| slow_cold | 3 | 20.049 MHz | 19.973 MHz | -0.38 % | 9.993 MHz | 9.980 MHz | -0.13 % | 183.6 uVrms | 159.7 uVrms | 1.015 V |
| slow_hot | 2 | 20.443 MHz | 20.282 MHz | -0.79 % | 10.192 MHz | 10.165 MHz | -0.27 % | 252.9 uVrms | 218.5 uVrms | 0.975 V |
| fast_cold | 13 | 19.837 MHz | 19.799 MHz | -0.20 % | 9.914 MHz | 9.915 MHz | +0.01 % | 149.1 uVrms | 145.9 uVrms | 1.244 V |

The clip level is the differential output peak that a slow sine of 0.8 vdd on each input reaches, and the negative level equals it within 1 mV. The model's DC gain equals the fitted one (-0.035 dB at tt). The noise columns are at code 7 in the 20 MHz range, where the model is fitted, so the .noise column differs from the noise row at the corners whose swept code is not 7.

The model's noise reads 2 % to 14 % below the .noise estimate, because the resistor noise inside an MFB section is shaped differently from a white density at its input; no row binds this agreement. The model's offset is that of the nominal netlist, which is zero, and a chip simulation of a mismatched part must set offset_v itself (the offset row gives 7 mV at three sigma). The model's THD is that of a hard clip. It is below -100 dB up to the clipping level and reaches -46 dB at 2.05 Vppd (model bench at tt, 1.08 V, 10 MHz range, 2 MHz, `make model-thd`, doc/results/model_thd.csv), where the transistors give -88.3 dB at 0.6 Vppd. On the same 2 us stimulus the transistor filter took 81.9 s in ngspice (netlist loading and operating point included) and the model 0.089 s, a ratio of about 900 (`make model-speed`, one run at tt, doc/results/model_speed.txt).

### 6.3 Figure of merit

With P = 16.9 mW, N = 4 poles, fc = 20 MHz and a dynamic range of 71.3 dB (the 2.05 Vppd swing of -46 dB THD from the model at tt, 1.08 V, against 197 uVrms of output noise at tt), P / (N fc DR) is 58 fJ. The swing is the model's and rests on its hard clip, so the figure of merit is an estimate.

## 7. Planted faults

Each planted fault is a patch that the sign-off applies to a copy of the project, and each must turn a passing row into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/biquad2_feedback_unit.patch | biquad 2 takes the feedback-bank units of biquad 1, as a copied instance line would | cutoff_20m |
| tests/faults/driver_trim_bits_crossed.patch | trim2 and trim3 crossed inside range_trim_driver, which moves the model's fitted code 7 | model_cutoff_20m |
| tests/faults/amp_layout_rz_open.patch | the via stack from the nulling resistors to the output line left out of the amplifier layout | lvs (signoff/amp.toml) |
| tests/faults/calibration_wrong_sense.patch | the last bit of the search kept on the wrong comparator sense | calibration_bench |
| tests/faults/calibration_comparator_swapped.patch | the comparator's inputs swapped in the hook-up of the replica (spice/rc_sensor.spice) | cutoff_calibrated_20m |

In the CI run on b034075 every fault was caught. The biquad 2 fault moved cutoff_20m to -31.2 % at slow_hot (three corners outside 5 %), and with the bracketing trim search its ac runs took under 5 minutes instead of the 24 minutes of the full search. The driver fault moved model_cutoff_20m to between -7.8 % and +7.1 %, the logic fault gave 127 failures of calibration_bench, and the comparator-swap fault drove the search to an end code, which put cutoff_calibrated_20m between -39.3 % and +75.4 % at the four corners. The layout fault fails LVS in signoff/amp.toml.

## 8. Plots

The response of both ranges at the four corners is shown below (doc/plots/response_corners.png, from the ac bench).

![Response at the corners](plots/response_corners.png)

The cutoff against code at each corner, from the fitted model with the transistor points that the model bench ran, is shown below (doc/plots/cutoff_code.png).

![Cutoff against code](plots/cutoff_code.png)

THD against output swing from the model, with the transistor point, is shown below (doc/plots/thd_swing.png, from doc/results/model_thd.csv).

![THD against swing](plots/thd_swing.png)

The output noise density in the 20 MHz range at code 7 is shown below (doc/plots/noise_density.png, from the model bench's .noise runs, an estimate).

![Output noise density](plots/noise_density.png)

The drawn amplifier is shown below (doc/plots/mnmc_amp_layout.png).

![Amplifier layout](plots/mnmc_amp_layout.png)

The response, cutoff and noise curves were drawn by `make datasheet RUN=FOLDER` (scripts/plot_datasheet.py) from the build folder of the CI run on 7173049, and the THD curve from doc/results/model_thd.csv, written by the three runs of `make model-thd` on the same code. The layout plot is that of `make layout-plot`.

## 9. Not run and open

- The co-simulated rounding check is not met (section 5.4), and the margin bench rests on standalone crossings of the sensor, which the search does not reproduce exactly.
- calibration_margin is missed at slow_cold (section 5.2).
- The filter's steps in the 10 MHz range deviate by up to 0.077 step, and the replica's by 0.078 step at the fast hot crossing with bcs passives, over the 0.05 step of the calibration budget.
- During start-up biquad 1 oscillates while its outputs sit at the rail, and the oscillation reaches outp and outn. Under the startup bench's conditions (supply and reference ramped over 1 us, 100 ohm differential source at vcm, 2 pF per output, code 7, no initial condition) the differential output swings by up to 0.55 V peak to peak at about 100 MHz at slow_cold, until 1.2 us after the end of the ramp, and by up to 0.42 V peak to peak at about 150 MHz at tt, until 0.6 us after it (doc/notes/startup_oscillation.md). An ADC behind the filter sees this swing during start-up. The start-up rows are met.
- Only the amplifier is drawn. The banks, driver, bias cells, resistors, replica and comparator are simulated as schematics with estimated wire loads.
- The reference cascode of bias_mirror runs linear at the hot corners (signoff/pending).
- The calibration bench runs at the four corners in CI. Its results at the crossings come from runs outside CI (doc/notes/crossings.md).
- THD against amplitude on the transistors was run at one point only (0.6 Vppd). The model's THD rests on a hard clip, and its offset and noise are not those of the transistors (design review finding 22, not built yet).
- The model was run in Icarus only.
- CI takes 24 minutes on 8 cores, against the 20-minute aim of the plan (README, section 6).
