# Addaf

Addaf is a fully differential fourth-order Butterworth low-pass filter IP on IHP SG13G2. It is the anti-alias filter ahead of the baseband ADC of an automotive FMCW radar receiver. The cutoff is 20 MHz for short-range mode or 10 MHz for long-range mode, and a 4-bit trim of about 4 % steps sets it within ±5 % from -40 C to 125 C and over a 1.08 V to 1.32 V supply.

Two multiple-feedback biquads are cascaded, the low-Q section (Q 0.541) first. Each is closed by a three-stage fully differential amplifier with multipath nested Miller compensation, whose feedforward input stage adds a left-half-plane zero, so the amplifier needs no cascodes. The resistors are rppd, the capacitors cap_cmim and every transistor is sg13_lv.

## 1. Block diagram

```
                     range_sel, trim[3:0]
                             |
                    +--------+----------+
                    | range_trim_driver |   gate drive, break before make
                    +----+---------+----+
                         |         |
               +---------v--+   +--v----------+
 inp, inn ---->| biquad 1   |-->| biquad 2    |----> outp, outn
 (100 ohm      | Q 0.541    |   | Q 1.307     |      (2 pF each)
  source)      +-----^------+   +-----^-------+
                     |                |
               +-----+----------------+-----+
               | bias_mirror (ibias 20 uA)  |    vcm_buffer ----> vcm
               +----------------------------+
```

Each biquad holds one mnmc_amp, three rppd resistors per side, a shunt bank C1 from its internal node to vss and a feedback bank C2 from the output to the virtual ground. Bank B of every bank doubles C in the 10 MHz range, so both ranges use the same resistors and the same trim code.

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

The following table gives every row of the specification at the typical corner (tt, 1.2 V, 27 C, with THD at 1.08 V) and its worst value over the four corners tt, slow_cold, slow_hot and fast_cold, with the source of each pair of figures. In the extracted columns both amplifiers are the netlist extracted from the drawn layout (capacitance only) and every other cell is its schematic. These figures come from the CI run of `signoff run signoff/addaf.toml` on commit 7173049, in which every row is met at every corner and which the sign-off labels "met on the schematic" because the other cells have no layout. The schematic columns come from `signoff sim signoff/addaf.toml BENCH --corner CORNER --schematic` for every bench and corner on commit b1209ac, whose circuit files are those of 7173049. Noise is an estimate from .noise. The model rows compare the model with the transistors of the same run, and the calibration rows come from Icarus and the stock OpenROAD flow.

| Row | Limit | tt, extracted | Worst, extracted | tt, schematic | Worst, schematic | Bench |
|---|---|---|---|---|---|---|
| cutoff_20m, after trim | within ±5 % | -0.05 % | +2.24 % (slow_hot) | -0.19 % | +1.99 % (slow_hot) | ac |
| cutoff_10m, after trim | within ±5 % | -0.15 % | +1.92 % (slow_hot) | -0.17 % | +1.86 % (slow_hot) | ac |
| gain_20m / gain_10m | 0 dB ±0.5 dB | -0.038 dB | -0.055 dB (fast_cold) | -0.038 dB | -0.055 dB (fast_cold) | ac |
| peaking_20m | at most 0.5 dB | 0.006 dB | 0.151 dB (slow_hot) | 0.001 dB | 0.129 dB (slow_hot) | ac |
| peaking_10m | at most 0.5 dB | 0 dB | 0.004 dB (slow_hot) | 0 dB | 0.001 dB (slow_hot) | ac |
| attenuation_20m at ten times the cutoff | at least 60 dB | 79.2 dB | 78.9 dB (fast_cold) | 79.4 dB | 79.1 dB (fast_cold) | ac |
| attenuation_10m at ten times the cutoff | at least 60 dB | 79.4 dB | 79.2 dB (slow_hot) | 79.5 dB | 79.4 dB (slow_hot) | ac |
| shape_20m (own row), largest deviation from Butterworth up to 1.5 fc | at most 0.5 dB | 0.067 dB | 0.370 dB (slow_hot) | 0.106 dB | 0.381 dB (fast_cold) | ac |
| shape_10m (own row) | at most 0.5 dB | 0.033 dB | 0.143 dB (fast_cold) | 0.044 dB | 0.150 dB (fast_cold) | ac |
| thd and thd_stretch, 0.6 Vppd, 2 MHz, 10 MHz range, 1.08 V | at most -46 dB and -55 dB | -88.3 dB | -81.7 dB (slow_hot) | -88.7 dB | -82.0 dB (slow_hot) | thd |
| noise, 1 kHz to 20 MHz, 20 MHz range (.noise estimate) | at most 300 uVrms | 197 uVrms | 247 uVrms (slow_hot) | 196 uVrms | 246 uVrms (slow_hot) | noise |
| offset, mean and three sigma of 30 mismatch samples | within ±15 mV | 6.82 mV | 6.96 mV (slow_hot) | 9.13 mV | 9.64 mV (slow_hot) | offset |
| power | at most 25 mW | 16.9 mW | tt only | 16.9 mW | tt only | power |
| function_typical and function (15 MHz tone, 20 MHz over 10 MHz range) | at least 10 dB | 13.9 dB | 13.6 dB (slow_hot) | 13.9 dB | 13.6 dB (slow_hot) | function |
| range_change_settling (stretch) | at most 200 ns | 21.5 ns | 23.0 ns (slow_hot) | 21.5 ns | 23.0 ns (slow_hot) | function |
| stability_dm, both amplifiers, both ranges, codes 0 and 15 | at least 45 deg | 62.1 deg | 56.9 deg (fast_cold) | 64.8 deg | 59.0 deg (fast_cold) | stability |
| stability_cm, both amplifiers, both ranges, codes 0 and 15 | at least 45 deg | 64.2 deg | 60.4 deg (fast_cold) | 64.5 deg | 60.5 deg (fast_cold) | stability |
| startup, output common mode within 10 mV | at most 5 us | 2.90 us | 3.54 us (slow_hot) | 2.63 us | 3.46 us (slow_hot) | startup |
| startup_common_mode (own row), worst biquad against vdd/2 | within ±50 mV | 9.2 mV | -25.3 mV (slow_cold) | 9.2 mV | -25.4 mV (slow_cold) | startup |
| vcm_error (own row), vcm against vdd/2 | within ±20 mV | 1.1 mV | -13.4 mV (slow_cold) | 1.1 mV | -13.4 mV (slow_cold) | power |
| cutoff_calibrated_20m (own row), code by rc_calibration | within ±5 % | -0.06 % | -2.84 % (slow_hot) | not run | not run | model |
| cutoff_calibrated_10m (own row), code by rc_calibration | within ±5 % | -0.16 % | -3.01 % (slow_hot) | not run | not run | model |
| model_cutoff_20m, model against transistors at the swept code | within ±3 % | -0.47 % | -0.79 % (slow_hot) | not run | not run | model |
| model_cutoff_10m | within ±3 % | -0.16 % | -0.27 % (slow_hot) | not run | not run | model |
| calibration_bench, failures of the self-checking bench (Icarus) | 0 | 0 | tt only | | | calibration_bench |
| calibration_reset, unknown outputs after reset (Icarus) | 0 | 0 | tt only | | | calibration_reset |
| calibration_setup_slow, calibration_setup_fast (stock flow, 5 % derate) | at least 0 ns | 9.715 ns, 9.885 ns | flow corners | | | calibration_flow |
| calibration_hold_slow, calibration_hold_fast | at least 0 ns | 0.335 ns, 0.113 ns | flow corners | | | calibration_flow |
| calibration_derate, calibration_routing | at least 5 %, no violation | 5.00 %, 0 | | | | calibration_flow |

