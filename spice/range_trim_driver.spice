* ============================================================================
* range_trim_driver.spice  Bank switch drive for range and trim
* ============================================================================
* Bank A groups follow their trim bit, bank B groups follow range_sel, and
* its binary groups range_sel AND their trim bit, so both ranges take one
* code. Every group drives the switches of the four shunt and four feedback
* banks of both biquads.

.subckt range_trim_driver vdd vss range_sel trim0 trim1 trim2 trim3
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3

* ----------------------------------------------------------------------------
* Bank A
* ----------------------------------------------------------------------------
xa0 vdd vss trim0     vdd   on_a0 off_a0 driver_group units=1
xa1 vdd vss trim1     vdd   on_a1 off_a1 driver_group units=2
xa2 vdd vss trim2     vdd   on_a2 off_a2 driver_group units=4
xa3 vdd vss trim3     vdd   on_a3 off_a3 driver_group units=8

* ----------------------------------------------------------------------------
* Bank B, 10 MHz range only
* ----------------------------------------------------------------------------
xbb vdd vss range_sel vdd   on_bb off_bb driver_group units=17
xb0 vdd vss range_sel trim0 on_b0 off_b0 driver_group units=1
xb1 vdd vss range_sel trim1 on_b1 off_b1 driver_group units=2
xb2 vdd vss range_sel trim2 on_b2 off_b2 driver_group units=4
xb3 vdd vss range_sel trim3 on_b3 off_b3 driver_group units=8
.ends range_trim_driver
