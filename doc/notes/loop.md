# Closed loop on transistors

The loop bench (`benches/loop.py`) finds the band and control voltage of lock from the oscillator's tuning curve and corrects that point on the whole chip with the pump off. It then enables the pump, lets the loop run for three reference cycles, and moves every later reference edge 120 ps earlier. The step is larger than the lock_typical row's 50 ps, so a loop that does not correct fails that row. At typical the 40 cycles after the step are judged. At slow and fast only ten are run, in the two-run form described below, with the settle bench as the settling run. `loop_cycles.csv` holds every closed-loop cycle, numbered from the step (the lead cycles are -3 to -1).

The phase-domain model (`model/loop.py`) is fitted from block runs at the same corner and started from the transistors' state at the step:

- the phase error at the step edge, less the step
- vcp and vctrl less the C1 plate (`xchip.xfilter.c1top`), each averaged over one oscillator period at the model's start, half a nanosecond before the step edge
- the oscillator's frequency error over the last reference cycle, with vctrl less the C1 plate averaged over the same cycle

The model places its own C1 plate where that mean vctrl gives the measured frequency error through its Ko, so neither its fitted lock voltage nor any absolute filter voltage enters. The fitted parameters and this state are written to `loop_model.json` beside the cycle table.

Two figures compare the model with the transistors over the judged cycles. step_error_pct is the largest difference as a share of the step. loop_gain_ratio is the factor g on the model's Ko whose response best fits the transistor samples in least squares, searched from 0.25 to 4 (a best fit at either end fails the bench). The bench also prints g for the model with its Ko scaled by 0.7 and 1.3 (loop_gain_ratio_ko70, loop_gain_ratio_ko130). These are not rows, but both must fall outside the row's window, or the fit cannot tell a 30 % gain error. In the ten-cycle form the bench fails when either does not.

| row | figure | limit | corners |
|---|---|---|---|
| lock_typical | largest error over cycles 31 to 40 (phase_error_ps) | at most 50 ps | typical |
| lock_count | count_error | 0 | every corner |
| lock_correction | correction_sign | 1 | every corner |
| model_agreement | step_error_pct | at most 20 % | every corner |
| loop_gain_ratio | loop_gain_ratio | 0.85 to 1.15 | every corner |
| power | power_mw | at most 36 mW | typical |

correction_sign is 1 when vcp, read 0.1 ns before the step edge and half a period after it, moves by 1 mV or more in the direction that pulls the error towards zero, -1 when it moves the other way, and 0 when it moves less.

The model that the step is compared with takes the pump's static current (`fit_blocks` in `benches/model.py`), because the judged cycles run at offsets where the transistor loop follows it. Near lock the PFD and pump deliver more, and the settle bench judges that gain on a 20 ps step (`doc/notes/pump_gain.md`).

## Results

Each corner was run once with `signoff sim signoff/chivel.toml loop --corner CORNER` (commits 7086c65 at typical, b72772d at slow, 20911d4 at fast, which differ only in what they print and write and in how the model solves its intervals, to the same answer within 1e-12), schematic netlists with the extracted divider, 200 MHz reference. The slow and fast columns are the 40-cycle form that those corners ran before the change below. The 193.75 MHz column was run with `signoff sim signoff/chivel.toml loop --corner typical --at fref_mhz=193.75` (commit 20911d4), with the rate input set.

| figure | typical | slow | fast | typical, 193.75 MHz |
|---|---|---|---|---|
| lock band, vctrl (V) | 5, 0.6123 | 4, 0.6082 | 7, 0.6500 | 1, 0.6011 |
| pre-run offset from 32 x fref (ppm) | 867 | 1068 | 623 | 840 |
| Ko from the tuning curve (MHz/V) | 468.2 | 457.4 | 456.8 | 447.3 |
| phase error at the step, less the step (ps) | -0.52 | -0.93 | -0.16 | -0.31 |
| frequency error over the last cycle (ppm) | -88.6 | -50.1 | -78.7 | -79.4 |
| vcp, vctrl less the C1 plate (mV) | -0.49, -0.44 | -0.84, -0.84 | -0.13, -0.05 | -0.40, -0.35 |
| error at the step edge (ps) | 119.48 | 119.07 | 119.84 | 119.69 |
| largest error over cycles 31 to 40 (ps) | 18.29 | 18.62 | 23.82 | 19.55 |
| slope over cycles 31 to 40 (ps a cycle) | 0.001 | 0.369 | -0.048 | 0.227 |
| count error, correction sign | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| power (mW) | 17.289 | 14.201 | 20.947 | 17.167 |
| step_error_pct (%) | 4.08 | 7.43 | 4.28 | 4.18 |
| loop_gain_ratio | 1.032 | 1.094 | 1.003 | 1.034 |
| g with Ko x 0.7, x 1.3 | 1.475, 0.794 | 1.563, 0.841 | 1.433, 0.772 | 1.477, 0.795 |
| CPU minutes (tuning, operating point, pre-run, loop, model) | 0.85, 0.08, 1.85, 11.24, 0.24 | 0.75, 0.13, 1.74, 10.89, 0.26 | 0.84, 0.10, 2.06, 12.01, 0.29 | 0.88, 0.08, 2.01, 13.79, 0.26 |
| CPU minutes, whole bench | 14.26 | 13.78 | 15.30 | 17.02 |

