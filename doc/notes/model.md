# Phase-domain model

The model bench (`benches/model.py`) measures the blocks at the corner, fits the linear phase-domain loop of `model/loop.py` to them, and prints the bandwidth and phase margin. It then closes the logic around the acquisition model at the same corner and prints the lock time. At the slow corner it also builds the phase-noise budget of `model/noise.py` and prints the integrated jitter of the 3.2 GHz clock. Every figure in this note comes from the model fitted to schematic block runs, and every jitter figure is an estimate from `.noise` and the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient.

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
| Icp | bias cell and charge pump, switches held UP or DN, vcp held at the lock vctrl by a source, mean of the two currents; rate set at 193.75 MHz |
| Td, pump on-time | bias, PFD and pump from 200 MHz edges through two-inverter drivers, vcp held; Td from a 1 ns UP pulse, the on-time from the reset pulse with aligned edges |
| R1, C1, C2, R3, C3 | AC admittance of the loop_filter cell at 1 kHz and 1 MHz, driven at vcp with vctrl at AC ground and the reverse |
| Cv | AC capacitance at vctrl at 1 MHz of the oscillator bench's operating point (lock band, vctrl held at the lock point) |
| Ko | slope of the lock band's tuning curve (`model.oscillator.find_lock`) over the lock vctrl ±50 mV |

The lock band and vctrl are those of the oscillator bench, which drives vctrl from a source. The chip runs about 0.5% faster at the same vctrl, so its lock point sits lower (0.524 V in the loop bench at typical against 0.563 V here), and Ko moves with it.

## Noise sources

| source | kind | how it is estimated |
|---|---|---|
| reference | PM | -130 dBc/Hz at 10 kHz falling as 1/f to a -150 dBc/Hz floor |
| PFD and pump | PM | `.noise` of the current into the held vcp with both switches on, bias cell included; the gate of duty d (the on-time times fref) keeps d² of the spectrum, and the white level at 100 MHz folds down with d(1 - d) |
| dividers and gates | PM | input-referred `.noise` of a 1/2 µm inverter with a fan-out of three at its trip point, over its slew in a chain; 24 edges in the loop's timing path |
| oscillator | FM | 24 charge kicks of 5 fC in one transient of the oscillator bench give the ISF; `.noise` of the differential current into the tank with outp, outn and the varactor gates held at 8 points of one cycle; the coil's noise current at the oscillation apart |
| varactor gate bias | FM | `.noise` of vgate at the oscillator bench's operating point, times the tuning gain of vgate from a 100 µA current step in the same transient |
| loop filter resistors | FM | thermal noise of R1 and R3 at vctrl with the pump open, times Ko |
| cml2cmos | PM | the same inverter estimate for 3 edges at 3.2 GHz, added after the loop |

White device noise enters the oscillator as the cycle mean of ISF² times its density. Flicker enters as the square of the cycle mean of ISF times its amplitude, so only the ISF's mean upconverts it. The CML divide-by-2 is a current-mode latch with no trip point to estimate, so its own noise is not in the budget. Jitter is the phase noise of the 3.2 GHz clock integrated from 10 kHz to 100 MHz (`model/jitter.py`).

## Lock time

The bench runs the logic in `rtl/` under Icarus, closed around the acquisition model of `model/acquisition.py`, through `lock_time` in `benches/logic_bench/run.py`. Lock time runs from the release of rst_n to the later of locked rising and the first PFD cycle after which the phase error stays inside ±50 ps. It includes the sequencer's 16 logic cycles of bias start and 4 of oscillator start (0.40 µs at 200 MHz, 0.41 µs at 193.75 MHz), the band search and the acquisition.

| model input | taken from |
|---|---|
| Icp | the fitted pump current. At 193.75 MHz it is measured with rate set, so the model adds no rate gain of its own |
| R1, C1, C2, R3, C3, Cv | the fitted filter and varactor load |
| vdd | the corner's supply, which sets the preset level and the pump's headroom |
| lock band | the tuning curve measured at the corner by `find_lock`, the same curve that gives Ko |
| every other band | the measured curve times that band's ratio to the lock band at the same vctrl in `tests/cases/band_table_typical.csv`, the ratio held beyond the table's 0.9 V |
| bias start | measured at the corner, see below |
| oscillator start | 50 ns after en_vco, not measured |
| phase_monitor threshold | 100 ps nominal, because no measured threshold is available yet |
| feedback divider start | 16 starts a sixteenth of a feedback period apart, the slowest printed as lock_time_us |

Ko is not passed on its own. The table's slope at the lock point is the fitted Ko, because both come from the same curve points. The acquisition model has no PFD and pump delay, so Td is not carried. The corner's table is written as `band_table.csv` beside the decks by `model.band_table.scale_to_curve`. At typical it reproduces the committed table exactly, since the committed table comes from the same oscillator bench.

