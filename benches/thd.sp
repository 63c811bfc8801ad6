Addaf thd: 2 MHz sine at 0.6 Vppd output, 10 MHz range
* ============================================================================
* thd.sp  Harmonic distortion of Addaf after trim
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set search10 = 1
set search20 = 0
.endc
.include benches/include/trim_search.inc

.control
set num_threads=1
alterparam rng = 1
alterparam code = $code10
reset

* Input sized for 0.6 Vppd differential at the output
ac lin 1 2meg 2meg
let gain_2m = mag(v(outp) - v(outn))
let drive = 0.3/gain_2m[0]
alterparam sig = $&drive
alterparam fsig = 2meg
reset

* Four periods to settle, four to analyse
tran 0.5n 4u 0 0.5n
let vout = v(outp) - v(outn)
linearize vout
let code10 = $code10
print code10 drive
wrdata thd_wave.dat vout
.endc
.end
