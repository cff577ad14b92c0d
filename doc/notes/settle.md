# Settle bench

The settle bench (`benches/settle.py`) closes the loop on the transistor bias, PFD, charge pump and loop filter around the oscillator and divider models of `doc/notes/oscillator_model.md`, fitted at the bench's own corner and reference. Each run makes one closed-loop transient, and it serves three purposes:

- the settled phase error at the PFD (the lock_settled row),
- the acquisition time from the worst landing of the band search, held against the acquisition model that the lock_time row rests on,
- the zero-charge offset of the same blocks at the settled vcp, held against the settled error.

## Start of the run

The band search ends with vctrl preset to vdd/2 in whatever band it chose, so the loop starts from that band's frequency error. The bench rebuilds this corner's band table as the model bench does (the committed typical table scaled to the measured lock band) and runs the search of `model/band_table.py` over 16 sampling phases. The landed band with the largest frequency error at vdd/2 sets the start. The oscillator model keeps its fitted Ko and is moved so that it runs at that frequency at vdd/2, because at a given frequency Ko depends on the varactor and the corner but not on the band.

The phase at the release is the slower of a 1 ns lag and a 1 ns lead, as the acquisition model judges them, since the model bench also keeps its slowest start. For a lead the reference's first edge is delayed by 2 ns, so that the first feedback edge reaches the PFD first and is read as a lead. The preset is released and the pump enabled at 1.5 reference periods.

The run lasts until the model's error, from the same start, has come within 0.5 ps of its final value, and then ten cycles more. A run is never shorter than 1.3 times the model's acquisition time plus ten cycles, so that an acquisition up to 30 % slower than the model's is still measured. The model tracks the transistors closely (at typical and 200 MHz the two errors stay within 30 ps of each other through an overshoot of 278 ps), so its tail sets the length well.

## Solver

The run uses trap with reltol 1e-4 and a 1 ns step cap, while the divider model bounds the step near its own edges. In lock the pump's charge per cycle is a fraction of a femtocoulomb, and the default reltol was not fine enough for it:

| solver (typical, 200 MHz, 1.5 us from a 1 ns lag) | CPU of the closed loop | charge scatter | mean settled error |
|---|---|---|---|
| trap, default reltol, 1 ns cap | 129 s | ±0.38 fC | 3.54 ps |
| trap, reltol 1e-4, 1 ns cap | 219 s | ±0.13 fC | 6.70 ps |

The scatter is the largest departure of a cycle's charge from the mean over the last 20 cycles. The own offset at the same vcp is 7.07 ps, so the default tolerance put the settled error 3.5 ps low. Both runs were hand runs of the bench's deck with a current probe added (`build/explore` decks, not kept).

The tighter tolerance costs 1.7 times the CPU for the same length of run. It is paid for by ending the run when the model says the error is static, which is 0.85 to 1.25 us after the release where the old run lasted 1.5 us.

## Own zero-charge offset

After the closed-loop run the bench holds the same bias, PFD, pump and filter instances, with the same clock loads and the varactor's 0.3 pF, at the settled vcp (the mean over the last ten cycles). Both PFD inputs come from pulse sources through the reference's driver, and the servo of `model/pump.py` moves the feedback edge each cycle to cancel the charge into vcp. The offset is read over the last three of six cycles, as the pump bench reads it, with the pump current measured at the same vcp as the servo's slope.

## Acquisition model

The acquisition model of `model/acquisition.py` is run from the same start. Its pump is ideal, with the mean of the UP and DN currents measured at the settled vctrl and the rate input as in the run. The filter values come from the filter cell's admittance at 1 kHz and 1 MHz, the oscillator is the same straight line as the model oscillator, and vctrl carries the same 0.305 pF. The acquisition time is taken from the release to the first reference edge after the last PFD error outside ±50 ps, provided ten edges follow it, for the model and the transistors alike.

## Printed figures

| figure | meaning |
|---|---|
| phase_error_ps | largest \|PFD error\| over the last ten cycles (lock_settled) |
| phase_slope_ps | slope of the error over those cycles, ps a cycle |
| settled_error_ps | mean PFD error over those cycles |
| own_offset_ps | zero-charge offset at the settled vcp |
| offset_difference_ps | settled_error_ps less own_offset_ps |
| charge_scatter_fc | largest departure of a cycle's pump charge from the mean over the last ten cycles |
| landing_band, landing_error_mhz | band and frequency error of the worst landing |
| acquisition_us | release to the error within ±50 ps for good, transistors |
| model_acquisition_us | the same from the acquisition model |
| acquisition_ratio | acquisition_us over model_acquisition_us |

## Failures met

**Tolerance switched in the middle of the run.** To pay for reltol 1e-4 only where the error is judged, a hand run of the typical deck stopped at 0.6 us, set `option reltol=1e-4` and resumed. ngspice stopped with "Too many iterations without convergence" right after the resume and wrote a cut run. The whole run now uses the tight tolerance.

**A fixed 1.0 us run at slow.** With the run cut from 1.5 us to a fixed 1.0 us, the slow corner had not settled at the end (slope -0.116 ps a cycle at 200 MHz and +0.063 ps a cycle at 193.75 MHz), and the settled error sat 2.78 and -2.84 ps from the own offset. The length now follows the model's tail.

**Model's tail alone.** Ending the run when the model's error was within 0.5 ps of its end gave 0.867 us at typical and 200 MHz, where the transistors still fell by 0.073 ps a cycle and sat 0.68 ps above the value that a 1.0 us run reached (0.26 ps below the offset). The model's error crosses zero near the end of its tail while the transistors' approaches from above, so the run keeps a 1.0 us floor and the model's limit was tightened to 0.3 ps.