A failed Icarus run, a run with cal_fail set, and a run in which locked has not risen or the phase error has not settled within 20 µs of reset release (the limit of the logic run) each make the bench exit non-zero.

**Bias start.** A transient of the bias cell alone gives the time from en to the slowest output reaching 90% of its final current. en is driven from 0 to vdd through 500 Ω and each output is loaded by a 4/0.5 µm diode, as in `benches/bias_tb.sp`. Where this exceeds the sequencer's 16 cycles, the bench delays the model's oscillator start by the excess. At 65 to 109 ns nothing is added.

**Oscillator start.** The oscillator benches start from a kick, with the swing built up in about 10 ns and every bias node settled by 30 ns, so a start from noise after en_vco is not simulated. We moved the model's start by hand with the typical values at 200 MHz. From 50 to 170 ns the lock time changed by at most 0.02 µs. At 180 ns the first search window (band 8) opens before the oscillator runs and counts short, and every start then ends on band 8 with vctrl at 0.38 V. The oscillator must run within 170 ns of en_vco.

**Feedback divider start.** The phase error at the preset release follows from where the feedback divider started, and the acquisition time follows that error. Over 32 starts at slow with 200 MHz, run by hand, lock time ran from 6.71 to 7.55 µs. It jumps by 0.84 µs where the release error wraps, then falls by about 0.6 µs per feedback period of start, so 16 starts can miss the worst by up to about 0.04 µs. locked only rises on a logic clock edge, every 20 ns (20.6 ns at 193.75 MHz).

**Carried-over bands.** A vco bench run whose typical curves equal the committed table also holds every band at slow and fast, and its bands 2 and 6 there match this bench's measured curves point for point. Against that run the scaled tables are within 0.21% in the bands next to the measured one, and up to 1.0 to 1.5% at the far end of the bank, because the band step is larger at slow and smaller at fast than at typical. The logic run with the vco bench's full table in place of the scaled one gave the same landed bands and the lock times below.

| corner, reference | scaled table (µs) | full vco bench table (µs) |
|---|---|---|
| slow, 200 MHz | 7.53 | 7.55 |
| slow, 193.75 MHz | 7.67 | 7.65 |
| fast, 200 MHz | 7.29 | 7.25 |
| fast, 193.75 MHz | 7.75 | 7.69 |

At fast with 193.75 MHz some starts land on band 1, which is carried over. Its landed vctrl is 0.688 V with the scaled table and 0.679 V with the full one.

**Threshold and Ko.** With the phase_monitor threshold at 70 and 140 ps, the ends of its range over corners, the lock time moved by +0.02 to +0.06 µs and -0.02 to -0.06 µs at the six runs' values. With every band replaced by a line of the fitted Ko through its frequency at vdd/2, typical at 200 MHz gave 7.37 µs against 7.51 µs.

## Results

Runs of `signoff sim signoff/chivel.toml model --corner CORNER --at fref_mhz=F`, one at a time, model fitted to schematic blocks.

