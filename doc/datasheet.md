# Addaf datasheet

Addaf is a fully differential fourth-order Butterworth low-pass filter on IHP SG13G2, placed ahead of the baseband ADC of an automotive FMCW radar receiver. It has two cutoffs, 20 MHz for short-range mode and 10 MHz for long-range mode, and a 4-bit trim of about 4 % a step that an on-chip RC calibration sets. Two multiple-feedback biquads are cascaded, the low-Q section (Q 0.541) first. Each is closed by a three-stage fully differential amplifier with multipath nested Miller compensation, whose feedforward input stage adds a left-half-plane zero, so the amplifier needs no cascodes. Resistors are rppd, capacitors cap_cmim and every transistor is sg13_lv. A real-number SystemVerilog model, fitted at each corner to the transistors, serves chip simulation.

## 1. Block diagram

The filter, its bias and drive, and the calibration logic are arranged as shown below. The replica and its comparator are part of the calibration plan but are not yet drawn (section 9).

```
                          rc_calibration (logic, 50 MHz)
          cal_req, cal_apply -->|  trial[3:0] --> replica RC --> rc_fast
                                |  trim[3:0]
                                v
                     +--------------------+      range_sel
                     | range_trim_driver  |<-----------
                     +----+----------+----+
                          |          |
               +----------v--+   +---v---------+
 inp, inn ---->| biquad 1    |-->| biquad 2    |----> outp, outn
 (100 ohm      | Q 0.541     |   | Q 1.307     |      (2 pF each)
  source)      +------^------+   +------^------+
                      |                 |
               +------+-----------------+-----+
               | bias_mirror (ibias 20 uA)    |   vcm_buffer ----> vcm
               +------------------------------+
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

The following table gives every row over the four corners, after trim at the code that a sweep picks. The source is the transistor netlist with both amplifiers extracted from their drawn layout (capacitance only) and every other cell as its schematic. Every figure comes from the CI run of `signoff run signoff/addaf.toml` on commit 7173049. Output noise is an estimate from .noise.

| Parameter | Row | Condition | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|---|---|
| -3 dB cutoff error, 20 MHz range | cutoff_20m | code by sweep | -0.82 (fast_cold) | -0.05 | +2.24 (slow_hot) | % |
| -3 dB cutoff error, 10 MHz range | cutoff_10m | code by sweep | -0.87 (fast_cold) | -0.15 | +1.92 (slow_hot) | % |
| -3 dB cutoff error, 20 MHz range | cutoff_calibrated_20m | code by rc_calibration | -2.84 (slow_hot) | -0.06 | +0.26 (slow_cold) | % |
| -3 dB cutoff error, 10 MHz range | cutoff_calibrated_10m | code by rc_calibration | -3.01 (slow_hot) | -0.16 | -0.02 (slow_cold) | % |
| Passband gain, 20 MHz range | gain_20m | 100 kHz | -0.055 (fast_cold) | -0.038 | -0.012 (slow_cold) | dB |
| Passband gain, 10 MHz range | gain_10m | 100 kHz | -0.055 (fast_cold) | -0.038 | -0.012 (slow_cold) | dB |
| Peaking, 20 MHz range | peaking_20m | | 0.000 | 0.006 | 0.151 (slow_hot) | dB |
| Peaking, 10 MHz range | peaking_10m | | 0 | 0 | 0.004 (slow_hot) | dB |
| Attenuation at 10 fc, 20 MHz range | attenuation_20m | | 78.9 (fast_cold) | 79.2 | 80.0 (slow_hot) | dB |
| Attenuation at 10 fc, 10 MHz range | attenuation_10m | | 79.2 (slow_hot) | 79.4 | 79.6 (slow_cold) | dB |
| Largest deviation from Butterworth up to 1.5 fc, 20 MHz range | shape_20m | | 0.067 (tt) | 0.067 | 0.370 (slow_hot) | dB |
| Largest deviation from Butterworth up to 1.5 fc, 10 MHz range | shape_10m | | 0.021 (slow_cold) | 0.033 | 0.143 (fast_cold) | dB |
| THD | thd, thd_stretch | 0.6 Vppd, 2 MHz, 10 MHz range, 1.08 V | -92.6 (slow_cold) | -88.3 | -81.7 (slow_hot) | dB |
| Output noise, 1 kHz to 20 MHz, estimate from .noise | noise | 20 MHz range, code by sweep | 161 (fast_cold) | 197 | 247 (slow_hot) | uVrms |
| Output offset, three sigma of 30 mismatch samples | offset | no offset trim | 6.72 (fast_cold) | 6.82 | 6.96 (slow_hot) | mV |
| Supply power | power | tt, 1.2 V, 27 C, idle | | 16.9 | | mW |
| 15 MHz tone, 20 MHz over 10 MHz range | function, function_typical | transient with a range change | 13.6 (slow_hot) | 13.9 | 14.0 (slow_cold) | dB |
| Output common-mode settling after a range change | range_change_settling | within 5 mV | 15.0 (slow_cold) | 21.5 | 23.0 (slow_hot) | ns |
| Differential loop phase margin | stability_dm | both amplifiers and ranges, codes 0 and 15 | 56.9 (fast_cold) | 62.1 | 67.3 (slow_cold) | deg |
| Common-mode loop phase margin | stability_cm | both amplifiers and ranges, codes 0 and 15 | 60.4 (fast_cold) | 64.2 | 67.9 (slow_hot) | deg |
| Start-up time | startup | supply ramp to output common mode within 10 mV | 2.06 (fast_cold) | 2.91 | 3.55 (slow_hot) | us |
| Output common mode after start-up, against vdd/2 | startup_common_mode | worst biquad | -25.4 (slow_cold) | 9.2 | 11.6 (fast_cold) | mV |
| vcm against vdd/2 | vcm_error | idle | -13.4 (slow_cold) | 1.1 | 5.6 (slow_hot) | mV |

The limits are those of the specification and of the project's own rows: cutoff within 5 %, gain within 0.5 dB, peaking at most 0.5 dB, attenuation at least 60 dB, shape at most 0.5 dB, THD at most -46 dB (stretch -55 dB), noise at most 300 uVrms, offset within 15 mV, power at most 25 mW, function at least 10 dB, settling at most 200 ns (stretch), phase margins at least 45 deg, start-up at most 5 us, start-up common mode within 50 mV and vcm within 20 mV. Every row is met at every corner. The drawn amplifier alone, closed in biquad 2's network at code 15 of the 10 MHz range, has a phase margin of 57.0 deg to 66.8 deg over the corners (signoff/amp.toml, same CI run).

## 5. Trim and calibration

### 5.1 Untrimmed spread and the codes picked

The untrimmed cutoff (code 7) and the codes picked at each corner are given below. The sweep code is the one whose -3 dB frequency lies nearest the target, the logic code is the one that rc_calibration picks from the replica RC of the corner, and the replica ratio is the RC product of one rppd resistor and one cap_cmim unit over its value at tt. Source: the ac and model benches of the same CI run, transistors with the extracted amplifier.

| Corner | fc at code 7, 20 MHz range | fc at code 7, 10 MHz range | Sweep code | Replica ratio | Logic code | Replica ratio at -40 C | Code picked at -40 C | fc_cold_code, 20 MHz / 10 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 19.99 MHz (-0.06 %) | 9.984 MHz (-0.16 %) | 7 | 1.000 | 7 | 0.993 | 7 | -0.06 % / -0.16 % |
| slow_cold | 16.70 MHz (-16.5 %) | 8.346 MHz (-16.5 %) | 3 | 1.195 | 3 | 1.195 | 3 | +0.26 % / -0.02 % |
| slow_hot | 16.19 MHz (-19.0 %) | 8.102 MHz (-19.0 %) | 2 | 1.225 | 3 | 1.195 | 3 | -2.84 % / -3.01 % |
| fast_cold | 24.83 MHz (+24.2 %) | 12.39 MHz (+23.9 %) | 13 | 0.809 | 13 | 0.809 | 13 | -0.81 % / -0.86 % |

The sweep picks the same code in both ranges at every corner, because bank B scales with bank A.

The calibrated cutoffs (rows cutoff_calibrated_10m and cutoff_calibrated_20m, within 5 %) are in section 4. At slow_hot the logic picks code 3 where the sweep picks code 2, because the ideal code of the replica (2.60) and that of the filter (about 2.4, from the cutoffs at codes 2 and 3) lie on either side of the half-way point. A code picked at -40 C and held at the corner's temperature gives the cutoff error fc_cold_code in the table. It equals the calibrated error at every corner, because the replica ratio moves by only 2.5 % between -40 C and 125 C on the wcs passives.

### 5.2 Calibration sequence

A search starts after reset and on each rising edge of cal_req. For each bit, most significant first, the logic sets the trial bit, discharges the replica for 25 clocks, releases it for 100 clocks plus two clocks of comparator synchronizer, and keeps the bit when rc_fast is high. The replica's bank holds 16.5 + trial units, so its threshold lies half a step below each code and the search rounds to the nearest code. A search takes 508 clocks (10.16 us at 50 MHz) from the request edge, and 509 clocks from the release of reset. A request during a search restarts it. trim loads from the result only on cal_apply, which the radar's sequencer must give in a gap between chirps, so the filter's code never changes during a chirp or follows the trials. Reset sets trim to 7, trial to 0, rc_reset high and cal_busy and cal_done low.

### 5.3 Logic verification and implementation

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

The model bench fits the parameters at each corner from AC runs of both sections at codes 0, 7 and 15 in both ranges, the .noise spectra at code 7, the operating point and a slow sine out to clipping, then runs the model in Icarus. The following table compares the model's -3 dB frequency at the swept code (rows model_cutoff_10m and model_cutoff_20m, within 3 %) and its integrated noise from 1 kHz to 20 MHz in the 20 MHz range with the transistors. Source: the model bench of the same CI run, extracted amplifier.

| Corner | Code (both ranges) | Transistor fc, 20 MHz | Model fc, 20 MHz | model_cutoff_20m | Transistor fc, 10 MHz | Model fc, 10 MHz | model_cutoff_10m | .noise at code 7 | Model noise at code 7 | Clip level |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 19.987 MHz | 19.893 MHz | -0.47 % | 9.984 MHz | 9.969 MHz | -0.16 % | 196.9 uVrms | 180.3 uVrms | 1.117 V |
| slow_cold | 3 | 20.052 MHz | 19.972 MHz | -0.40 % | 9.998 MHz | 9.984 MHz | -0.14 % | 184.0 uVrms | 159.8 uVrms | 1.016 V |
| slow_hot | 2 | 20.443 MHz | 20.282 MHz | -0.79 % | 10.192 MHz | 10.164 MHz | -0.27 % | 252.8 uVrms | 218.4 uVrms | 0.975 V |
| fast_cold | 13 | 19.838 MHz | 19.799 MHz | -0.20 % | 9.914 MHz | 9.915 MHz | +0.01 % | 149.2 uVrms | 146.0 uVrms | 1.247 V |

The clip level is the differential output peak that a slow sine of 0.8 vdd on each input reaches, and the negative level equals it within 1 mV. The model's DC gain equals the fitted one (-0.035 dB at tt). The noise columns are at code 7 in the 20 MHz range, where the model is fitted, so the .noise column differs from the noise row at the corners whose swept code is not 7.

The model's noise reads 2 % to 14 % below the .noise estimate, because the resistor noise inside an MFB section is shaped differently from a white density at its input; no row binds this agreement. The model's offset is that of the nominal netlist, which is zero, and a chip simulation of a mismatched part must set offset_v itself (the offset row gives 7 mV at three sigma). The model's THD is that of a hard clip. It is below -100 dB up to the clipping level and reaches -46 dB at 2.05 Vppd (model bench at tt, 1.08 V, 10 MHz range, 2 MHz, `make model-thd`, doc/results/model_thd.csv), where the transistors give -88.3 dB at 0.6 Vppd. On the same 2 us stimulus the transistor filter took 81.9 s in ngspice (netlist loading and operating point included) and the model 0.089 s, a ratio of about 900 (`make model-speed`, one run at tt, doc/results/model_speed.txt).

### 6.3 Figure of merit

With P = 16.9 mW, N = 4 poles, fc = 20 MHz and a dynamic range of 71.3 dB (the 2.05 Vppd swing of -46 dB THD from the model at tt, 1.08 V, against 197 uVrms of output noise at tt), P / (N fc DR) is 58 fJ. The swing is the model's and rests on its hard clip, so the figure of merit is an estimate.

## 7. Planted faults

Each planted fault is a patch that the sign-off applies to a copy of the project, and each must turn a passing row into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/biquad2_feedback_unit.patch | biquad 2 takes the feedback-bank units of biquad 1, as a copied instance line would | cutoff_calibrated_20m |
| tests/faults/driver_trim_bits_crossed.patch | trim2 and trim3 crossed inside range_trim_driver, which moves the model's fitted code 7 | model_cutoff_20m |
| tests/faults/amp_layout_rz_open.patch | the via stack from the nulling resistors to the output line left out of the amplifier layout | lvs (signoff/amp.toml) |
| tests/faults/calibration_wrong_sense.patch | the last bit of the search kept on the wrong comparator sense | calibration_bench |

In the CI run on 7173049 the logic fault gave 127 failures of calibration_bench, and the driver fault moved model_cutoff_20m to between -7.9 % and +7.1 % at the four corners. The biquad 2 fault was then judged by cutoff_20m, which it failed, and its run took 24 minutes because the ac bench's trim search at slow_hot converges slowly with it. It is now judged by cutoff_calibrated_20m, which the CI run on 418abea found between -40.0 % and -41.7 % at the four corners with the fault. That run gave the same figures as the run on 7173049 for every row, and the same catches for the other faults. The layout fault fails LVS in every CI run of signoff/amp.toml.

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

- The replica RC, its discharge switch and its comparator are not drawn as transistors. The model bench takes the replica's RC from the kit's rppd and cap_cmim at each corner, and the logic benches use a behavioural replica with an ideal comparator, so comparator offset and delay are not covered.
- No transistor simulation runs the calibration logic against the filter. The logic's code is applied to the transistors by the model bench.
- Only the amplifier is drawn. The banks, driver, bias cells and resistors are simulated as schematics with estimated wire loads.
- The reference cascode of bias_mirror runs linear at the hot corners, and the operating point at ss, -40 C needs the solver option noopiter (signoff/pending).
- THD against amplitude on the transistors was run at one point only (0.6 Vppd). The model's THD rests on a hard clip.
- The model was run in Icarus only.
