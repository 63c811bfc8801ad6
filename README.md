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

The following table gives every row of the specification at the typical corner (tt, 1.2 V, 27 C, with THD at 1.08 V) and its worst value over the four corners tt, slow_cold, slow_hot and fast_cold. Each figure comes from the schematic netlists of the cells, with estimated wire loads and no layout. The tt figures were made by `signoff sim signoff/addaf.toml BENCH --corner tt`, and the worst figures by the CI run of `signoff run signoff/addaf.toml` on commit d833b43 (2026-12-24, SIGNOFF OPEN, every transistor row met at every corner). Noise is an estimate from .noise.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| cutoff_20m, after trim | within ±5 % | -0.10 % | +2.11 % (slow_hot) | ac |
| cutoff_10m, after trim | within ±5 % | -0.09 % | +2.32 % (slow_hot) | ac |
| untrimmed cutoff at code 7, 20 MHz / 10 MHz range | reported | 19.98 / 9.99 MHz | see below | ac |
| gain_20m / gain_10m | 0 dB ±0.5 dB | -0.042 / -0.042 dB | -0.057 dB (fast_cold) | ac |
| peaking_20m / peaking_10m | at most 0.5 dB | 0 / 0 dB | 0.071 dB (slow_hot) | ac |
| attenuation_20m / attenuation_10m at ten times the cutoff | at least 60 dB | 79.1 / 78.2 dB | 78.1 dB (fast_cold) | ac |
| thd, 0.6 Vppd, 2 MHz, 10 MHz range, 1.08 V | at most -46 dB | -89.0 dB | -82.5 dB (slow_hot) | thd |
| thd_stretch | at most -55 dB | -89.0 dB | -82.5 dB (slow_hot) | thd |
| noise, 1 kHz to 20 MHz, 20 MHz range (.noise estimate) | at most 300 uVrms | 192 uVrms | 239 uVrms (slow_hot) | noise |
| offset, three sigma of 30 mismatch samples | within ±15 mV | 7.66 mV | 7.89 mV (slow_cold) | offset |
| power | at most 25 mW | 16.8 mW | tt only | power |
| function_typical and function (15 MHz tone, 20 MHz over 10 MHz range) | at least 10 dB | 12.8 dB | 12.5 dB (slow_hot) | function |
| range_change_settling (stretch) | at most 200 ns | 22.5 ns | 23.5 ns (slow_hot) | function |
| stability_dm, both amplifiers, both ranges, codes 0 and 15 | at least 45 deg | 66.0 deg | 59.6 deg (fast_cold) | stability |
| stability_cm, both amplifiers, both ranges, codes 0 and 15 | at least 45 deg | 64.6 deg | 60.7 deg (fast_cold) | stability |
| startup, output common mode within 10 mV | at most 5 us | 1.16 us | 2.84 us (slow_hot) | startup |
| startup_common_mode (own row), worst biquad against vdd/2 | within ±50 mV | -3.8 mV | -28.4 mV (slow_cold) | startup |
| vcm_error (own row), vcm against vdd/2 | within ±20 mV | -2.5 mV | -14.3 mV (slow_cold) | power |
| model_cutoff_10m, model_cutoff_20m | within ±3 % | not built yet | | |
| calibration rows | as locked | not built yet | | |

The untrimmed cutoff at code 7 in the 20 MHz range spans 16.2 MHz (slow_hot) to 24.8 MHz (fast_cold), and the search picks codes 2 and 13 there (ac bench, signoff sim at each corner). No row has been judged on an extracted layout yet, and the model and calibration rows wait for their parts. Every open item stands in signoff/pending. The AC response at tt after trim is shown below (doc/plots/ac_response_tt.png, drawn by scripts/plot_ac.py from the ac bench at tt).

![AC response at tt](doc/plots/ac_response_tt.png)

## 4. Use

The following tools must be installed: ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (used by the sign-off for DRC, LVS and extraction), the IHP SG13G2 PDK under PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this project, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

| Command | Action |
|---|---|
| `make sim` | netlists the cells and runs the whole filter at typical, printing its cutoffs, gain, peaking, attenuation and noise |
| `make layout` | draws the amplifier with layout/mnmc_amp.py into build/gds/mnmc_amp.gds |
| `make rules` | measures LU.b and the wide-line spaces on the amplifier layout (scripts/rule_check.py) |
| `make test` | what CI runs: netlists, layout, rule check, measurement tests, then `signoff run signoff/amp.toml` and `signoff run signoff/addaf.toml` over all corners |
| `make plot` | the AC plot of doc/plots from a typical run |
| `make blocks CORNER=slow_cold` | the block testbenches at one corner or crossing, outside CI |
| `make layout-plot` | the layout plot of doc/plots (scripts/plot_layout.py) |

## 5. Repository

| Path | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols; mnmc_amp and amp_bias_filter are drawn, the banks, driver and bias cells are written by the scripts in xschem/generators/ |
| layout/ | mnmc_amp.py, the KLayout script that draws the amplifier from the kit's PCells |
| spice/ | the hand-written levels above the cells: mfb_biquad.spice and addaf.spice |
| benches/ | the ngspice testbenches of the specification rows, with their measurement scripts in benches/post/ |
| benches/blocks/ | block testbenches run outside CI |
| signoff/ | the sign-off configurations of the filter (addaf.toml) and of the drawn amplifier (amp.toml), their locked limits and the list of open items |
| scripts/ | netlisting, block-bench runner, layout rule check and plots |
| tests/ | tests of the measurement and rule-check scripts, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes and plots |

The design notes under doc/notes/ record operating points, sizing choices and every design failure met, with its cause and fix. doc/design_review.rst gives each finding of the plan review with the test or run that covers it.