The error overshoots the step by 15 to 20 % and turns between cycles 31 and 35. The model overshoots a little further and turns a few cycles later (-21.7 ps at typical, -22.7 ps at slow and -24.4 ps at fast at cycle 39). lock_typical is therefore read at the bottom of the overshoot, not at a static offset.

For comparison, the CI run on commit 0c21ccc used a 40 ps step, started the model from the phase of the edge before the step and a one-cycle frequency estimate on C1, and gave lock_typical 1.31 / 2.10 / 4.88 ps, model_agreement 8.8 / 10.6 / 4.5 %, power 17.3 / 14.2 / 20.9 mW, count error 0 and correction sign 1 (typical / slow / fast), in 15.39 / 15.60 / 15.71 CPU minutes. The bench's CPU time moves with the state of the machine. A repeat at typical on commit 6418ffd gave every figure and every cycle of the table again, in 18.48 CPU minutes (1.02, 0.15, 2.60, 14.38, 0.32 by stage) against 14.26.

The 193.75 MHz run is not part of CI. Four whole-loop runs take about 60 CPU minutes against the loop bench's share of 47, and dropping every pre-run would save only about 2 CPU minutes a run. It is the make target `loop-rate`.

## Ten cycles at slow and fast

A 40-cycle corner costs 13 to 15 CPU minutes here, and the closed loop alone took 24.1 CPU minutes at typical on the slowest machine seen, so slow and fast run the specification's two-run form. The bench takes its corner from `SIGNOFF_CORNER`. At slow and fast the closed loop stops after ten reference cycles past the step (LEAD stays 3), and count_error, correction_sign, step_error_pct, loop_gain_ratio and the two Ko-scaled fits are read over those ten. Settling is left to the settle bench, which runs at every corner. Typical keeps its 40 cycles, because lock_typical reads cycles 31 to 40.

The largest error and the slope are still printed over the last ten judged cycles. At slow and fast these are the first ten after the step, so they are printed as phase_error_cycles_1_10_ps and phase_slope_cycles_1_10_ps, and phase_error_ps stays the 40-cycle figure of lock_typical. The first of those cycles is the step edge itself, so phase_error_cycles_1_10_ps equals initial_error_ps. Note that `signoff sim --corner slow` places every row at slow, and then lists lock_typical as not measured. Under `signoff run` the row stays at typical. Power is still printed, read over the ten cycles.

The short form holds only while the fits with the model's Ko scaled by 0.7 and 1.3 still fall outside 0.85 to 1.15 over the ten cycles. Otherwise the fit cannot tell a 30 % gain error, and that corner must go back to 40 cycles. The bench checks this itself and exits with an error after printing its figures when either fit falls inside the window.

We checked the condition first on the 40-cycle runs below, by refitting `loop_gain_ratio` from `loop_model.json` to the first ten rows of `loop_cycles.csv`. That gave the same four figures at each corner as the committed bench then printed.

