* ============================================================================
* mfb_biquad.spice  Fully differential MFB low-pass biquad
* ============================================================================
* The p path feeds the amplifier's inn and takes its feedback from the
* amplifier's outp, which is this biquad's outn, so the biquad is
* non-inverting from inp/inn to outp/outn.

.subckt mfb_biquad vdd vss inp inn outp outn vcm ibn ibp
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ r1l=7.51u c1w=10u c1l=10u c1wb=10u c1lb=10u c1sw=1u
+ c2w=10u c2l=10u c2wb=10u c2lb=10u c2sw=1u

* ----------------------------------------------------------------------------
* Resistors, 2 kohm units (rppd, w 1 um)
* ----------------------------------------------------------------------------
xr1p inp  xp   vss rppd w=1u l=r1l   b=0 m=1
xr2p xp   outn vss rppd w=1u l=7.51u b=0 m=1
xr3p xp   vgn  vss rppd w=1u l=7.51u b=0 m=1
xr1n inn  xn   vss rppd w=1u l=r1l   b=0 m=1
xr2n xn   outp vss rppd w=1u l=7.51u b=0 m=1
xr3n xn   vgp  vss rppd w=1u l=7.51u b=0 m=1

* ----------------------------------------------------------------------------
* Shunt banks C1, node X to vss
* ----------------------------------------------------------------------------
xc1p xp vss vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=c1w cl=c1l cwb=c1wb clb=c1lb sw=c1sw
xc1n xn vss vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=c1w cl=c1l cwb=c1wb clb=c1lb sw=c1sw

* ----------------------------------------------------------------------------
* Feedback banks C2, virtual ground to output
* ----------------------------------------------------------------------------
xc2p vgn outn vdd vss on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=c2w cl=c2l cwb=c2wb clb=c2lb sw=c2sw
xc2n vgp outp vdd vss on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=c2w cl=c2l cwb=c2wb clb=c2lb sw=c2sw

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
xamp vdd vss vgp vgn ampoutp ampoutn vcm ibn ibp cmfb_out cmfb_in ibo nb no pb mnmc_amp
xbiasrc vdd vss ibp nb ibo no ibn pb amp_bias_filter

* Loop-gain probes
* Zero-valued in every bench but stability, where their AC magnitudes are
* set by alter. A 0 V source is a wire and a 0 A source is open.
vdmprobep ampoutp outn dc 0 ac 0
vdmproben ampoutn outp dc 0 ac 0
idmprobep vss outn dc 0 ac 0
idmproben vss outp dc 0 ac 0
vcmprobe  cmfb_out cmfb_in dc 0 ac 0
icmprobe  vss cmfb_in dc 0 ac 0

* ----------------------------------------------------------------------------
* Wire load estimates (not extracted)
* ----------------------------------------------------------------------------
cwxp   xp   vss 20f
cwxn   xn   vss 20f
cwvgp  vgp  vss 10f
cwvgn  vgn  vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f
.ends mfb_biquad
