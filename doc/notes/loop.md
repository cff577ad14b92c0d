# Closed loop on transistors

The loop bench (`benches/loop.py`) finds the band and control voltage of lock from the oscillator's tuning curve and corrects that point on the whole chip with the pump off. It then enables the pump, lets the loop run for three reference cycles, and moves every later reference edge 40 ps earlier. The phase error and the oscillator's frequency error over the cycle just before the step are printed (`step_phase_ps`, `step_frequency_ppm`), so that the phase-domain model can start from the same state, and the 40 cycles after the step are judged. `loop_cycles.csv` holds every closed-loop cycle, numbered from the step (the lead cycles are -3 to -1). This note keeps the failures met while bringing the bench up.

## Results

Each corner was run once with `signoff sim signoff/chivel.toml loop --corner CORNER` on schematic netlists, 200 MHz reference, 3 ps largest step. The lead cycles' state is printed as step_phase_ps and step_frequency_ppm.

| figure | typical | slow | fast |
|---|---|---|---|
| lock band, vctrl (V) | 6, 0.5236 | 6, 0.5368 | 6, 0.6131 |
| last pre-run offset (ppm) | -302, then corrected | 31 | 156 |
| Ko from the tuning curve (MHz/V) | 555.9 | 560.1 | 581.4 |
| phase error before the step (ps) | 0.41 | 0.25 | -0.84 |
| frequency error before the step (ppm) | -104.4 | -93.6 | -11.3 |
| error at the step edge (ps) | 40.90 | 40.69 | 39.18 |
| largest error over cycles 31 to 40 (ps) | 8.63 | 15.74 | 7.21 |
| slope over cycles 31 to 40 (ps a cycle) | -0.164 | 0.339 | -0.120 |
| count error, correction sign | 0, 1 | 0, 1 | 0, 1 |
| power (mW) | 14.55 | 11.75 | 17.40 |

The lock transient at typical is in `doc/plots/lock_typical.png`. No run settles within its 40 cycles (see the ringing below), so the slope is printed but does not show settling.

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

## Still open

- The ringing above sets lock_typical and the slope over the last ten cycles, so phase_slope_ps is no measure of settling while it lasts.
- The first pre-run lands 3100 to 3800 ppm off the target at every corner, because the tuning curve is taken with vctrl held by an ideal source. Once the tuning curve reaches vctrl through R3 and C3, one pre-run will usually serve, which saves about 2 CPU minutes a corner.
- The model's response to the same step is not yet compared with the transistors (model_agreement).

**Model agreement and the pump's replica loop.** Once the bench compared its step response with the phase-domain model started from the state before the step, the first typical run differed by 61 % of the step. The model had been fitted with 4.3 pF of varactor load, because the varactor's AC measurement still saw the filter that the vco bench now places before vctrl; measured without the filter it is 0.37 pF, and the difference fell to 25 %. The rest was the transistor loop ringing faster than the model, which followed the pump's replica loop (`doc/notes/charge_pump.md`). With the replica capacitor returned to vcp, the CI run on commit 5b3f63f gave 9.3 / 10.4 / 7.0 % (typical / slow / fast), lock errors of 1.05 / 1.48 / 3.04 ps over cycles 31 to 40 with slopes under 0.08 ps a cycle, and 21 CPU minutes a corner. One pre-run now corrects the lock point, since the chip runs 770 to 1250 ppm from the vco bench's curve at every corner and the correction along the bench's slope lands within about 110 ppm, which the state before the step records.
