Addaf offset: differential output offset with zero input
* ============================================================================
* offset.sp  Output offset of Addaf
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set num_threads=1
op
let offset_mv = 1000*(v(outp) - v(outn))
let ocm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vdd)/2)
let vcm_err_mv = 1000*(v(vcm) - v(vdd)/2)
print offset_mv ocm_err_mv vcm_err_mv
.endc
.end
