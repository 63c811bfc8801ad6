* ============================================================================
* pins.inc  Range and trim pins from pin_range and pin_code
* ============================================================================
* Include inside .control after let supply, pin_range (1 selects 10 MHz)
* and pin_code (0 to 15). The range pin's PWL follows its DC value, because
* an operating point that fails to converge falls back to a transient one,
* which takes the PWL value at time 0.
let level = supply*pin_range
alter vrange dc = $&level
alter @vrange[pwl] = [ 0 $&level 1 $&level ]
let level = supply*(pin_code - 2*floor(pin_code/2))
alter vtrim0 dc = $&level
let level = supply*(floor(pin_code/2) - 2*floor(pin_code/4))
alter vtrim1 dc = $&level
let level = supply*(floor(pin_code/4) - 2*floor(pin_code/8))
alter vtrim2 dc = $&level
let level = supply*floor(pin_code/8)
alter vtrim3 dc = $&level
