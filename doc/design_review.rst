.. ==========================================================================
.. design_review.rst  Plan review findings and their coverage
.. ==========================================================================

Addaf design review
===================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. The
following table gives each failing case, its severity, the fix taken into
the design and the bench row or run that covers it. A row that names a part
not yet built says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single replica diode in a two-resistor string puts vcm at
       (vdd - VGS)/2, 95 mV low at slow_cold, which takes the NMOS tails
       to about 0.04 V.
     - High
     - Symmetric string (R, replica diode, tap, R, matched diode) in
       vcm_buffer, follower mirrored from the string current.
     - Row vcm_error (power.vcm_err_mv) at every corner, startup.vcm_err_mv,
       and the fast hot 1.08 V crossing run of benches/blocks/bias_vcm.sp.
   * - 2
     - The CMFB loop closes inside mnmc_amp, so its phase margin could not
       be measured on the drawn amplifier.
     - High
     - cmfb_out and cmfb_in are separate pins of mnmc_amp, joined in
       mfb_biquad through the common-mode probe.
     - Row stability_cm (stability.cm_pm_deg) at every corner, on the
       extracted amplifier.
   * - 3
     - Off C2 units tied to vcm hang up to 4.8 pF on an amplifier output and
       couple 11.6 pF of output common mode onto vcm.
     - High
     - An off C2 unit has its free plate shorted to its own amplifier
       output, break before make from range_trim_driver.
     - Rows stability_dm and stability_cm at codes 0 and 15 in both ranges,
       power at tt, function and range_change_settling.
   * - 4
     - The C2 switches at the virtual ground have 0.54 V of gate drive at
       1.08 V, the PMOS half is off at slow_cold, and a long NMOS has a
       large Ron Cgg, so Cin and peaking grow.
     - Medium
     - NMOS C2 switches of L 0.4 um sized for Ron C of at most 0.1 ns at
       slow_cold, with a small PMOS beside them. The switches still put
       0.4 pF to 3 pF on the virtual ground, above the 0.6 pF of the plan,
       and the Q rise this causes is taken out by predistorted capacitor
       ratios (doc/notes/filter_q_enhancement.md).
     - Rows peaking_10m and peaking_20m at slow_cold and slow_hot, and the
       switch Ron at slow_cold in doc/notes/cap_bank_switches.md.
   * - 5
     - The gm2 tail was left out of the headroom budget and had 0.02 to
       0.07 V at slow_cold.
     - Medium
     - Stage-1 loads at about 0.05 V overdrive, at least 0.12 V for the
       gm2 tail at slow_cold.
     - Operating points in doc/notes/amp_operating_points.md, rows thd and
       stability_dm at slow_cold.
   * - 6
     - A 25 um2 input pair gives 1.33 to 1.48 mV of input offset sigma, so
       a 30-sample estimate can read above 15 mV.
     - Medium
     - Input pair W L of at least 40 um2 at L of at least 0.5 um, loads of
       at least 20 um2.
     - Row offset, 30 mismatch samples at every corner.
   * - 7
     - The CI budget left out the faults and the build, and a fault on a
       transient row reruns it at every corner.
     - Medium
     - Both circuit faults are aimed at rows of the model bench, which
       takes a few minutes a corner. The model takes its clipping from a
       slow sine run as a transient, because operating points of a clipped
       state fail at slow_cold (doc/notes/model_bench_convergence.md).
     - CI wall time reported in each closing note.
   * - 8
     - C1 off plates floated near vcm, so a change to the 10 MHz range
       stepped the internal common mode by about 0.2 V, and off-switch
       leakage skewed the 20 MHz cutoff at the fast hot crossing.
     - Low
     - An always-on rhigh pull-down of about 1 Mohm on each off C1 plate,
       minimum-length C1 switches, a code picked per range.
     - Rows function and range_change_settling, and the fast hot leakage
       run recorded in doc/notes/cap_bank_switches.md.
   * - 9
     - The noise budget at 125 C scaled temperature only. After trim at
       slow_hot the resistors alone give 222 uVrms.
     - Low
     - slow_hot after trim is taken as the binding noise case.
     - Row noise at every corner, after the trim search.
   * - 10
     - The high-Q section's internal peak was given as 7.7 dB. It is 3.0 dB
       at 0.84 of its pole frequency.
     - Low
     - Figure corrected. The low-Q section still comes first.
     - Nothing further needed.

