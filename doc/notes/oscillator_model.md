# Oscillator and divider models

The settle bench (`benches/settle.py`) runs the bias, PFD, charge pump and loop filter on transistors around two Verilog-A models, which OpenVAF compiles into `build/osdi/` (`make osdi`). The models keep every 6.4 GHz node out of the loop run, so the step is set by the PFD edges and 1.5 us of settling costs about two CPU minutes.

## Models

The oscillator (`models/vco.va`, module `vco_model`) runs at f0 + ko·V(vctrl). Its phase is integrated on the `phase` node in radians ahead of ftarget·t, so the node stays within tens of radians in lock where the whole phase would reach 60,000 radians in 1.5 us. The outputs are a differential sine of the fitted amplitude about the fitted common mode, each side behind rout. The model loads vctrl with a fixed capacitance, cvar. The settle bench measures the varactor load at the vctrl where its own run settles and gives it to the model (`doc/notes/settle.md`), so the filter sees the chip's load at the lock point. The chip's load falls as vctrl rises (0.65 pF at 0.40 V and 0.29 pF at 0.70 V at slow, band 5), and the model keeps the lock point's value through the whole acquisition.

| parameter | meaning | value in the settle bench |
|---|---|---|
| ftarget | frequency that the phase node is taken against | 32 x fref |
| f0, ko | frequency at vctrl = 0 and gain | fitted at the corner |
| amplitude, common | differential peak and common mode of the outputs | fitted at the corner |
| cvar | load on vctrl | measured at the run's lock point |
| rout | output resistance of each side | 10 ohm |

The divider (`models/divider.va`, module `divider_model`) reads the oscillator's phase node and gives vdd/2·(1 + tanh(k·sin(2π·ftarget·t/32 + phase/32 - θd))), with k = 30 (an edge of about 50 ps). Its output drives the PFD's fb through two inverters, as the reference pin is driven. θd is a fixed phase offset in radians of the divided output. The settle bench leaves it at 0, because the start value of the phase node is chosen for the intended first error whatever θd is, and nothing else in the loop run reads the oscillator's phase. A nonzero θd would only shift the phase node.

Neither model uses an event function, since OpenVAF compiles cross, timer, transition, idtmod and absdelay but does not run them correctly. The divider's edges carry no breakpoint, so the model bounds the time step with `$bound_step` to half the time left to its next edge and to 2 ps at the edge itself.

## Fit at each corner

The bench fits the models at its own corner and reference before the settling run:

- The lock band and lock vctrl come from `search_lock` in `model/oscillator.py`, which sweeps vcp over the control window on the transistor oscillator with its divider load. The first band tried and the chosen band get a curve, and every other band that a search window can count is read at the preset level (0.42 vdd) from a short run.
- f0 and ko are a least-squares line through the tuning-curve points within 0.1 V of the lock vctrl, which covers the path from the preset to lock.
- The amplitude and common mode are read from the same run where vctrl is within 25 mV of the lock point.
- cvar is the load that `varactor_loads` in `benches/model.py` measures, in the band that the run starts in and at the vctrl where the moved line meets the target.

The divider chain's delay is not modelled. It is a loop delay of a few hundred picoseconds, under 0.5 degrees at the loop bandwidth. The bench used to fit θd from a short run of the transistor dividers, which changed no figure (`doc/notes/settle.md`).

The tuning curves are taken with vcp driven by a source and vctrl behind the loop filter cell with its preset off, so vctrl carries the varactors' 12.8 GHz current through R3 and C3 as it does in the chip. Each point is read on a rise and a fall of vcp and taken at zero vctrl rate. Only the varactor load is measured with vctrl held by a source (an AC analysis at the oscillator bench's operating point, with the filter removed). The curves still run below the chip, because their reads begin 6 ns after start-up while the varactor bias is still settling. The loop bench's pre-run finds the chip 620 to 1070 ppm off the curve (`doc/notes/loop.md`), and a curve read from a 24 ns start lies 400 ppm higher at 0.6 V (`doc/notes/vco.md`).

## Settling run

The settle bench's start, solver, run length, own zero-charge offset and acquisition check are described in `doc/notes/settle.md`. The results below are those of the first settle bench, which ran 1.5 us from a 1 ns lag in the band nearest vdd/2 with the default reltol.

