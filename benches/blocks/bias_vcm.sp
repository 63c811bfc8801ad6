bias_vcm block testbench
* ============================================================================
* bias_vcm.sp  Bias mirror and vcm buffer block testbench
* ============================================================================
* Run from the repository root after netlisting both cells into build/netlist.
* The caller inserts the corner's .lib lines (MOS, RES, CAP) and .temp after
* the title and edits the .param vdd line, for example at slow_cold
*   sed -e '1a .lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_wcs' \
*       -e '1a .lib cornerCAP.lib cap_wcs\n.temp -40' \
*       -e 's/^.param vdd=.*/.param vdd=1.08/' benches/blocks/bias_vcm.sp > run.sp
*   ngspice -b run.sp

.param vdd=1.2

.include build/netlist/bias_mirror.spice
.include build/netlist/vcm_buffer.spice

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* The ramp only acts in the transient, the operating point sees {vdd}.
vsupply  vdd       0      dc {vdd} pwl(0 0 1u {vdd})
vbias    vdd       vdd_bias  0
vvcm     vdd       vdd_vcm   0

* 20 uA reference with 10 Mohm output resistance
iref     vdd       ibias  20u
rref     vdd       ibias  10Meg
vref     ibias     ibias_pin 0

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
xbias    vdd_bias  0  ibias_pin  ibn1  ibp1  ibn2  ibp2  bias_mirror
xvcm     vdd_vcm   0  vcm  vcm_buffer

* ----------------------------------------------------------------------------
* Amplifier-like loads
* ----------------------------------------------------------------------------
* Bias diodes of the amplifier, PMOS from vdd on the sinks, NMOS to vss on
* the sources
vload_n1 vdd       load_n1  0
vload_n2 vdd       load_n2  0
xload_n1 ibn1      ibn1     load_n1  load_n1  sg13_lv_pmos  w=5u   l=0.5u  ng=1
xload_n2 ibn2      ibn2     load_n2  load_n2  sg13_lv_pmos  w=5u   l=0.5u  ng=1
vload_p1 ibp1      load_p1  0
vload_p2 ibp2      load_p2  0
xload_p1 load_p1   load_p1  0        0        sg13_lv_nmos  w=10u  l=0.5u  ng=1
xload_p2 load_p2   load_p2  0        0        sg13_lv_nmos  w=10u  l=0.5u  ng=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let ibias_ua  = 1e6*i(vref)
let ibn1_ua   = 1e6*i(vload_n1)
let ibn2_ua   = 1e6*i(vload_n2)
let ibp1_ua   = 1e6*i(vload_p1)
let ibp2_ua   = 1e6*i(vload_p2)
let bias_ua   = 1e6*(i(vbias) + i(vref) + i(vload_n1) + i(vload_n2))
let vcm_ua    = 1e6*i(vvcm)
let total_ua  = bias_ua + vcm_ua
let vcm_err_mv = 1000*(v(vcm) - v(vdd)/2)
let ibias_pin_v = v(ibias_pin)
compose copies values $&ibn1_ua $&ibn2_ua $&ibp1_ua $&ibp2_ua
let copy_err_pct = 5*vecmax(abs(copies - 20))
echo "ibias_ua = $&ibias_ua"
echo "ibias_pin_v = $&ibias_pin_v"
echo "ibn1_ua = $&ibn1_ua"
echo "ibn2_ua = $&ibn2_ua"
echo "ibp1_ua = $&ibp1_ua"
echo "ibp2_ua = $&ibp2_ua"
echo "copy_err_pct = $&copy_err_pct"
echo "bias_ua = $&bias_ua"
echo "vcm_ua = $&vcm_ua"
echo "total_ua = $&total_ua"
echo "vcm_err_mv = $&vcm_err_mv"

