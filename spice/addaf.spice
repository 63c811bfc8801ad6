* ============================================================================
* addaf.spice  Addaf top level, two biquads with bias and drivers
* ============================================================================
.include mfb_biquad.spice
.include range_trim_driver.spice

.subckt addaf vdd vss inp inn outp outn vcm ibias range_sel trim0 trim1 trim2 trim3

* ----------------------------------------------------------------------------
* Biquads
* ----------------------------------------------------------------------------
* Low-Q section first, so the high-Q peak never limits the swing inside.
* Its R1 is 50 ohm short for the 50 ohm per side of the source.
* Bank A units are predistorted for the Q rise of the 20 MHz range, centred
* between slow_hot and fast_cold. Bank B units make up the 10 MHz totals,
* whose rise is about half (doc/notes/shape_retune.md).
xbq1 vdd vss inp inn midp midn vcm ibn1 ibp1
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ mfb_biquad r1l=7.32u
+ c1w=12.67u c1l=12.67u c1wb=13.3u  c1lb=13.3u  c1sw=5u
+ c2w=8.1u   c2l=8.1u   c2wb=8.26u  c2lb=8.26u  c2sw=12u
xbq2 vdd vss midp midn outp outn vcm ibn2 ibp2
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ mfb_biquad r1l=7.51u
+ c1w=19.535u c1l=19.535u c1wb=21.16u c1lb=21.16u c1sw=12u
+ c2w=5.255u  c2l=5.255u  c2wb=5.185u c2lb=5.185u c2sw=6u

* ----------------------------------------------------------------------------
* Bias, common mode, switch drive
* ----------------------------------------------------------------------------
xbias vdd vss ibias ibn1 ibp1 ibn2 ibp2 bias_mirror
xvcm  vdd vss vcm vcm_buffer
xdrv  vdd vss range_sel trim0 trim1 trim2 trim3
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ range_trim_driver

* ----------------------------------------------------------------------------
* Wire load estimates (not extracted)
* ----------------------------------------------------------------------------
cwmidp midp vss 40f
cwmidn midn vss 40f
cwvcm  vcm  vss 60f
cwibn1 ibn1 vss 30f
cwibp1 ibp1 vss 30f
cwibn2 ibn2 vss 30f
cwibp2 ibp2 vss 30f
cwona0 on_a0 vss 50f
cwona1 on_a1 vss 50f
cwona2 on_a2 vss 50f
cwona3 on_a3 vss 50f
cwonbb on_bb vss 50f
cwonb0 on_b0 vss 50f
cwonb1 on_b1 vss 50f
cwonb2 on_b2 vss 50f
cwonb3 on_b3 vss 50f
cwofa0 off_a0 vss 50f
cwofa1 off_a1 vss 50f
cwofa2 off_a2 vss 50f
cwofa3 off_a3 vss 50f
cwofbb off_bb vss 50f
cwofb0 off_b0 vss 50f
cwofb1 off_b1 vss 50f
cwofb2 off_b2 vss 50f
cwofb3 off_b3 vss 50f
.ends addaf
