* ============================================================================
* trim_search.inc  AC search for the trim code of each range
* ============================================================================
* Set search10 and search20 before this block. It leaves code10 and code20
* (the codes whose -3 dB frequency lies nearest 10 MHz and 20 MHz) and
* fc10_code7 and fc20_code7 (the untrimmed cutoffs), with the pins at code 7.

.control
set code10 = 7
set code20 = 7

* ----------------------------------------------------------------------------
* 20 MHz range
* ----------------------------------------------------------------------------
if $search20 = 1
  alterparam rng = 0
  set best = 1e9
  foreach candidate 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $candidate
    reset
    ac dec 200 1meg 60meg
    let gd = db(v(outp) - v(outn))
    meas ac glow find gd at=1meg
    let gcut = glow - 3
    meas ac fcut when gd = gcut fall=1
    let miss = abs(fcut/20e6 - 1)
    if miss < $best
      set best = $&miss
      set code20 = $candidate
    end
    if $candidate = 7
      set fc20_code7 = $&fcut
    end
    destroy all
  end
end

* ----------------------------------------------------------------------------
* 10 MHz range
* ----------------------------------------------------------------------------
if $search10 = 1
  alterparam rng = 1
  set best = 1e9
  foreach candidate 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $candidate
    reset
    ac dec 200 500k 30meg
    let gd = db(v(outp) - v(outn))
    meas ac glow find gd at=500k
    let gcut = glow - 3
    meas ac fcut when gd = gcut fall=1
    let miss = abs(fcut/10e6 - 1)
    if miss < $best
      set best = $&miss
      set code10 = $candidate
    end
    if $candidate = 7
      set fc10_code7 = $&fcut
    end
    destroy all
  end
end

alterparam rng = 0
alterparam code = 7
.endc
