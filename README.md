# Addaf

Addaf is a fully differential fourth-order Butterworth low-pass filter IP on IHP SG13G2. It is the anti-alias filter ahead of the baseband ADC of an automotive FMCW radar receiver. The cutoff is 20 MHz for short-range mode or 10 MHz for long-range mode, and a 4-bit trim of about 4 % steps sets it within ±5 % from -40 C to 125 C and over a 1.08 V to 1.32 V supply.

Two multiple-feedback biquads are cascaded, the low-Q section (Q 0.541) first. Each is closed by a three-stage fully differential amplifier with multipath nested Miller compensation, whose feedforward input stage adds a left-half-plane zero, so the amplifier needs no cascodes. The resistors are rppd, the capacitors cap_cmim and every transistor is sg13_lv.

## 1. Block diagram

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

Each biquad holds one mnmc_amp, three rppd resistors per side, a shunt bank C1 from its internal node to vss and a feedback bank C2 from the output to the virtual ground. Bank B of every bank doubles C in the 10 MHz range, so both ranges use the same resistors and the same trim code. range_trim_driver is nine instances of driver_group, whose break-before-make gap comes from a delayed copy of the input, with no loop, and vcm_buffer is a class-AB follower that sources and sinks the common-mode current that the input network returns. rc_calibration sets the trim from rc_sensor, a transistor replica of the filter's RC with a clocked comparator.

## 2. Ports

