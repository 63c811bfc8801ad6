# Oscillation of biquad 1 during start-up

## 1. Observation

The startup bench is the longest run of CI. At slow_cold it takes about 7 minutes alone, and at tt about 6 minutes under the load of CI, against 1 to 2 minutes at slow_hot and fast_cold. Its first microsecond, the supply ramp, takes 14 s at slow_cold (318 time points), and the next microsecond takes the rest (8,600 time points, 2,700 of them rejected).

In that second microsecond the output common mode of both biquads sits near vdd (1.05 V to 1.08 V at 1.08 V), and biquad 1 oscillates differentially. Its outputs midp and midn swing by 0.33 V peak to peak at about 100 MHz, the amplifier's sensed common mode ocm at twice that frequency, and the amplifier's nulling nodes za and zb by 0.4 V to 0.7 V. Biquad 2 passes the oscillation on to the filter outputs. At slow_cold the differential output outp - outn swings by up to 0.55 V peak to peak at about 100 MHz, in bursts from the end of the ramp (1.0 us) until 2.2 us, and at tt by up to 0.42 V peak to peak at about 150 MHz, from 0.9 us until 1.6 us. The oscillation stops when the common-mode loop pulls the outputs off the rail, about 2.2 us after the start of the ramp at slow_cold, and both biquads then settle to within 10 mV of their final common mode by 3.1 us. The startup row (at most 5 us) and the startup_common_mode row are met at every corner.

## 2. Cause and status

The cause was not traced. With the outputs at the rail the output stages of the amplifier are out of their small-signal region, and the multipath compensation does not hold the differential loop there. The small-signal margins of the stability bench (at least 56 deg) do not cover this state.

The oscillation lasts about 1 us and ends in every run, but it is a large-signal limit cycle of the drawn amplifier, which a start-up path that keeps the output common mode off the rail would remove. It stays open in signoff/pending (item amp_startup_oscillation), and it sets the length of CI through the startup bench.

## Source of figures

The run times come from the run folders of CI on this machine and from `signoff sim signoff/addaf.toml startup --corner slow_cold`. The waveforms of biquad 1 and of the amplifier's inner nodes come from a copy of that run's deck, stopped at 1.5 us with every node written, read at 1.05 us to 1.5 us. The figures of the filter outputs come from copies of the startup bench's decks at slow_cold and tt on 8729bb4 (code 7, 20 MHz range), which also write v(outp) - v(outn) at every time point and give the bench's settling figures unchanged; the swing is the largest peak to peak in a 50 ns window, the span that of the 10 ns windows above 10 mV peak to peak, and the frequency the median period between rising zero crossings. All runs simulate the extracted amplifier and the schematics of the other cells.