| figure | slow, 40 cycles | slow, 10 cycles | fast, 40 cycles | fast, 10 cycles |
|---|---|---|---|---|
| lock band, vctrl (V) | 4, 0.6082 | 4, 0.6082 | 7, 0.6500 | 7, 0.6500 |
| pre-run offset from 32 x fref (ppm) | 1068 | 1068 | 623 | 623 |
| Ko from the tuning curve (MHz/V) | 457.4 | 457.4 | 456.8 | 456.8 |
| phase error at the step, less the step (ps) | -0.93 | -0.93 | -0.16 | -0.16 |
| frequency error over the last cycle (ppm) | -50.1 | -50.1 | -78.7 | -78.7 |
| vcp, vctrl less the C1 plate (mV) | -0.84, -0.84 | -0.84, -0.84 | -0.13, -0.05 | -0.13, -0.05 |
| error at the step edge (ps) | 119.07 | 119.07 | 119.84 | 119.84 |
| error at cycle 9 (ps) | 69.285 | 69.285 | 61.629 | 61.629 |
| largest error over the last ten judged cycles (ps) | 18.62 | 119.07 | 23.82 | 119.84 |
| slope over the last ten judged cycles (ps a cycle) | 0.369 | -5.792 | -0.048 | -6.820 |
| count error, correction sign | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| power (mW) | 14.201 | 14.208 | 20.947 | 20.958 |
| step_error_pct (%) | 7.43 | 1.72 | 4.28 | 4.28 |
| loop_gain_ratio | 1.094 | 0.966 | 1.003 | 0.890 |
| g with Ko x 0.7, x 1.3 | 1.563, 0.841 | 1.380, 0.743 | 1.433, 0.772 | 1.271, 0.684 |
| CPU minutes (tuning, operating point, pre-run, loop, model) | 0.84, 0.13, 1.66, 10.57, 0.14 | 1.08, 0.15, 2.03, 5.04, 0.13 | 0.88, 0.07, 1.73, 11.36, 0.16 | 1.11, 0.08, 2.06, 5.09, 0.14 |
| CPU minutes, whole bench | 13.34 | 8.43 | 14.20 | 8.49 |

Every figure comes from the schematic blocks with the extracted divider at the 200 MHz reference. The 40-cycle columns were run on commit 335c603 and the 10-cycle columns on commit dc602ac, each with `signoff sim signoff/chivel.toml loop --corner CORNER` (with `--out` where two ran side by side). The 40-cycle figures equal those of the results table above.

The short run is the long run's deck with an earlier stop. Compared from the two runs' `loop.raw`, every time point and every saved vector of the short run before its last point equals the long run's exactly, so the lock point, the start state, the model's parameters and every cycle up to cycle 9 are the same. Only the figures read over a different set of cycles move.

The two forms do not give the same g. Over the first ten cycles the transistors correct more slowly than the model, at fast by 1.0 ps against 1.9 ps in the first cycle and by up to 5.1 ps at cycle 6, and the fit reads that lag as a lower gain. Over 40 cycles the transistors' earlier turn outweighs it. g is 0.13 lower at slow and 0.11 lower at fast, and the scaled fits move with it, so each still sits about 1.43 and 0.77 times g. At fast the gated figure now stands 0.040 above the row's 0.85.

The closed loop now runs to 97 ns in place of 247 ns. The decks of the other stages are unchanged, but the 10-cycle runs took 19 to 29 % more CPU in the tuning curve and the pre-run than the 40-cycle runs did, so the machine was busier. The loop stage fell from 10.57 to 5.04 CPU minutes at slow and from 11.36 to 5.09 at fast. Scaled by each corner's pre-run ratio, that is about 4.1 and 4.3 at the load of the 40-cycle runs.

We looked for repeated work in the other stages. The only run that repeats another is the oscillator bench's operating point for the varactor bias guesses (`op_bias`), which is the tuning curve's `op_oscillator` deck with other nodes printed. It costs 0.65 CPU seconds, and sharing it would mean changing `tuning_curve`, which the model, settle and spur benches use too, so it was left. The pre-run and the closed loop's first 35 ns with the pump off are alike but start from different control voltages, so neither can stand in for the other without moving the figures. No other stage was changed.

## Failures met

**Operating point of the whole chip.** With the pump off, vcp, vctrl and the C1 top plate have no DC path, and ngspice's operating point failed ("timestep too small", trouble with vctrl or the pump's common nodes) for some preset voltages, even with a 1 Tohm shunt on every node. The bench now solves the chip first with vctrl held by a source at the lock voltage, which converges in about 12 s, and uses that solution as `.nodeset` for the transient, where only the control nodes and the oscillator and divider kicks are forced by `.ic`.

**Start-up kick moved the common mode.** The first kick set the tank at 0.55 vdd and 0.45 vdd, a common mode of 0.6 V against the operating point's 0.685 V. The AC-coupled varactor gates and divider inputs then settled for tens of nanoseconds, and the frequency drifted by 0.2 % during the run. The kick is now ±20 mV about the operating point's own common mode.

