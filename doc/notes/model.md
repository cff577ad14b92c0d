# Phase-domain model

The model bench (`benches/model.py`) measures the blocks at the corner, fits the linear phase-domain loop of `model/loop.py` to them, and prints the bandwidth and phase margin at the worst lock point. It then closes the logic around the acquisition model at the same corner and prints the lock time. At the slow corner it also builds the phase-noise budget of `model/noise.py` and prints the integrated jitter of the 3.2 GHz clock. Every figure in this note comes from the model fitted to block runs (schematic, with the extracted divider in the runs of the gate bias change), and every jitter figure is an estimate from `.noise` and the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Loop equations

The filter is seen from the pump as C2 at vcp, the R1 C1 branch, and R3 into C3 plus the varactor's load on vctrl (Cv):

    Zvcp(s)  = 1 / (s C2 + s C1 / (1 + s R1 C1) + s (C3 + Cv) / (1 + s R3 (C3 + Cv)))
    Z(s)     = Zvcp(s) / (1 + s R3 (C3 + Cv))
    L(s)     = (Icp / 2 pi) Z(s) (2 pi Ko / s) (1 / N) exp(-s Td)

A phase source at the PFD input (reference, PFD, pump, dividers) reaches the oscillator through N L / (1 + L), which tends to N at low offsets. The oscillator's own phase reaches the output through 1 / (1 + L), which tends to 1 at high offsets. The bandwidth row is the highest frequency at which |L / (1 + L)| falls through -3 dB, and the phase margin is read at |L| = 1.

The step response is not taken from L(s). `step_response` integrates the filter nodes and the feedback phase exactly between pump edges (matrix exponential at constant current), finds each feedback edge by root search, and drives the pump for exactly the time between the reference and feedback edges, shifted by Td. It returns the PFD error (feedback minus reference, as `model.measure.phase_errors`) at each reference edge. It starts from a given phase error and oscillator frequency error with the filter at rest.

Td is the PFD and pump's own delay, from an input edge to the centroid of the current pulse. We checked how far sampling moves the loop. The sampled open loop, summed over the reference harmonics, gives the same phase margin as L(s) within 0.1° for the plan's values, and the exact step response agrees with the continuous loop within 1.5 ps of a 40 ps step over 60 cycles. The pump delivers its charge at the edge, so no further half-period delay is added. The plan's figures (4.8 MHz and 56 to 57° at 542 MHz/V) match L(s) with Td of half a reference period.

## Fitted values

Each value comes from a short run of the block at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| value | block run |
|---|---|
| Icp | the PFD and pump's gain near lock: bias, PFD and pump from 200 MHz edges through two-inverter drivers, vcp held at each lock point by a source, fb held 10 ps below and then 10 ps above the zero-charge offset, charge per cycle over offset (`near_lock` in `model/pump.py`); rate set at 193.75 MHz. The static current (switches held UP or DN, mean of the two) is printed beside it as icp_static_ua |
| Td, pump on-time | bias, PFD and pump from 200 MHz edges through two-inverter drivers, vcp held at the lock vctrl; Td from a 1 ns UP pulse in a 5 ns run with a 4 ps step cap, the on-time (slow only) from the reset pulse with aligned edges in a 2 ns run of its own with a 2 ps cap |
| R1, C1, C2, R3, C3 | AC admittance of the loop_filter cell at 1 kHz and 1 MHz, driven at vcp with vctrl at AC ground and the reverse |
| Cv | lag of vctrl behind vcp on the fit band's landing curve, where the tank swings and vctrl sits behind R3 and C3, read at each lock point (`doc/notes/loop_filter.md`); the AC capacitance at 1 MHz with vctrl held and the tank at rest is printed as cvar_held_pf |
| Ko | chord slope of a staircase of vctrl held on a source over the judged part of the landing range, widened to the lock point, chords at most 0.1 V wide; a landed point outside it gets a staircase of its own (`held_slopes` in `model/oscillator.py`, `doc/notes/held_ko.md`). The landing curve's slope over the point ±50 mV is printed as ko_ramp_mhz_v |

The arithmetic of the filter, pump timing and varactor runs is in `model/fit.py`, and `tests/test_model_bench.py` checks it on synthetic admittances, edges and currents.

The lock points come from the oscillator bench, which drives vcp from a source. The chip runs about 0.5% faster at the same vctrl, so its lock point sits lower (0.524 V in the loop bench at typical against 0.563 V here), and Ko moves with it.

## Lock band and lock points

The bench chooses the lock band as the logic's search does (`model.band_table.search`), from the corner's own runs.

- The first band is a guess per corner and reference (`LOCK_BANDS`). It gets a landing curve, a rise and a fall of vctrl from the preset level (0.42 vdd) less 0.22 V to the preset level plus 0.205 V read at 25 mV points, which gives the band table, the landing range and the varactor load.
- Every band that a search window counts at that corner is read at the preset. Each read is a 1.6 ns run with vcp held at the preset level, averaged over its last 0.6 ns, and is scaled to the curve through a read of the curved band. The reads that one round of the search asks for run in one ngspice session, with the band inputs altered between them. The reads still drift by about 0.1% a ns while the bias settles, but the ratio of two bands changed by at most 1.3e-4 between reads at 0.7 and 2.9 ns (3 ns reads of bands 4, 5, 6 and 8 at typical and 200 MHz by the bench on commit ad6ce8f), against 3.9e-3 for one count.
- The counts are taken at the floor, the rounding and the ceiling of each count, which covers every sampling phase. Bands that are not read yet are placed at a constant ratio between read ones, and reading continues until every band that a search counts has been read.
- The band chosen with rounded counts gets a landing curve of its own if the guess was another band. It is the fit band, which gives Icp, Td, Cv and Ko for the lock time and the jitter.
- A band that only some sampling phases choose, next to the fit band, takes the fit band's curve through its own preset read (see the attempts below for why it has no curve of its own).

