Addaf power: idle supply power from a transient
* ============================================================================
* power.sp  Idle supply power of Addaf
* ============================================================================
.include spice/addaf.spice
.include benches/include/harness.inc

.control
set num_threads=1
tran 2n 2u
meas tran supply_current avg i(vsup) from=1u to=2u
meas tran vcm_final avg v(vcm) from=1u to=2u
* The reference current enters from the supply too, so it is counted
let power_mw = -1000*supply_current*v(vdd)[0]
let idd_ma = -1000*supply_current
let vcm_err_mv = 1000*(vcm_final - v(vdd)[0]/2)
print power_mw idd_ma vcm_err_mv
.endc
.end