**Tail gate settled slowly.** The oscillator's tail mirror gate was filtered by 10 kohm of rppd. As the swing built up, the tail drain's ripple pulled the gate down by 7 mV over 20 to 30 ns, and the frequency rose by 0.5 % over 60 ns. At 1 kohm the gate settles within about 15 ns. The tuning-curve ramp now starts 14 ns after the kick, and the pump is enabled no earlier than 34 ns.

**Lock point predicted 0.5 % low.** The oscillator bench drives vctrl from an ideal source. In the chip vctrl sees only the filter at RF, and the tank couples onto it through the varactors (about 60 mV peak to peak at vctrl). At the same mean vctrl the chip ran 0.5 % faster than the bench. The first closed-loop run started from the bench's point, spent its 40 cycles pulling in that error and ended 796 ps off. The bench now corrects the control voltage on the whole chip until the free-running oscillator is within 300 ppm of 32 times the reference, and only then applies the step.

**Dummy node did not follow vcp.** In that first run the pump's dummy node wandered up to 0.1 V from vcp, because the buffer could return only about 20 uA while the idle side put 200 uA onto it. A buffer with 1:6 output mirrors and a 5 pF dominant pole tracked better on the pump testbench, but it did not change the closed-loop result below, and the chip keeps the first buffer (`doc/notes/charge_pump.md`).

**Loop tracked a drifting oscillator.** With the lock point corrected and the 40 ps step applied, the first loop at typical ended with fb 74.7 ps ahead of ref over cycles 30 to 39 (26 ps at slow), and the error was still growing at the end of the run. We first took it for a static offset, about 3 uA of steady current into vcp, but neither the pump testbench nor the oscillator's vctrl current explained that. A run of the same deck to 360 ns with the inner nodes saved showed the varactor gate bias falling by 33 mV over about 250 ns after start-up, and the loop following the 0.3 % frequency ramp that it caused; 2.4 uA was still leaving C1 at the end, which was the integrator at work. The oscillator's bias now settles within about 25 ns of start-up (`doc/notes/vco.md`). The same bench at typical then gave 6.2 ps over cycles 30 to 39 with a slope of -0.44 ps per cycle, still falling along the loop's own slow tail set by the R1 C1 zero. The bench now prints that slope as phase_slope_ps, so that an unsettled run shows.

**Operating point with the new oscillator bias.** After the varactor bias gained its follower, the whole chip's operating point at typical ran for over ten minutes in ngspice's transient fallback, where it had converged in about 12 s. Guesses at the varactor bias nodes (gatep, gaten, vgate, vref, vlow, the mirror gate and the diode) from an operating point of the oscillator bench at the lock band bring it back to about 15 s. A guess at every oscillator node, the bank's switch nodes among them, failed again, so only the bias nodes are given. At slow and fast, stepping still failed, and for a while the bench bounded ngspice's transient fallback to 5 ns and took that snapshot of the running chip as its guesses. The next item replaced it.

**vctrl read at the reference edges.** The cycle table and the lock plot took vctrl at each reference edge. vctrl carries the varactors' 12.8 GHz current (about 78 mV peak to peak), and at lock that ripple is locked to the reference, so each edge reads it at a phase that slides only while the frequency is off. At typical the edge readings swung from 0.526 V to 0.487 V and back up to 0.538 V, which looked like the loop chasing a drift. A second run at slow with the bias, filter and pump nodes saved showed the oscillator's bias nodes flat after 35 ns and its frequency following the 10 ns mean of vctrl within 20 ppm of Ko times the change. The table and plot now hold the mean of vctrl over each reference cycle: at typical it rises from 0.527 V to 0.532 V by cycle 6 and returns to 0.527 V, a plain step response.

**Slow corner.** At slow the error falls from 40 ps to 19 ps at cycle 20, rises again to 26 ps at cycle 35 and is 24.6 ps at cycle 39. Over the last ten cycles the run sits at the turn of that swing, so the slope there (-0.003 ps a cycle) is no sign of a settled offset. Over the same run the C1 plate rose by 2.3 mV in the first 100 ns of the loop and by 0.7 mV in the last 100 ns, so the integrator had not finished either. The pump testbench gives 14 ps of static offset at vdd/2 at slow. Whether the run ends there is not yet shown, and lock_typical is judged at typical alone. With the step now applied after three closed-loop cycles from a start 31 ppm off, the error falls from 40.7 ps to 11.9 ps at cycle 26 and is back at 15.7 ps at cycle 39, rising by 0.1 ps in the last cycle. It looks like the ringing described below, swinging about 14 ps, which is the pump testbench's static offset at slow. The run has not settled within its 40 cycles.