`model.oscillator.find_lock`, which the loop and settle benches use, runs the same search with rounded counts only, and reads only the bands that decide the choice (the last slow and last fast trial, or bands 1 and 8 where band 0 is estimated). It keeps the whole-window curve for those benches, which also read their varactor load off it (`doc/notes/loop_filter.md`).

The bandwidth and phase margin are then judged at these lock points:

- every distinct band and vctrl that the 16 logic runs land on,
- the points of least and most held Ko over the fit band's landing range, from nine points across it.

The landing range holds the vctrl at which the band locks when the target sits off its preset frequency by the landing error, which is half the larger measured step to a neighbour plus one count (0.9% at least), as in the vco bench. Each point has its own Ko, Cv and Icp, from the same runs as the fit, and every other value is the fit's. The row figure is the point whose bandwidth sits nearest a limit of the specification's 3.0 to 5.5 MHz, and the point of least phase margin. Both points are printed (band, vctrl and Ko), and every point is written to `lock_points.csv`.

## Noise sources

| source | kind | how it is estimated |
|---|---|---|
| reference | PM | -130 dBc/Hz at 10 kHz falling as 1/f to a -150 dBc/Hz floor |
| PFD and pump | PM | `.noise` of the current into the held vcp with both switches on, bias cell included; the gate of duty d (the on-time times fref) keeps d² of the spectrum, and the white level at 100 MHz folds down with d(1 - d) |
| dividers and gates | PM | input-referred `.noise` of a 1/2 µm inverter with a fan-out of three at its trip point, over its slew in a chain; 24 edges in the loop's timing path |
| oscillator | FM | 24 charge kicks of 5 fC in one transient of the oscillator bench give the ISF; `.noise` of the differential current into the tank with outp, outn and the varactor gates held at 8 points of one cycle; the coil's noise current at the oscillation apart |
| varactor gate bias | FM | `.noise` of the varactor gates' common mode at the oscillator bench's operating point, times the tuning gain against that common mode from a settled 10 µA step into vgate at the end of the kick transient (see below) |
| loop filter resistors | FM | thermal noise of R1 and R3 at vctrl with the pump open, times Ko |
| cml2cmos | PM | the same inverter estimate for 3 edges at 3.2 GHz, added after the loop |

White device noise enters the oscillator as the cycle mean of ISF² times its density. Flicker enters as the square of the cycle mean of ISF times its amplitude, so only the ISF's mean upconverts it. The CML divide-by-2 is a current-mode latch with no trip point to estimate, so its own noise is not in the budget. Jitter is the phase noise of the 3.2 GHz clock integrated from 10 kHz to 100 MHz (`model/jitter.py`).

## Gate bias gain

The varactor gates take their bias from vgate through 1.1 kΩ each (xrgp, xrgn), so they lag vgate by about 2.4 ns, and the follower's gate (vlow) takes over 10 ns to recover when vgate is disturbed. The gain that multiplies the gate bias noise is therefore read against the gates' common mode, (gatep + gaten)/2 averaged over each oscillator cycle, and only once the run has settled.

The kick transient ends with a 10 µA step into vgate, 2.5 ns after the last kick. `settled_gain` in `model/noise.py` takes each cycle's frequency and its mean common mode, and averages both over the 1.5 ns before the step and over 1.5 ns that start 20 ns after it. A line fitted over either span must move each of them by less than 2% of its change, or the bench fails. At slow with 200 MHz the step moves the common mode by 8.5 mV, and 20 ns later the frequency still moves by about 0.3% of its change per ns. The ratio of the two changes is -491, -498 and -501 MHz/V when read 10, 15 and 20 ns after the step, so the printed figure is within about 0.3% of its final value.

The gate bias `.noise` is taken at the same common mode, through a controlled source that averages the two gates, so it includes the gate resistors. At slow it is 572, 195, 94 and 65 nV/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, within 1% of the noise at vgate, and 3.7 nV/√Hz at 100 MHz, where vgate carries 6.9 nV/√Hz.

Before this change the bench divided the frequency change by the change of vgate itself, read over 3 ns from 4 ns after a 100 µA step, while vgate was still rising and the gates lagged it.

We stepped the same deck by hand at slow (band 4, vctrl held at 0.610 V, 20 ns or more after each step) to choose the step. The chord gain against the common mode was:

| current into vgate | common-mode step (mV) | gain (MHz/V) |
|---|---|---|
| +100 µA | +70.3 | -522 |
| +40 µA | +31.8 | -508 |
| -40 µA | -38.9 | -475 |
| +10 µA (the bench) | +8.5 | -500 |

A quadratic through the first three gives -493 MHz/V at the operating point, and the chord grows by about 0.9% for every 10 mV of step. The bench's step reads about 1.5% above that slope, where the old 100 µA step would have read 6% above it. A step down settles more slowly (24 ns after the -40 µA step the common mode still moved by 0.4% of its change per ns), so the bench steps up.

Figures at slow, each from `signoff sim signoff/chivel.toml model --corner slow --at fref_mhz=F -j 1` (schematic blocks, extracted divider), before the change on commit 6594d13 and after it on commit 72cab64:

