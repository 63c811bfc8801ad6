Addaf amp: differential loop of mnmc_amp in biquad 2 at its largest capacitors
* ============================================================================
* amp.sp  Amplifier loop gain in biquad 2, 10 MHz range, code 15
* ============================================================================
.include build/netlist/amp_bias_filter.spice
.include build/netlist/cap_bank_shunt.spice
.include build/netlist/cap_bank_feedback.spice
.include spice/mfb_biquad.spice

* ----------------------------------------------------------------------------
* Supply, common mode and bias currents
* ----------------------------------------------------------------------------
vsup  vdd   0     {vdd}
vvcm  vcm   0     {vdd/2}
iibn  ibn   0     20u
ribn  ibn   0     10meg
iibp  vdd   ibp   20u
ribp  vdd   ibp   10meg

* ----------------------------------------------------------------------------
* Biquad 2 around the amplifier, 10 MHz range, code 15
* ----------------------------------------------------------------------------
* The units are those of xbq2 in spice/addaf.spice. Biquad 1's output is
* a low-impedance source at vcm.
xbq2 vdd 0 vcm vcm outp outn vcm ibn ibp
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0
+ mfb_biquad r1l=7.51u c1w=19.535u c1l=19.535u c1wb=21.16u c1lb=21.16u c1sw=12u
+ c2w=5.255u c2l=5.255u c2wb=5.185u c2lb=5.185u c2sw=6u
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Differential loop, broken at the amplifier outputs
* ----------------------------------------------------------------------------
op
alter @v.xbq2.vdmprobep[acmag] = 0.5
alter @v.xbq2.vdmproben[acmag] = -0.5
ac dec 40 1k 10g
let va = v(xbq2.ampoutp) - v(xbq2.ampoutn)
let vb = v(outn) - v(outp)
let vin = v(xbq2.vgp) - v(xbq2.vgn)
wrdata amp_v.dat va vb vin
alter @v.xbq2.vdmprobep[acmag] = 0
alter @v.xbq2.vdmproben[acmag] = 0
alter @i.xbq2.idmprobep[acmag] = 0.5
alter @i.xbq2.idmproben[acmag] = -0.5
ac dec 40 1k 10g
let is = i(v.xbq2.vdmprobep) - i(v.xbq2.vdmproben)
wrdata amp_i.dat is
.endc
.end
