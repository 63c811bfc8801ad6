Addaf biquad 2 capacitor banks driven by range_trim_driver
* ============================================================================
* cap_banks.sp  Bank capacitance, switch Ron and break before make
* ============================================================================
* Run from the repository root once the three cells are netlisted into
* build/netlist. The corner's .lib lines (MOS, CAP) and .temp are inserted
* after this title line, and the supply is changed on the .param vdd line:
*   sed -e '1r corner.inc' -e 's/^\.param vdd=1\.2$/.param vdd=1.08/' \
*     benches/blocks/cap_banks.sp > /tmp/cap_banks.sp && ngspice -b /tmp/cap_banks.sp
* Capacitances are read at the nominal cutoff of each range (20 MHz, 10 MHz).

.param vdd=1.2
.param vcm={vdd/2}
.param edge=200p

.include build/netlist/cap_bank_shunt.spice
.include build/netlist/cap_bank_feedback.spice
.include build/netlist/driver_group.spice
.include spice/range_trim_driver.spice

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0

* Static level and edge are separate sources because alter fails on a
* source that also carries a pulse.
vrange  range_sel range_edge dc 0
vrangep range_edge 0 dc 0 pulse(0 {vdd} 2n {edge} {edge} 10n 1)
vtrim0  trim0 0 dc 0
vtrim1  trim1 0 dc 0
vtrim2  trim2 0 dc 0
vtrim3  trim3 trim3_edge dc 0
vtrim3p trim3_edge 0 dc 0 pulse(0 {vdd} 22n {edge} {edge} 10n 1)

xdriver vdd vss range_sel trim0 trim1 trim2 trim3
+ on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3 range_trim_driver

* ----------------------------------------------------------------------------
* Banks under test, biquad 2, one side
* ----------------------------------------------------------------------------
vtop top 0 dc {vcm} ac 1
xshunt top vss vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=19.535u cl=19.535u cwb=21.16u clb=21.16u sw=12u

vvg  vg  0 dc {vcm} ac 1
vout out 0 dc {vcm}
xfeedback vg out vdd vss on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=5.255u cl=5.255u cwb=5.185u clb=5.185u sw=6u

* ----------------------------------------------------------------------------
* Rest of the driver load
* ----------------------------------------------------------------------------
* Other side of biquad 2 and both sides of biquad 1, plates held at vcm
vload quiet 0 {vcm}
xshunt2n quiet vss vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=19.535u cl=19.535u cwb=21.16u clb=21.16u sw=12u
xshunt1p quiet vss vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=12.67u cl=12.67u cwb=13.3u clb=13.3u sw=5u
xshunt1n quiet vss vdd on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ cap_bank_shunt cw=12.67u cl=12.67u cwb=13.3u clb=13.3u sw=5u
xfeedback2n quiet quiet vdd vss on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=5.255u cl=5.255u cwb=5.185u clb=5.185u sw=6u
xfeedback1p quiet quiet vdd vss on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=8.1u cl=8.1u cwb=8.26u clb=8.26u sw=12u
xfeedback1n quiet quiet vdd vss on_a0 on_a1 on_a2 on_a3 on_bb on_b0 on_b1 on_b2 on_b3
+ off_a0 off_a1 off_a2 off_a3 off_bb off_b0 off_b1 off_b2 off_b3
+ cap_bank_feedback cw=8.1u cl=8.1u cwb=8.26u clb=8.26u sw=12u

.control
set num_threads=1
set noaskquit
let supply = @vdd[dc]