| reference | gain before (MHz/V) | gain after (MHz/V) | gate bias term before (fs) | gate bias term after (fs) | jitter before (ps) | jitter after (ps) |
|---|---|---|---|---|---|---|
| 200 MHz | -368.3 | -500.6 | 674.5 | 916.0 | 0.7500 | 0.9729 |
| 193.75 MHz | -383.1 | -520.2 | 687.5 | 932.3 | 0.7663 | 0.9919 |

The other sources sum to 328 fs at 200 MHz and 339 fs at 193.75 MHz, unchanged. The jitter row (1.5 ps) and its stretch (1.2 ps) still hold, but the gate bias term is six times the plan's 0.15 ps until the bias is filtered.

The oscillator cell at commit 39607da, which rewords the gate bias comments and has no filter yet, gives the same figures (same command, slow, 200 MHz). The first filter attempt in `doc/notes/vco.md` was not kept. With its spectrum at slow (five points from 10 kHz to 100 MHz), the bench's gain of -500.6 MHz/V and the slow loop fitted at 200 MHz, `clock_budget` gives about 0.18 ps for the gate bias term and 0.37 ps in total. The same five-point reading of the present spectrum gives 0.90 ps against the bench's 0.916 ps. A filter of that shape therefore has to bring the bias to about 16 nV/√Hz at 1 MHz, not 19, with the rest of its spectrum lowered alike, to meet 0.15 ps with the gain as now measured.