**Operating point at the fast corner.** At ff, 1.26 V, -40 C gmin and source stepping failed on the whole chip's operating point with vctrl held, and from the bounded fallback's snapshot the first pre-run's own operating point stopped with "timestep too small" and NaN at every node, naming xchip.xbias.enb. The bias was not at fault. The snapshot put the tank's instantaneous voltage where the kick expects its common mode, but a clean guess did not help either: the pre-run's operating point still failed from the guesses of a converged solution. What mattered was the shunt on every node. With `rshunt` at 1 Tohm the operating point fails at fast, at 100 Gohm it converges after dynamic gmin stepping (8 s), and at 10 Gohm it converges directly (1 s). The dividers' and the PFD's dynamic nodes and the floating control nodes are then no longer left to leakage, which at -40 C is too small to fix them. The bench now shunts every node by 10 Gohm in every deck. That leaks at most 0.13 nA from a control node, or a few femtoseconds of static phase error against 200 uA. The held operating point converges in 3 to 6 s at all three corners without the fallback, so its tank common mode is a true one at slow and fast too.

**Step from the predicted lock point.** The step used to be applied at the first edge after the pump was enabled, from a start that a pre-run had put within 300 ppm, so the model would have been judged on an unknown start. The step is now applied after three closed-loop cycles, and the state before it is measured. After a correction that no pre-run checks, the reference edges are placed where the feedback edges will fall at the target frequency. Without that, the typical run started the pump on a 10.6 ps error and stepped with -9.8 ps and -234 ppm already in the loop.

**Time step.** A loop run at the fast corner with a 4 ps largest step instead of 3 ps took 12.5 CPU minutes against 11.6, and its feedback edges were 23 ps away from the 3 ps run's before the pump was enabled (about 660 ppm over 35 ns), because trapezoidal integration of the tank at 39 points a cycle pulls the frequency. The pre-runs would correct that offset, but there is no time to gain, so the step stays at 3 ps.

**Residual ringing from the pump's dummy node.** At the fast corner the phase error after the step rings between -7.2 ps and +0.2 ps with a period of about 18 reference cycles and does not decay between cycles 17 and 35 (-7.21 ps at both). The step response of this loop (about 1.6 MHz natural frequency, damping near 1) has no such ringing. A repeat of the same deck with more nodes saved (4 ps step, so 23 ps offset in start phase) showed the cycle mean of the pump's dummy node swinging by ±50 mV with the same period, and vcp's cycle mean following by about ±8 mV while the C1 plate moved smoothly by 7 mV. The oscillator's bias nodes (vgate, gatep, gaten, tail, ibn_vco) moved by under 1 mV. The ringing is therefore the open dummy-tracking item of the pump (`doc/notes/charge_pump.md`), not the oscillator. Typical swings the same way, from 1.0 ps at cycle 22 to 8.6 ps at cycle 34.

**Model agreement and the pump's replica loop.** Once the bench compared its step response with the phase-domain model started from the state before the step, the first typical run differed by 61 % of the step. The model had been fitted with 4.3 pF of varactor load, because the varactor's AC measurement still saw the filter that the vco bench now places before vctrl; measured without the filter it is 0.37 pF, and the difference fell to 25 %. The rest was the transistor loop ringing faster than the model, which followed the pump's replica loop (`doc/notes/charge_pump.md`). With the replica capacitor returned to vcp, the CI run on commit 5b3f63f gave 9.3 / 10.4 / 7.0 % (typical / slow / fast), lock errors of 1.05 / 1.48 / 3.04 ps over cycles 31 to 40 with slopes under 0.08 ps a cycle, and 21 CPU minutes a corner. One pre-run now corrects the lock point, since the chip runs 770 to 1250 ppm from the vco bench's curve at every corner and the correction along the bench's slope lands within about 110 ppm, which the state before the step records.

**Step smaller than the row.** The 40 ps step was smaller than lock_typical's 50 ps, so a loop that never corrected would still have passed that row. The step is now 120 ps. A patched copy of the bench that disables the pump half a reference period before the step edge was run once by hand at typical (`signoff sim signoff/chivel.toml loop --corner typical` in a copy of commit 20911d4 with that patch). The error drifted from 119.46 ps at the step edge to 133.10 ps at cycle 39 with the frequency error left at the step, so lock_typical read 133.10 ps against 50. correction_sign was 0 (vcp moved by under 1 mV), step_error_pct was 129.09 %, no loop gain between 0.25 and 4 fitted the response, and the bench exited with an error after printing its figures.

