# Settle bench

The settle bench (`benches/settle.py`) closes the loop on the transistor bias, PFD, charge pump and loop filter around the oscillator and divider models of `doc/notes/oscillator_model.md`, fitted at the bench's own corner and reference. Each run makes one closed-loop transient, and it serves three purposes:

- the settled phase error at the PFD (the lock_settled row),
- the acquisition time from the worst landing of the band search, held against the acquisition model that the lock_time row rests on,
- the zero-charge offset of the same blocks at the settled vcp, held against the settled error.

## Start of the run

The band search ends with vctrl preset to 0.42 vdd in whatever band it chose, so the loop starts from that band's frequency error. The bench builds this corner's band table from its own runs as the model bench does (the lock band's curve, and a read at the preset level of every band that a window can count) and runs the search of `model/band_table.py` over 16 sampling phases, where each window count's fraction is cut. The model bench's lock runs start the feedback divider at 16 phases instead, which moves the same cut. The landed band with the largest frequency error at the preset level sets the start. The oscillator model keeps its fitted Ko and is moved so that it runs at that frequency at the preset level, because at a given frequency Ko depends on the varactor and the corner but not on the band.

The phase at the release is the slower of a 1 ns lag and a 1 ns lead, as the acquisition model judges them, since the model bench also keeps its slowest start. For a lead the reference's first edge is delayed by 2 ns, so that the first feedback edge reaches the PFD first and is read as a lead. The preset is released and the pump enabled at 1.5 reference periods.

The run lasts until the model's error, from the same start, has come within 0.5 ps of its final value, but at least 0.9 us, and then ten judged cycles more. It is never shorter than 1.3 times the model's acquisition time plus ten cycles, so that an acquisition up to 30 % slower than the model's is still measured. The model tracks the transistors closely through the acquisition (at typical and 200 MHz the two errors stay within 30 ps of each other through an overshoot of 278 ps), but the transistors' last picosecond decays more slowly than the model's, hence the floor.

## Varactor load

The model oscillator, the offset run and the acquisition model all load vctrl with the varactor load that the bench measures at its own lock point. The run starts in the landed band and settles where the moved line meets the target, at vctrl = 0.42 vdd - (landing error)/Ko, so the load is read in that band at that vctrl before the run. lock_settled and settle_offset are judged there, and the offset run is held there, which is why we take this point and not the lock band's own lock vctrl. The measurement is `varactor_loads` of the model bench: the oscillator bench's operating point with vctrl held by a source and the filter removed, and the capacitance from the source's current in an AC analysis at 1 MHz. The acquisition model adds the 5 fF wire estimate that the transistor runs carry on vctrl. The bench prints the load as cvar_pf and the vctrl it was read at as cvar_vctrl_v.

The load falls steeply with vctrl, and the model holds it fixed through the acquisition. The bench's own varactor deck at slow, band 5, swept over vctrl by hand (the schematic deck that `signoff sim signoff/chivel.toml settle --corner slow --at fref_mhz=200` wrote on commit 660385c, with vtune altered to each level), gives:

| vctrl | load |
|---|---|
| 0.40 V | 0.654 pF |
| 0.45 V | 0.595 pF |
| 0.503 V | 0.503 pF |
| 0.55 V | 0.406 pF |
| 0.57 V | 0.371 pF |
| 0.60 V | 0.332 pF |
| 0.65 V | 0.300 pF |
| 0.70 V | 0.289 pF |

At slow and 200 MHz the run starts at vdd/2 (0.57 V, 0.371 pF) and settles at 0.503 V (0.503 pF). The old constant of 0.3 pF is the load near 0.65 V. The load is the small-signal one of the balanced operating point, where the tank does not swing. The mean load of a varactor driven by the full swing was not measured.

## Solver

The run uses trap with reltol 1e-4 and a 1 ns step cap, while the divider model bounds the step near its own edges. In lock the pump's charge per cycle is a fraction of a femtocoulomb, and the default reltol was not fine enough for it:

| solver (typical, 200 MHz, 1.5 us from a 1 ns lag) | CPU of the closed loop | charge scatter | mean settled error |
|---|---|---|---|
| trap, default reltol, 1 ns cap | 129 s | ±0.38 fC | 3.54 ps |
| trap, reltol 1e-4, 1 ns cap | 219 s | ±0.13 fC | 6.70 ps |

The scatter is the largest departure of a cycle's charge from the mean over the last 20 cycles. The own offset at the same vcp is 7.07 ps, so the default tolerance put the settled error 3.5 ps low. Both were hand runs of the deck that `signoff sim signoff/chivel.toml settle --corner typical --at fref_mhz=200` wrote on commit 9519bbc (schematic), with a current probe added in series with the pump output.

The tighter tolerance costs 1.7 times the CPU for the same length of run. It is paid for by ending the run when the model says the error is static, 0.95 to 1.30 us after the release, where the old run lasted 1.5 us.

## Own zero-charge offset

After the closed-loop run the bench holds the same bias, PFD, pump and filter instances, with the same clock loads and the measured varactor load, at the settled vcp (the mean over the last ten cycles). Both PFD inputs come from pulse sources through the reference's driver, and the servo of `model/pump.py` moves the feedback edge each cycle to cancel the charge into vcp. The offset is read over the last three of six cycles, as the pump bench reads it, with the pump current measured at the same vcp as the servo's slope.

The closed-loop run's own error is also taken back to zero charge in the same way, cycle by cycle, and printed beside it. The two can differ even in a run with a flat error, because the loop settles where the pump's mean charge balances whatever else draws on the filter, and the servo cancels the pump's charge alone.

## Acquisition model

The acquisition model of `model/acquisition.py` is run from the same start. Its pump is ideal, with the mean of the UP and DN currents measured at the settled vctrl and the rate input as in the run. The filter values come from the filter cell's admittance at 1 kHz and 1 MHz, the oscillator is the same straight line as the model oscillator, and vctrl carries the same measured load plus the 5 fF wire estimate. The acquisition time is taken from the release to the first reference edge after the last PFD error outside ±50 ps, provided ten edges follow it, for the model and the transistors alike.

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
| cvar_vctrl_v | vctrl at which the varactor load is read, where the moved line meets the target |
| cvar_pf | varactor load on vctrl, given to the model oscillator, the offset run and the acquisition model |
| acquisition_us | release to the error within ±50 ps for good, transistors |
| model_acquisition_us | the same from the acquisition model |
| acquisition_ratio | acquisition_us over model_acquisition_us |
| run_us | length of the run after the release |
| pump_gain_ua, pump_gain_ratio | the PFD and pump's near-lock gain at the settled vcp, and its ratio to icp_ua |
| near_lock_gain_ratio | loop-gain ratio of the phase-domain model on that gain, fitted to the 16 cycles after a 20 ps reference step that follows the judged cycles (`doc/notes/pump_gain.md`) |
| near_lock_gain_ratio_ko70, _ko130 | the same fit with the model's Ko scaled by 0.7 and 1.3, which must fall outside 0.85 to 1.15 |

## Results

Each run after the change is `signoff sim signoff/chivel.toml settle --corner CORNER --at fref_mhz=F` on commit 15a4ac8, on the schematic of every transistor block, with the models fitted in the same run. The figures before are those of the last CI run (commit 976ae49) as the README gives them. A fresh run of the same command at slow and 200 MHz on commit 335c603 gave the same rows. The run at typical and 200 MHz on commit 4092c2d, which only drops an unused tuple, printed the same figures as on 15a4ac8.

| corner | fref | landing | cvar_vctrl_v | cvar_pf | lock_settled before / after | settle_offset before / after | acquisition_agreement before / after |
|---|---|---|---|---|---|---|---|
| typical | 200 MHz | band 5, -11.37 MHz | 0.6243 V | 0.315 pF | 7.06 / 7.03 ps | -0.15 / -0.14 ps | 1.000 / 0.990 |
| typical | 193.75 MHz | band 1, -5.64 MHz | 0.6129 V | 0.325 pF | 6.34 / 6.34 ps | 0.45 / 0.47 ps | 0.989 / 0.989 |
| slow | 200 MHz | band 5, +30.59 MHz | 0.5028 V | 0.503 pF | 5.95 / 5.96 ps | -1.31 / -1.25 ps | 0.891 / 0.890 |
| slow | 193.75 MHz | band 1, +8.71 MHz | 0.5516 V | 0.403 pF | 5.39 / 5.39 ps | -1.02 / -0.94 ps | 0.849 / 0.849 |
| fast | 200 MHz | band 7, -13.43 MHz | 0.6601 V | 0.306 pF | 4.02 / 3.94 ps | -0.54 / -0.58 ps | 1.000 / 1.000 |
| fast | 193.75 MHz | band 2, -25.40 MHz | 0.6912 V | 0.295 pF | 3.83 / 3.83 ps | -0.26 / -0.23 ps | 1.013 / 1.013 |

The load at the lock point is 0.295 to 0.503 pF. Only slow and 200 MHz, where the landing is 30.59 MHz high and the loop settles 67 mV below vdd/2, is far from 0.3 pF. Every row moved by 0.08 ps or less, and the agreement by 0.01 or less. This is expected, because the load sits with C3 behind R3 and sets only the filter's fastest time constant, 5.6 ns with 0.5 pF against 4.0 ns with 0.3 pF, far above the loop's 3 to 5 MHz bandwidth.

| corner | fref | transistors before / after | model before / after | run after |
|---|---|---|---|---|
| typical | 200 MHz | 0.4746 / 0.4696 us | 0.4745 / 0.4745 us | 0.953 us |
| typical | 193.75 MHz | 0.4537 / 0.4537 us | 0.4588 / 0.4588 us | 0.955 us |
| slow | 200 MHz | 0.5326 / 0.5226 us | 0.5975 / 0.5875 us | 1.250 us |
| slow | 193.75 MHz | 0.4362 / 0.4362 us | 0.5135 / 0.5135 us | 1.301 us |
| fast | 200 MHz | 0.4196 / 0.4196 us | 0.4195 / 0.4195 us | 0.967 us |
| fast | 193.75 MHz | not recorded / 0.4227 us | not recorded / 0.4175 us | 0.963 us |

The settling times before are from this note's earlier runs on commit 432392f at the four points where their rows equal the CI run's, and from the fresh run at slow and 200 MHz. At fast and 193.75 MHz the CI run's rows differ from the run on 432392f, and the CI run's settling times are not in the README, so they are not given. At slow and 200 MHz the transistors and the model both settle two reference cycles sooner with the larger load, so their ratio keeps its value. At typical and 200 MHz the transistors settle one cycle sooner and the model does not, which moves the agreement from 1.000 to 0.990.

At slow and 200 MHz the error is still rising by 0.014 ps a cycle over the judged cycles, and it rose by 0.23 ps over the 50 ns before them in the fresh run on 335c603.

## CPU

| corner | fref | CPU minutes after | closed-loop points after |
|---|---|---|---|
| typical | 200 MHz | 3.68 | 34,516 |
| typical | 193.75 MHz | 3.96 | 33,457 |
| slow | 200 MHz | 4.34 | 44,380 |
| slow | 193.75 MHz | 4.70 | 43,584 |
| fast | 200 MHz | 4.73 | 35,674 |
| fast | 193.75 MHz | 4.52 | 34,695 |

The six runs took 25.93 CPU minutes, made two at a time between 09:53 and 10:08 while other jobs loaded the machine. The last CI run took 29.2 minutes, and this note's runs on 432392f took 28.60, but the machine's speed moves by about 30 % with its load, so these totals do not measure the change. The fresh run before the change at slow and 200 MHz took 4.15 minutes on a quiet machine, and the same run after took 4.34 with a load average near 7.

In the fresh run before the change the closed loop took about 2.8 of the 4.15 minutes, the lock band's tuning curve 0.75, the four reads at vdd/2 0.18, the divider delay run 0.27 and the rest about 0.1. The varactor deck added in this change is an operating point and one AC point, 0.6 to 1.8 s of wall time.

**Divider delay run removed.** The bench used to fit θd from a 2.2-period run of the transistor cml_div2, cml2cmos and tspc_div16 around the model oscillator. θd is a pure phase offset in the divider model, which the start phase takes back, so it cannot change the loop. A hand run of the slow, 200 MHz closed-loop deck of commit 335c603 with θd = 0 and the start phase set again gave the same settling time, a settled mean of 5.876 ps against 5.868 ps, and 5.97 ps against 5.95 ps for lock_settled. The bench runs at slow and 200 MHz with and without the divider run (commits 660385c and 15a4ac8) printed the same rows and settling times. The two divider decks took 17.7 CPU seconds when rerun by hand, so about 1.8 CPU minutes come out of the six runs. divider_delay_ps and driver_delay_ps are no longer printed.

### Tried and not kept

Each trial is a hand run of the schematic closed-loop deck that `signoff sim signoff/chivel.toml settle --corner slow --at fref_mhz=200` wrote on commit 335c603, compared with the bench's own run of it. A hand run of the unchanged deck gave the same points and errors as the bench.

| change | points | lock_settled | settled mean | settling | scatter | largest change of any error |
|---|---|---|---|---|---|---|
| none | 43,910 | 5.95 ps | 5.868 ps | 0.5326 us | 0.039 fC | |
| edgestep 10 ps at both divider edges | 39,507 | 6.20 ps | 6.093 ps | 0.5326 us | 0.040 fC | 0.74 ps |
| 10 ps at the falling edge only, from a copy of divider.va with a bound of its own there | 41,667 | 5.96 ps | 5.903 ps | 0.5276 us | 0.026 fC | 0.60 ps |
| trtol 20 | 34,851 | 6.44 ps | 6.346 ps | 0.5276 us | 0.124 fC | 2.09 ps |
| trtol 70 | 27,918 | 1.55 ps | 0.948 ps | 0.5476 us | 1.140 fC | 7.55 ps |

- A coarser step at the divider model's edges saved 5 to 10 % of the points but moved the settled error by up to 0.23 ps or the settling time by a cycle.
- A larger trtol keeps reltol 1e-4 for Newton's tolerance and loosens only the truncation error. It saved up to 36 % of the points, but the pump's charge scatter grew by three to thirty times and the settled error moved by 0.5 to 4.9 ps. The truncation error in the pump's pulses matters, and not only the current tolerance.
- A shorter run would change lock_settled, since at slow the error is still rising at the end of the run (see Results).
- Taking the pump current at the settled vcp once in place of twice would save one operating point of about a second, and was not done.

## Failures met

**Tolerance switched in the middle of the run.** To pay for reltol 1e-4 only where the error is judged, a hand run of the typical deck stopped at 0.6 us, set `option reltol=1e-4` and resumed. ngspice stopped with "Too many iterations without convergence" right after the resume and wrote a cut run. The whole run now uses the tight tolerance.

**A fixed 1.0 us run at slow.** With the run cut from 1.5 us to a fixed 1.0 us, the slow corner had not settled at the end (slope -0.116 ps a cycle at 200 MHz and +0.063 ps a cycle at 193.75 MHz), and the settled error sat 2.78 and -2.84 ps from the own offset. The length now follows the model's tail.

**Model's tail alone.** Ending the run when the model's error was within 0.5 ps of its end gave 0.867 us at typical and 200 MHz, where the transistors still fell by 0.073 ps a cycle and sat 0.96 ps above the value at 1.05 us. The model's error crosses zero near the end of its tail while the transistors' approaches from above. With the 0.9 us floor the typical error ends within 0.25 ps of its static value.
