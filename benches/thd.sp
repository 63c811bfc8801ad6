Addaf thd: 2 MHz sine at 0.6 Vppd output, 10 MHz range
* ============================================================================
* thd.sp  Harmonic distortion of Addaf after trim
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set search10 = 1
set search20 = 0
set finish = 10
.endc
.include benches/include/trim_search.inc

.control
set num_threads=1

* Input sized for 0.6 Vppd differential at the output
ac dec 20 1meg 4meg
let gain = mag(v(outp) - v(outn))
meas ac gain_2m find gain at=2meg
let drive = 0.15/gain_2m
alter @vsigp[sin] = [ 0 $&drive 2meg ]
let drive = -drive
alter @vsign[sin] = [ 0 $&drive 2meg ]

* Two periods to settle, four to analyse
tran 1n 3u 0 1n
let vout = v(outp) - v(outn)
linearize vout
echo "code10 = $code10"
wrdata thd_wave.dat vout
.endc
.end
