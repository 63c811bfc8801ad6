* ============================================================================
* rc_sensor.spice  Calibration replica RC and its comparator
* ============================================================================
.subckt rc_sensor vdd vss clk rc_reset trial0 trial1 trial2 trial3 rc_fast
xrep vdd vss rc_reset trial0 trial1 trial2 trial3 ramp vth rc_replica
xcmp vdd vss clk ramp vth rc_fast cal_comparator
.ends rc_sensor