**Model started from an estimate on C1.** The model used to start from the phase error of the edge before the step and a one-cycle frequency estimate placed on C1, with vcp and vctrl at the C1 voltage. The design review found that setting that estimate to zero moved model_agreement from 9.3 to 17.5 % at typical, so the start rather than the model set the figure, and that a start from absolute filter voltages turns a 3 MHz error in the model's fitted lock point into 18 % of disagreement. The model now starts from the offset-free state above. The starts were compared on the saved runs (typical from the repeat on 6418ffd) by recomputing the model from `loop_model.json` and `loop.raw` with the bench's own functions (no new simulation):

| start of the model | typical | fast | typical at 193.75 MHz |
|---|---|---|---|
| offset-free state (the bench) | 4.08 %, g 1.032 | 4.28 %, g 1.003 | 4.18 %, g 1.034 |
| offset-free, frequency error set to zero | 6.32 %, g 0.954 | 6.14 %, g 0.941 | 6.19 %, g 0.968 |
| offset-free, vcp and vctrl set to the C1 plate | 4.57 %, g 1.041 | 4.18 %, g 1.008 | 5.12 %, g 1.051 |
| previous start | 4.58 %, g 1.039 | 4.40 %, g 1.007 | 5.12 %, g 1.050 |
| previous start, frequency error set to zero | 5.78 %, g 0.961 | 6.22 %, g 0.944 | 5.39 %, g 0.985 |

At the step the loop is now within 0.9 ps and 90 ppm of rest, so the starts differ by about 2 % of the step at most. The frequency error is the term that matters.

**Largest difference blind to a gain error.** On the same runs, the model with its Ko scaled by 1.3 differs from the transistors by at most 14.69 % of the step at typical and 16.27 % at fast, inside model_agreement's 20 %, and with Ko scaled by 0.7 by 23.01 % and 20.85 % (15.13 and 23.23 % at 193.75 MHz). A 30 % error in Ko or Icp can therefore pass model_agreement. The fitted loop-gain ratio tells them apart (1.433 and 0.772 at fast), and it is now a row of its own.

**Matrix exponentials on threaded BLAS.** The model solved each interval between pump edges with scipy's matrix exponential. With OpenBLAS on its default eight threads a 40-cycle response cost about 5 CPU seconds (1.5 s of wall time), against 0.02 s on one thread, because the threads spin on the 5 x 5 products. A loop-gain fit needs about 40 responses. The intervals are now solved in closed form on the filter's three modes, which agrees with the matrix exponential to 1e-12 and costs 0.03 CPU seconds a response with the threads left on. The model stage stays at 0.24 to 0.29 CPU minutes with the three fits.

## Still open

- The pre-run finds the chip 620 to 1070 ppm from the vco bench's curve, and after the correction 50 to 90 ppm of frequency error is left at the step. The model starts from it, so it costs no agreement, but the loop is not at rest when stepped.
- At fast, loop_gain_ratio over the ten cycles is 0.890, 0.040 above the row's lower limit, because the transistors' first corrections lag the model's. The lag is not traced yet.
- g for the model with Ko x 1.3 is 0.794 at typical over 40 cycles, and 0.743 at slow and 0.684 at fast over ten. At slow over 40 cycles it had been 0.841, only 0.009 below the window.
- The 193.75 MHz run is outside CI (`make loop-rate`).

**A 4 ps step cap to pay for the 120 ps step.** The CI run on commit 2ba01f6 took 17.5 / 18.0 / 18.4 CPU minutes for the loop bench (closed loop 13.6 / 14.1 / 14.6), and the 3 ps cap binds almost everywhere (82833 points over 247 ns at typical). With a 4 ps cap (a copy of 2ba01f6, the three corners run side by side) the points fell by 17 to 25 %, but the CPU minutes fell by less than the spread between repeats of one run (15.9 / 13.9 / 17.1), and the start moved: the pre-run offset read 192 / 134 / -8 ppm against 867 / 1068 / 623 ppm, the lead cycles ended 140 / 120 / -50 ppm off, and lock_typical read 25.74 ps against 18.29 ps at typical (model_agreement 5.14 / 7.76 / 6.08 %, loop_gain_ratio 1.019 / 1.074 / 0.947). The cap was kept at 3 ps, and the time was found in the faults instead.

