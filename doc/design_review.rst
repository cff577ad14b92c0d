Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was worked through as a
concrete failing case, and the plan was changed where the case held. A second
set of cases, found by reading the plan and not by simulation, is listed after
the first. The first transistor loop and the changed plan were read again, and
the blocks built since then added findings of their own. The last column names
the bench, test or run that covers each case. Where a case is not mended, or
its bench misses, it stays in ``signoff/pending``.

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
       vcp and vctrl ports (``cells/loop_filter.sp``). The bandwidth row is
       the closed-loop -3 dB figure.
     - model bench rows bandwidth and phase_margin at every corner and both
       references
   * - 2
     - At 6.2 GHz Ko falls to 0.91 of its 6.4 GHz value and the bandwidth
       falls to 2.86 MHz at the slow corner.
     - blocks rows
     - The rate input raises Icp by 5 % (B9).
     - bandwidth row at 193.75 MHz with rate set (model bench)
   * - 3
     - The lock-time budget left out the two lock-detect windows (10.8 us).
     - blocks rows
     - Lock windows of 64 reference cycles overlapped with acquisition.
     - model bench row lock_time at every corner and both references (the
       logic under Icarus closed around the fitted model)
   * - 4
     - One synchronised enable on both edge counters made every count even,
       and the one-sided search landed 1.7 band steps off.
     - blocks lock
     - Free-running Gray counters on both edges of fb/2, nearer of the last
       two bands from stored counts.
     - logic bench cases ``target_*`` (landed vctrl inside the window); the
       vco bench prints Ko at the lock point and over the landing range
   * - 5
     - A reference switched while locked left the loop railed with locked
       still high.
     - silent failure
     - Accumulated count error as phase slip, loss of lock at 2.
     - logic bench cases ``reference_switch``, ``pinned_at_window_edge`` and
       ``slip_with_blind_monitor``
   * - 6
     - Frozen counters read across a synchroniser tore in one power-up in
       four.
     - fails some parts
     - Free-running Gray counters sampled through synchronisers.
     - logic bench cases ``divider_start_*``
   * - 7
     - Band 0 is never measured, so a part whose band is 0 set cal_fail.
     - blocks rows
     - A search that ends at band 0 spends a fifth window there (see 15).
     - logic bench cases ``above_band_15``, ``below_band_0`` and
       ``band_0_phase_*``
   * - 8
     - A settle run resolving 6.4 GHz for 2 us takes 16 to 49 minutes.
     - CI time
     - The oscillator model's phase drives a divider model, so the PFD edges
       set the step.
     - settle bench, which prints its CPU minutes (3.5 to 4.7 a run)
   * - 9
     - With the loop still ringing, a large phase step left 35 to 38 % over
       cycles 31 to 40.
     - lock_typical margin
     - The loop bench applies a 40 ps step, a few cycles into the closed
       loop.
     - loop bench rows lock_typical, lock_count and lock_correction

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
     - locked needs the phase monitor quiet for 64 reference cycles as well
       as the count, and cal_fail is set by a time-out. The monitor cell
       flags up and dn more than 70 to 140 ps apart.
     - logic bench cases; phase_monitor bench row monitor_threshold at every
       corner
   * - R2
     - A locked band keeps only about 50 mV of control range for later drift
       of temperature and supply.
     - loses lock in use
     - Drift row on the vco bench (see 14 and 16).
     - vco bench row drift
   * - R3
     - On a fast part at 6.2 GHz the search can end at unmeasured band 0
       when band 1 reads exactly the target, landing 1.8 % off.
     - fails some parts
     - A fifth window on band 0 (see 15).
     - logic bench cases ``band_0_phase_*``
   * - R4
     - The static-offset bench could be run only at vdd/2, where UP and DN
       match best, while the loop can lock 0.22 V away.
     - hides a row miss
     - The pump bench reports the offset of largest magnitude over vcp at
       0.30 V, vdd/2 and vdd - 0.30 V for every sample, and the spur bench
       uses the same points.
     - pump bench row static_phase_error, spur bench row spur

