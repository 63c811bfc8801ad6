Addaf function: 15 MHz tone across a change from the 10 MHz to the 20 MHz range
* ============================================================================
* function.sp  Range change with a tone at the input
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set search10 = 0
set search20 = 1
set finish = 20
.endc
.include benches/include/trim_search.inc

.control
set num_threads=1

* Both ranges run at the code picked for the 20 MHz range
alter @vrange[pwl] = [ 0 $&supply 1u $&supply 1.0002u 0 ]
alter @vsigp[sin] = [ 0 0.15 15meg ]
alter @vsign[sin] = [ 0 -0.15 15meg ]

tran 0.5n 2u 0 1n
let vout = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2
meas tran before rms vout from=0.5u to=1u
meas tran after rms vout from=1.5u to=2u
let range_step_db = 20*log10(after/before)
let code20 = $code20
print code20 range_step_db
linearize ocm
wrdata function_wave.dat ocm
.endc
.end
