rc_replica block testbench
* ============================================================================
* rc_replica.sp  Replica crossing times over the trial codes
* ============================================================================
* Run from the repository root after netlisting rc_replica into build/netlist,
* through scripts/run_block_bench.sh, which adds the corner's .lib lines and
* .temp after the title and edits the .param vdd line.

.param vdd=1.2

* First and second trial code of a run, bit k of code c is
* floor(c/2^k) - 2 floor(c/2^(k+1))
.param first=0 second=0
.param f0={floor(first)-2*floor(first/2)}    s0={floor(second)-2*floor(second/2)}
.param f1={floor(first/2)-2*floor(first/4)}  s1={floor(second/2)-2*floor(second/4)}
.param f2={floor(first/4)-2*floor(first/8)}  s2={floor(second/4)-2*floor(second/8)}
.param f3={floor(first/8)-2*floor(first/16)} s3={floor(second/8)-2*floor(second/16)}

.include build/netlist/rc_replica.spice

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, reset and trial bits
* ----------------------------------------------------------------------------
* Two discharge and release cycles as rc_calibration drives them: the first
* release lasts 102 clocks, then rc_reset rises and the trial code changes at
* the same edge, and the second release follows 25 discharge clocks later.
* The crossing is measured in the second release only.
vsupply  vdd       0  {vdd}
vreset   rc_reset  0  pwl(0 0 1n 0 1.1n {vdd} 200n {vdd} 200.1n 0
+                         2240n 0 2240.1n {vdd} 2740n {vdd} 2740.1n 0)
vtrial0  trial0    0  pwl(0 {f0*vdd} 2240n {f0*vdd} 2240.1n {s0*vdd})
vtrial1  trial1    0  pwl(0 {f1*vdd} 2240n {f1*vdd} 2240.1n {s1*vdd})
vtrial2  trial2    0  pwl(0 {f2*vdd} 2240n {f2*vdd} 2240.1n {s2*vdd})
vtrial3  trial3    0  pwl(0 {f3*vdd} 2240n {f3*vdd} 2240.1n {s3*vdd})

xrep vdd 0 rc_reset trial0 trial1 trial2 trial3 ramp vth rc_replica

* Unit capacitor probe, apart from the replica
xunit    unit      0  cap_cmim w=19.535u l=19.535u
vunit    unit      0  dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Unit capacitor, divider and switch resistance
* ----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let unit_pf = 1e12*abs(imag(i(vunit)))/(2*pi*1e6)
set unit_value = "$&unit_pf"

* The operating point has rc_reset low and code 15, so ramp rests at vdd, the
* supply current is the divider's plus leakage, and every switch pair is at
* VDS 0.
alterparam first=15
alterparam second=15
reset
op
let idiv_ua = -1e6*i(vsupply)
let vth_ratio = v(vth)/v(vdd)
let ln_factor = ln(v(vdd)/(v(vdd) - v(vth)))
compose units values 1 2 4 8
compose upper values @n.xrep.xms1.nsg13_lv_nmos[gds] @n.xrep.xms2.nsg13_lv_nmos[gds]
+ @n.xrep.xms4.nsg13_lv_nmos[gds] @n.xrep.xms8.nsg13_lv_nmos[gds]
compose lower values @n.xrep.xmb1.nsg13_lv_nmos[gds] @n.xrep.xmb2.nsg13_lv_nmos[gds]
+ @n.xrep.xmb4.nsg13_lv_nmos[gds] @n.xrep.xmb8.nsg13_lv_nmos[gds]
let ron_c_ns = 1e-3*vecmax(units*$unit_value*(1/upper + 1/lower))
set idiv_value = "$&idiv_ua"
set ratio_value = "$&vth_ratio"
set ln_value = "$&ln_factor"
set ron_c_value = "$&ron_c_ns"

* Results live in the constants plot, which every transient can reach
setplot const
let sample = 1.98u
let release = 2740.1n
let cross = 0*vector(16)
let residual = 0*vector(4)
let failures = 0*vector(2)

* ----------------------------------------------------------------------------
* Crossing at every trial code
* ----------------------------------------------------------------------------
save v(ramp) v(vth)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam first=$code
  alterparam second=$code
  reset
  tran 1n 6.74u 0 2n
  let crossing = 0
  meas tran crossing when v(ramp)=v(vth) rise=1 td=2745n
  if crossing > release
    let cross[$code] = crossing - release
  else
    let failures[0] = failures[0] + 1
  end
  destroy tran1
end

* ----------------------------------------------------------------------------
* Residual charge, the same second code after another first code
* ----------------------------------------------------------------------------
setplot const
let index = 0
foreach previous 15 0 7 8
  setplot const
  let next = 15 - $previous
  alterparam first=$previous
  alterparam second=$&next
  reset
  tran 1n 6.74u 0 2n
  let crossing = 0
  meas tran crossing when v(ramp)=v(vth) rise=1 td=2745n
  if crossing > release
    let residual[index] = abs(crossing - release - cross[next])
  else
    let failures[0] = failures[0] + 1
  end
  setplot const
  let index = index + 1
  destroy tran1
end

* ----------------------------------------------------------------------------
* Fit and figures
* ----------------------------------------------------------------------------
setplot const
* The cell's own fixed part is 15.34 units. In rc_sensor the comparator's
* sampling capacitors add about 1.1 units, so y_rep and y_search here read
* about one code above the sensor's.
let fixed = 15.34
let units_on = fixed + vector(16)
let tau = mean(units_on*cross)/mean(units_on*units_on)
let y_rep = sample/tau - fixed - 0.5

* Code at which the crossing meets the sample instant, by interpolation
let y_search = -1
let step = (cross[15] - cross[0])/15
let code = 0
while code < 15
  if cross[code] <= sample
    let y_search = code - 0.5 + (sample - cross[code])/(cross[code+1] - cross[code])
  end
  let code = code + 1
end
if cross[0] > sample
  let y_search = -0.5 - (cross[0] - sample)/step
end

let steps = cross[1,15] - cross[0,14]
let dnl_steps = vecmax(abs(steps/step - 1))
let tau_ns = 1e9*tau
let residual_ps = 1e12*vecmax(residual)
let residual_steps = vecmax(residual)/step
let rrep_kohm = 1e-3*tau/(1e-12*$unit_value*$ln_value)
let measure_failures = failures[0]

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cross_ns = 1e9*cross[$code]
  if $code < 10
    echo cross_c0{$code}_ns = $&cross_ns
  else
    echo cross_c{$code}_ns = $&cross_ns
  end
end
echo "tau_ns = $&tau_ns"
echo "y_rep = $&y_rep"
echo "y_search = $&y_search"
echo "dnl_steps = $&dnl_steps"
echo "residual_ps = $&residual_ps"
echo "residual_steps = $&residual_steps"
echo "idiv_ua = $idiv_value"
echo "vth_ratio = $ratio_value"
echo "ln_factor = $ln_value"
echo "unit_pf = $unit_value"
echo "rrep_kohm = $&rrep_kohm"
echo "ron_c_ns = $ron_c_value"
echo "measure_failures = $&measure_failures"
.endc

.end
