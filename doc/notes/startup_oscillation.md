# Oscillation of biquad 1 during start-up

## 1. Observation

The startup bench is the longest run of CI. At slow_cold it takes about 7 minutes alone, and at tt about 6 minutes under the load of CI, against 1 to 2 minutes at slow_hot and fast_cold. Its first microsecond, the supply ramp, takes 14 s at slow_cold (318 time points), and the next microsecond takes the rest (8,600 time points, 2,700 of them rejected).

In that second microsecond the output common mode of both biquads sits near vdd (1.05 V to 1.08 V at 1.08 V), and biquad 1 oscillates differentially. Its outputs midp and midn swing by 0.33 V peak to peak at about 100 MHz, the amplifier's sensed common mode ocm at twice that frequency, and the amplifier's nulling nodes za and zb by 0.4 V to 0.7 V. Biquad 2 stays quiet. The oscillation stops when the common-mode loop pulls the outputs off the rail, about 2.1 us after the start of the ramp, and both biquads then settle to within 10 mV of their final common mode by 3.1 us. The startup row (at most 5 us) and the startup_common_mode row are met at every corner.

## 2. Cause and status

The cause was not traced. With the outputs at the rail the output stages of the amplifier are out of their small-signal region, and the multipath compensation does not hold the differential loop there. The small-signal margins of the stability bench (at least 56 deg) do not cover this state.

The oscillation lasts about 1 us and ends in every run, but it is a large-signal limit cycle of the drawn amplifier, which a start-up path that keeps the output common mode off the rail would remove. It stays open in signoff/pending (item amp_startup_oscillation), and it sets the length of CI through the startup bench.

## Source of figures

The run times come from the run folders of CI on this machine and from `signoff sim signoff/addaf.toml startup --corner slow_cold`. The waveforms come from a copy of that run's deck, stopped at 1.5 us with every node written, read at 1.05 us to 1.5 us. All runs simulate the extracted amplifier and the schematics of the other cells.