The drawn amplifier has a configuration of its own, signoff/amp.toml, whose row closes one amplifier alone in biquad 2's network at its largest capacitors (10 MHz range, code 15). The following table gives its figures from the CI run on b1209ac (SIGNOFF PASS, DRC and LVS clean), on the extracted netlist. The CI run on 7173049 gave the same phase margins (62.2, 66.8, 64.5 and 57.0 deg) and SIGNOFF PASS.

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
| `make sim` | netlists the cells and runs the whole filter at typical, printing its cutoffs, gain, peaking, attenuation and noise |
| `make layout` | draws the amplifier with layout/mnmc_amp.py into build/gds/mnmc_amp.gds |
| `make rules` | measures LU.b and the wide-line spaces on the amplifier layout (scripts/rule_check.py) |
| `make test` | what CI runs: netlists, layout, rule check, measurement tests, then `signoff run signoff/amp.toml` and `signoff run signoff/addaf.toml` over all corners |
| `make plot` | the AC plot of doc/plots from a typical run |
| `make blocks CORNER=slow_cold` | the block testbenches at one corner or crossing, outside CI |
| `make layout-plot` | the layout plot of doc/plots (scripts/plot_layout.py) |
| `make model-speed` | the model and the transistor filter on the same 2 us stimulus, with the ratio of their run times (doc/results/model_speed.txt) |
| `make model-thd` | THD against output swing on the model at 2 MHz in the 10 MHz range at 1.08 V, with the transistor point (doc/results/model_thd.csv) |
| `make datasheet RUN=FOLDER` | the datasheet curves of doc/plots from the build folder of a whole sign-off run |

## 5. Repository

| Path | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols; mnmc_amp and amp_bias_filter are drawn, the banks, driver and bias cells are written by the scripts in xschem/generators/ |
| layout/ | mnmc_amp.py, the KLayout script that draws the amplifier from the kit's PCells |
| spice/ | the hand-written levels above the cells: mfb_biquad.spice and addaf.spice |
| rtl/ | the real-number model addaf_model.sv and the calibration logic rc_calibration.sv |
| flow/ | the stock OpenROAD flow settings of rc_calibration and flow/run_flow.py, which runs it and reads its slacks |
| benches/ | the ngspice testbenches of the specification rows, with their measurement scripts in benches/post/ |
| benches/blocks/ | block testbenches run outside CI |
| benches/model/ | the model bench (fit, model run and calibrated cutoffs) and the model's Icarus testbench |
| benches/calibration/ | the calibration logic's self-checking bench, reset test, code-pick bench and behavioural replica |
| signoff/ | the sign-off configurations of the filter (addaf.toml) and of the drawn amplifier (amp.toml), their locked limits and the list of open items |
| scripts/ | netlisting, block-bench runner, layout rule check and plots |
| tests/ | tests of the measurement and rule-check scripts, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots and the records of the model targets in doc/results |

The design notes under doc/notes/ record operating points, sizing choices and every design failure met, with its cause and fix. doc/design_review.rst gives each finding of the plan review with the test or run that covers it.
