Addaf ac: cutoff after trim, gain, peaking and attenuation in both ranges
* ============================================================================
* ac.sp  Frequency response of Addaf after trim
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set search10 = 1
set search20 = 1
.endc
.include benches/include/trim_search.inc

.control
set num_threads=1

* ----------------------------------------------------------------------------
* 20 MHz range at the picked code
* ----------------------------------------------------------------------------
alterparam rng = 0
alterparam code = $code20
reset
ac dec 100 100k 1g
let gd = db(v(outp) - v(outn))
meas ac gain20_db find gd at=100k
let gcut = gain20_db - 3
meas ac fc20 when gd = gcut fall=1
meas ac gmax20 max gd from=100k to=$&fc20
let f10 = 10*fc20
meas ac gstop20 find gd at=$&f10
let fc20_err_pct = 100*(fc20/20e6 - 1)
let peak20_db = gmax20 - gain20_db
let atten20_db = gain20_db - gstop20
let code20 = $code20
let fc20_code7_mhz = $fc20_code7/1e6
print code20 fc20_err_pct gain20_db peak20_db atten20_db fc20_code7_mhz
wrdata ac_response_20.dat gd
destroy all

* ----------------------------------------------------------------------------
* 10 MHz range at the picked code
* ----------------------------------------------------------------------------
alterparam rng = 1
alterparam code = $code10
reset
ac dec 100 100k 1g
let gd = db(v(outp) - v(outn))
meas ac gain10_db find gd at=100k
let gcut = gain10_db - 3
meas ac fc10 when gd = gcut fall=1
meas ac gmax10 max gd from=100k to=$&fc10
let f10 = 10*fc10
meas ac gstop10 find gd at=$&f10
let fc10_err_pct = 100*(fc10/10e6 - 1)
let peak10_db = gmax10 - gain10_db
let atten10_db = gain10_db - gstop10
let code10 = $code10
let fc10_code7_mhz = $fc10_code7/1e6
print code10 fc10_err_pct gain10_db peak10_db atten10_db fc10_code7_mhz
wrdata ac_response_10.dat gd
.endc
.end
