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
* PMOS diodes from vdd on the sink outputs, NMOS diodes to vss on the sources
vload_n1 vdd       load_n1  0
vload_n2 vdd       load_n2  0
xload_n1 ibn1      ibn1     load_n1  load_n1  sg13_lv_pmos  w=10u  l=0.5u  ng=2
xload_n2 ibn2      ibn2     load_n2  load_n2  sg13_lv_pmos  w=10u  l=0.5u  ng=2
vload_p1 ibp1      load_p1  0
vload_p2 ibp2      load_p2  0
xload_p1 load_p1   load_p1  0        0        sg13_lv_nmos  w=2u   l=1u    ng=1
xload_p2 load_p2   load_p2  0        0        sg13_lv_nmos  w=2u   l=1u    ng=1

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
let vds_ibn1  = v(ibn1) - v(xbias.nmos_drain1)
let vds_ibp1  = v(xbias.pmos_drain1) - v(ibp1)
let vds_turn  = v(xbias.pmos_cascode) - v(xbias.nmos_drain3)
let margin_ibn1_mv = 1000*(vds_ibn1 - @n.xbias.xm4.nsg13_lv_nmos[vdss])
let margin_ibp1_mv = 1000*(vds_ibp1 - @n.xbias.xm12.nsg13_lv_pmos[vdss])
let margin_turn_mv = 1000*(vds_turn - @n.xbias.xm8.nsg13_lv_nmos[vdss])
let margin_sink_mv = 1000*(v(vcm) - @n.xvcm.xm4.nsg13_lv_nmos[vdss])
echo "ibias_ua = $&ibias_ua"
echo "ibias_pin_v = $&ibias_pin_v"
echo "ibn1_ua = $&ibn1_ua"
echo "ibn2_ua = $&ibn2_ua"
echo "ibp1_ua = $&ibp1_ua"
echo "ibp2_ua = $&ibp2_ua"
echo "bias_ua = $&bias_ua"
echo "vcm_ua = $&vcm_ua"
echo "total_ua = $&total_ua"
echo "vcm_err_mv = $&vcm_err_mv"
echo "margin_ibn1_mv = $&margin_ibn1_mv"
echo "margin_ibp1_mv = $&margin_ibp1_mv"
echo "margin_turn_mv = $&margin_turn_mv"
echo "margin_sink_mv = $&margin_sink_mv"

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