2. Review of the first cut
--------------------------

The first cut and the plan of the later steps were reviewed again. The
following table gives each finding with its fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The 10 MHz range was over-damped at every corner (0.98 dB largest
       deviation at tt up to 1.5 times the cutoff), because bank B copied
       bank A and took the predistortion meant for the 20 MHz range.
     - High
     - Bank B has its own unit sizes, and bank A's predistortion is
       centred between slow_hot and fast_cold.
     - Own rows shape_10m and shape_20m (ac.shape10_db, ac.shape20_db, at
       most 0.5 dB) at every corner, on the extracted amplifier.
   * - 12
     - The gm1 and gmf tails sat below VDSAT at slow_cold, and two
       bias_mirror cascodes at slow_hot.
     - Medium
     - Tails at 2 uA/um instead of 10 uA/um from a diode of their own,
       bias_mirror re-biased with a separate PMOS cascode bias branch.
     - VDS against VDSAT of every current source at every corner and
       crossing in doc/notes/amp_operating_points.md and
       doc/notes/bias_and_vcm.md. The reference cascode of bias_mirror,
       which is not a current source, stays linear at the hot corners and
       is listed in signoff/pending.
   * - 13
     - The shunt banks' off plates rested on leakage when cold, and the
       slow_cold operating point needed the simulator option rshunt.
     - Medium
     - An always-on rhigh pull-down of about 1 Mohm on every off plate,
       and rshunt removed. The solver option noopiter, kept for a while
       for the first driver's latches, left with finding 19.
     - Every row at slow_cold without rshunt, the function bench's range
       change.
   * - 14
     - The planned calibration search rounds down and adds a 2 % offset, so
       it picks one code too high.
     - High
     - Replica fixed part of 16.5 units, N for the nominal RC, no offset.
     - Own rows cutoff_calibrated_10m and cutoff_calibrated_20m
       (calibration.fc10_calibrated_err_pct,
       calibration.fc20_calibrated_err_pct, within 5 %) from a transistor
       AC at the code that rc_calibration picks, co-simulated on the
       transistor replica and comparator at each corner, and the
       nearest-code check of calibration_bench over RC ratios of 0.75 to
       1.41.
   * - 15
     - Driving the replica from trim makes every trial measure the held
       code, and driving the filter from the trials steps its cutoff.
     - Medium
     - A trial port for the replica bank, trim loaded from the result.
     - calibration_bench checks on every clock that trim holds while
       cal_busy is high, and that trim changes only on cal_apply.
   * - 16
     - A search ends a fixed time after its request, so a request in a short
       gap loads a new code inside the next chirp.
     - Medium
     - trim loads only on cal_apply, and the datasheet states the search
       time.
     - calibration_bench cases with requests closer together than one
       search, an apply with no result and a reset in the middle of a
       search. The search time (508 clocks, 10.2 us at 50 MHz) is in the
       datasheet.
   * - 17
     - A white noise density at the model output spreads over the whole
       band of its time step and reads four times the transistors' total.
     - Medium
     - The density is injected at each biquad's input, with a small flat
       floor.
     - The model bench prints model.model_noise_uvrms, the model's noise
       from 1 kHz to 20 MHz, beside model.noise_uvrms from .noise at every
       corner (no row binds their agreement).
   * - 18
     - A shape bound of 0.2 dB at every corner cannot be held by a fixed
       capacitor ratio while the gain-bandwidth moves over 0.53 to
       1.14 GHz.
     - Medium
     - 0.5 dB up to 1.5 times the cutoff at every corner, 0.2 dB the aim
       at tt.
     - Own rows shape_10m and shape_20m.

3. Review of the drawn amplifier, the model and the logic
---------------------------------------------------------

