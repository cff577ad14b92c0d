# Closed loop on transistors

The loop bench (`benches/loop.py`) finds the band and control voltage of lock from the oscillator's tuning curve, corrects that point on the whole chip with the pump off, and then closes the loop for 40 reference cycles after a 40 ps reference phase step. This note keeps the failures met while bringing it up at typical.

## Failures met

**Operating point of the whole chip.** With the pump off, vcp, vctrl and the C1 top plate have no DC path, and ngspice's operating point failed ("timestep too small", trouble with vctrl or the pump's common nodes) for some preset voltages, even with a 1 Tohm shunt on every node. The bench now solves the chip first with vctrl held by a source at the lock voltage, which converges in about 12 s, and uses that solution as `.nodeset` for the transient, where only the control nodes and the oscillator and divider kicks are forced by `.ic`.

**Start-up kick moved the common mode.** The first kick set the tank at 0.55 vdd and 0.45 vdd, a common mode of 0.6 V against the operating point's 0.685 V. The AC-coupled varactor gates and divider inputs then settled for tens of nanoseconds, and the frequency drifted by 0.2 % during the run. The kick is now ±20 mV about the operating point's own common mode.

**Tail gate settled slowly.** The oscillator's tail mirror gate was filtered by 10 kohm of rppd. As the swing built up, the tail drain's ripple pulled the gate down by 7 mV over 20 to 30 ns, and the frequency rose by 0.5 % over 60 ns. At 1 kohm the gate settles within about 15 ns. The tuning-curve ramp now starts 14 ns after the kick, and the pump is enabled no earlier than 34 ns.

**Lock point predicted 0.5 % low.** The oscillator bench drives vctrl from an ideal source. In the chip vctrl sees only the filter at RF, and the tank couples onto it through the varactors (about 60 mV peak to peak at vctrl). At the same mean vctrl the chip ran 0.5 % faster than the bench. The first closed-loop run started from the bench's point, spent its 40 cycles pulling in that error and ended 796 ps off. The bench now corrects the control voltage on the whole chip until the free-running oscillator is within 300 ppm of 32 times the reference, and only then applies the step.

**Dummy node did not follow vcp.** In that first run the pump's dummy node wandered up to 0.1 V from vcp, because the buffer could return only about 20 uA while the idle side put 200 uA onto it. A buffer with 1:6 output mirrors and a 5 pF dominant pole tracked better on the pump testbench, but it did not change the closed-loop result below, and the chip keeps the first buffer (`doc/notes/charge_pump.md`).

## Still open

**Static phase error of 75 ps at typical.** With the lock point corrected and the 40 ps step applied, the loop settles with fb 75 ps ahead of ref at typical (74.7 ps over cycles 30 to 39) and 26 ps ahead at slow. That is a net charge of about 15 fC a cycle, or 3 uA of steady current into vcp. The pump testbench gives an offset of 3 to 10 ps of the other sign at these control voltages, and the oscillator draws only 0.18 uA from an ideal source on vctrl, so neither explains it. With the behavioural oscillator in place of the transistor one, the same pump, PFD and dividers settled within 10 ps (`doc/notes/loop_swap.md`). The cause is not yet found, and lock_typical is listed as missed.

**Operating point at the fast corner.** At ff, 1.26 V, -40 C the whole chip's operating point does not converge even with vctrl held by a source (ngspice gives up with trouble at the tank node). The loop bench therefore gives no figure at the fast corner, and lock_count and lock_correction are listed there.
