Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was worked through as a
concrete failing case, and the plan was changed where the case held. A second
set of cases, found by reading the plan and not by simulation, is listed after
the first. The last column names the bench, test or run that covers each case.
Where that bench does not exist yet, the case stays in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - C3 above C2 put the third pole onto the zero, giving 35 to 42 degrees
       of phase margin and 4.1 to 6.9 MHz of bandwidth over corners, with the
       unity-gain frequency taken as the bandwidth.
     - blocks rows
     - R1 5.5 kohm, C1 36 pF, C2 1.5 pF, R3 8 kohm, C3 0.2 pF, with separate
       vcp and vctrl ports. These values are in ``cells/loop_filter.sp``. The
       bandwidth row is the closed-loop -3 dB figure.
     - model bench rows bandwidth and phase_margin (not built, pending);
       ``benches/loop_filter_tb.sp`` for the filter's poles and zero
   * - 2
     - At 6.2 GHz Ko falls to 0.91 of its 6.4 GHz value and the bandwidth
       falls to 2.86 MHz at the slow corner.
     - blocks rows
     - The rate input raises Icp by 10 %.
     - bandwidth row at 193.75 MHz (pending); the pump's rate leg in
       ``benches/pump_tb.sp``
   * - 3
     - The lock-time budget left out the two lock-detect windows (10.8 us).
     - blocks rows
     - Lock windows of 64 reference cycles overlapped with acquisition.
     - lock_time row (pending)
   * - 4
     - One synchronised enable on both edge counters made every count even,
       and the one-sided search landed 1.7 band steps off.
     - blocks lock
     - Free-running Gray counters on both edges, nearest of the last two
       bands, Ko of 410 MHz/V or more over each half window.
     - cocotb swept-target case (pending); the vco bench prints Ko over each
       half window
   * - 5
     - A reference switched while locked left the loop railed with locked
       still high.
     - silent failure
     - Accumulated count error as phase slip, loss of lock at 2.
     - cocotb cases (pending)
   * - 6
     - Frozen counters read across a synchroniser tore in one power-up in
       four.
     - fails some parts
     - Free-running Gray counters sampled through synchronisers.
     - cocotb phase-sweep case (pending)
   * - 7
     - Band 0 is never measured, so a part whose band is 0 set cal_fail.
     - blocks rows
     - cal_fail judged at an end band from the first closed-loop windows.
     - cocotb end-band cases (pending)
   * - 8
     - A settle run resolving 6.4 GHz for 2 us takes 16 to 49 minutes.
     - CI time
     - Oscillator model phase drives a divider model, so PFD edges set the
       step.
     - settle bench (pending)
   * - 9
     - With the loop still ringing, a large phase step left 35 to 38 % over
       cycles 31 to 40.
     - lock_typical margin
     - The loop bench applies a 40 ps step from the predicted lock point.
     - ``benches/loop.py`` (rows lock_typical, lock_count, lock_correction)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 64-cycle window holds 32 half-cycles of fb/4, so a count within one
       of target accepts 3.1 % of frequency error. After a search that lands
       2 % beyond band 15, locked rises and cal_fail never sets.
     - silent failure
     - Not built yet. The lock detector must need the PFD phase error within
       a threshold for about 64 reference cycles before locked rises, and
       cal_fail must be set when that does not happen in time. The counters
       stay for loss of lock.
     - ``logic-lock-detect`` (pending)
   * - R2
     - A locked band keeps only about 50 mV of control range for later drift
       of temperature and supply, and every bench starts afresh at one fixed
       condition.
     - loses lock in use
     - Still open. The case holds on the oscillator bench (band 9, tt, fixed
       vctrl of 0.6 V). The frequency stays within 24 MHz from -40 to 125 C,
       which vctrl covers with about 0.05 V, but it moves by -0.79 GHz per volt of
       supply, so a step from 1.26 V to 1.14 V moves the lock point by
       about 0.2 V. With the landing error that leaves the window. Biasing
       the varactor gates from a threshold-tracking reference in place of
       0.8 vdd took the supply pushing down from 1.04 GHz/V. The rest
       comes from the core and is not yet found. The vco bench must hold
       the band while sweeping supply and temperature.
     - ``drift-margin`` (pending)
   * - R3
     - On a fast part at 6.2 GHz the search can end at unmeasured band 0
       when band 1 reads exactly the target, landing 1.8 % off.
     - fails some parts
     - Not built yet. At band 0 the search must select band 1 when band 1's
       count equals the target.
     - ``logic-band-search`` (pending)
   * - R4
     - The static-offset bench could be run only at vdd/2, where UP and DN
       match best, while the loop can lock 0.22 V away.
     - hides a row miss
     - Not built yet in signoff. The pump bench must report the offset of
       largest magnitude over vcp at 0.35 V, vdd/2 and vdd - 0.35 V for
       every sample, and the spur bench must use the same points.
     - static_phase_error row (pending); ``benches/pump_tb.sp`` runs the
       three points by hand