The drawn amplifier, the model, the calibration logic and the plan of the
later steps were reviewed again. The following table gives each finding
with its fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Each whole-filter operating point took 21 s to 45 s by source
       stepping, so CI took 63 minutes and two offset samples fell back to
       a transient operating point.
     - High
     - vcm_buffer made a class-AB follower that sinks the input network's
       common-mode current, range_trim_driver redrawn as nine loop-free
       driver_group cells, noopiter removed, trim searches that stop once
       the target is bracketed (doc/notes/operating_point_cost.md).
     - Every operating point of the CI run converging with no transient
       fallback, own row driver_gap (driver.gap_ps) at every corner, and
       the CI and bench wall times in the README.
   * - 20
     - The calibration was proven only against a behavioural replica with
       an ideal comparator.
     - High
     - rc_replica and cal_comparator drawn as transistors, the search
       co-simulated with rc_calibration in Icarus.
     - Own rows cutoff_calibrated_10m and cutoff_calibrated_20m
       (calibration.fc10_calibrated_err_pct,
       calibration.fc20_calibrated_err_pct, within 5 %) at every corner.
   * - 21
     - The drift claims (zero codes from -40 C to 125 C, one code for both
       ranges) held at the four corners only.
     - Medium
     - The drift is printed at the corners and the crossings, and the
       datasheet states when the radar must recalibrate.
     - calibration.code_cold and the drift errors of the calibration
       bench at every corner, the crossings in doc/notes/crossings.md.
   * - 22
     - The model has no distortion, no offset and too little noise.
     - Medium
     - Section 17 of the plan. Not built yet.
     - Not built yet.
   * - 23
     - A replica bank copied with its pull-downs charges its off groups
       partly, and the search ends 3 to 5 codes low.
     - High
     - No pull-down in rc_replica. An off group's bottom plate is tied to
       the replica node.
     - The transistor search of the calibration bench at every corner.
   * - 24
     - Timing the replica for code 7 and from the comparator's decision
       edge moves every threshold 3 % late.
     - High
     - 24 units timed to the instant that the logic samples, one clock
       before the synchronizer's edge.
     - Row calibration_rounding (calibration_rounding.rounding_ok) with
       the replica 0.04 code either side of a half-way point. Not met yet:
       both searches pick the upper code, and the row stands in
       signoff/pending with its analysis.
   * - 25
     - The budget summed to 5.1 %, and a die at a rounding boundary is not
       among the four corners.
     - High
     - The budget of 4.8 % with R_rep centred, 1 mV comparator sigma and
       the real sampling instant, and a margin bench over a global RC
       shift of half a step with the threshold moved by 3 mV.
     - Own rows calibration_margin (calibration_margin.margin_err_pct,
       within 5 %) at every corner and comparator_offset (three sigma of
       30 samples at tt within 3 mV). calibration_margin is missed at
       slow_cold, where the comparator decides far later than the bench's
       3.6 ns sample instant; open in signoff/pending.
   * - 26
     - A resistor-ratio row cannot fail on an extraction of capacitance
       only.
     - Medium
     - Section 16 of the plan. Not built yet.
     - Not built yet.
   * - 27
     - A co-simulated cutoff_calibrated_20m would make the biquad 2 fault
       rerun the costliest bench at every corner.
     - Medium
     - The biquad 2 fault is judged by cutoff_20m again. The replica and
       comparator run in a deck of their own, with the filter's AC only at
       the picked code.
     - The CI wall time in the README.

4. Earlier cases
----------------

Two cases raised against the plan before the first cut are kept below with
their outcome.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At power-up with the outputs at 0 V the input pairs are off, and if
       the fixed stage-2 load current exceeds the gm2 tail current the
       outputs can stay latched at 0 V while the start-up row, which only
       times settling to the final value, still passes.
     - High
     - The fixed part of the stage-2 load current is kept below the gm2
       tail current at every corner, and the start-up bench reports each
       biquad's final output common mode against vdd/2.
     - Row startup_common_mode (startup.ocm_err_mv within 50 mV) at every
       corner, and the start-up rule in doc/notes/amp_operating_points.md.
   * - A trim code set once at -40 C leaves a wcs part about 7 % low in the
       20 MHz range at 125 C, while every cutoff row passes because each
       corner picks its own code by sweep.
     - Medium
     - rc_calibration restarts on each cal_req and loads trim on
       cal_apply in a gap between chirps. The cutoffs are checked at each
       corner with the code that the logic picks.
     - Own rows cutoff_calibrated_10m and cutoff_calibrated_20m. The
       calibration bench also prints the cutoffs at 125 C with the code
       picked at -40 C held (calibration.fc20_drift_err_pct), finding 21.
