mnmc_amp loop gain in biquad 2
* ============================================================================
* mnmc_amp_loop.sp  Amplifier loop gain in biquad 2
* ============================================================================
* Run from the project root after netlisting the cell, for example
*   scripts/netlist_cell.sh mnmc_amp build/netlist
*   scripts/run_block_bench.sh benches/blocks/mnmc_amp_loop.sp slow_cold
* The runner adds the .lib and .temp lines after the title and replaces the
* vdd line below with the corner supply.

.param vdd=1.2
.include build/netlist/mnmc_amp.spice
.include build/netlist/amp_bias_filter.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vsupply  vdd      vdd_amp  0
Vcm      vcm      0        {vdd/2}
Iibn     ibn      0        20u
Ribn     ibn      0        10meg
Iibp     vdd      ibp      20u
Ribp     vdd      ibp      10meg

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
Xamp vdd_amp 0 ainp ainn outp outn vcm ibn ibp cmfb_drive cmfb_in ibo nb no pb mnmc_amp
Xfilter vdd_amp 0 ibp nb ibo no ibn pb amp_bias_filter

* ----------------------------------------------------------------------------
* Biquad 2, 20 MHz range, nominal values
* ----------------------------------------------------------------------------
* C1 is split in two cap_cmim of 7.8 pF to stay inside the kit area limit.
.param c1side='sqrt(7.8p/1.5e-15)*1u'
.param c2side='sqrt(1.02p/1.5e-15)*1u'
.param clside='sqrt(2p/1.5e-15)*1u'
Vinp     inp_src  0        {vdd/2}
Vinn     inn_src  0        {vdd/2}
XR1P     inp_src  xp       0     rppd w=1u l=7.47u m=1 b=0
XR2P     xp       outp     0     rppd w=1u l=7.47u m=1 b=0
XR3P     xp       vgn      0     rppd w=1u l=7.47u m=1 b=0
XC1P     xp       0        cap_cmim w={c1side} l={c1side} m=2
XC2P     vgn      outp     cap_cmim w={c2side} l={c2side} m=1
XCLP     outp     0        cap_cmim w={clside} l={clside} m=1
XR1N     inn_src  xn       0     rppd w=1u l=7.47u m=1 b=0
XR2N     xn       outn     0     rppd w=1u l=7.47u m=1 b=0
XR3N     xn       vgp      0     rppd w=1u l=7.47u m=1 b=0
XC1N     xn       0        cap_cmim w={c1side} l={c1side} m=2
XC2N     vgp      outn     cap_cmim w={c2side} l={c2side} m=1
XCLN     outn     0        cap_cmim w={clside} l={clside} m=1

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* Each break holds a voltage injection source (amplifier side positive), an
* ammeter towards the returning side and a current injection into the
* junction. All are zero at DC, so the operating point is that of the
* closed loop.
Vdmp     ainp     jp       dc 0 ac 0
Vmp      jp       vgp      0
Idmp     0        jp       dc 0 ac 0
Vdmn     ainn     jn       dc 0 ac 0
Vmn      jn       vgn      0
Idmn     0        jn       dc 0 ac 0
Vcmi     cmfb_in  jc       dc 0 ac 0
Vmc      jc       cmfb_drive 0
Icmi     0        jc       dc 0 ac 0

.control
set num_threads=1
op
let supply_ma = 1e3*i(Vsupply)
let out_cm_v = (v(outp)+v(outn))/2

* saturation margin of every current source, VDS minus VDSAT
let margin_m1t_mv = 1e3*(v(xamp.t1) - @n.xamp.xm1t.nsg13_lv_nmos[vdss])
let margin_mft_mv = 1e3*(v(xamp.tf) - @n.xamp.xmft.nsg13_lv_nmos[vdss])
let margin_m2t_mv = 1e3*(v(xamp.t2) - @n.xamp.xm2t.nsg13_lv_nmos[vdss])
let margin_mct_mv = 1e3*(v(xamp.tc) - @n.xamp.xmct.nsg13_lv_nmos[vdss])
let margin_mn3a_mv = 1e3*(v(outp) - @n.xamp.xmn3a.nsg13_lv_nmos[vdss])
let margin_mn3b_mv = 1e3*(v(outn) - @n.xamp.xmn3b.nsg13_lv_nmos[vdss])
let margin_mp1a_mv = 1e3*(v(vdd) - v(xamp.s1a) - @n.xamp.xmp1a.nsg13_lv_pmos[vdss])
let margin_mp1b_mv = 1e3*(v(vdd) - v(xamp.s1b) - @n.xamp.xmp1b.nsg13_lv_pmos[vdss])
let margin_mp2ra_mv = 1e3*(v(vdd) - v(xamp.s2a) - @n.xamp.xmp2ra.nsg13_lv_pmos[vdss])
let margin_mp2rb_mv = 1e3*(v(vdd) - v(xamp.s2b) - @n.xamp.xmp2rb.nsg13_lv_pmos[vdss])
let margin_mp2fa_mv = 1e3*(v(vdd) - v(xamp.s2a) - @n.xamp.xmp2fa.nsg13_lv_pmos[vdss])
let margin_mp2fb_mv = 1e3*(v(vdd) - v(xamp.s2b) - @n.xamp.xmp2fb.nsg13_lv_pmos[vdss])
let margin_mp2ca_mv = 1e3*(v(vdd) - v(xamp.s2a) - @n.xamp.xmp2ca.nsg13_lv_pmos[vdss])
let margin_mp2cb_mv = 1e3*(v(vdd) - v(xamp.s2b) - @n.xamp.xmp2cb.nsg13_lv_pmos[vdss])
let margin_mpo_mv = 1e3*(v(vdd) - v(ibo) - @n.xamp.xmpo.nsg13_lv_pmos[vdss])