* ----------------------------------------------------------------------------
* Capacitance per code and range
* ----------------------------------------------------------------------------
* C2 is the transcapacitance vg to out; the rest of the vg current is the
* switch capacitance seen by the amplifier input.
foreach range 0 1
  foreach code 0 7 15
    let level = $range * supply
    alter vrange dc = $&level
    let level = ($code gt 6) * supply
    alter vtrim0 dc = $&level
    alter vtrim1 dc = $&level
    alter vtrim2 dc = $&level
    let level = ($code gt 14) * supply
    alter vtrim3 dc = $&level
    let freq = 20e6 / (1 + $range)
    ac lin 1 $&freq $&freq
    let omega = 2 * pi * real(frequency)
    let c1 = -imag(i(vtop)) / omega * 1e12
    let c2 = imag(i(vout)) / omega * 1e12
    let cvg = -imag(i(vvg)) / omega * 1e15 - c2 * 1e3
    echo c1_range{$range}_code{$code}_pf = $&c1
    echo c2_range{$range}_code{$code}_pf = $&c2
    echo cvg_range{$range}_code{$code}_ff = $&cvg
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Off groups at low frequency
* ----------------------------------------------------------------------------
* Range 0, code 0: every switched group of the shunt bank is off, so its
* parallel resistance at node X is the off-group leakage.
alter vrange dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
ac lin 1 1e6 1e6
let rx = -1e-3 / real(i(vtop))
let cx = -imag(i(vtop)) / (2 * pi * 1e6) * 1e12
echo x_shunt_1meg_kohm = $&rx
echo c1_range0_code0_1meg_pf = $&cx
ac lin 1 20e6 20e6
let rx = -1e-3 / real(i(vtop))
echo x_shunt_20meg_kohm = $&rx
destroy all

* ----------------------------------------------------------------------------
* Series resistance of group bb
* ----------------------------------------------------------------------------
* The bb admittance is the difference between range 1 and range 0 at code 0,
* read at 200 MHz where Ron is well above the numerical floor. Control
* variables carry the range 0 result across the second analysis.
ac lin 1 200e6 200e6
let part = -real(i(vtop))
set y1re = "$&part"
let part = -imag(i(vtop))
set y1im = "$&part"
let part = real(i(vout))
set y2re = "$&part"
let part = imag(i(vout))
set y2im = "$&part"
destroy all
alter vrange dc = $&supply
ac lin 1 200e6 200e6
let delta = -i(vtop) - ($y1re + j($y1im))
let ron = real(1 / delta)
echo ron_shunt_bb_ohm = $&ron
let delta = i(vout) - ($y2re + j($y2im))
let ron = real(1 / delta)
echo ron_feedback_bb_ohm = $&ron
destroy all

* ----------------------------------------------------------------------------
* Break before make
* ----------------------------------------------------------------------------
* Gap is the time from the falling side crossing 10 % of vdd to the rising
* side crossing 10 %, so both switches are held off across it.
alter vrange dc = 0
tran 5p 40n
let low = 0.1 * supply
let high = 0.9 * supply
meas tran bb_off_fall when v(off_bb)=low fall=1
meas tran bb_on_rise when v(on_bb)=low rise=1
meas tran bb_on_high when v(on_bb)=high rise=1
meas tran bb_on_fall when v(on_bb)=low fall=1
meas tran bb_off_rise when v(off_bb)=low rise=1
meas tran a3_off_fall when v(off_a3)=low fall=1
meas tran a3_on_rise when v(on_a3)=low rise=1
meas tran a3_on_fall when v(on_a3)=low fall=1
meas tran a3_off_rise when v(off_a3)=low rise=1
let gap_make = (bb_on_rise - bb_off_fall) * 1e12
let gap_break = (bb_off_rise - bb_on_fall) * 1e12
let gap_make_a3 = (a3_on_rise - a3_off_fall) * 1e12
let gap_break_a3 = (a3_off_rise - a3_on_fall) * 1e12
let rise_bb = (bb_on_high - bb_on_rise) * 1e12
echo bbm_make_bb_ps = $&gap_make
echo bbm_break_bb_ps = $&gap_break
echo bbm_make_a3_ps = $&gap_make_a3
echo bbm_break_a3_ps = $&gap_break_a3
echo on_bb_rise_10_90_ps = $&rise_bb
.endc
.end