Findings on the first loop
--------------------------

These were found by reading the first transistor loop's netlists and waveforms,
and by a review of the changed plan given only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The varactor gate bias fell by 33 mV over about 250 ns once the swing
       built up, and the loop tracked the 0.3 % frequency ramp that followed.
       lock_typical was read during that drift.
     - blocks lock_typical
     - Gate resistors of 1.1 kohm, a replica-biased PMOS follower on vgate
       and the tail gate tied to its diode. 20 ns after the swing has built
       up the frequency is within 84 ppm of its final value, and every bias
       node is within 1 mV by 30 ns (``doc/notes/vco.md``). The loop bench
       prints phase_slope_ps and the cycle mean of vctrl.
     - ``benches/loop.py`` rows lock_typical, lock_count, lock_correction;
       model_agreement and the noise model's gate-bias input are pending
   * - 11
     - The whole chip's operating point fails at the fast corner, so the
       loop bench gives no figure there.
     - blocks two rows
     - Not mended yet.
     - ``lock_count`` and ``lock_correction`` (pending)
   * - 12
     - vctrl carries 78 mV peak to peak at 12.8 GHz in the chip, while the
       oscillator bench holds it with an ideal source.
     - curves and fit are not the chip's
     - Not mended yet. The vco bench must reach vctrl through the filter's
       own R3 and C3.
     - ``vco-bench-rf-load`` (pending)
   * - 13
     - The PFD reset is set by gate delays alone, 138 ps at fast and 267 ps
       at slow.
     - static phase error and spur margins
     - Not mended yet. A delay stage of its own, 100 to 200 ps at every
       corner.
     - ``pfd-reset-width`` (pending)
   * - 14
     - Supply pushing is -0.79 GHz/V with the band held, so a lock at one
       supply end leaves the window at the other.
     - loses lock in use
     - Not mended yet. Pushing of at most about 0.33 GHz/V of the measured
       sign, judged by the drift row.
     - ``drift-margin`` (pending)
   * - 15
     - A window count is good to one count, so with fb/4 counters a 1.1 %
       step lands up to 1.08 % off and the band-0 rule took unmeasured
       band 0.
     - drift margin and lock at the window edge
     - Counters on fb/2 and a fifth window on band 0. Not built yet.
     - ``logic-band-search`` and ``tspc_div4-half`` (pending)
   * - 16
     - The drift sum used 0.08 V for 36 MHz at the lowest Ko, and the preset
       moves with the supply.
     - loses lock in use
     - Drift judged with the pushing's sign from locks at each supply end.
     - ``drift-margin`` (pending)
   * - 17
     - Ko at the lock frequency does not depend on the band, so bandwidth
       at its top reached 5.89 MHz, and the margin is 56 to 57 degrees once
       the varactor loads vctrl.
     - blocks bandwidth at its top
     - Lock-point Ko within 370 to 575 MHz/V at the varactor, and both
       models carry its 0.3 pF. Not built yet.
     - ``vco-ko-spread``, bandwidth and phase_margin (pending)
   * - 18
     - With a 250 ps reset stage the overlap at slow reaches 300 ps and the
       mismatch terms of the static phase error reach 57 ps. The pump
       bench's 0.35 V points missed the last 50 mV of the window.
     - blocks static_phase_error at slow
     - Reset stage of 100 to 200 ps, pump bench at 0.30 V, vdd/2 and
       vdd - 0.30 V. Not built yet.
     - static_phase_error and ``pfd-reset-width`` (pending)
   * - 19
     - A loop bench started from fitted values is a few mV off the
       transistor lock point, so model agreement would judge the start.
     - makes model_agreement meaningless
     - The step is applied a few cycles into a closed-loop run, and the
       model starts from the state measured just before it. Not built yet.
     - model_agreement and ``loop-bench-start`` (pending)