* differential voltage and current injection
alter @Vdmp[acmag] = 0.5
alter @Vdmn[acmag] = -0.5
ac dec 40 1k 10g
alter @Vdmp[acmag] = 0
alter @Vdmn[acmag] = 0
alter @Idmp[acmag] = 0.5
alter @Idmn[acmag] = -0.5
ac dec 40 1k 10g
alter @Idmp[acmag] = 0
alter @Idmn[acmag] = 0

* common-mode voltage and current injection
alter @Vcmi[acmag] = 1
ac dec 40 1k 10g
alter @Vcmi[acmag] = 0
alter @Icmi[acmag] = 1
ac dec 40 1k 10g

* Middlebrook double injection, T = (Tv*Ti - 1)/(Tv + Ti + 2)
setplot ac1
let tv = -(v(jp)-v(jn))/(v(ainp)-v(ainn))
let open_loop = (v(outp)-v(outn))/(v(ainp)-v(ainn))
setplot ac2
let ti = (i(Vmp)-i(Vmn))/(-(i(Vdmp)-i(Vdmn)))
let dm_t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let dm_mag = db(dm_t)
let dm_ph = 180/pi*cph(dm_t)
* cph may start a turn away; the loop gain is positive at low frequency
let dm_ph = dm_ph - 360*floor((dm_ph[0] + 180)/360)
* largest phase of the loop gain; above 0 deg before the crossing is an inner positive loop
let dm_phase_peak_deg = vecmax(dm_ph)
let fr = real(frequency)
let dc_gain_db = db(ac1.open_loop[0])

* first 0 dB crossing, interpolated on a log frequency axis
* A loop that never crosses reads as zero frequency and zero margin.
let n = length(dm_mag)
let k = 0
while k < n - 1
  if dm_mag[k+1] < 0
    break
  end
  let k = k + 1
end
let dm_ugf_hz = 0
let dm_pm_deg = 0
if k < n - 1
  if dm_mag[k] >= 0
    let frac = dm_mag[k]/(dm_mag[k]-dm_mag[k+1])
    let dm_ugf_hz = fr[k]*(fr[k+1]/fr[k])^frac
    let dm_pm_deg = 180 + dm_ph[k] + frac*(dm_ph[k+1]-dm_ph[k])
  end
end

setplot ac3
let tv = -v(jc)/v(cmfb_in)
setplot ac4
let ti = i(Vmc)/(-i(Vcmi))
let cm_t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let cm_mag = db(cm_t)
let cm_ph = 180/pi*cph(cm_t)
* cph may start a turn away; the loop gain is positive at low frequency
let cm_ph = cm_ph - 360*floor((cm_ph[0] + 180)/360)
* largest phase of the loop gain; above 0 deg before the crossing is an inner positive loop
let cm_phase_peak_deg = vecmax(cm_ph)
let fr = real(frequency)
let n = length(cm_mag)
let k = 0
while k < n - 1
  if cm_mag[k+1] < 0
    break
  end
  let k = k + 1
end
let cm_ugf_hz = 0
let cm_pm_deg = 0
if k < n - 1
  if cm_mag[k] >= 0
    let frac = cm_mag[k]/(cm_mag[k]-cm_mag[k+1])
    let cm_ugf_hz = fr[k]*(fr[k+1]/fr[k])^frac
    let cm_pm_deg = 180 + cm_ph[k] + frac*(cm_ph[k+1]-cm_ph[k])
  end
end

* results
echo "dm_pm_deg = $&ac2.dm_pm_deg"
echo "dm_phase_peak_deg = $&ac2.dm_phase_peak_deg"
echo "dm_ugf_hz = $&ac2.dm_ugf_hz"
echo "dc_gain_db = $&ac2.dc_gain_db"
echo "cm_pm_deg = $&ac4.cm_pm_deg"
echo "cm_phase_peak_deg = $&ac4.cm_phase_peak_deg"
echo "cm_ugf_hz = $&ac4.cm_ugf_hz"
echo "supply_ma = $&op1.supply_ma"
echo "out_cm_v = $&op1.out_cm_v"
echo "margin_m1t_mv = $&op1.margin_m1t_mv"
echo "margin_mft_mv = $&op1.margin_mft_mv"
echo "margin_m2t_mv = $&op1.margin_m2t_mv"
echo "margin_mct_mv = $&op1.margin_mct_mv"
echo "margin_mn3a_mv = $&op1.margin_mn3a_mv"
echo "margin_mn3b_mv = $&op1.margin_mn3b_mv"
echo "margin_mp1a_mv = $&op1.margin_mp1a_mv"
echo "margin_mp1b_mv = $&op1.margin_mp1b_mv"
echo "margin_mp2ra_mv = $&op1.margin_mp2ra_mv"
echo "margin_mp2rb_mv = $&op1.margin_mp2rb_mv"
echo "margin_mp2fa_mv = $&op1.margin_mp2fa_mv"
echo "margin_mp2fb_mv = $&op1.margin_mp2fb_mv"
echo "margin_mp2ca_mv = $&op1.margin_mp2ca_mv"
echo "margin_mp2cb_mv = $&op1.margin_mp2cb_mv"
echo "margin_mpo_mv = $&op1.margin_mpo_mv"
.endc
.end