## Results

`signoff sim signoff/chivel.toml settle --corner CORNER --at fref_mhz=F`, on the schematic of every transistor block, with the models fitted in the same run.

| corner | fref | band | lock vctrl | f0 | Ko | amplitude | θd as delay | first error | phase_error_ps | phase_slope_ps | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 200 MHz | 6 | 0.563 V | 6.0822 GHz | 564.8 MHz/V | 0.852 V | 38.3 ps | 955 ps | 338.7 | -21.6 | 3.71 min |
| typical | 193.75 MHz | 1 | 0.646 V | 5.8685 GHz | 512.4 MHz/V | 0.827 V | 18.3 ps | 1036 ps | 196.3 | -45.1 | 4.66 min |
| slow | 200 MHz | 6 | 0.573 V | 6.0811 GHz | 555.2 MHz/V | 0.878 V | 117.5 ps | 995 ps | 349.4 | 9.0 | 3.54 min |
| slow | 193.75 MHz | 2 | 0.608 V | 5.8927 GHz | 502.7 MHz/V | 0.852 V | 93.2 ps | 1030 ps | 285.6 | -14.5 | 3.56 min |
| fast | 200 MHz | 6 | 0.647 V | 6.0172 GHz | 590.2 MHz/V | 0.851 V | 20.3 ps | 1002 ps | 289.3 | 34.4 | 3.62 min |
| fast | 193.75 MHz | 2 | 0.602 V | 5.8688 GHz | 552.1 MHz/V | 0.832 V | 4.4 ps | 953 ps | 292.9 | 28.5 | 4.05 min |

f0 is the line's frequency at vctrl = 0, not a frequency the oscillator reaches. θd was then fitted from a run of the transistor dividers and printed as divider_delay_ps. No run printed settling_us, so none stayed within 50 ps over its last ten cycles. The CPU minutes include the fit (about 1.2 to 1.6 minutes for the tuning curves and the divider run) and vary by up to 25% between repeats of the same run on the shared machine.

The loop does not settle at any corner or reference from a 1 ns start, so lock_settled is not met. After the first overshoot it falls into a limit cycle with peaks of 200 to 350 ps at the PFD and vctrl swinging by about ±0.12 V (a period of about 180 ns at typical, 200 MHz), and holds it to the end of the run. The cause is in the charge pump (`doc/notes/charge_pump.md`). Two hand runs of the typical decks, not repeated in CI, bound it:

- From a start 4 ps from lock (typical, 200 MHz, 600 ns), with only the landing's frequency error, the same loop settled within 50 ps after 0.25 us and ended at 6.6 ps.
- With the behavioural pump of `benches/behavioural/charge_pump.sp` in place of the transistor pump (typical, 193.75 MHz, 800 ns), the loop acquired from the 1 ns start within 0.2 us and held -20 to -26 ps after 0.6 us, with the mean vctrl at 0.647 V against the model's own lock point of 0.646 V.

## Failures met

**Step held at 1 ps.** The first settling deck had `.tran 1p` with no maximum step, and ngspice then takes the print step as the largest step. 60 ns took 139 s. The deck now gives a 1 ns maximum and the divider model bounds the step near its own edges. Over the first ten cycles of a 1 ns start the phase errors agree with the 1 ps run within 5 ps, and 60 ns takes about 5 s.

**Falling edge in one step.** The first bound covered only the rising edges of the divider model. A falling edge was then taken in one 450 ps step, and at 82 ns the run stopped with timestep too small in the first inverter of the reference driver. The bound now covers both edges.

**Cost of the feedback loads.** A tspc_div4 on ref and on fb made the run 30% dearer. They are replaced by 4 fF estimates of their clock inputs.

## Reference started after the divider's first edge

With the pump's limit cycle mended, every settle run failed with a slip. The reference source first rose one period after the start, while the divider model's first edge came at about 1 ns, so the PFD paired each feedback edge with the reference edge after it and started on a 4 ns DN error in place of the intended 1 ns UP error. The loop then passed half a period and the phase-error pairing refused the run. The reference now rises at 0 s. In the CI run on commit 5b3f63f every corner and reference then settled within 0.26 to 0.44 us from the 1 ns start and ended at 0.94 to 4.58 ps (lock_settled), at 4 to 5.4 CPU minutes a run.
