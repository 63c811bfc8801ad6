# Addaf

Addaf is a fully differential fourth-order Butterworth low-pass filter IP on IHP SG13G2. It is the anti-alias filter ahead of the baseband ADC of an automotive FMCW radar receiver. The cutoff is 20 MHz for short-range mode or 10 MHz for long-range mode, and a 4-bit trim of about 4 % steps sets it within ±5 % from -40 C to 125 C and over a 1.08 V to 1.32 V supply.

Two multiple-feedback biquads are cascaded, the low-Q section (Q 0.541) first. Each is closed by a three-stage fully differential amplifier with multipath nested Miller compensation, whose feedforward input stage adds a left-half-plane zero, so the amplifier needs no cascodes. The resistors are rppd, the capacitors cap_cmim and every transistor is sg13_lv.

## 1. Block diagram

```
                 range_sel, trim[3:0]
                         |
                 +-------+--------+
                 | range_trim_    |  on/off gate drive, break before make
                 |    driver      |
                 +---+--------+---+
                     |        |
 inp --+-----------+-v------+ +-v------------+
 inn --+  (100 ohm | biquad 1 |-| biquad 2     |--- outp, outn (2 pF each)
          source)  | Q 0.541  | | Q 1.307      |
                   +----^-----+ +----^---------+
                        |            |
                 +------+------------+------+
                 | bias_mirror (ibias 20 uA) |     vcm_buffer --- vcm
                 +---------------------------+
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

## 3. Results

The following table gives every row of the specification at the typical corner (tt, 1.2 V, 27 C, with THD at 1.08 V). Each figure comes from the schematic netlists of the cells, with estimated wire loads and no layout, and was made by `signoff sim signoff/addaf.toml BENCH --corner tt` on the design as committed. CI judges every row at tt, slow_cold, slow_hot and fast_cold with `signoff run`. Noise is an estimate from .noise.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| cutoff_20m (after trim, code 7) | within ±5 % | -0.10 % | ac |
| cutoff_10m (after trim, code 7) | within ±5 % | -0.09 % | ac |
| untrimmed cutoff at code 7, 20 MHz / 10 MHz range | reported | 19.98 MHz / 9.99 MHz | ac |
| gain_20m / gain_10m | 0 dB ±0.5 dB | -0.042 dB / -0.042 dB | ac |
| peaking_20m / peaking_10m | at most 0.5 dB | 0 dB / 0 dB | ac |
| attenuation_20m / attenuation_10m at ten times the cutoff | at least 60 dB | 79.1 dB / 78.2 dB | ac |
| thd, 0.6 Vppd, 2 MHz, 10 MHz range, 1.08 V | at most -46 dB | -89.0 dB | thd |
| thd_stretch | at most -55 dB | -89.0 dB | thd |
| noise, 1 kHz to 20 MHz, 20 MHz range (.noise estimate) | at most 300 uVrms | 192 uVrms | noise |
| offset, three sigma of 30 mismatch samples | within ±15 mV | 7.66 mV | offset |
| power | at most 25 mW | 16.8 mW | power |
| function_typical and function (15 MHz tone, 20 MHz over 10 MHz range) | at least 10 dB | 12.8 dB | function |
| range_change_settling (stretch) | at most 200 ns | 22.5 ns | function |
| stability_dm, worst of both amplifiers, ranges and codes 0 and 15 | at least 45 deg | 66.0 deg | stability |
| stability_cm, worst of both amplifiers, ranges and codes 0 and 15 | at least 45 deg | 64.6 deg | stability |
| startup, output common mode within 10 mV | at most 5 us | 1.16 us | startup |
| startup_common_mode (own row), worst biquad against vdd/2 | within ±50 mV | -3.8 mV | startup |
| vcm_error (own row), vcm against vdd/2 | within ±20 mV | -2.5 mV | power |
| model_cutoff_10m, model_cutoff_20m | within ±3 % | not built yet | |
| calibration rows | as locked | not built yet | |

The untrimmed cutoff at code 7 in the 20 MHz range spans 16.2 MHz (slow_hot) to 24.8 MHz (fast_cold), and the search picks codes 2 and 13 there (ac bench, signoff sim at each corner). No row has been judged on an extracted layout yet, and the model and calibration rows wait for their parts. Every open item stands in signoff/pending. The AC response at tt after trim is shown below (doc/plots/ac_response_tt.png, drawn by scripts/plot_ac.py from the ac bench at tt).

![AC response at tt](doc/plots/ac_response_tt.png)

## 4. Use

The following tools must be installed: ngspice 45, xschem, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this project, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

| Command | Action |
|---|---|
| `make sim` | netlists the cells and runs the whole filter at typical, printing its cutoffs, gain, peaking, attenuation and noise |
| `make test` | what CI runs: netlists, measurement tests, then `signoff run signoff/addaf.toml` over all corners |
| `make plot` | the AC plot of doc/plots from a typical run |
| `make blocks CORNER=slow_cold` | the block testbenches at one corner or crossing, outside CI |

## 5. Repository

| Path | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols, generated by the scripts in xschem/generators/ |
| spice/ | the hand-written levels above the cells: mfb_biquad.spice and addaf.spice |
| benches/ | the ngspice testbenches of the specification rows, with their measurement scripts in benches/post/ |
| benches/blocks/ | block testbenches run outside CI |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes and plots |

The design notes under doc/notes/ record operating points, sizing choices and every design failure met, with its cause and fix. doc/design_review.rst gives each finding of the plan review with the test or run that covers it.