| corner, reference | Icp (µA) | Cv (pF) | Ko (MHz/V) | Td (ps) | bandwidth (MHz) | phase margin (°) | jitter (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| typical, 200 MHz | 200.1 | 0.485 | 556 | 282 | 4.78 | 57.0 | not run | 0.92 |
| typical, 193.75 MHz | 219.2 | 0.515 | 533 | 279 | 5.04 | 56.5 | not run | 1.00 |
| slow, 200 MHz | 167.9 | 0.499 | 560 | 391 | 4.54 | 56.9 | 0.562 | 3.28 |
| slow, 193.75 MHz | 184.3 | 0.424 | 516 | 391 | 4.57 | 57.7 | 0.537 | 3.56 |
| fast, 200 MHz | 241.9 | 0.347 | 581 | 205 | 5.33 | 58.2 | not run | 0.86 |
| fast, 193.75 MHz | 264.2 | 0.380 | 551 | 201 | 5.54 | 57.8 | not run | 1.02 |

The filter fits R1, C1, C2, R3 and C3 at 5.50 kΩ, 36.1 pF, 1.53 pF, 7.98 kΩ and 0.200 pF at typical, 6.17 kΩ, 39.7 pF, 1.68 pF, 8.95 kΩ and 0.218 pF at slow, and 4.91 kΩ, 32.5 pF, 1.38 pF, 7.13 kΩ and 0.181 pF at fast. The six runs take 10.6 CPU minutes. cpu_minutes counts the bench's own Python and the logic runs as well as ngspice, and the lock time adds about 0.1 CPU minutes a run (1 s for the bias run, the rest for 16 logic runs in one Icarus session).

Lock time from the same runs, at the slowest of the 16 divider starts:

| corner, reference | measured band | landed band, vctrl (V) | bias start (ns) | locked (µs) | inside ±50 ps (µs) | lock time (µs) | fastest start (µs) | logic CPU (min) |
|---|---|---|---|---|---|---|---|---|
| typical, 200 MHz | 6 | 5, 0.649 | 83 | 7.51 | 7.23 | 7.51 | 6.81 | 0.10 |
| typical, 193.75 MHz | 2 | 1, 0.646 | 83 | 7.71 | 7.42 | 7.71 | 7.01 | 0.10 |
| slow, 200 MHz | 6 | 6, 0.573 | 109 | 7.53 | 7.28 | 7.53 | 6.71 | 0.09 |
| slow, 193.75 MHz | 2 | 2, 0.609 | 109 | 7.67 | 7.40 | 7.67 | 7.09 | 0.13 |
| fast, 200 MHz | 6 | 6, 0.647 | 65 | 7.29 | 6.98 | 7.29 | 6.97 | 0.09 |
| fast, 193.75 MHz | 2 | 1, 0.688 | 65 | 7.75 | 7.42 | 7.75 | 7.03 | 0.10 |

Every start locked without cal_fail, and every search took four windows. At typical with 200 MHz the starts land on band 5 (0.649 V) or band 6 (0.563 V), and at fast with 193.75 MHz on band 1 or band 2 (0.602 V). In each pair the two bands' distances from the target at vdd/2 differ by less than one count (0.39%), so the rounding of the counts decides, as the search allows. The worst figure, 7.75 µs, is 0.15 µs over the plan's 7.6 µs at 193.75 MHz, and every figure meets the 10 µs limit.

The slow-corner budgets, in fs rms over 10 kHz to 100 MHz:

| source | plan budget | slow, 200 MHz | slow, 193.75 MHz |
|---|---|---|---|
| reference | 200 | 128 | 132 |
| PFD and pump | 700 | 238 | 234 |
| dividers and gates | 300 | 57 | 57 |
| oscillator | 500 | 119 | 120 |
| varactor gate bias | | 427 | 399 |
| loop filter resistors | 200 | 207 | 195 |
| cml2cmos (CML divide-by-2 not included) | 200 | 24 | 24 |
| total | 1000 | 562 | 537 |

The ISF has an rms of 1.17 rad/pC at slow, and vgate tunes the oscillator by -365 MHz/V there. The same functions run by hand at typical (200 MHz, outside signoff) gave 1.02 ps, 0.97 ps of it from the varactor gate bias.

The phase noise by source at the 200 MHz run is in `doc/plots/phase_noise_slow.png` (`make model`).

## Findings

**Bandwidth at fast with 193.75 MHz.** The rate bit raises Icp by 10% on the assumption that Ko falls as f³ from 6.4 to 6.2 GHz. At the fast corner the lock points differ (band 6 at 0.647 V against band 2 at 0.602 V), and Ko falls only from 581 to 551 MHz/V. The loop gain then rises by 3.5%, and the bandwidth reaches 5.54 MHz against the 5.5 MHz limit. Ko at the lock point depends on where in the window the lock band lands, so the rate step must be set from the measured Ko at both references, or the band chosen for 6.2 GHz must land nearer the 6.4 GHz point.

**Varactor load above the plan.** The varactor loads vctrl with 0.35 to 0.52 pF at the lock points, where the plan assumed 0.3 pF. C3 plus that load is 0.53 to 0.72 pF, above C2/3 (0.46 to 0.56 pF). With the measured load in the model the phase margin is still 56 to 58°, and the ripple poles sit at 11.6 and 50 MHz at typical.

**Varactor gate bias noise.** The gate bias is the largest source in the budget. Its `.noise` at vgate is 61 nV/√Hz at 1 MHz at slow and 126 nV/√Hz at typical, and vgate tunes the oscillator with 65 to 77% of Ko, so it acts as a second control input outside the loop filter. A low-pass on vgate would remove most of it.

**Comparison with the transistor loop.** The first ten cycles of the loop bench's run at typical (40 ps step, `loop_cycles.csv`) agree with the model from fitted typical values within 1 ps. The transistor run then levels out near 6 ps, where the model swings to -8 ps, so the largest difference is 35% of the step. That run started right at the step and still carried the oscillator's start-up drift, and its pump has a static offset of several ps. `step_response` takes such an offset (its offset argument) and then settles there, so the comparison should be made from a run that measures the state before the step.

## Planted fault

`tests/faults/narrow_r1.patch` draws R1 1 µm wide at the 2 µm resistor's length, so it fits at 10.9 kΩ. On a patched copy at typical with 200 MHz the model bench gave 7.97 MHz and 43.1°, so the `[[fault]]` entry expects the phase_margin row to fail. It reruns that row at every corner and both references, about 10 CPU minutes.
