Addaf noise: integrated output noise, 20 MHz range, estimate from .noise
* ============================================================================
* noise.sp  Output noise of Addaf after trim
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

* Differential output, 1 kHz to 20 MHz
noise v(outp,outn) vsigp dec 50 1k 20meg
setplot noise2
let noise_uvrms = onoise_total*1e6
let code20 = $code20
print code20 noise_uvrms
.endc
.end
