Addaf driver: break before make of every bank group, both edges
* ============================================================================
* driver.sp  Gate drive of the eight banks across a trim and range change
* ============================================================================
* Every group is switched on at 1 ns and off at 6 ns. A gap is the time
* from the falling output crossing 10 % of vdd to the rising one crossing
* 10 %, so the on switch and the short of a feedback unit are never on
* together across it.
.include spice/range_trim_driver.spice

.param vcm={vdd/2}

* ----------------------------------------------------------------------------
* Supply and pins, 100 ohm drivers with 100 ps edges
* ----------------------------------------------------------------------------
vsup   vdd       0 dc {vdd}
vpins  pins_drv  0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rrange pins_drv  range_sel 100
rtrim0 pins_drv  trim0     100
rtrim1 pins_drv  trim1     100
rtrim2 pins_drv  trim2     100
rtrim3 pins_drv  trim3     100

xdrv vdd 0 range_sel trim0 trim1 trim2 trim3
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ range_trim_driver

* ----------------------------------------------------------------------------
* Load, the four shunt and four feedback banks of the filter
* ----------------------------------------------------------------------------
* Signal plates held at vcm, as at the filter's operating point
vplates plates 0 dc {vcm}
xc1p1 plates 0 vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=12.67u cl=12.67u cwb=13.3u clb=13.3u sw=5u
xc1n1 plates 0 vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=12.67u cl=12.67u cwb=13.3u clb=13.3u sw=5u
xc1p2 plates 0 vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=19.535u cl=19.535u cwb=21.16u clb=21.16u sw=12u
xc1n2 plates 0 vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=19.535u cl=19.535u cwb=21.16u clb=21.16u sw=12u
xc2p1 plates plates vdd 0 on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=8.1u cl=8.1u cwb=8.26u clb=8.26u sw=12u
xc2n1 plates plates vdd 0 on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=8.1u cl=8.1u cwb=8.26u clb=8.26u sw=12u
xc2p2 plates plates vdd 0 on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=5.255u cl=5.255u cwb=5.185u clb=5.185u sw=6u
xc2n2 plates plates vdd 0 on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=5.255u cl=5.255u cwb=5.185u clb=5.185u sw=6u

* Wire load estimates, as in addaf.spice
cwona0 on_a0 0 50f
cwona1 on_a1 0 50f
cwona2 on_a2 0 50f
cwona3 on_a3 0 50f
cwonbb on_bb 0 50f
cwonb0 on_b0 0 50f
cwonb1 on_b1 0 50f
cwonb2 on_b2 0 50f
cwonb3 on_b3 0 50f
cwofa0 off_a0 0 50f
cwofa1 off_a1 0 50f
cwofa2 off_a2 0 50f
cwofa3 off_a3 0 50f
cwofbb off_bb 0 50f
cwofb0 off_b0 0 50f
cwofb1 off_b1 0 50f
cwofb2 off_b2 0 50f
cwofb3 off_b3 0 50f

.control
set num_threads=1
tran 5p 10n
let threshold = 0.1*v(vdd)[0]
set worst = 1e9

* ----------------------------------------------------------------------------
* Gaps of each group
* ----------------------------------------------------------------------------
foreach group a0 a1 a2 a3 bb b0 b1 b2 b3
  meas tran off_fall when v(off_{$group}) = threshold fall=1
  meas tran on_rise  when v(on_{$group})  = threshold rise=1
  meas tran on_fall  when v(on_{$group})  = threshold fall=1
  meas tran off_rise when v(off_{$group}) = threshold rise=1
  let make_ps = 1e12*(on_rise - off_fall)
  let break_ps = 1e12*(off_rise - on_fall)
  let delay_ns = 1e9*(on_rise - 1.05e-9)
  echo "make_{$group}_ps = $&make_ps"
  echo "break_{$group}_ps = $&break_ps"
  echo "delay_{$group}_ns = $&delay_ns"
  if make_ps lt $worst
    set worst = $&make_ps
  end
  if break_ps lt $worst
    set worst = $&break_ps
  end
  unlet off_fall on_rise on_fall off_rise make_ps break_ps delay_ns
end
echo "gap_ps = $worst"
.endc
.end
