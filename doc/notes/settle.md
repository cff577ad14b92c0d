# Settle bench

The settle bench (`benches/settle.py`) closes the loop on the transistor bias, PFD, charge pump and loop filter around the oscillator and divider models of `doc/notes/oscillator_model.md`, fitted at the bench's own corner and reference. Each run makes one closed-loop transient, and it serves three purposes:

- the settled phase error at the PFD (the lock_settled row),
- the acquisition time from the worst landing of the band search, held against the acquisition model that the lock_time row rests on,
- the zero-charge offset of the same blocks at the settled vcp, held against the settled error.

## Start of the run

The band search ends with vctrl preset to vdd/2 in whatever band it chose, so the loop starts from that band's frequency error. The bench builds this corner's band table from its own runs as the model bench does (the lock band's curve, and a read at vdd/2 of every band that a window can count) and runs the search of `model/band_table.py` over 16 sampling phases, where each window count's fraction is cut. The model bench's lock runs start the feedback divider at 16 phases instead, which moves the same cut. The landed band with the largest frequency error at vdd/2 sets the start. The oscillator model keeps its fitted Ko and is moved so that it runs at that frequency at vdd/2, because at a given frequency Ko depends on the varactor and the corner but not on the band.

The phase at the release is the slower of a 1 ns lag and a 1 ns lead, as the acquisition model judges them, since the model bench also keeps its slowest start. For a lead the reference's first edge is delayed by 2 ns, so that the first feedback edge reaches the PFD first and is read as a lead. The preset is released and the pump enabled at 1.5 reference periods.

The run lasts until the model's error, from the same start, has come within 0.5 ps of its final value, but at least 0.9 us, and then ten judged cycles more. It is never shorter than 1.3 times the model's acquisition time plus ten cycles, so that an acquisition up to 30 % slower than the model's is still measured. The model tracks the transistors closely through the acquisition (at typical and 200 MHz the two errors stay within 30 ps of each other through an overshoot of 278 ps), but the transistors' last picosecond decays more slowly than the model's, hence the floor.

## Solver

The run uses trap with reltol 1e-4 and a 1 ns step cap, while the divider model bounds the step near its own edges. In lock the pump's charge per cycle is a fraction of a femtocoulomb, and the default reltol was not fine enough for it:

| solver (typical, 200 MHz, 1.5 us from a 1 ns lag) | CPU of the closed loop | charge scatter | mean settled error |
|---|---|---|---|
| trap, default reltol, 1 ns cap | 129 s | ±0.38 fC | 3.54 ps |
| trap, reltol 1e-4, 1 ns cap | 219 s | ±0.13 fC | 6.70 ps |

The scatter is the largest departure of a cycle's charge from the mean over the last 20 cycles. The own offset at the same vcp is 7.07 ps, so the default tolerance put the settled error 3.5 ps low. Both were hand runs of the deck that `signoff sim signoff/chivel.toml settle --corner typical --at fref_mhz=200` wrote on commit 9519bbc (schematic), with a current probe added in series with the pump output.

The tighter tolerance costs 1.7 times the CPU for the same length of run. It is paid for by ending the run when the model says the error is static, 0.95 to 1.30 us after the release, where the old run lasted 1.5 us.

## Own zero-charge offset

After the closed-loop run the bench holds the same bias, PFD, pump and filter instances, with the same clock loads and the varactor's 0.3 pF, at the settled vcp (the mean over the last ten cycles). Both PFD inputs come from pulse sources through the reference's driver, and the servo of `model/pump.py` moves the feedback edge each cycle to cancel the charge into vcp. The offset is read over the last three of six cycles, as the pump bench reads it, with the pump current measured at the same vcp as the servo's slope.

The closed-loop run's own error is also taken back to zero charge in the same way, cycle by cycle, and printed beside it. The two can differ even in a run with a flat error, because the loop settles where the pump's mean charge balances whatever else draws on the filter, and the servo cancels the pump's charge alone.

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
| zero_charge_error_ps | the run's error less each cycle's pump charge over Icp, averaged over those cycles |
| charge_scatter_fc | largest departure of a cycle's pump charge from the mean over the last ten cycles |
| landing_band, landing_error_mhz | band and frequency error of the worst landing |
| acquisition_us | release to the error within ±50 ps for good, transistors |
| model_acquisition_us | the same from the acquisition model |
| acquisition_ratio | acquisition_us over model_acquisition_us |
| run_us | length of the run after the release |

## Results

Each run is `signoff sim signoff/chivel.toml settle --corner CORNER --at fref_mhz=F` on commit 432392f, on the schematic of every transistor block, with the models fitted in the same run.

| corner | fref | landing | start | run | phase_error_ps | slope | settled mean | own offset | difference | zero-charge error | scatter |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 200 MHz | band 5, -11.37 MHz | lead | 0.953 us | 7.06 | -0.037 | 6.89 ps | 7.04 ps | -0.15 ps | 6.41 ps | 0.120 fC |
| typical | 193.75 MHz | band 1, -5.64 MHz | lead | 0.955 us | 6.34 | -0.010 | 6.28 ps | 5.83 ps | +0.45 ps | 5.81 ps | 0.016 fC |
| slow | 200 MHz | band 4, -25.61 MHz | lead | 1.242 us | 8.56 | -0.015 | 8.46 ps | 8.14 ps | +0.32 ps | 7.70 ps | 0.078 fC |
| slow | 193.75 MHz | band 1, +8.71 MHz | lag | 1.301 us | 5.39 | +0.008 | 5.36 ps | 6.38 ps | -1.02 ps | 6.13 ps | 0.010 fC |
| fast | 200 MHz | band 7, -13.43 MHz | lead | 0.967 us | 4.02 | +0.008 | 3.96 ps | 4.50 ps | -0.54 ps | 4.14 ps | 0.102 fC |
| fast | 193.75 MHz | band 2, -32.86 MHz | lead | 0.955 us | 4.09 | +0.011 | 4.01 ps | 4.18 ps | -0.17 ps | 4.08 ps | 0.064 fC |

The slope is in ps a cycle over the judged cycles. The settled error agrees with the own offset within 1.02 ps everywhere. At slow and 193.75 MHz the run's error is flat but still 0.77 ps below its own zero-charge value, so the pump delivers a net 0.14 fC a cycle in lock there. The cause was not looked into.

| corner | fref | model acquisition | transistors | ratio |
|---|---|---|---|---|
| typical | 200 MHz | 0.4745 us | 0.4746 us | 1.000 |
| typical | 193.75 MHz | 0.4588 us | 0.4537 us | 0.989 |
| slow | 200 MHz | 0.5845 us | 0.5596 us | 0.957 |
| slow | 193.75 MHz | 0.5135 us | 0.4362 us | 0.849 |
| fast | 200 MHz | 0.4195 us | 0.4196 us | 1.000 |
| fast | 193.75 MHz | 0.4020 us | 0.4021 us | 1.000 |

Where the ratio is 1.000 both enter ±50 ps on the same reference edge. At slow and 193.75 MHz the two errors agree within 20 ps down to the undershoot of -220 ps, after which the transistors' error returns faster (-59 ps against -90 ps at 0.42 us), so they enter the limit 15 % early.

Before this change (commit 9519bbc) the run started 1 ns behind at the lock band's own frequency error and lasted 1.5 us at the default reltol. lock_settled was 3.65 / 3.36 ps at typical (200 / 193.75 MHz, `signoff sim signoff/chivel.toml settle --corner typical`), and 7.62 / 1.57 ps at slow and 2.31 / 1.22 ps at fast in the CI run on 0c21ccc. At typical and 200 MHz the mean settled error of that run sat 3.5 ps below the own offset, as the solver table shows.

## CPU

The CPU time of one deck drifted by a third over the day on the shared machine. The old typical closed-loop deck (1.5 us, default reltol) took 129 s at 02:36 and 173 s and 164 s at 04:20, and the new one (0.953 us, reltol 1e-4) took 178 s between those two repeats, so at typical the closed loop costs about 6 % more than before. The runs at slow are longer (1.24 and 1.30 us) and cost about a third more in the closed loop.

| corner | fref | CPU minutes before (last CI run) | CPU minutes after | closed-loop points after |
|---|---|---|---|---|
| typical | 200 MHz | 3.61 | 4.71 | 34,502 |
| typical | 193.75 MHz | 3.52 | 4.27 | 33,433 |
| slow | 200 MHz | 4.30 | 6.01 | 42,583 |
| slow | 193.75 MHz | 3.51 | 5.02 | 43,545 |
| fast | 200 MHz | 3.50 | 4.32 | 35,692 |
| fast | 193.75 MHz | 3.62 | 4.27 | 34,427 |

The old typical run at 200 MHz had 33,583 points over its 1.5 us. The after column is cpu_minutes of the runs in the table above, made between 03:49 and 04:21, when the machine ran about 30 % slower than at 02:36 (the same typical bench took 3.59 minutes then at the old settings). The six runs total 28.60 minutes. Scaled by the old deck's own slowdown (1.30), they come to about 22 minutes against 21.6 before, though the scaling is rough.

## Failures met

**Tolerance switched in the middle of the run.** To pay for reltol 1e-4 only where the error is judged, a hand run of the typical deck stopped at 0.6 us, set `option reltol=1e-4` and resumed. ngspice stopped with "Too many iterations without convergence" right after the resume and wrote a cut run. The whole run now uses the tight tolerance.

**A fixed 1.0 us run at slow.** With the run cut from 1.5 us to a fixed 1.0 us, the slow corner had not settled at the end (slope -0.116 ps a cycle at 200 MHz and +0.063 ps a cycle at 193.75 MHz), and the settled error sat 2.78 and -2.84 ps from the own offset. The length now follows the model's tail.

**Model's tail alone.** Ending the run when the model's error was within 0.5 ps of its end gave 0.867 us at typical and 200 MHz, where the transistors still fell by 0.073 ps a cycle and sat 0.96 ps above the value at 1.05 us. The model's error crosses zero near the end of its tail while the transistors' approaches from above. With the 0.9 us floor the typical error ends within 0.25 ps of its static value.
