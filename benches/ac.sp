Addaf ac: cutoff after trim, gain, peaking and attenuation in both ranges
* ============================================================================
* ac.sp  Frequency response of Addaf after trim
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set search10 = 1
set search20 = 1
set finish = 20
.endc
.include benches/include/trim_search.inc

.control
set num_threads=1

foreach band 20 10

* ----------------------------------------------------------------------------
* Pins at the picked code
* ----------------------------------------------------------------------------
  if $band = 20
    let pin_code = $code20
    let pin_range = 0
    let target = 20e6
  else
    let pin_code = $code10
    let pin_range = 1
    let target = 10e6
  end
.include benches/include/pins.inc

* ----------------------------------------------------------------------------
* Response and its figures
* ----------------------------------------------------------------------------
  ac dec 100 100k 1g
  let gd = db(v(outp) - v(outn))
  meas ac gain find gd at=100k
  let gcut = gain - 3
  meas ac fc when gd = gcut fall=1
  meas ac gmax max gd from=100k to=$&fc
  let fstop = 10*fc
  meas ac gstop find gd at=$&fstop
  let fc_err_pct = 100*(fc/target - 1)
  let peak_db = gmax - gain
  let atten_db = gain - gstop
  if $band = 20
    let fc_untrimmed_mhz = $fc20_code7/1e6
  else
    let fc_untrimmed_mhz = $fc10_code7/1e6
  end
  echo "code$band = $&pin_code"
  echo "fc{$band}_err_pct = $&fc_err_pct"
  echo "gain{$band}_db = $&gain"
  echo "peak{$band}_db = $&peak_db"
  echo "atten{$band}_db = $&atten_db"
  echo "fc{$band}_code7_mhz = $&fc_untrimmed_mhz"
  wrdata ac_response_{$band}.dat gd
  destroy all
end
.endc
.end
