Addaf startup: output common mode after a 1 us supply ramp
* ============================================================================
* startup.sp  Start-up of Addaf from a supply ramp
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set num_threads=1
alterparam supply_start = 0
alterparam tramp = 1u
reset

* All nodes start at 0 V, as at power-up
tran 5n 6u uic
let ocm1 = (v(xdut.midp) + v(xdut.midn))/2
let ocm2 = (v(outp) + v(outn))/2
let vhalf = v(vdd)/2
let vcm_err = v(vcm) - v(vdd)/2
linearize ocm1 ocm2 vhalf vcm_err
wrdata startup_wave.dat ocm1 ocm2 vhalf vcm_err
.endc
.end
