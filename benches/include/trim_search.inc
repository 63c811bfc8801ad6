* ============================================================================
* trim_search.inc  AC search for the trim code of each range
* ============================================================================
* Set search10, search20 and finish (10 or 20) before this block. It leaves
* code10 and code20 (the codes whose -3 dB frequency lies nearest 10 MHz and
* 20 MHz), fc10_code7 and fc20_code7 (the untrimmed cutoffs), and the pins at
* the range named by finish with its picked code. The pins are moved by
* alter, not alterparam, because a reset reloads the models and costs more
* than the analysis. The range pin's PWL is altered with its DC value,
* because an operating point that fails to converge falls back to a
* transient one, which takes the PWL value at time 0.

.control
set code10 = 7
set code20 = 7
let supply = @vsup[dc]

foreach band 0 1
  if $band = 0
    set wanted = $search20
    let target = 20e6
    let level = 0
  else
    set wanted = $search10
    let target = 10e6
    let level = supply
  end
  if $wanted = 1
    alter vrange dc = $&level
    alter @vrange[pwl] = [ 0 $&level 1 $&level ]
    set best = 1e9
    foreach candidate 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

* ----------------------------------------------------------------------------
* Trim pins for this code
* ----------------------------------------------------------------------------
      let code = $candidate
      let level = supply*(code - 2*floor(code/2))
      alter vtrim0 dc = $&level
      let level = supply*(floor(code/2) - 2*floor(code/4))
      alter vtrim1 dc = $&level
      let level = supply*(floor(code/4) - 2*floor(code/8))
      alter vtrim2 dc = $&level
      let level = supply*floor(code/8)
      alter vtrim3 dc = $&level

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
      if miss < $best
        set best = $&miss
        if $band = 0
          set code20 = $candidate
        else
          set code10 = $candidate
        end
      end
      if $candidate = 7
        if $band = 0
          set fc20_code7 = $&fcut
        else
          set fc10_code7 = $&fcut
        end
      end
      destroy all
    end
  end
end

* ----------------------------------------------------------------------------
* Pins at the finishing range and its code
* ----------------------------------------------------------------------------
if $finish = 10
  let code = $code10
  let level = supply
else
  let code = $code20
  let level = 0
end
alter vrange dc = $&level
alter @vrange[pwl] = [ 0 $&level 1 $&level ]
let level = supply*(code - 2*floor(code/2))
alter vtrim0 dc = $&level
let level = supply*(floor(code/2) - 2*floor(code/4))
alter vtrim1 dc = $&level
let level = supply*(floor(code/4) - 2*floor(code/8))
alter vtrim2 dc = $&level
let level = supply*floor(code/8)
alter vtrim3 dc = $&level
.endc