The top cell addaf (spice/addaf.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V analog supply and ground |
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output, 0.6 Vppd nominal, 2 pF each |
| vcm | output | common-mode reference, vdd/2, for the driving stage |
| ibias | input | 20 uA reference current sunk into the IP |
| range_sel | input | 0 selects 20 MHz, 1 selects 10 MHz (CMOS levels) |
| trim0 to trim3 | input | cutoff trim, binary, code 7 is nominal |

Inside each biquad the amplifier and its bias-line filters are two cells, so that the drawn amplifier holds only the signal path, the CMFB and the bias diodes. The pins of mnmc_amp are listed below.

| Pin | Description |
|---|---|
| vdd, vss | supply |
| inp, inn, outp, outn | differential input and output |
| vcm | common-mode reference of the CMFB |
| ibn | 20 uA sink, the PMOS bias diode |
| ibp | 20 uA source, the tail diode MNT |
| cmfb_out, cmfb_in | CMFB output and the controlled stage 2 loads, joined through the common-mode probe of mfb_biquad |
| ibo | output-load diode MNO, fed by MPO |
| nb, no, pb | filtered gate lines of the tails, the output loads and the fixed PMOS loads |

amp_bias_filter takes ibp, ibo and ibn and returns nb, no and pb through rppd and cap_cmim filters (doc/notes/amp_cm_loop.md, section 3).

## 3. Results

The following table gives every row of the specification and of the project's own at the typical corner (tt, 1.2 V, 27 C, with THD at 1.08 V) and its worst value over the four corners tt, slow_cold, slow_hot and fast_cold. Both amplifiers are the netlist extracted from the drawn layout (capacitance only), and every other cell, rc_replica and cal_comparator included, is its schematic, so the sign-off labels each row "met on the schematic". Every figure comes from the CI run of `signoff run signoff/addaf.toml` in a fresh clone on commit b034075. Noise is an estimate from .noise. The untrimmed row comes from the ac bench run alone at each corner (`signoff sim signoff/addaf.toml ac --corner CORNER`) on 8729bb4, whose circuits and benches are those of b034075; its trimmed cutoffs equal the table's. The model rows compare the model with the transistors of the same run, and the logic rows come from Icarus and the stock OpenROAD flow.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| cutoff_20m, after trim by sweep | within ±5 % | -0.05 % | +2.24 % (slow_hot) | ac |
| cutoff_10m, after trim by sweep | within ±5 % | -0.15 % | +1.93 % (slow_hot) | ac |
| -3 dB cutoff error at code 7 (untrimmed), 20 MHz / 10 MHz range | reported | -0.07 % / -0.16 % | -19.05 % / -18.97 % (slow_hot) to +24.15 % / +23.86 % (fast_cold) | ac |
| gain_20m / gain_10m | 0 dB ±0.5 dB | -0.038 dB | -0.055 dB (fast_cold) | ac |
| peaking_20m | at most 0.5 dB | 0.005 dB | 0.151 dB (slow_hot) | ac |
| peaking_10m | at most 0.5 dB | 0 dB | 0.004 dB (slow_hot) | ac |
| attenuation_20m at ten times the cutoff | at least 60 dB | 79.2 dB | 78.9 dB (fast_cold) | ac |
| attenuation_10m at ten times the cutoff | at least 60 dB | 79.4 dB | 79.2 dB (slow_hot) | ac |
| shape_20m (own row), largest deviation from Butterworth up to 1.5 fc | at most 0.5 dB | 0.070 dB | 0.372 dB (slow_hot) | ac |
| shape_10m (own row) | at most 0.5 dB | 0.035 dB | 0.144 dB (fast_cold) | ac |
| thd and thd_stretch, 0.6 Vppd, 2 MHz, 10 MHz range, 1.08 V | at most -46 dB and -55 dB | -87.8 dB | -81.9 dB (slow_hot) | thd |
| noise, 1 kHz to 20 MHz, 20 MHz range (.noise estimate) | at most 300 uVrms | 197 uVrms | 247 uVrms (slow_hot) | noise |
| offset, three sigma of 30 mismatch samples about the mean | within ±15 mV | 6.82 mV | 6.96 mV (slow_hot) | offset |
| power | at most 25 mW | 16.98 mW | tt only | power |
| function_typical and function (15 MHz tone, 20 MHz over 10 MHz range) | at least 10 dB | 13.9 dB | 13.7 dB (slow_hot) | function |
| range_change_settling (stretch), output common mode within 5 mV | at most 200 ns | 1.0 ns | 1.5 ns (slow_cold, slow_hot) | function |
| stability_dm, both amplifiers, both ranges, codes 0 and 15 | at least 45 deg | 61.8 deg | 56.9 deg (fast_cold) | stability |
| stability_cm, both amplifiers, both ranges, codes 0 and 15 | at least 45 deg | 64.3 deg | 60.6 deg (fast_cold) | stability |
| startup, output common mode within 10 mV | at most 5 us | 2.60 us | 3.21 us (slow_hot) | startup |
| startup_common_mode (own row), worst biquad against vdd/2 | within ±50 mV | 15.0 mV | 16.6 mV (fast_cold) | startup |
| vcm_error (own row), vcm against vdd/2 | within ±20 mV | 7.0 mV | 7.0 mV (tt) | power |
| driver_gap (own row), smallest break-before-make gap of any bank group | at least 0 ps | 271 ps | 177 ps (fast_cold) | driver |
| cutoff_calibrated_20m (own row), code from the co-simulated search on the transistor replica and comparator | within ±5 % | -0.07 % | +2.22 % (slow_hot) | calibration |
| cutoff_calibrated_10m (own row) | within ±5 % | -0.16 % | +1.92 % (slow_hot) | calibration |
| calibration_margin (own row), worst calibrated error of a die whose RC lies within half a step of the corner, threshold moved by 3 mV | at most 5 % | 3.24 % | 4.08 % (slow_cold) as printed, but missed at slow_cold, open in signoff/pending | calibration_margin |
| comparator_offset (own row), three sigma of 30 mismatch samples about the mean | within ±3 mV | -2.83 mV to +3.01 mV, missed, open in signoff/pending | tt only | comparator_offset |
| calibration_rounding (own row), searches 0.04 code either side of a half-way point | both codes right | missed (6 and 6, where 6 and 7 are due) | tt only, open in signoff/pending | calibration_rounding |
| model_cutoff_20m, model against transistors at the swept code | within ±3 % | -0.47 % | -0.79 % (slow_hot) | model |
| model_cutoff_10m | within ±3 % | -0.16 % | -0.27 % (slow_hot) | model |
| calibration_bench, failures of the self-checking bench (Icarus) | 0 | 0 | tt only | calibration_bench |
| calibration_reset, unknown outputs after reset (Icarus) | 0 | 0 | tt only | calibration_reset |
| calibration_setup_slow, calibration_setup_fast (stock flow, 5 % derate) | at least 0 ns | 9.715 ns, 9.885 ns | flow corners | calibration_flow |
| calibration_hold_slow, calibration_hold_fast | at least 0 ns | 0.335 ns, 0.113 ns | flow corners | calibration_flow |
| calibration_derate, calibration_routing | at least 5 %, no violation | 5.00 %, 0 | | calibration_flow |

The run ends SIGNOFF OPEN: every row is met at every corner except calibration_rounding and comparator_offset, which stand in signoff/pending with their analysis (doc/notes/rc_replica.md, section 6, and doc/notes/cal_comparator.md). calibration_margin is missed at slow_cold, although the sign-off reads the bench's 4.08 % there as met: the bench samples the replica's ramp 3.6 ns before the deciding clock edge, while at slow_cold the comparator decides far later after the crossing (doc/datasheet.md, section 5.2, and signoff/pending). All five planted faults are caught: the biquad 2 fault by cutoff_20m (-31.2 % at slow_hot), the driver fault by model_cutoff_20m (-7.8 % to +7.1 %), the logic fault by calibration_bench (127 failures), the comparator-swap fault by cutoff_calibrated_20m (-39.3 % to +75.4 %), and the layout fault by LVS in signoff/amp.toml.

The drawn amplifier has a configuration of its own, signoff/amp.toml, whose row closes one amplifier alone in biquad 2's network at its largest capacitors (10 MHz range, code 15). The following table gives its figures from the CI run on b1209ac (SIGNOFF PASS, DRC and LVS clean), on the extracted netlist. The amplifier has not changed since, and the CI run on b034075 ends SIGNOFF PASS for it again.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| amp_phase_margin | at least 45 deg | 62.2 deg | 66.8 deg | 64.5 deg | 57.0 deg |
| Unity-gain frequency of the loop | reported | 379 MHz | 385 MHz | 253 MHz | 540 MHz |
| Gain-bandwidth at 20 MHz | reported | 790 MHz | 746 MHz | 527 MHz | 1137 MHz |
| DC gain, loaded | reported | 63.1 dB | 65.0 dB | 58.8 dB | 66.1 dB |

The amplifier's layout is 30,422 um2 and adds 1,482 fF of wiring capacitance (doc/notes/amp_layout.md, which also compares schematic and extracted figures). The offset of the extracted netlist reads lower than that of the schematic. In the extracted netlist every finger is a device of its own with its own mismatch draw, which may account for the difference, but this was not analysed further. Every row is also met at the two crossings that a locked corner can reach (doc/notes/crossings.md). The datasheet, doc/datasheet.md, gives every row with its minimum and maximum over the corners, the codes picked per corner, the calibration sequence and the model's accuracy. Every open item stands in signoff/pending. The AC response at tt after trim is shown below (doc/plots/ac_response_tt.png, drawn by scripts/plot_ac.py from the ac bench at tt by `make plot` on the commit that follows b1209ac, with the extracted amplifier).

![AC response at tt](doc/plots/ac_response_tt.png)

## 4. Use

The following tools must be installed: ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (used by the sign-off for DRC, LVS and extraction), the IHP SG13G2 PDK under PDK_ROOT, Icarus Verilog 13 (model and calibration benches), OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and a Yosys that has read_slang built in (the calibration logic's flow), Python 3 with NumPy and pytest (and Matplotlib for `make plot` and `make datasheet`), and `signoff`, the sign-off command of this project, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

| Command | Action |
|---|---|
| `make sim` | netlists the cells and runs the ac and noise benches of the whole filter at typical side by side, printing its cutoffs, gain, peaking, attenuation, shape and noise (66 s on this machine from a fresh clone's first build) |
| `make layout` | draws the amplifier with layout/mnmc_amp.py into build/gds/mnmc_amp.gds |
| `make rules` | measures LU.b and the wide-line spaces on the amplifier layout (scripts/rule_check.py) |
| `make test` | what CI runs: netlists, layout, rule check, measurement tests, then `signoff run signoff/amp.toml` and `signoff run signoff/addaf.toml` over all corners |
| `make plot` | the AC plot of doc/plots from a typical run |
| `make blocks CORNER=slow_cold` | the block testbenches at one corner or crossing, outside CI |
| `scripts/run_crossing_command.sh CROSSING CELLS COMMAND` | a command bench, such as the calibration bench, at a crossing that no locked corner reaches, outside CI |
| `make layout-plot` | the layout plot of doc/plots (scripts/plot_layout.py) |
| `make model-speed` | the model and the transistor filter on the same 2 us stimulus, with the ratio of their run times (doc/results/model_speed.txt) |
| `make model-thd` | THD against output swing on the model at 2 MHz in the 10 MHz range at 1.08 V, with the transistor point (doc/results/model_thd.csv) |
| `make datasheet RUN=FOLDER` | the datasheet curves of doc/plots from the build folder of a whole sign-off run |

## 5. Repository

| Path | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols; mnmc_amp, amp_bias_filter, vcm_buffer, driver_group, rc_replica and cal_comparator are drawn, the banks and bias_mirror are written by the scripts in xschem/generators/ |
| layout/ | mnmc_amp.py, the KLayout script that draws the amplifier from the kit's PCells |
| spice/ | the hand-written levels above the cells: mfb_biquad.spice, range_trim_driver.spice, addaf.spice and rc_sensor.spice (replica and comparator) |
| rtl/ | the real-number model addaf_model.sv and the calibration logic rc_calibration.sv |
| flow/ | the stock OpenROAD flow settings of rc_calibration and flow/run_flow.py, which runs it and reads its slacks |
| benches/ | the ngspice testbenches of the specification rows, with their measurement scripts in benches/post/ |
| benches/blocks/ | block testbenches run outside CI |
| benches/model/ | the model bench (fit, model run and calibrated cutoffs) and the model's Icarus testbench |
| benches/calibration/ | the calibration logic's self-checking bench, reset test, code-pick bench and behavioural replica, and the co-simulated calibration and margin benches on the transistor replica and comparator |
| signoff/ | the sign-off configurations of the filter (addaf.toml) and of the drawn amplifier (amp.toml), their locked limits and the list of open items |
| scripts/ | netlisting, block-bench runner, layout rule check and plots |
| tests/ | tests of the measurement and rule-check scripts, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots and the records of the model targets in doc/results |

The design notes under doc/notes/ record operating points, sizing choices and every design failure met, with its cause and fix. doc/design_review.rst gives each finding of the plan review with the test or run that covers it.

## 6. Simulation time

CI took 63 minutes in a fresh clone on 8 cores before the operating point was mended, and takes 24 minutes now (1,454 s for `make test` in the CI run on b034075), against the 20-minute aim of the plan (open in signoff/pending). The whole-filter operating point converges by dynamic gmin stepping in 4 s to 8 s instead of source stepping in 21 s to 45 s (doc/notes/operating_point_cost.md), and `make sim` takes 66 s instead of 25 minutes. The following table gives each bench's wall time per corner in the CI run on b034075, with 8 benches sharing the 8 cores (and, in its first 17 minutes, four calibration runs of doc/notes/crossings.md at the lowest priority), against the figures recorded for the run before the change. Only the figures in the last column were recorded for the earlier run, and its run folders were not kept.

| Bench | tt | slow_cold | slow_hot | fast_cold | Before |
|---|---|---|---|---|---|
| ac | 45 s | 94 s | 103 s | 101 s | 20 min at tt, 24 min at slow_hot |
| thd | 127 s | 155 s | 153 s | 153 s | |
| noise | 25 s | 42 s | 59 s | 54 s | |
| offset, 30 samples each | 67 s | 43 s | 36 s | 37 s | two samples fell back to a transient operating point |
| power | 32 s | 36 s | 30 s | 33 s | |
| function | 95 s | 118 s | 135 s | 125 s | 20 min at slow_hot |
| stability | 100 s | 106 s | 126 s | 105 s | 24 min at slow_hot |
| startup | 355 s | 479 s | 41 s | 42 s | |
| driver | 12 s | 12 s | 12 s | 11 s | new |
| model | 81 s | 88 s | 81 s | 86 s | about 4 min |
| calibration | 214 s | 164 s | 206 s | 176 s | new |
| calibration_margin | 167 s | 166 s | 161 s | 166 s | new |
| calibration_rounding | 374 s | | | | new |
| comparator_offset, 30 samples | 115 s | | | | new |
| calibration_flow | 73 s | | | | |

The specification benches took 976 s together and the fault runs 419 s, set by the comparator-swap fault, which repeats the calibration bench at every corner. Two benches set the length. The startup bench takes 6 to 8 minutes at tt and slow_cold under load because biquad 1 oscillates while its outputs sit at the rail during start-up, which needs 8,600 time points in one microsecond (doc/notes/startup_oscillation.md), and it starts only after the benches of the rows ahead of it. The calibration bench spends about 3 minutes of each corner in the co-simulated search, whose comparator evaluates at every one of its 509 clocks.

