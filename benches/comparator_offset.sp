Addaf comparator offset: input at which cal_comparator flips on a slow ramp
* ============================================================================
* comparator_offset.sp  Offset, kickback and loading of cal_comparator
* ============================================================================
.include build/netlist/cal_comparator.spice

.param vdd=1.2
.param vth={0.632*vdd}
.param rrep=144k  crep=13.8p
.param rdiv=12.6k cdiv=2p
.param rate=5k    span=4m
.param lead={rate*rrep*crep}
.param tstop={2*span/rate}
.csparam rrep={rrep} crep={crep} rate={rate} tstop={tstop}
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, 50 MHz clock
* ----------------------------------------------------------------------------
vsup   vdd     0  dc {vdd}
vclk   clk     0  pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

* ----------------------------------------------------------------------------
* Threshold, Thevenin of the replica's rppd divider
* ----------------------------------------------------------------------------
vth    vth_drv  0        dc {vth}
rth    vth_drv  inn      {rdiv}
cth    inn      0        {cdiv}
vthc   vth_drv2 0        dc {vth}
rthc   vth_drv2 inn_copy {rdiv}
cthc   inn_copy 0        {cdiv}

* ----------------------------------------------------------------------------
* Replica node, R_rep onto C_rep at code 7
* ----------------------------------------------------------------------------
* The far end of R_rep is ramped at 5 mV/us (0.1 mV per clock) instead
* of charging from vdd, so the offset is resolved finer than the real
* 0.2 V/us allows. It leads by rate*R_rep*C_rep, and the node starts in that
* steady lag 4 mV below vth. copy is the same network without the comparator.
vramp  ramp     0        pwl(0 {vth-span+lead} {tstop} {vth+span+lead})
rin    ramp     inp      {rrep}
cin    inp      0        {crep}
vcopy  ramp2    0        pwl(0 {vth-span+lead} {tstop} {vth+span+lead})
rcopy  ramp2    copy     {rrep}
ccopy  copy     0        {crep}

xcmp   vdd 0 clk inp inn out cal_comparator
cout   out      0        10f

.ic v(inp)={vth-span} v(copy)={vth-span} v(inn)={vth} v(inn_copy)={vth}

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(inp) v(inn) v(copy) v(inn_copy)
+ v(xcmp.hold) v(xcmp.hold_p) v(xcmp.hold_n)
tran 0.5n $&tstop

* First rising decision
* A sample whose offset lies outside the sweep never takes out high. Its run
* stops with an error, so the figure is never taken from a stale measure.
let half = 0.5*v(vdd)[0]
let t_flip = 0
meas tran t_flip when v(out)=$&half rise=1 from=100n
if t_flip = 0
  echo "comparator_offset: out never rose inside the sweep of +-4 mV"
  quit 1
end

* Clock edge of that decision
let t_edge = 10n + 20n*floor((t_flip - 10n)/20n) + 25p
let t_before = t_edge - 0.5n
let t_after = t_edge + 19n
let t_window = t_before - 200n
let t_edge_early = t_edge - 10n
meas tran v_inp find v(inp) at=$&t_edge
meas tran v_inn find v(inn) at=$&t_edge

* Kickback against the undisturbed copy
let lag = v(inp) - v(copy)
meas tran lag_start find lag at=$&t_before
meas tran lag_max max lag from=$&t_before to=$&t_after
meas tran lag_min min lag from=$&t_before to=$&t_after
let shift = v(inn) - v(inn_copy)
meas tran shift_start find shift at=$&t_before

* Load on inp
* The comparator's mean current over ten clocks is what the lag draws
* through R_rep less what it puts on C_rep while it still settles.
* Divided by the ramp rate it is the capacitance added on inp.
meas tran lag_window find lag at=$&t_window
meas tran lag_mean avg lag from=$&t_window to=$&t_before
let i_load = -lag_mean/rrep - crep*(lag_start - lag_window)/200n

* Aperture
* The held node tracks inp through its switch as a first-order lag, so on a
* ramp it holds the input of one time constant earlier, less the time that
* hold takes to open the switch after the clock edge. The time constant is
* fitted to three points of hold_p settling after the switch closes in the
* decided cycle, which leaves out the static part of the lag (switch charge
* and the kick that returns from the held node).
meas tran t_close when v(xcmp.hold)=$&half fall=1 from=$&t_edge_early
meas tran t_open when v(xcmp.hold)=$&half rise=1 from=$&t_before
let lag_track = v(inp) - v(xcmp.hold_p)
let t_track1 = t_close + 1n
let t_track2 = t_close + 2.5n
let t_track3 = t_close + 4n
meas tran lag_track1 find lag_track at=$&t_track1
meas tran lag_track2 find lag_track at=$&t_track2
meas tran lag_track3 find lag_track at=$&t_track3
let lag_settled = (lag_track1*lag_track3 - lag_track2*lag_track2)/(lag_track1 + lag_track3 - 2*lag_track2)
let settling = (lag_track1 - lag_settled)/(lag_track2 - lag_settled)

let offset_mv = 1000*(v_inp - v_inn)
let kickback_mv = 1000*max(lag_max - lag_start, lag_start - lag_min)
let delay_ps = 1e12*(t_flip - t_edge)
let load_mv = 1000*lag_start
let load_ff = 1e15*i_load/rate
let inn_shift_mv = 1000*shift_start
print offset_mv kickback_mv delay_ps load_mv load_ff inn_shift_mv
if settling > 1
  let aperture_ns = 1e9*(1.5n/ln(settling) - (t_open - t_edge))
  print aperture_ns
else
  echo "comparator_offset: hold_p does not settle exponentially, no aperture"
end
.endc
.end
