* ============================================================================
* trim_search.inc  AC search for the trim code of each range
* ============================================================================
* Set search10, search20 and finish (10 or 20) before this block. It leaves
* code10 and code20 (the codes whose -3 dB frequency lies nearest 10 MHz and
* 20 MHz), fc10_code7 and fc20_code7 (the untrimmed cutoffs), and the pins at
* the range named by finish with its picked code.
*
* The cutoff falls as the code rises, so the search starts at code 7 and
* steps towards the target until two neighbouring codes bracket it, which
* picks the code of a full sweep in a few operating points. A step whose
* cutoff moves the wrong way turns the search into a sweep of all 16 codes,
* so a bank that is not monotonic still gets the nearest code.
*
* The pins are moved by alter, not alterparam, because a reset reloads the
* models and costs more than the analysis.

.control
set code10 = 7
set code20 = 7
let supply = @vsup[dc]

foreach band 0 1
  let pin_range = $band
  if $band = 0
    set wanted = $search20
    let target = 20e6
  else
    set wanted = $search10
    let target = 10e6
  end
  if $wanted = 1
    set code = 7
    set step = 0
    set sweep = 0
    set restart = 0
    set best = 1e9
    set searching = 1
    while $searching = 1

* ----------------------------------------------------------------------------
* Trim pins for this code
* ----------------------------------------------------------------------------
      let pin_code = $code
.include pins.inc

* ----------------------------------------------------------------------------
* Cutoff against the range's target
* ----------------------------------------------------------------------------
      let fstart = target/20
      let fstop = target*2.5
      ac dec 100 $&fstart $&fstop
      let gd = db(v(outp) - v(outn))
      let gcut = gd[0] - 3
      meas ac fcut when gd = gcut fall=1
      let miss = abs(fcut/target - 1)
      if miss lt $best
        set best = $&miss
        if $band = 0
          set code20 = $code
        else
          set code10 = $code
        end
      end

* ----------------------------------------------------------------------------
* Next code
* ----------------------------------------------------------------------------
      let high = fcut gt target
      let low = fcut lt target
      let next = $code + ($step)
      if $code = 7
        if $band = 0
          set fc20_code7 = $&fcut
        else
          set fc10_code7 = $&fcut
        end
        if $sweep = 0
          if high
            set step = 1
            let next = 8
          else
            set step = -1
            let next = 6
          end
        end
      else
        if $sweep = 0
          let wrong = (fcut - $last)*($step) gt 0
          if wrong
            echo "note: the cutoff rises from code $last_code to code $code, so the search sweeps all codes"
            set sweep = 1
            set restart = 1
          else
            if $step = 1
              if low
                set searching = 0
              end
            else
              if high
                set searching = 0
              end
            end
          end
        end
      end
      if $sweep = 1
        if $restart = 1
          let next = 0
          set restart = 0
        else
          let next = $code + 1
        end
      end
      if next lt 0
        set searching = 0
      end
      if next gt 15
        set searching = 0
      end
      set last = $&fcut
      set last_code = $code
      set code = $&next
      destroy all
    end
  end
end

* ----------------------------------------------------------------------------
* Pins at the finishing range and its code
* ----------------------------------------------------------------------------
if $finish = 10
  let pin_code = $code10
  let pin_range = 1
else
  let pin_code = $code20
  let pin_range = 0
end
.include pins.inc
.endc