* ----------------------------------------------------------------------------
* Saturation margins, VDS minus the model VDSAT
* ----------------------------------------------------------------------------
* Sinks and turnaround, mirror under cascode
let margin_m3_mv  = 1000*(v(xbias.nmos_drain1) - @n.xbias.xm3.nsg13_lv_nmos[vdss])
let margin_m4_mv  = 1000*(v(ibn1) - v(xbias.nmos_drain1) - @n.xbias.xm4.nsg13_lv_nmos[vdss])
let margin_m5_mv  = 1000*(v(xbias.nmos_drain2) - @n.xbias.xm5.nsg13_lv_nmos[vdss])
let margin_m6_mv  = 1000*(v(ibn2) - v(xbias.nmos_drain2) - @n.xbias.xm6.nsg13_lv_nmos[vdss])
let margin_m7_mv  = 1000*(v(xbias.nmos_drain3) - @n.xbias.xm7.nsg13_lv_nmos[vdss])
let margin_m8_mv  = 1000*(v(xbias.pmos_gate) - v(xbias.nmos_drain3) - @n.xbias.xm8.nsg13_lv_nmos[vdss])

* Sources, mirror under cascode
let margin_m11_mv = 1000*(v(vdd) - v(xbias.pmos_drain1) - @n.xbias.xm11.nsg13_lv_pmos[vdss])
let margin_m12_mv = 1000*(v(xbias.pmos_drain1) - v(ibp1) - @n.xbias.xm12.nsg13_lv_pmos[vdss])
let margin_m13_mv = 1000*(v(vdd) - v(xbias.pmos_drain2) - @n.xbias.xm13.nsg13_lv_pmos[vdss])
let margin_m14_mv = 1000*(v(xbias.pmos_drain2) - v(ibp2) - @n.xbias.xm14.nsg13_lv_pmos[vdss])

* Reference branches and the PMOS cascode bias
let margin_m1_mv  = 1000*(v(xbias.nmos_drain0) - @n.xbias.xm1.nsg13_lv_nmos[vdss])
let margin_m2_mv  = 1000*(v(xbias.nmos_gate) - v(xbias.nmos_drain0) - @n.xbias.xm2.nsg13_lv_nmos[vdss])
let margin_m9_mv  = 1000*(v(vdd) - v(xbias.pmos_drain0) - @n.xbias.xm9.nsg13_lv_pmos[vdss])
let margin_m10_mv = 1000*(v(xbias.pmos_drain0) - v(xbias.pmos_gate) - @n.xbias.xm10.nsg13_lv_pmos[vdss])
let margin_m15_mv = 1000*(v(xbias.pmos_cascode) - @n.xbias.xm15.nsg13_lv_nmos[vdss])

* vcm followers, source and sink
let margin_vcm_source_mv = 1000*(v(vdd) - v(vcm) - @n.xvcm.xm3.nsg13_lv_nmos[vdss])
let margin_vcm_sink_mv   = 1000*(v(vcm) - @n.xvcm.xm4.nsg13_lv_pmos[vdss])

echo "margin_m3_mv = $&margin_m3_mv"
echo "margin_m4_mv = $&margin_m4_mv"
echo "margin_m5_mv = $&margin_m5_mv"
echo "margin_m6_mv = $&margin_m6_mv"
echo "margin_m7_mv = $&margin_m7_mv"
echo "margin_m8_mv = $&margin_m8_mv"
echo "margin_m11_mv = $&margin_m11_mv"
echo "margin_m12_mv = $&margin_m12_mv"
echo "margin_m13_mv = $&margin_m13_mv"
echo "margin_m14_mv = $&margin_m14_mv"
echo "margin_m1_mv = $&margin_m1_mv"
echo "margin_m2_mv = $&margin_m2_mv"
echo "margin_m9_mv = $&margin_m9_mv"
echo "margin_m10_mv = $&margin_m10_mv"
echo "margin_m15_mv = $&margin_m15_mv"
echo "margin_vcm_source_mv = $&margin_vcm_source_mv"
echo "margin_vcm_sink_mv = $&margin_vcm_sink_mv"

* ----------------------------------------------------------------------------
* Start-up from the supply ramp
* ----------------------------------------------------------------------------
save v(vcm)
tran 5n 10u
meas tran vcm_final find v(vcm) at=10u
let vcm_dev = abs(v(vcm) - vcm_final)
meas tran settle_time when vcm_dev=0.01 cross=last
let settle_us = 1e6*settle_time
echo "settle_us = $&settle_us"
.endc

.end