The bench builds the jitter budget at slow alone, as the row asks. We ran the same functions by hand at typical and fast with 200 MHz, outside signoff, on the decks and corner settings of the runs above (`measure_blocks` and `jitter_budget` of `benches/model.py` on commits 6594d13 and 9b4efcd, whose 2 ns read spans gave -500.4 MHz/V at slow with 200 MHz against -500.6 MHz/V with the bench's 1.5 ns):

| corner | gain before (MHz/V) | gain after (MHz/V) | step after (mV) | gate bias term before (fs) | gate bias term after (fs) | jitter before (ps) | jitter after (ps) |
|---|---|---|---|---|---|---|---|
| typical | -393.5 | -502.0 | 6.8 | 723.8 | 922.4 | 0.7722 | 0.9609 |
| fast | -413.1 | -483.0 | 5.4 | 693.4 | 810.0 | 0.7315 | 0.8429 |

The old reading was 26% low in magnitude at slow, 22% at typical and 14% at fast.

The settled step makes the kick transient 12 ns longer (90.2 ns against 78.2 ns at slow with 200 MHz). At slow the bench pays for it in three ways, none of which changes a figure:

- the pump's current noise is taken from the fit's own operating point, with a third pump copy in that run,
- the fit's PFD and pump timing run gives the on-time too, where the jitter budget used to repeat the same run,
- the eight tank noise points run in one ngspice session, with the held sources altered between them (the spectra are identical to those of eight separate runs).

At typical and fast the bench runs exactly as before. Because the printed cpu_minutes moves by up to 25% with the load of the other cores (identical runs at typical gave 1.10 and 1.37), we also timed the changed decks of the slow 200 MHz run by hand, one after another:

| deck | before (CPU s) | after (CPU s) |
|---|---|---|
| kick transient | 86.1 (87,905 iterations) | 97.1 (101,207 iterations) |
| second PFD and pump timing run | 10.0 | none |
| second pump operating point | about 0.5 | none |
| tank noise, eight points | 5.7 | 2.6 |
| total | 102.3 | 99.7 |

cpu_minutes as printed, from the runs in the tables above:

| corner, reference | before (min) | after (min) |
|---|---|---|
| typical, 200 MHz | 1.10, 1.28 | 1.37, 1.14 |
| typical, 193.75 MHz | 1.29 | 1.29 |
| slow, 200 MHz | 3.60 | 2.76, 3.25 |
| slow, 193.75 MHz | 2.85, 3.37 | 2.97 |
| fast, 200 MHz | 1.22 | 1.18 |
| fast, 193.75 MHz | 1.30 | 1.15 |

Where two figures are given, the same bench was run twice, some minutes apart.

## Lock time

The bench runs the logic in `rtl/` under Icarus, closed around the acquisition model of `model/acquisition.py`, through `lock_time` in `benches/logic_bench/run.py`. Lock time runs from the release of rst_n to the later of locked rising and the first PFD cycle after which the phase error stays inside ±50 ps. It includes the sequencer's 16 logic cycles of bias start and 4 of oscillator start (0.40 µs at 200 MHz, 0.41 µs at 193.75 MHz), the band search and the acquisition.

| model input | taken from |
|---|---|
| Icp | the static pump current, since acquisition runs at offsets far beyond those where the near-lock gain holds. At 193.75 MHz it is measured with rate set, so the model adds no rate gain of its own |
| R1, C1, C2, R3, C3, Cv | the fitted filter and varactor load |
| vdd | the corner's supply, which sets the preset level and the pump's headroom |
| fit band | its landing curve at the corner |
| bands that a search counts or lands in | their preset reads, each on the shape of the nearest curve |
| every other band | placed at a constant ratio between those at each vctrl; no search counts it |
| bias start | measured at the corner, see below |
| oscillator start | 50 ns after en_vco, not measured |
| phase_monitor threshold | 100 ps nominal, because no measured threshold is available yet |
| feedback divider start | 16 starts a sixteenth of a feedback period apart, the slowest printed as lock_time_us |

Ko is not passed on its own. The table's slope at the lock point is the fitted Ko, because both come from the same curve points. The acquisition model has no PFD and pump delay, so Td is not carried. The corner's table is written as `band_table.csv` beside the decks by `model.band_table.measured_table`. It spans the landing curves' 0.42 vdd - 0.22 V to 0.42 vdd + 0.205 V and is held flat beyond, which no landed vctrl reaches.

Where every trial is fast, band 0 is read too, because a search that counts band 0 in a window of its own (the present RTL) can land there where the estimate from bands 1 and 8 predicts band 1. A start that lands in a band that was not read fails the bench.

A failed Icarus run, a run with cal_fail set, and a run in which locked has not risen or the phase error has not settled within 20 µs of reset release (the limit of the logic run) each make the bench exit non-zero.

**Bias start.** A transient of the bias cell alone gives the time from en to the slowest output reaching 90% of its final current. en is driven from 0 to vdd through 500 Ω and each output is loaded by a 4/0.5 µm diode, as in `benches/bias_tb.sp`. Where this exceeds the sequencer's 16 cycles, the bench delays the model's oscillator start by the excess. At 65 to 109 ns nothing is added.

**Oscillator start.** The oscillator benches start from a kick, with the swing built up in about 10 ns and every bias node settled by 30 ns, so a start from noise after en_vco is not simulated. We moved the model's start by hand with the typical values at 200 MHz. From 50 to 170 ns the lock time changed by at most 0.02 µs. At 180 ns the first search window (band 8) opens before the oscillator runs and counts short, and every start then ends on band 8 with vctrl at 0.38 V. The oscillator must run within 170 ns of en_vco.

**Feedback divider start.** The phase error at the preset release follows from where the feedback divider started, and the acquisition time follows that error. Over 32 starts at slow with 200 MHz, run by hand, lock time ran from 6.71 to 7.55 µs. It jumps by 0.84 µs where the release error wraps, then falls by about 0.6 µs per feedback period of start, so 16 starts can miss the worst by up to about 0.04 µs. locked only rises on a logic clock edge, every 20 ns (20.6 ns at 193.75 MHz).

**Threshold and Ko.** With the phase_monitor threshold at 70 and 140 ps, the ends of its range over corners, the lock time moved by +0.02 to +0.06 µs and -0.02 to -0.06 µs at the six runs' values. With every band replaced by a line of the fitted Ko through its frequency at vdd/2, typical at 200 MHz gave 7.37 µs against 7.51 µs.

## Results

Runs of `signoff sim signoff/chivel.toml model --corner CORNER --at fref_mhz=F -j 1`, one at a time, model fitted to schematic blocks with the extracted divider. Before is commit 9519bbc and after is commit 115422e. These lock times come from the RTL before the band-0 estimate, which still counted band 0 in a fifth window at 193.75 MHz. With the estimate (CI run on 976ae49) lock_time reads 7.51 / 7.51 µs at typical, 7.43 / 7.81 µs at slow and 7.63 / 7.57 µs at fast (200 / 193.75 MHz), and every other figure of the table is unchanged.

| corner, reference | bandwidth before, after (MHz) | phase margin before, after (°) | lock time before, after (µs) | jitter before, after (ps) | CPU before, after (min) |
|---|---|---|---|---|---|
| typical, 200 MHz | 3.967, 3.198 | 58.86, 55.67 | 7.310, 7.510 | not run | 1.13, 1.14 |
| typical, 193.75 MHz | 4.158, 3.178 | 58.85, 55.56 | 9.259, 9.363 | not run | 1.20, 1.27 |
| slow, 200 MHz | 3.627, 3.026 | 59.47, 56.12 | 7.410, 7.430 | 0.8904, 0.8797 | 3.08, 3.17 |
| slow, 193.75 MHz | 4.303, 3.078 | 58.21, 55.85 | 9.301, 9.383 | 0.9076, 0.9073 | 2.88, 3.27 |
| fast, 200 MHz | 4.197, 3.513 | 57.79, 54.23 | 7.450, 7.630 | not run | 1.28, 1.27 |
| fast, 193.75 MHz | 4.659, 3.470 | 57.04, 54.22 | 7.401, 7.566 | not run | 1.31, 1.22 |

Before, both rows were read at the fit band's lock point. After, they are read at the worst lock point:

| corner, reference | fit band, vctrl (V), Ko (MHz/V) | landed starts, band (vctrl) | landing range (V) | bandwidth point, vctrl (V), Ko (MHz/V) | phase margin point, vctrl (V), Ko (MHz/V) | bandwidth over the points (MHz) |
|---|---|---|---|---|---|---|
| typical, 200 MHz | 5, 0.629, 462.2 | 16 in 5 | 0.485 to 0.732 | 5, 0.732, 373.6 | 5, 0.485, 514.6 | 3.198 to 4.423 |
| typical, 193.75 MHz | 1, 0.618, 440.5 | 16 in 1 | 0.482 to 0.738 | 1, 0.738, 338.5 | 1, 0.482, 486.0 | 3.178 to 4.583 |
| slow, 200 MHz | 4, 0.629, 453.9 | 14 in 4, 2 in 5 (0.516) | 0.460 to 0.698 | 4, 0.698, 381.4 | 4, 0.460, 533.1 | 3.026 to 4.294 |
| slow, 193.75 MHz | 1, 0.557, 481.5 | 15 in 1, 1 in 0 (0.673) | 0.458 to 0.702 | 1, 0.702, 354.2 | 1, 0.458, 509.9 | 3.078 to 4.506 |
| fast, 200 MHz | 7, 0.662, 448.0 | 16 in 7 | 0.511 to 0.764 | 7, 0.764, 375.2 | 7, 0.511, 497.1 | 3.513 to 4.620 |
| fast, 193.75 MHz | 2, 0.694, 400.1 | 7 in 2, 9 in 3 (0.599) | 0.507 to 0.771 | 2, 0.771, 337.4 | 2, 0.507, 464.9 | 3.470 to 4.735 |

The fit band is unchanged except at fast with 193.75 MHz, where the rounded counts choose band 2 and the old rule (nearest vdd/2) took band 3. Before, the band table was the fit band's curve with the typical table's ratios, and every start at slow with 193.75 MHz landed in band 1. With band 0's own read, one start in 16 lands there.

The Ko over each landing range agrees with the vco bench's landing-range figures in the CI run on 0c21ccc within 2 MHz/V (373.6 to 514.6 against 374.9 to 515.7 MHz/V at typical and 6.4 GHz, 337.4 to 464.9 against 339.2 to 465.9 MHz/V at fast and 6.2 GHz), because both take it from the same landing curve of the same band. Every row figure now sits at an end of the landing range. The least Ko sets the bandwidth, and the most Ko sets the phase margin, because the crossover rises with Ko while Cv doubles towards the low end of the range (0.29 pF at 0.73 V against 0.60 pF at 0.49 V at typical), which lowers the ripple pole of R3 with C3 plus Cv. The landed points always lie inside the range. The landing curve reads the lock vctrl 4.7 mV higher than the whole-window curve at typical with 200 MHz (0.6289 against 0.6242 V, Ko 462.2 against 468.2 MHz/V), and the worst of the 16 starts then moves from 7.33 to 7.51 µs, because the lock time jumps where the release error wraps.

The filter fits R1, C1, C2, R3 and C3 at 5.50 kΩ, 36.1 pF, 1.53 pF, 7.98 kΩ and 0.200 pF at typical, 6.17 kΩ, 39.7 pF, 1.68 pF, 8.95 kΩ and 0.218 pF at slow, and 4.91 kΩ, 32.5 pF, 1.38 pF, 7.13 kΩ and 0.181 pF at fast, as before.

cpu_minutes counts the bench's own Python and the logic runs as well as ngspice, and moves by several percent with the load of the other cores (the same code gave 1.08 and 1.14 at typical with 200 MHz). The six runs took 10.88 CPU minutes before and 11.34 after. The bench now adds one 1.6 ns preset run for each band that a window counts (2.8 CPU s each at fast), two operating points and two AC points for the landing range's ends, and at fast with 193.75 MHz a second curve when the guess is another band. It saves the whole-window curve (a landing curve is about 0.17 CPU minutes shorter), the operating point of the reads, and the on-time copy of the PFD and pump timing run outside slow (about 5 CPU s).

The slow-corner budgets after, in fs rms over 10 kHz to 100 MHz:

| source | plan budget | slow, 200 MHz | slow, 193.75 MHz |
|---|---|---|---|
| reference | 200 | 122 | 130 |
| PFD and pump | 700 | 141 | 150 |
| dividers and gates | 300 | 55 | 56 |
| oscillator | 500 | 104 | 94 |
| varactor gate bias | 150 | 832 | 858 |
| loop filter resistors | 200 | 183 | 188 |
| cml2cmos (CML divide-by-2 not included) | 200 | 24 | 24 |
| total | 1000 | 880 | 907 |

The ISF has an rms of 1.27 rad/pC at slow with 200 MHz and 1.23 rad/pC with 193.75 MHz, and the gate bias gain is -420.5 and -448.7 MHz/V. The jitter is still estimated at the fit band's lock point.

The phase noise by source at the 200 MHz run is in `doc/plots/phase_noise_slow.png` (`make model`).

## CPU

The bench prints its CPU by stage and writes the CPU of each ngspice deck to `cpu_runs.csv` beside the decks:

| figure | stage |
|---|---|
| cpu_search_minutes | the band search: the landing curve, its operating point and the preset reads |
| cpu_blocks_minutes | the fit's block runs: pump current, PFD and pump timing, filter, held oscillator |
| cpu_lock_minutes | bias start-up and the logic run under Icarus |
| cpu_points_minutes | the pump and varactor runs of lock points that the fit did not solve |
| cpu_jitter_minutes | at slow, the gate noise, kick transient, tank and coil noise |

Two transients set the floor of every run. The fit band's landing curve took 37 to 52 CPU s in the runs below, and at slow the kick transient took 103 to 108 CPU s, more than half of the run. Neither repeats another run, and both are stepped at 3 ps, about 50 steps a cycle, the coarsest step we use for frequency figures. We left both alone. The changes below take out the work that was repeated or finer than its figure needs.

- **Reset width in its own run.** At slow the aligned-edge copy of the PFD and pump sat in the 5 ns timing deck and doubled its cost for the whole tail. It now runs alone to 1 ns after the edges (the pulse ends 0.53 ns after them at slow). The on-time moved from 164.2550 to 164.2551 ps at slow with 200 MHz, and from 164.2499 to 164.2500 ps with 193.75 MHz.
- **Step cap of the delay run.** The Td run is capped at 4 ps in place of 2 ps. Td moved by -0.010 and -0.011 ps at slow, +0.026 and +0.025 ps at typical and -0.015 and -0.009 ps at fast (200 and 193.75 MHz, from `loop_parameters.csv`), and delay_ps prints as before at all six. At these crossovers one ps of Td moves the phase margin by about 1e-3°. The loop bench fits the same run through `fit_blocks`.
- **Preset reads in one session.** Parsing the oscillator deck costs about 0.6 CPU s, so each round of reads now parses it once. Four reads at typical with 200 MHz in one session equal four separate runs within 2e-13, and the first is bit for bit the same (hand runs of the bench's decks, 9.43 CPU s in one session against 10.91 s for the four). The bench fails if two bands read alike, which is what an alter that ngspice ignored would give.
- **One held oscillator deck at slow.** The varactor loads, the common modes that start the kick transient and the gate bias noise were three decks with the same operating point. One deck now gives all three. The loads and common modes agree to the ten digits printed and the noise file is identical (hand runs at slow with 200 MHz, 2.03 CPU s against 2.96 s for the three decks, the least of five runs each).
- **Lock points solved once.** The pump deck for the lock points that the fit did not cover solved the first of them twice. The two solutions were equal to 11 digits.

We ran each corner and reference as a pair, the code before (commit ef01c86, which is 335c603 with the CPU prints) and after (commit 926754a) at the same time, with `signoff sim signoff/chivel.toml model --corner CORNER --at fref_mhz=F` in two worktrees. The figures come from the model fitted to schematic blocks with the extracted divider.

| corner, reference | bandwidth (MHz) | phase margin (°) | lock time (µs) | jitter (ps) | cvar (pF) | Ko (MHz/V) | CPU before (min) | CPU after (min) |
|---|---|---|---|---|---|---|---|---|
| typical, 200 MHz | 3.198 | 55.67 | 7.510 | not run | 0.311 | 462.2 | 1.17 | 1.13 |
| typical, 193.75 MHz | 3.178 | 55.56 | 7.505 | not run | 0.320 | 440.5 | 1.27 | 1.13 |
| slow, 200 MHz | 3.026 | 56.12 | 7.430 | 0.8797 | 0.310 | 453.9 | 3.12 | 2.97 |
| slow, 193.75 MHz | 3.078 | 55.85 | 7.814 | 0.9073 | 0.393 | 481.5 | 3.19 | 3.09 |
| fast, 200 MHz | 3.513 | 54.23 | 7.630 | not run | 0.304 | 448.0 | 1.41 | 1.29 |
| fast, 193.75 MHz | 3.470 | 54.22 | 7.566 | not run | 0.294 | 400.1 | 1.35 | 1.30 |

Every printed figure is the same before and after, every jitter term included, except pump_on_time_ps at slow with 193.75 MHz, which now prints 164.3 where it printed 164.2, because the change above crosses 164.25. `lock_points.csv` and `band_table.csv` are byte for byte the same at all six. `phase_noise.csv` is the same at slow with 193.75 MHz, and at slow with 200 MHz two entries move by 0.001 dB, through the change of Td. The six runs took 11.51 CPU minutes before and 10.91 after, 5% less. Rounded as in the README, the figures are those of the last CI run.

CPU of the deck groups in the pair at slow and typical with 200 MHz (CPU s from `cpu_runs.csv`):

| decks | slow before | slow after | typical before | typical after |
|---|---|---|---|---|
| landing curve and its operating point | 38.8 | 37.5 | 40.0 | 43.1 |
| preset reads | 11.3 | 10.2 | 12.7 | 10.4 |
| PFD and pump timing | 13.4 | 6.2 | 6.0 | 3.6 |
| held oscillator (loads, common modes, gate bias noise) | 3.0 | 1.9 | 1.8 | 1.6 |
| lock points that the fit did not cover | 2.2 | 1.7 | none | none |
| kick transient | 103.0 | 105.4 | not run | not run |
| pump current, filter, bias start, gate, tank and coil | 8.9 | 8.7 | 2.9 | 2.8 |
| total | 180.7 | 171.6 | 63.4 | 61.5 |

The decks that did not change moved by up to 10% between the two runs of a pair (the typical curve 40.0 and 43.1 s), because the other cores were loaded. The load average reached 10 on 8 cores during these runs, so a saving of a few seconds is only seen in the changed decks.

### Tried and not kept

- A step cap of 5 ps on the delay run moved Td by -0.031 ps at typical, which changes the printed 329.3 ps to 329.2. A 4 ps cap on the reset run moved the on-time by +0.049 ps at slow, 400 times the change that the separate run made, so the reset run keeps 2 ps.
- `save` of the four written vectors ahead of the kick transient saved 1.6 of 97.4 CPU s in one hand run, which is inside the scatter from the load.
- The fall of the landing curve runs on after its last read cycle, but only by 0.53 ns of 30 ns at slow with 200 MHz, and the vco bench shares the stimulus. Not changed.

Not run: the loop and settle benches, which now take their preset reads in one session and, for the loop bench, Td from the 4 ps run. Their figures were not checked against these changes.

## Findings

**Bandwidth at the landing range's ends.** With R1 at 5.5 kΩ and the held varactor load, the bandwidth at the worst lock points spanned 3.03 to 4.74 MHz over the corners and references, and the phase margin stayed at 54.2° or more. The low end had little margin. At slow with 200 MHz the landing range's high end (band 4, 0.698 V, Ko 381.4 MHz/V) gives 3.026 MHz, 0.9% above the limit. That end is set by the landing error, which is the 0.9% floor there (half the measured step to band 5 plus one count is 0.83%), and by Ko falling towards the top of the varactor's range. The fast corner with 193.75 MHz is no longer near 5.5 MHz: its fit band moved to band 2, and its most-Ko point (0.507 V, 464.9 MHz/V) gives 4.74 MHz. R1 is now 5.9 kΩ, and with the ramp load the span is 3.27 to 5.01 MHz with 56.0° or more (`doc/notes/loop_filter.md`).

**Sampling delay and the length of the timing run.** The pump current does not return to its leakage after the UP pulse. At typical a tail of 2 to 4 µA stays from 2.6 to 4.5 ns, so the centroid, and with it Td, depends on where the run stops. Cutting the same 5 ns run at 4.0 and 3.5 ns gives 303 and 284 ps against 329 ps at typical, 386 and 377 ps against 409 ps at slow with 200 MHz, and 253 and 238 ps against 243 ps at fast with 193.75 MHz (`pump_timing.raw` of the runs on commit 3f63905, whose timing decks equal the final ones, read by `model.fit.pump_delay`). The bench keeps the 5 ns run. The tail should be traced to its node before Td is taken from a longer run or from the charge alone.

**Varactor load above the plan.** Read on the landing ramps, the varactor loads vctrl with 0.39 to 0.55 pF over the lock points, where the plan assumed 0.3 pF. C3 plus that load is 0.59 to 0.77 pF, above C2/3 (0.46 to 0.56 pF). With this load in the model the phase margin is still 56 to 59°.

**Varactor gate bias noise.** The gate bias is the largest source in the budget. Its noise at the gates' common mode is 94 nV/√Hz at 1 MHz at slow, and the gates tune the oscillator with 93% of Ko at slow with 200 MHz (-500.6 against 536 MHz/V), so the bias acts as a second control input outside the loop filter. A low-pass of 100 kHz or lower on the bias would remove most of it.

**Comparison with the transistor loop.** The first ten cycles of the loop bench's run at typical (40 ps step, `loop_cycles.csv`) agree with the model from fitted typical values within 1 ps. The transistor run then levels out near 6 ps, where the model swings to -8 ps, so the largest difference is 35% of the step. That run started right at the step and still carried the oscillator's start-up drift, and its pump has a static offset of several ps. `step_response` takes such an offset (its offset argument) and then settles there, so the comparison should be made from a run that measures the state before the step.

## Attempts that did not work

- **A curve for every band that a search can land in** (commit 3f63905). At slow with 200 MHz (2 starts in band 5), fast with 193.75 MHz (9 starts in band 3) and slow with 193.75 MHz (band 0, with a second logic run) the second curve (and at slow the second logic run) added 0.49 to 0.75 CPU minutes a run against the final code, about 2.3 minutes over the seven runs of CI. The landed point from the fit band's shape through the band's read agrees with the point from its own curve within 0.2 mV (0.5157 against 0.5156 V at slow, 0.5987 against 0.5990 V at fast), Ko within 0.8% (446.3 against 449.8 MHz/V in band 3 at fast, the f³ law predicting about 2% low) and the bandwidth there within 0.04 MHz. The lock time moved by at most 0.02 µs. Those points lie inside the landing range, whose ends are judged on the fit band's own curve, so the second curve was dropped.
- **The preset reads in one deck.** Four bench copies as subcircuits in one transient (fast, 193.75 MHz, bands 2, 3, 4 and 8) gave band 2's read within 5e-7 of its own run, but took 15.7 CPU s against 2.8 s for each run apart, because the time step follows all four tanks. Not kept.
- **The preset reads as cycles of the curve code.** The first 1.6 ns reads failed, because `model.oscillator.cycles` needs 15 edges and the reads have about 10. They now count the edges of the read span directly.

## Planted fault

`tests/faults/narrow_r1.patch` draws R1 1 µm wide at the 2 µm resistor's length, so it fits at 10.9 kΩ. On a patched copy of commit 115422e at typical with 200 MHz the model bench gave 7.35 MHz and 43.05° at the worst lock points (49.58° at the fit band's lock point), so the `[[fault]]` entry expects the phase_margin row to fail. It reruns that row at every corner and both references, about 10 CPU minutes. On a patched copy of commit 926754a (`patch -p1 < tests/faults/narrow_r1.patch`, then `signoff sim signoff/chivel.toml model --corner typical --at fref_mhz=200`) the bench gave the same 7.345 MHz and 43.05° (49.58° at the fit band's lock point, R1 fitted at 10.938 kΩ) in 1.49 CPU minutes, so the fault is still caught. The other five corners and references were not run with the fault. Note that at slow each fault run also repeats the jitter budget, about 1.9 CPU minutes, which the phase_margin row does not use.

With R1 at 5.9 kΩ the patch keeps the 2u resistor's new length (45.39u) at 1u, which is 11.73 kΩ at typical (operating point of the bare rppd). On a patched copy of commit 6091af0 at slow with 193.75 MHz, the case with the least margin before, `signoff sim signoff/chivel.toml model --corner slow --at fref_mhz=193.75` fitted R1 at 13.154 kΩ and gave 7.311 MHz and 37.67° at the worst lock points (39.47° at the fit band's lock point) in 2.95 CPU minutes, 1.76 of them in the jitter budget. The fault is still caught. The other five corners and references were not run with the fault.

## Jitter against power

The phase-domain model is where jitter is traded against power. `model/trade.py` reads the model bench's run folder at slow with 200 MHz (`loop_parameters.csv`, `phase_noise.csv`, the printed ISF and jitter, and the coil noise in `coil.log`). It takes each source back through the fitted loop's transfers to the PFD input (PM) or the free-running oscillator (FM), scales the sources, and closes the loop again. Before it scales anything it rebuilds the budget as it stands and fails unless that gives the bench's jitter within 0.2%. `make trade` writes `doc/plots/jitter_power.png` and fails when the run folder is missing. Every jitter figure in this section is a model estimate, and the block runs behind it are schematic with the extracted divider.

Two knobs are swept, each with the other held:

- the pump current, by a factor k, with R1 and R3 divided by k and C1, C2 and C3 multiplied by k, so that the loop keeps its bandwidth,
- the oscillator's tail current, by a factor t, with the tail device widened or narrowed and the cross-coupled pairs unchanged.

### Scaling laws

| source | pump current times k | tail current times t |
|---|---|---|
| PFD and pump | phase at the PFD input divided by k, because the pump's noise current grows as its current when its devices are widened at the same current density | unchanged |
| loop filter resistors | R1 and R3 noise taken through the scaled filter (about 1/k in power) | unchanged |
| oscillator devices | unchanged | times t / s², where s is the swing ratio below, because the devices' noise current grows as the tail current and the ISF falls as 1/s |
| oscillator coil | unchanged | times 1 / s² |
| reference, dividers, varactor gate bias, cml2cmos | unchanged | unchanged |

The coil's part of the oscillator term is the ISF's rms squared times the coil's noise current, and the devices' part is the rest. The gate bias is fed from the tail reference (ibias) through its own mirror, so the tail knob does not move it. The varactor's load on vctrl (Cv) is not scaled, so the transfers move a little with k: the phase margin runs from 56.0° at k = 0.5 to 62.2° at k = 4, and the bandwidth from 3.73 to 3.51 MHz. These transfer changes are included in the figures.

Power is the whole loop's at slow, 14.2 mW (loop bench at slow, CI run on 0c21ccc), plus 1.14 V times (k - 1) times the pump's supply current and (t - 1) times the tail current. Hand runs at slow on the run folder's header and netlist gave these inputs:

| quantity | value | run |
|---|---|---|
| pump supply current, both sources steered into the dummy | 388 µA (541 µA with UP steered into vcp) | op of the bias cell and the charge pump on its own supply, vcp held at 0.6232 V |
| oscillator supply current, of which tail | 2.508 mA, 2.283 mA | 30 ns transient of the bench's kick deck without kicks, the oscillator on its own supply and a 0 V source in the tail, means over 25 to 30 ns |

With the tail device at 0.6, 0.8, 1.2 and 1.5 times its width in the same deck, the tail current, peak differential swing and frequency (over 50 cycles from about 16 ns) were:

| tail width | tail current (mA) | current ratio t | swing (V) | swing ratio s | frequency (GHz) |
|---|---|---|---|---|---|
| 0.6 | 1.411 | 0.618 | 0.530 | 0.683 | 6.508 |
| 0.8 | 1.872 | 0.820 | 0.675 | 0.870 | 6.456 |
| 1.0 | 2.283 | 1.000 | 0.776 | 1.000 | 6.399 |
| 1.2 | 2.662 | 1.166 | 0.855 | 1.101 | 6.344 |
| 1.5 | 3.152 | 1.380 | 0.944 | 1.216 | 6.278 |

The swing grows as about t to the 0.67 near the built point and compresses towards the top. `model/trade.py` interpolates this table and refuses a tail current outside it.

### Results

From `make trade` on the run of `signoff sim signoff/chivel.toml model --corner slow --at fref_mhz=200` at commit 9519bbc (schematic blocks, extracted divider, jitter 0.8904 ps, 3.18 CPU minutes), all at slow with 200 MHz:

| knob | scale | Icp (µA) | C1 (pF) | power (mW) | phase margin (°) | pump (fs) | oscillator (fs) | filter (fs) | gate bias (fs) | jitter (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| pump | 0.5 | 84.1 | 19.9 | 13.98 | 56.0 | 201 | 120 | 262 | 877 | 0.955 |
| pump | 1 | 168.3 | 39.7 | 14.20 | 59.5 | 142 | 115 | 184 | 841 | 0.890 |
| pump | 2 | 336.5 | 79.4 | 14.64 | 61.3 | 100 | 113 | 129 | 823 | 0.858 |
| pump | 4 | 673 | 158.9 | 15.53 | 62.2 | 70 | 112 | 91 | 814 | 0.841 |
| tail | 0.618 | 168.3 | 39.7 | 13.21 | 59.5 | 142 | 138 | 184 | 841 | 0.894 |
| tail | 1.380 | 168.3 | 39.7 | 15.19 | 59.5 | 142 | 109 | 184 | 841 | 0.890 |

The full sweep is printed by `make trade`. The varactor gate bias sets the jitter, and neither knob reaches it:

- Four times the pump current costs 1.3 mW and four times the filter capacitance, and buys 50 fs. Without the gate bias term the same step would take the rest of the budget from 293 to 210 fs.
- The tail current moves the jitter by at most 4 fs over its measured range, because the swing compresses and the devices' noise grows with the current.
- Halving the pump current saves 0.22 mW and costs 64 fs, still far inside the 1.5 ps row.

Note that the laws hold Ko and the lock band. The tail range moves the frequency by +1.7 to -1.9%, so a search would land on another band, and a narrower tail also lowers the start-up margin, which is already 1.69 at ss, 1.14 V, -40 °C. The pump law assumes that the bias cell's own noise, which the pump's `.noise` run includes, scales with the pump. The bias cell keeps its reference current, so this is slightly optimistic for k above 1.

### Attempts that did not work

- A single power law for the swing, fitted to the tail sweep at typical and 1.14 V in `doc/notes/vco.md` (exponent 0.45), was replaced by the table above. At slow the exponent is 0.67 near the built point and 0.72 over the whole range, and a single law misses the measured ends by up to 4%.
- The first law tests compared jitter in seconds with `pytest.approx`, whose default absolute tolerance of 1e-12 passes any two values under a picosecond. They passed with the pump law squared. Every comparison in `tests/test_trade.py` now sets `abs=0`, and each law was checked again by planting the slip by hand.