Findings on the first loop and the changed plan
-----------------------------------------------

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
     - blocks lock_typical
     - Gate resistors of 1.1 kohm, a replica-biased PMOS follower on vgate
       and the tail gate tied to its diode (``doc/notes/vco.md``). With vctrl
       behind R3 the frequency is still 340 ppm low 21 ns after start-up, so
       the 20 ns rule is not met on the chip's vctrl.
     - loop bench (phase_slope_ps printed); the noise model carries the gate
       bias as an FM source
   * - 11
     - The whole chip's operating point failed at the fast corner.
     - blocks two rows
     - Every node shunted by 10 Gohm in place of 1 Tohm; the operating point
       converges in 3 to 6 s at every corner.
     - loop bench at the fast corner
   * - 12
     - vctrl carries 78 mV peak to peak at 12.8 GHz in the chip, while the
       oscillator bench held it with an ideal source.
     - curves and fit are not the chip's
     - The vco bench drives vcp and reaches vctrl through the filter's R3 and
       C3, and prints the ripple.
     - vco bench (vctrl_ripple_mv)
   * - 13
     - The PFD reset was set by gate delays alone, 138 ps at fast and 267 ps
       at slow.
     - static phase error and spur margins
     - An rppd and MIM reset stage of its own and a NOR reset on q; 114 to
       186 ps over corners and crossings (``benches/pfd_tb.sp``).
     - phase_monitor and pump benches print reset_width_ps
   * - 14
     - Supply pushing of -0.79 GHz/V with the band held took a lock at one
       supply end out of the window at the other.
     - loses lock in use
     - Pushing is -0.41 to -0.48 GHz/V, above the plan's 0.33 GHz/V, but the
       drift row holds once temperature was mended (see 22).
     - vco bench row drift at every corner
   * - 15
     - A window count is good to one count, so with fb/4 counters a 1.1 %
       step lands up to 1.08 % off and the band-0 rule took unmeasured
       band 0.
     - drift margin and lock at the window edge
     - Counters on fb/2 (the feedback tspc_div4's half output) and a fifth
       window on band 0.
     - logic bench cases ``band_0_phase_*`` and ``target_*``
   * - 16
     - The drift sum used 0.08 V for 36 MHz at the lowest Ko, and the preset
       moves with the supply.
     - loses lock in use
     - Drift judged from locks at each supply end.
     - vco bench row drift
   * - 17
     - Ko at the lock frequency does not depend on the band, so bandwidth
       at its top reached 5.89 MHz.
     - blocks bandwidth at its top
     - Lock-point Ko within 370 to 575 MHz/V, met over the landing range
       with twelve varactors a side (see C33).
     - model bench rows bandwidth and phase_margin; vco bench Ko figures
   * - 18
     - With a 250 ps reset stage the overlap at slow reaches 300 ps and the
       mismatch terms of the static phase error reach 57 ps.
     - blocks static_phase_error at slow
     - Reset stage of 100 to 200 ps; pump bench at 0.30 V, vdd/2 and
       vdd - 0.30 V with ten samples.
     - pump bench row static_phase_error
   * - 19
     - A loop bench started from fitted values is a few mV off the
       transistor lock point, so model agreement would judge the start.
     - makes model_agreement meaningless
     - The step is applied after three closed-loop cycles, and the model
       starts from the phase and frequency error measured just before it.
     - loop bench row model_agreement

Findings while building the blocks
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - From a 1 ns phase error the loop holds a limit cycle of about
       ±300 ps. Long pump pulses rail the dummy node and upset the replica
       loop that sets the UP current.
     - blocks lock_settled and lock in use
     - The replica loop's capacitor now returns to vcp instead of ground, so
       the UP current holds during acquisition; the loop settles within 0.26
       to 0.44 us at every corner and reference (``doc/notes/charge_pump.md``).
     - settle bench row lock_settled
   * - 21
     - PFD mismatch gives 9.7 ps sigma of static offset at vdd/2, about
       three times its share.
     - blocks static_phase_error
     - Sharper flip-flop and output edges in the PFD; estimated PFD
       mismatch 4.7 ps sigma (``doc/notes/pfd.md``).
     - pump bench row static_phase_error
   * - 22
     - The oscillator's tail followed the constant-gm bias, which rises 35 %
       from 27 to 125 C, so band 6 fell by 277 MHz and the drift row missed
       by up to 838 mV.
     - loses lock in use
     - The oscillator's reference is 40 % constant-gm and 60 % Vgs/R
       current; band 6 now moves by 17 to 25 MHz over temperature.
     - vco bench row drift
   * - 23
     - The cml2cmos duty under mismatch was 0.9 to 1.0 % sigma a phase with
       a trip-point bias, and the output swung only 0.36 to 0.89 V at ss,
       1.14 V, -40 C.
     - blocks duty_cycle
     - A second preamplifier, and the first inverter biased from the
       buffer's output, which closes a duty loop (0.3 % sigma).
     - clock bench row duty_cycle; fault ``cml2cmos_open_duty_loop``
   * - 24
     - The varactor gate bias is the largest jitter source (0.43 ps of
       0.56 ps at slow), and the varactor loads vctrl with 0.37 to 0.52 pF,
       so C3 plus that load exceeds C2/3.
     - jitter and phase margin margins
     - Not mended (see C22). The phase margin is still 56 to 58 degrees,
       and both models carry the measured load.
     - model bench rows jitter and phase_margin (``vgate-noise`` and
       ``varactor-load`` pending)
   * - 25
     - The transistor loop answers the 40 ps step faster than the fitted
       model and rings with a period of 18 to 28 reference cycles, which
       follows the cycle mean of the pump's dummy node.
     - blocks model_agreement
     - Mended with 20; the difference is now 7 to 10 % of the step.
     - loop bench row model_agreement

Findings on the corners landing
-------------------------------

The landing that met 21 of 24 rows was read again, with its netlists, the
logic run against one-line mutants, the model recomputed from the CI run and
short reruns of the block decks at the crossings. The changed plan was then
read once more by a reviewer given only the specification and the plan
(C33 to C39). The numbers carry a C so that they do not clash with the
findings above. The cases on the benches themselves (C21, C25 to C29, C31,
C34 and C36 to C38) are taken up with the benches, and each stays in
``signoff/pending`` under the row named in the last column until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C20
     - At ss, 1.14 V, -40 C the phase monitor stayed clear at 148 ps and
       set at 151 ps, against 140 ps, because its threshold was a switch
       charging 10.4 kohm of rppd and followed gate speed.
     - blocks monitor_threshold at a crossing
     - A 120 uA copy of the pump reference is steered out of a timing node
       with a cap_cmim, behind input buffers of its own
       (``doc/notes/phase_monitor.md``). 100.9 / 125.0 / 85.6 ps at
       typical, slow and fast, and 83.4 to 131.6 ps over eight crossings.
     - phase_monitor bench row monitor_threshold at every corner;
       crossings by ``make crossings`` (``doc/crossings.md``); fault
       ``monitor_cap_on_tail``
   * - C21
     - clear is the logic clock ANDed with reset, so it rises on the edge
       that samples wide, and a flag can be lost before it is read.
     - silent failure of lock detect
     - clear is the exclusive OR of a flop that toggles on each rising
       edge and a copy of it taken on the falling edge, so it rises a
       clock-to-Q after the sampling edge and falls at the falling edge.
     - logic bench cases ``clear_pulse`` (clear low before each sampling
       edge, a flag set 50 ps before the edge is read) and
       ``clear_from_flops`` (Yosys: no input reaches clear except through
       a flop)
   * - C22
     - The varactor gate bias carried 572 / 195 / 94 / 65 nV/rtHz at 10 kHz
       to 10 MHz at slow, unfiltered, and its gain was read 4 to 7 ns after
       a step while the gates still lagged it.
     - jitter margin misreported
     - The gain is read against the gates' common mode from a settled step:
       -500.6 MHz/V at slow, and the jitter estimate is 0.97 ps there
       with 0.92 ps from the gate bias. A filter near 40 kHz reached
       0.20 ps, but with the start-up boost that its bypass needs it added
       129 devices and 46 % to the vco bench's CPU, so it is not in the
       cell (``doc/notes/vco.md``). Not mended.
     - model bench prints the gain and jitter_vgate_ps; jitter row;
       ``vgate-noise``, ``vco-pushing`` and ``vco-bias-settle`` pending
   * - C23
     - The dummy buffer was class A with 10 uA tails, returned 12 to 19 uA,
       and its offset spanned 20 mV across the window at slow.
     - static phase error margin
     - Class AB follower biased from icp_ref (``doc/notes/charge_pump.md``).
       In lock the dummy sits 1.2 to 8.8 mV from vcp in every sample and
       corner, and static_phase_error is 26.0 / 32.1 / 21.1 ps (3 sigma).
       Under a 1 ns pulse every cycle the cycle mean reaches 44 / 58 /
       47 mV (typical, slow, fast with rate), so slow's first cycle is
       still over 50 mV.
     - pump bench (ten samples, dummy_error_mv);
       ``benches/pump_acquire_tb.sp``; ``pump-dummy-tracking`` pending
   * - C24
     - The PFD reset stage was 0.91 kohm into about 8 fF, so the overlap
       was gate delay and exceeded 200 ps at slow in lock.
     - static phase error and spur margins
     - A 240 uA copy of the pump reference charges a ramp node with a
       cap_cmim, started by the later flip-flop (``doc/notes/pfd.md``).
       reset_width 142 to 156 / 156 to 171 / 125 to 135 ps at typical,
       slow and fast.
     - pump bench prints reset_width_ps at every corner
   * - C25
     - At 193.75 MHz 6.2 GHz sits in band 0, so the search spends a fifth
       window and lock time reaches 9.28 us at slow.
     - lock_time margin
     - Band 0 is estimated from the stored counts (see C34).
     - lock_time row at both references; logic bench cases ending at
       band 0
   * - C26
     - Bandwidth is judged at one fitted band; one landing point at fast
       and 193.75 MHz gives 5.42 MHz against 5.5.
     - bandwidth margin
     - The model bench judges bandwidth and phase margin at every point
       that the sixteen starts land on and at the least and most Ko of
       the landing range, each with its own Ko, varactor load and pump
       current, and prints the point behind each row figure. The
       lock-time band table is built from the corner's own runs.
     - model bench rows bandwidth and phase_margin at both references
       (``lock_points.csv``)
   * - C27
     - model_agreement passed a model with Ko scaled by 1.3, and moved from
       9.3 to 17.5 % when the start's frequency estimate was set to zero.
     - makes model_agreement meaningless
     - The model starts from the phase error at the step, vcp and vctrl
       less the C1 plate and the frequency error over the last reference
       cycle (see C36).
     - loop bench rows model_agreement and loop_gain_ratio
   * - C28
     - lock_typical applied a 40 ps step against a 50 ps row.
     - makes lock_typical meaningless
     - A 120 ps step. A copy with the pump disabled before the step read
       133.1 ps, and the bench exited on a response that no gain fits
       (``doc/notes/loop.md``). The loop overshoots by 15 to 20 % of the
       step and turns near cycle 34, so the row is read at the bottom of
       the overshoot.
     - loop bench row lock_typical
   * - C29
     - The settle bench's solver scattered the pump's charge by about
       1.6 fC a cycle, about 10 ps of its settled error.
     - misreports lock_settled
     - reltol 1e-4, with the run ended once the model's error is static
       (0.95 to 1.30 us, at least 0.9 us). The charge scatter at typical
       and 200 MHz fell from 0.38 to 0.13 fC in hand runs and reads 0.01
       to 0.12 fC in the bench (``doc/notes/settle.md``).
     - settle bench row settle_offset; charge_scatter_fc printed
   * - C30
     - The range rows came from 4.5 ns runs that read 0.32 to 0.46 % low,
       and the vco bench reported Ko in other bands than the loop locks in.
     - misreports range and Ko
     - Band 0's low and band 15's high edges are read from settled runs
       of 23 ns, the other edges raised by the error measured there, and
       the lock band chosen by a model of the band search
       (``doc/notes/vco_bench.md``).
     - vco bench rows range_low, range_high and band_overlap; tests in
       ``tests/test_band_table.py``
   * - C31
     - Five slips in the logic each passed all 36 cases of the logic bench.
     - the logic's rules are unverified
     - Each rule has a case that fails when it is broken: the nearer band
       and the landing bound on every swept target, the 16-cycle rule
       alone under a constant offset, the 64 quiet cycles and the dead
       pump over eight landing offsets, and SLIP at exactly 2. The five
       slips are planted faults, and a Yosys check follows every path
       from the fb/2 domain into the logic clock.
     - faults ``search_one_sided``, ``busy_counter_short``,
       ``quiet_cycles_four`` and ``slip_limit_four`` (row logic_bench)
       and ``binary_crossing`` (row logic_crossing)
   * - C32
     - The divider's locked top_frequency row was run by no configuration
       and listed nowhere.
     - a locked row skipped
     - The divider is drawn, and ``signoff/div2.toml`` runs its DRC, LVS,
       extraction and the divider bench on the extracted netlist.
     - divider bench row top_frequency at every corner
   * - C33
     - A rate trim taken from the Ko at the two lock points gives 6.0 MHz
       at 6.2 GHz; Ko over the landing range was 417 to 618 MHz/V.
     - blocks bandwidth at 193.75 MHz
     - Rate fixed at 1.10 (1.05 since B9). Twelve varactors a side with a 23 fF trim per
       side: Ko over the landing range is 374.8 to 534.8 MHz/V at 6.4 GHz
       and 339.6 to 511.7 MHz/V at 6.2 GHz, inside 370 to 575 and 336 to
       523 MHz/V at every corner, with 3.6 MHz/V left at the bottom.
     - vco bench Ko figures at both lock frequencies; bandwidth at both
       references in the model bench
   * - C34
     - Centring the bank cannot keep both targets off the end bands, so
       the fifth window returns at fast.
     - lock_time margin
     - Band 0 is taken when c1 exceeds the target by more than half the
       mean step (c8 - c1)/7, in ``rtl/band_search.sv`` and in the vco
       bench's search model. Searches ending at band 0 lock in 7.11 to
       7.69 us (logic bench, phase swept), against 8.53 to 9.25 us.
     - logic bench cases ending at band 0 with the sampling phase swept;
       lock_time row
   * - C35
     - A reset width tracking R*C from 120 to 150 ps at slow falls under
       100 ps at fast.
     - contradicts the plan's window
     - Aimed at 155 to 170 ps at slow. Over seven corners and crossings
       of ``benches/pfd_tb.sp`` the aligned width is 120.1 to 186.4 ps.
       The ramp tracks 1.10 and 0.87 of typical rather than R*C, because
       the trip point and the cascode follow threshold.
     - pump bench reset_width_ps; crossings in ``doc/notes/pfd.md``
   * - C36
     - The largest difference over 40 cycles passes a model with Ko x 1.3
       or x 0.7.
     - model_agreement cannot resolve a gain error
     - The loop-gain ratio g that best fits the 40 transistor samples is
       the project's row loop_gain_ratio, 0.85 to 1.15. The model with Ko
       x 0.7 and x 1.3 gives g of 1.43 to 1.56 and 0.77 to 0.84, outside
       the window at every corner, while its largest difference still
       passes model_agreement (14.7 % at typical with Ko x 1.3).
     - loop bench row loop_gain_ratio and its ungated prints
       loop_gain_ratio_ko70 and loop_gain_ratio_ko130
   * - C37
     - Waiting for the phase slope to flatten would cost 16 to 74 CPU
       minutes a corner.
     - CI time
     - The step stays a few cycles after the bias settles.
     - loop bench prints its CPU minutes
   * - C38
     - The settle bench cannot compare with the pump bench's offset, which
       is read at other vcp.
     - makes the settle check meaningless
     - The settle bench runs the pump bench's servo on its own bias, PFD,
       pump and filter instances at the settled vcp. The settled error
       is within 1.02 ps of that offset at every corner and reference.
       The run now starts from the worst landing of the search model,
       and its acquisition time is held against the acquisition model
       (ratio 0.85 to 1.00).
     - settle bench rows settle_offset and acquisition_agreement
   * - C39
     - Icp is 259 uA at fast with rate, so a dummy buffer sized for
       200 uA falls short in acquisition.
     - pump tracking at fast
     - The class AB output is biased from icp_ref and drives 260 uA both
       ways; 47 mV under the pulse train at fast with rate.
     - ``benches/pump_acquire_tb.sp`` at fast with rate

Findings while mending the benches
----------------------------------

These came up while the benches above were made able to fail. They carry
letters of their own, so that the numbers stay those of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told
       otherwise, so a test of femtocoulombs, junction areas or jitter in
       seconds passed with a swapped sign or a factor of 2.
     - tests that cannot fail
     - Every comparison in ``tests/`` sets ``abs=0``. Two pump charge
       tests then showed a 0.27 % grid error and were given 0.5 %.
     - pytest
   * - B2
     - ngspice prints "no such command" for a misspelled control line
       and still exits 0, so a bench could return a stale value.
     - silent pass of a broken deck
     - ``model/ngspice.py`` voids the run on that message.
     - ``tests/test_ngspice.py``
   * - B3
     - The pump current keeps a 2 to 4 uA tail after the UP pulse, so the
       sampling delay read from the model bench's 5 ns timing run moves
       by 26 to 45 ps with the run's length.
     - bandwidth and phase margin read with an uncertain delay
     - Open; the tail is to be traced to its node first.
     - ``model-sampling-delay`` pending
   * - B4
     - The settle bench's band table came from the committed typical
       table scaled to the lock band, which the model bench no longer
       uses, so its worst landing was not the corner's own.
     - misreported acquisition start
     - Both benches build the table from the corner's own curve and
       preset reads (``model/band_table.measured_table``).
     - settle bench rows acquisition_agreement and lock_settled

Findings on the benches landing
-------------------------------

The landing that met 25 of 28 rows was read again: a clean-clone CI run on
an idle machine, the monitor deck at five corners and crossings, six one-line
slips through the logic bench, the loop waveforms at typical and slow, and a
reading of the cells and the benches. The changed plan was read once more by
a reviewer given only the specification and the plan (C52 to C55). Findings
C44 to C48, C50 and C53 to C55 belong to the circuit repairs and the
crossings that follow, and each stays in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C40
     - The narrow R1 fault, the only one that moves a row of the model, ran
       only with ``--release``, which cannot run while anything is pending.
     - a gate eased
     - Back in CI without ``release``. In the clean-clone CI run on
       d6826d1 it was caught at all six corners and references (phase
       margin 39.28 to 45.04 degrees against 50).
     - ``narrow_r1`` fault in ``signoff/chivel.toml``, every corner and
       reference in CI
   * - C41
     - The drift row judged every lock point with a fixed 0.9 % landing
       error while the vco bench measures its own.
     - a row that cannot fail for its case
     - Every lock point is judged with the landing error measured for its
       lock band (0.800 / 0.846 / 0.754 % at typical / slow / fast), with
       no 0.9 % floor. The drift row reads 81.4 / 119.5 / 91.1 mV, where
       it read 56.2 / 109.4 / 51.8. At typical and fast the worst case
       lies past the end of its curve, which stays listed.
     - vco bench row drift, ``drift_landing_error_pct`` printed;
       ``tests/test_vco_bench.py`` runs the bench on straight curves landing
       1.19 and 0.79 % off; ``vco-drift-extrapolated`` pending
   * - C42
     - The settle bench's model oscillator loaded vctrl with a constant
       0.3 pF, and the acquisition model carried the same constant.
     - three rows judged on an assumed load
     - The bench measures the varactor load with the model bench's deck in
       its landed band at the vctrl where it settles (0.295 to 0.503 pF
       over corners and references) and gives it to the model oscillator,
       the offset run and the acquisition model. lock_settled moved by at
       most 0.08 ps and the acquisition ratio by at most 0.01.
     - settle bench rows lock_settled, settle_offset and
       acquisition_agreement; ``cvar_pf`` printed
   * - C43
     - The 193.75 MHz transistor loop's figures came from an older commit.
     - a figure older than its code
     - ``make loop-rate`` on d6826d1 gave lock_typical 19.55 ps,
       agreement 4.18 % and ratio 1.034, the same figures as before,
       quoted with its run in the README and the ``rate-193m75`` row.
     - ``make loop-rate``
   * - C44
     - The DN steering pair's drivers run at about 0.9 of UP's pull-down to
       pull-up strength, so com_dn dips 0.14 V at slow and the
       window-dependent offset reads 13.7 ps against 12.
     - static phase error margin
     - None. Measured at vdd/2, UP's drivers run at 2.43 and 2.07 and
       DN's at 1.23 and 1.05. DN at UP's ratio halved the dip on com_dn
       but nearly doubled the window-dependent offset (11.1 / 11.4 / 8.2
       ps without mismatch), and a 1.5 times stronger pull-down lowered it
       to 3.1 / 6.8 / 1.8 ps but took the loop's fitted gain ratio to
       1.132 at typical, so DN's drivers were kept. The mean offset is
       5.9 / 8.1 / 4.2 ps against 12 (``doc/notes/charge_pump.md``).
     - pump bench at every corner
   * - C45
     - At ss, 1.14 V, -40 C the dummy buffer's fold sits at Vdsat and
       static_phase_error was never run there.
     - a binding row unproven at a crossing
     - The pump bench at that crossing read 9.0 to 19.9 mV of dummy error
       at vcp = 0.30 V, with the fold device's drain at 0.096 V. An nmos
       cascode from ab_n now replaces the stacked pmos diode, and the
       error is 2.1 to 5.5 mV there; static_phase_error -12.9 to 35.0 ps
       (3 sigma).
     - ``make crossings`` (``doc/crossings.md``)
   * - C46
     - The replica loop's gate node carries about 5.4 pF on one 20 uA
       diode, so its 2 pF compensation may not be dominant (hand estimate
       20 to 30 degrees).
     - ringing of the pump current
     - Measured: 27.5 degrees at fast with vcp at vdd/2. A 6 kohm rppd in
       series with the 2 pF puts a zero near 13 MHz; the margin is now 60.0
       degrees or more and the gain margin 22.4 dB or more over the
       corners and the three vcp points.
     - ``benches/pump_replica_tb.sp`` (``make replica-probe``)
   * - C47
     - up and dn each drive a monitor input buffer that no PFD or pump
       bench carries.
     - alignment budget
     - The monitor's input load is on both benches, and copies of it
       (``phase_monitor_dummy``) sit on upb and dnb in the chip, the PFD
       testbench and the pump and spur benches. The monitor alone took
       the slow skew to 9.5 ps; with the dummies it is 3.4 to 6.3 ps over
       the corners and crossings.
     - pump bench; ``benches/pfd_tb.sp``; ``make crossings``
   * - C48
     - The PFD's reset width was not run at ss, bcs passives, 1.26 V,
       125 C, about 97 ps by estimate.
     - plan window
     - Run: 113.0 / 114.2 ps there, because the trip level rises with
       vdd and the ramp gains only 8.5 ps. The short end is ss, bcs,
       1.14 V, 125 C at 102.3 ps (no mismatch run there).
     - ``make crossings``
   * - C49
     - CI on a clean clone took 48.4 minutes and 256.5 CPU minutes on an
       idle machine, about 130 minutes on two cores.
     - CI may not finish
     - Budget restated against the typical closed loop of the same run
       (24.1 CPU minutes on the slowest machine), under 200 scaled
       minutes and 30 minutes of wall time on 8 cores. The clean-clone run
       on d6826d1 took 121.6 CPU minutes (171.6 on 976ae49) and 32.7
       minutes; its closed loop of 11.02 minutes scales that to 266.
     - ``doc/notes/ci_budget.md``; ``ci-cpu-budget`` pending with both
       figures
   * - C50
     - The landing-range bandwidth sits 0.9 % above its 3.0 MHz floor at
       slow and 200 MHz.
     - bandwidth margin
     - R1 is 5.9 kohm (rppd 2 x 45.39 um). The worst lock points give
       3.27 to 5.01 MHz, 8.9 % inside each bound, with 55.97 degrees or
       more (model bench on 6091af0).
     - model bench rows bandwidth and phase_margin; fault ``narrow_r1``
   * - C51
     - A lock detector that accepts a window count of 0 or +1 off target
       but not -1 passed every case of the logic bench; one that refuses
       +1 passed too.
     - a rule not pinned
     - Cases ``lock_at_floor`` and ``lock_at_ceiling`` read the count in
       hand at the sixteenth quiet cycle (63 and 65) and require locked
       one or two cycles later. Each one-sided slip fails its own case.
     - faults ``lock_window_one_sided`` and
       ``lock_window_one_sided_ceiling`` (row logic_bench)
   * - C52
     - A budget read on an idle machine does not fit two cores; the model
       bench ran slow twice for the stretch jitter row; the settle run at
       slow and 193.75 MHz took 9.62 of its 10 minutes there.
     - CI may not finish, or time out on a loaded host
     - The stretch row carries the jitter row's references, so slow runs
       once a reference. The loop runs ten cycles after the step at slow
       and fast, and exits if the fits with Ko x 0.7 and x 1.3 fall inside
       0.85 to 1.15 there (1.380 and 0.743 at slow, 1.271 and 0.684 at fast,
       loop bench on commit dc602ac). Every bench's limit is at least
       1.5 times its slowest run scaled to the slowest machine.
     - loop bench ``loop_gain_ratio_ko70`` and ``_ko130`` at slow and
       fast; ``doc/notes/ci_budget.md``
   * - C53
     - Raising Icp by 7 % would move the dummy buffer past its output
       devices, the PFD's reset and the monitor's threshold.
     - margins of three blocks
     - R1 and not Icp was raised (C50).
     - model bench rows bandwidth and phase_margin
   * - C54
     - The fitted Icp*R spreads -5.6 % at slow and +8.1 % at fast, so the
       Ko window no longer protects the bandwidth at fast.
     - a guide that passes a failing case
     - The bandwidth row is already judged at the worst lock points of the
       landing range, each with its own Ko, load and pump current; the
       windows per corner stay a guide.
     - model bench rows bandwidth and phase_margin
   * - C55
     - clear is high for half of every logic cycle, so the quiet rule
       watches 16 to 32 of its 64 reference cycles.
     - lock detect coverage
     - Stated in the datasheet; a lock-margin monitor with two latches is
       left for later.
     - ``doc/datasheet.md``; ``lock-margin-monitor`` pending

Findings while mending the crossings and the repairs
----------------------------------------------------

These came up in the repairs above, in ``make crossings`` and in the
review of the changed blocks (R1), which one reviewer worked through by
hand from the specification and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B5
     - The pump's current keeps a 2 to 4 uA tail after the model bench's
       1 ns timing pulse, so its sampling delay read 284 / 303 / 329 ps at
       3.5 / 4.0 / 5.0 ns.
     - a figure that depends on where a run stops
     - Traced with meters on every pump terminal on vcp: the dummy buffer's
       input gates while dummy recovers from a 105 mV dip. Td settles at
       237 ps by 10 ns, so the 5 ns read is 93 ps long, which costs under
       0.1 degree of the margin it reports.
     - ``doc/notes/charge_pump.md``; model bench
   * - B6
     - The model carried the varactor load read by AC with vctrl on a
       source (0.29 to 0.66 pF), while vctrl behind R3 and C3 with the
       tank swinging carries 0.39 to 0.55 pF, which the oscillator
       model's 6 to 6.5 ns time constant had pointed to.
     - rows judged on the wrong load
     - The model, settle and loop benches read the load from a landing
       ramp they already run; the pump and spur benches carry the least
       load, 0.28 pF. C3 plus the load (0.59 to 0.77 pF) stays above the
       plan's C2/3, so the margin of the whole filter judges instead.
     - model, settle and loop benches; ``tests/test_model_bench.py``
   * - B7
     - Four full cml2cmos copies drew 8.45 mW against the plan's 6 mW.
     - power budget
     - The feedback clock has its own buffer (``cml2cmos_feedback``, three
       quarters of the current, one chain for 12 fF) and Q an input-load
       dummy: 5.92 mW, clk_fb to 7.7 GHz at ss, 1.14 V, -40 C.
     - clock bench (``duty_pct_clk_fb``); ``make crossings``
   * - B8
     - The vco bench read every frequency about 0.11 % low from the
       trapezoidal rule at 3 ps, and read the drift row's worst cases on an
       extended end segment past its curve.
     - optimistic range_low; a drift read outside its data
     - Each cycle is corrected by tan(pi f_sim h) = pi f h (0.105 to
       0.155 %), and the drift curves sweep the whole window; a read past
       a curve fails the bench.
     - vco bench; ``tests/test_oscillator.py``, ``tests/test_vco_bench.py``
   * - B9
     - Ramped reads put Ko 5 % low near 0.45 V. Read held, slow with
       193.75 MHz reached 5.60 MHz.
     - blocks bandwidth
     - Ko read held; rate leg halved to 5 %: 5.37 MHz.
     - model and vco benches; ``doc/notes/held_ko.md``
   * - B10
     - Near lock the PFD and pump give up to 1.37 times the static current
       per unit offset; the model hid slow's 6.4 MHz bandwidth.
     - blocks bandwidth
     - Model takes the measured gain; R1 4.81 kohm; excess open.
     - model and settle benches; ``make bandwidth-corners``
   * - B11
     - A band chosen elsewhere and held locked near the window top at
       1.26 V, 125 C: 2.0 MHz.
     - blocks bandwidth
     - Preset at 0.42 vdd: 3.60 to 5.36 MHz, 52.4 deg or more.
     - vco bench drift rows; its review in doc/notes/drift_bandwidth.md
   * - R1
     - (review) More varactor load can only cost phase, yet the model's
       margin rose from 54.2 to 56.0 degrees at fast when the ramp load
       replaced the held one; the reviewer put the true minimum near 51
       degrees.
     - a row judged by one model
     - None needed. The model puts the load beside C3 at vctrl
       (``filter_impedance``), and the margin falls with it (a test pins
       this). The margin rose because the worst lock point, the one with
       the most Ko at low vctrl, carried the largest held load (up to 0.66
       pF) and carries 0.42 to 0.55 pF read from the ramp.
     - ``tests/test_loop.py::test_varactor_load_costs_phase``; model
       bench
