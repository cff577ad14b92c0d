# Closed loop on transistors

The loop bench (`benches/loop.py`) finds the band and control voltage of lock from the oscillator's tuning curve, corrects that point on the whole chip with the pump off, and then closes the loop for 40 reference cycles after a 40 ps reference phase step. This note keeps the failures met while bringing it up at typical.

## Failures met

**Operating point of the whole chip.** With the pump off, vcp, vctrl and the C1 top plate have no DC path, and ngspice's operating point failed ("timestep too small", trouble with vctrl or the pump's common nodes) for some preset voltages, even with a 1 Tohm shunt on every node. The bench now solves the chip first with vctrl held by a source at the lock voltage, which converges in about 12 s, and uses that solution as `.nodeset` for the transient, where only the control nodes and the oscillator and divider kicks are forced by `.ic`.

**Start-up kick moved the common mode.** The first kick set the tank at 0.55 vdd and 0.45 vdd, a common mode of 0.6 V against the operating point's 0.685 V. The AC-coupled varactor gates and divider inputs then settled for tens of nanoseconds, and the frequency drifted by 0.2 % during the run. The kick is now ±20 mV about the operating point's own common mode.

**Tail gate settled slowly.** The oscillator's tail mirror gate was filtered by 10 kohm of rppd. As the swing built up, the tail drain's ripple pulled the gate down by 7 mV over 20 to 30 ns, and the frequency rose by 0.5 % over 60 ns. At 1 kohm the gate settles within about 15 ns. The tuning-curve ramp now starts 14 ns after the kick, and the pump is enabled no earlier than 34 ns.

**Lock point predicted 0.5 % low.** The oscillator bench drives vctrl from an ideal source. In the chip vctrl sees only the filter at RF, and the tank couples onto it through the varactors (about 60 mV peak to peak at vctrl). At the same mean vctrl the chip ran 0.5 % faster than the bench. The first closed-loop run started from the bench's point, spent its 40 cycles pulling in that error and ended 796 ps off. The bench now corrects the control voltage on the whole chip until the free-running oscillator is within 300 ppm of 32 times the reference, and only then applies the step.

**Dummy node did not follow vcp.** In that first run the pump's dummy node wandered up to 0.1 V from vcp, because the buffer could return only about 20 uA while the idle side put 200 uA onto it. A buffer with 1:6 output mirrors and a 5 pF dominant pole tracked better on the pump testbench, but it did not change the closed-loop result below, and the chip keeps the first buffer (`doc/notes/charge_pump.md`).

**Loop tracked a drifting oscillator.** With the lock point corrected and the 40 ps step applied, the first loop at typical ended with fb 74.7 ps ahead of ref over cycles 30 to 39 (26 ps at slow), and the error was still growing at the end of the run. We first took it for a static offset, about 3 uA of steady current into vcp, but neither the pump testbench nor the oscillator's vctrl current explained that. A run of the same deck to 360 ns with the inner nodes saved showed the varactor gate bias falling by 33 mV over about 250 ns after start-up, and the loop following the 0.3 % frequency ramp that it caused; 2.4 uA was still leaving C1 at the end, which was the integrator at work. The oscillator's bias now settles within about 25 ns of start-up (`doc/notes/vco.md`). The same bench at typical then gave 6.2 ps over cycles 30 to 39 with a slope of -0.44 ps per cycle, still falling along the loop's own slow tail set by the R1 C1 zero. The bench now prints that slope as phase_slope_ps, so that an unsettled run shows.

**Operating point with the new oscillator bias.** After the varactor bias gained its follower, the whole chip's operating point at typical ran for over ten minutes in ngspice's transient fallback, where it had converged in about 12 s. Guesses at the varactor bias nodes (gatep, gaten, vgate, vref, vlow, the mirror gate and the diode) from an operating point of the oscillator bench at the lock band bring it back to about 15 s. A guess at every oscillator node, the bank's switch nodes among them, failed again, so only the bias nodes are given. At slow and fast, stepping still fails. ngspice then falls back to a transient of 10 us in 100 ns steps, which did not finish in over ten minutes on the running oscillator, so the bench bounds it to 5 ns in 10 ps steps. That leaves a snapshot of the chip 5 ns into start-up (at slow, vgate still at 0.65 V) as the guesses for each run's own operating point, which then converges at slow and fails at fast.

**vctrl read at the reference edges.** The cycle table and the lock plot took vctrl at each reference edge. vctrl carries the varactors' 12.8 GHz current (about 78 mV peak to peak), and at lock that ripple is locked to the reference, so each edge reads it at a phase that slides only while the frequency is off. At typical the edge readings swung from 0.526 V to 0.487 V and back up to 0.538 V, which looked like the loop chasing a drift. A second run at slow with the bias, filter and pump nodes saved showed the oscillator's bias nodes flat after 35 ns and its frequency following the 10 ns mean of vctrl within 20 ppm of Ko times the change. The table and plot now hold the mean of vctrl over each reference cycle: at typical it rises from 0.527 V to 0.532 V by cycle 6 and returns to 0.527 V, a plain step response.

**Slow corner.** At slow the error falls from 40 ps to 19 ps at cycle 20, rises again to 26 ps at cycle 35 and is 24.6 ps at cycle 39. Over the last ten cycles the run sits at the turn of that swing, so the slope there (-0.003 ps a cycle) is no sign of a settled offset. Over the same run the C1 plate rose by 2.3 mV in the first 100 ns of the loop and by 0.7 mV in the last 100 ns, so the integrator had not finished either. The pump testbench gives 14 ps of static offset at vdd/2 at slow. Whether the run ends there is not yet shown, and lock_typical is judged at typical alone.

## Still open

**Operating point at the fast corner.** At ff, 1.26 V, -40 C gmin and source stepping fail on the whole chip's operating point, even with vctrl held by a source and the bias guesses above. From the bounded transient fallback's snapshot the first pre-run's own operating point stops with timestep too small at xchip.xbias.enb. The loop bench therefore gives no figure at the fast corner, and lock_count and lock_correction are listed there.
