# CI's CPU budget

CI must finish inside its hard 120 minutes on a 2-core machine as slow as the slowest seen, and it aims at 30 minutes of wall time on 8 cores. CPU minutes read on one host move with that host's load, so the budget is read against a yardstick that runs in the same CI run: the closed loop of the loop bench at typical (`cpu_loop_minutes`), which took 24.1 CPU minutes on the slowest machine. CI's scaled CPU is the total of a clean-clone run (user and system) times 24.1 over that run's own `cpu_loop_minutes` at typical, and it must stay under 200 minutes. Each bench's `minutes` limit is at least 1.5 times its slowest run scaled the same way, so that a loaded host cannot time it out. CPU comes out of repeated work, never by moving a check or a planted fault out of CI.

The sections below keep the history under the earlier rule of 150 CPU minutes read directly, and end with the run that this rule judges.

## The first overrun

Two clean-clone runs of `.ci/run` (commits 5b3f63f and 0994183, 8 cores, empty HOME) took 155.6 and 156.3 CPU minutes (user and system), 31.5 and 31.8 minutes of wall time.

### Where the time went

From the `cpu_minutes` that every bench prints, in the second of those runs (schematic):

| part | CPU minutes | share |
|---|---|---|
| loop, three corners (tuning curve 1.0, pre-run 2.4, closed loop 14.2 a corner) | 54.2 | 35% |
| vco, three corners | 24.7 | 16% |
| settle, six runs (tuning curve 1.0, closed loop 2.3 a run) | 22.5 | 14% |
| model, seven runs (tuning curve 1.0 a run; ISF kicks 2.0 at slow) | 20.5 | 13% |
| pump, thirty samples | 9.3 | 6% |
| spur, clock, phase_monitor, logic | 9.6 | 6% |
| the four faults' reruns (narrow_r1 alone 13.6: six model runs) | 19.3 | 12% |

The rest (pytest, OpenVAF, installs) was under a minute.

### Cause

Every ngspice run used ngspice's default linear solver, Sparse 1.3 (the log of each run says so). The large transients (the whole chip, the oscillator with its divider and six buffers) spend most of their time in its factorisations.

### Fix

`Session.simulate` in `model/ngspice.py` starts the control block of every transient with `option klu`, so that ngspice sets the circuit up on KLU. Operating points, AC and `.noise` runs keep Sparse 1.3, since KLU breaks `.noise`. `tests/test_ngspice.py` checks that a transient reports KLU and gives the RC answer, and that an operating point stays on Sparse.

Checks, each one bench at one corner with `signoff sim signoff/chivel.toml BENCH --corner CORNER` (schematic), against the same run in the CI run on 0994183:

| run | CPU before, after (minutes) | figures after |
|---|---|---|
| typical lock-band tuning curve, band 5 (hand run of `tuning_curve`) | 0.998, 0.742 | every point within 1e-5 ppm |
| vco, typical | 9.53, 7.24 | band_overlap 227.05 MHz, drift 111.2 mV, as before |
| model, slow, 200 MHz | 3.63, 2.83 | bandwidth 4.327 MHz, phase margin 58.52°, lock time 7.35 µs, jitter 0.7518 ps, as before |
| settle, slow, 193.75 MHz | 3.64, 2.78 | settling 0.447 µs (was 0.441), phase_error_ps 0.32 (was 1.09) |
| pump, typical, ten samples | 0.258 to 0.309, 0.229 to 0.255 a sample | static_phase_error 47.28 ps at 3 sigma, as before |
| spur, fast | 1.313, 1.022 | -89.24 dBc |
| clock, slow, ten samples | 0.092 to 0.103, 0.075 to 0.089 a sample | duty_cycle 48.52 % at 3 sigma |
| phase_monitor, typical | 0.72, 0.60 | 109.7 ps, as before |

The settle run ends in a ripple of about a picosecond that is set by rounding over 1.5 µs, so its last figure moves between solvers; the fit, the first error and the settling time do not.

### Tried and not kept

- The lock-band curves of the loop, model, settle and spur benches are the same runs at the same corner. Sharing them would need a cache between benches, and benches share no results.
- Reading the lock band from 4.5 ns runs with vcp held, as the range rows do: at typical, band 5, vcp held at 0.45, 0.6 and 0.75 V, vctrl still sat 40 to 60 mV off vcp and the frequency read 3000 to 7800 ppm below the curve (hand run). Not settled enough for Ko or the lock point.
- Faster ramps of the whole-window curve (11 ns each way in place of 16 ns): 30% less CPU, but at mid-window (0.6 V) 1000 ppm below a curve read after a 24 ns start (hand run, typical, band 5), where the present curve is 400 ppm below it. The present curve is low because the bias nodes are still settling when its rise is read (`doc/notes/vco.md`, bias settling).

### Lock band at fast, 193.75 MHz

The lock band at the fast corner and 193.75 MHz is now looked for first in band 3 (it was band 2), where the settle bench had found it after a second curve. The model bench had kept band 2 at 0.693 V while its own acquisition run landed in band 3, so it was fitted off the band that the loop locks in. With band 3 (`signoff sim signoff/chivel.toml model --corner fast --at fref_mhz=193.75`, schematic) the lock is at 0.611 V, Ko 518.1 MHz/V (was 458.0), the varactor load 0.435 pF (was 0.344), bandwidth 5.243 MHz (was 4.622; the row allows 3.0 to 5.5), phase margin 57.09° (was 57.91) and lock time 7.36 µs (was 7.40), in 1.16 CPU minutes. The settle bench at the same point now needs one curve: band 3, lock_settled 1.58 ps, settled at 0.369 µs, 2.94 CPU minutes (was 4.49).

The loop bench at fast (`signoff sim signoff/chivel.toml loop --corner fast`, schematic) with KLU gives the CI run's figures again (lock_typical 3.04 ps, model_agreement 7.02 %, power 21.901 mW, start offset 767 ppm) in 13.36 CPU minutes against 18.07 (closed loop 10.59 against 14.02, pre-run 1.67 against 2.69).

### Result

`.ci/run` on a clean clone of commit 0fcb33c (empty HOME, CI=true, 8 cores) exited 0 in 25.1 minutes of wall time and 123.0 CPU minutes (121.8 user, 1.2 system), against 156.3. The benches took 107.9 CPU minutes (loop 13.9 / 13.9 / 14.5 at typical / slow / fast) and the faults' reruns 15.3 (narrow_r1 10.8). Every figure of that run equals the one before except lock_settled (the settle run's last picosecond, above) and the model's rows at fast and 193.75 MHz (the band, above). 265 pytest tests passed; signoff gave lock PASS, spec OPEN with 21 of 24 items met (flow_setup, flow_hold and flow_route have no bench yet), faults PASS 4 of 4, SIGNOFF OPEN.

## The drawn divider

Drawing the divider added its own configuration and a larger divider netlist in every bench that carries the oscillator. The first clean-clone run with the extraction as Magic writes it (commit b0e4d23) took 36.0 minutes and 175.3 CPU minutes. Magic extracts every gate finger as a device of its own, so the divider had 84 PSP instances against 14 in its schematic; the loop bench took 51.5 CPU minutes and the vco bench 28.3. With the fingers joined again (`layout/merge_fingers.py`, `doc/notes/cml_div2.md`), the run on commit 416388d took 30.1 minutes and 147.2 CPU minutes (145.8 user, 1.4 system).

| part | CPU minutes, fingers apart | fingers joined |
|---|---|---|
| loop, three corners | 51.5 | 46.3 |
| vco, three corners | 28.3 | 22.3 |
| settle, six runs | 24.4 | 20.9 |
| model, seven runs | 19.3 | 16.2 |
| pump, thirty samples | 8.9 | 8.3 |
| spur, clock, phase_monitor, logic | 10.7 | 9.2 |
| divider (div2 configuration), three corners | 5.1 | 3.5 |

The faults' reruns took 508 and 375 s of wall time. The margin to 150 CPU minutes is now under 3 minutes, against 27 before the divider was drawn, and part of the rise is not the divider: the loop bench took 42.3 CPU minutes on the schematic in the run on 0fcb33c and 46.3 here, while the vco bench at typical took 7.65 CPU minutes on the schematic and 7.33 with the joined extraction when each was run alone. Bench CPU minutes move by several percent with the load of the other seven cores.

## The circuit margins

The class AB dummy buffer, the current-defined PFD reset and phase monitor, the four clock buffers, the oscillator bench's settled band edges and the model bench's settled gate-bias step were each paid for inside their own bench (`model/pump.py` holds six cycles in place of eight, the monitor's runs stop at 3.6 ns, the clock bench steps at 2.5 ps to 5 ns, the vco bench shares one operating point over the bands and shortens its edge reads, and the model bench reuses its pump noise and timing runs). The clean-clone run on commit 0c21ccc took 30.9 minutes and 145.9 CPU minutes (144.6 user, 1.3 system).

| part | CPU minutes, 416388d | 0c21ccc |
|---|---|---|
| loop, three corners | 46.3 | 46.3 |
| vco, three corners | 22.3 | 21.6 |
| settle, six runs | 20.9 | 21.6 |
| model, seven runs | 16.2 | 15.6 |
| pump, thirty samples | 8.3 | 7.3 |
| spur, clock, phase_monitor, logic | 9.2 | 8.7 |
| divider (div2 configuration), three corners | 3.5 | 4.4 |

The faults' reruns took 383 s of wall time. The gate-bias filter with start-up boost legs (`doc/notes/vco.md`) would add 129 devices to every bench that carries the oscillator, about 4 CPU minutes a corner on the vco bench alone, which is one reason it is not in the cell.

## Benches that can fail

The 120 ps loop step, the settle bench's tighter solver and its own offset and acquisition run, the worst lock points of the model bench and five more logic faults took CI over its budget again (141.5 CPU minutes on e900c48, whose figures equal those of 0c21ccc). `.ci/run` on a clean clone of commit 2ba01f6 (empty HOME, CI=true, 8 cores) exited 0 in 38.1 minutes of wall time and 159.8 CPU minutes (158.2 user, 1.7 system):

| part | CPU minutes on e900c48 | on 2ba01f6 |
|---|---|---|
| loop, three corners | 46.7 | 53.9 (closed loop 13.6 / 14.1 / 14.6) |
| settle, six runs | 22.1 | 29.5 (closed loop about 4 of 5.9 at slow, 200 MHz) |
| model, seven runs | 14.0 | 14.7 |
| vco, three corners | 20.9 | 21.4 |
| pump, spur, clock, phase_monitor, logic | 16.3 | 16.0 |
| faults | 15.9 (4 faults) | 17.7 (9 faults; narrow_r1 11.5) |

The settle bench pays 1.7 times the CPU per microsecond for reltol 1e-4 and runs 0.95 to 1.30 us where it ran 1.5 us. The loop bench's closed loop costs 10 to 20 % more than with the 40 ps step, while the 3 ps step cap still binds at almost every point. A 4 ps cap cut the points by 17 to 25 % but moved the start and lock_typical by 7 ps, so it was not kept (`doc/notes/loop.md`). Repeats of one loop run moved by up to 30 % in CPU minutes with the load of the other cores.

The narrow_r1 fault now runs only with `signoff run --release` (its six model runs), which is listed in `signoff/pending`. `.ci/run` on a clean clone of commit 976ae49 then took 32.9 minutes and 171.6 CPU minutes (169.9 user, 1.7 system), with every figure equal to the run on 2ba01f6. The faults took 7.4 CPU minutes, but benches whose code did not change took far longer than on 2ba01f6:

| bench | CPU minutes on 2ba01f6 | on 976ae49 |
|---|---|---|
| loop | 53.9 | 54.7 |
| settle | 29.5 | 29.2 |
| vco | 21.4 | 28.8 |
| model | 14.7 | 23.1 (slow, 200 MHz: 3.31 against 5.29) |
| pump, spur, clock, phase_monitor, logic | 16.0 | 19.7 |
| faults | 17.7 | 7.4 |

The machine has 8 virtual cores, one thread each, and the same decks gave the same figures, so the difference is in the host, not in the work. The budget is therefore not met on this machine, by 10 to 22 CPU minutes, and is listed in `signoff/pending` as ci-cpu-budget. The loop bench's closed loop (41 to 44 CPU minutes) and the settle bench's tighter solver (about 24) are the places to look next.

## Two cores, read against the typical closed loop

The budget is now the one at the top of this note. We took CPU out of repeated work in every bench, each change checked against the same figures before and after at one corner (the bench notes give each). The loop bench runs the specification's two-run form at slow and fast, ten reference cycles after the step with the settle bench as the settling run. It exits if the fits with the model's Ko x 0.7 and x 1.3 fall inside 0.85 to 1.15 there, which they do not (1.380 and 0.743 at slow, 1.271 and 0.684 at fast). The stretch jitter row carries the jitter row's references, so the model bench runs slow once a reference. The narrow R1 fault is back in CI, the flow bench and two logic faults are new.

`.ci/run` on a clean clone of commit d6826d1 (empty HOME, CI=true, 8 cores) exited 0 in 32.7 minutes of wall time and 121.6 CPU minutes (120.2 user, 1.4 system). `make loop-rate` ran beside it for its first 16 minutes, on one more core. The typical closed loop took 11.02 CPU minutes, so the scaled CPU is 121.6 x 24.1 / 11.02 = 266 minutes against 200, and the wall time 32.7 minutes against the aim of 30. Both are missed and listed in `signoff/pending`.

| part | CPU minutes, 976ae49 | d6826d1 |
|---|---|---|
| loop, three corners | 54.7 | 28.9 (13.98 / 7.49 / 7.44; closed loop 11.02 / 4.44 / 4.43) |
| settle, six runs | 29.2 | 22.2 (3.47 to 4.12 a run) |
| vco, three corners | 28.8 | 20.3 (7.72 / 6.20 / 6.39) |
| model, six runs (seven on 976ae49) | 23.1 | 11.2 (1.11 to 3.23 a run) |
| pump, thirty samples | 9.2 | 6.9 |
| spur, three corners | 4.5 | 3.5 |
| flow | | 4.4 (4.7 minutes of wall time) |
| phase_monitor, three corners | 3.1 | 1.3 |
| clock, thirty samples | 2.7 | 1.9 |
| logic | 0.23 | 0.24 |
| faults | 7.4 (8, narrow R1 at release only) | 14.8 (11: narrow R1 10.0, duty loop 1.7, monitor 1.3, eight logic faults 1.8) |
| divider configuration, pytest, installs | about 8 | about 6 |
| whole CI | 171.6 | 121.6 |

Every row's figure of the run on d6826d1 equals that of 976ae49, except where a bench was changed to judge what it measures (drift, the settle rows on their own varactor load) and the loop rows at slow and fast, which now come from ten cycles.

The faults run one after another once the benches are done, 625 s of the wall time, and the narrow R1 fault alone reruns the model bench six times (10.0 CPU minutes, including the slow corner's jitter work, which the phase_margin row does not read).

### Limits

Each bench's `minutes` is at least 1.5 x 24.1 / 11.02 = 3.3 times its slowest run here: loop 60 (typical 13.98), vco 40 (7.72), settle 15 (4.12), model 15 (3.23), flow 20 (4.68 of wall time), spur 6 (1.20), phase_monitor 5 (0.47), pump 3 (0.25 a sample), clock 2 (0.07 a sample), logic 10 (0.24).

### Tried for the budget, in order

1. KLU for every transient (first overrun above): 156.3 to 123.0 CPU minutes under the old rule.
2. The divider's fingers joined again after extraction: 175.3 to 147.2.
3. This round: the two-run form of the loop (25.8 minutes saved), a shorter reset width and delay run and one session for the preset reads in the model bench (about 5 %), the divider delay run removed from the settle bench (about 1.8 over six runs), the monitor's search runs ended once read and stepped at 5 ps, and the clock bench stepped at 50 points a cycle. Five servo cycles in the pump bench moved its figures and were not kept. Benches searched for repeated work with nothing further found: vco (84 % of each transient is device evaluation at a 3 ps cap that the Ko reads need) and spur (80 % is its lock-band curve, which benches cannot share).

What is left is the three 40-cycle-class runs that no row can shorten (the typical closed loop, the settle runs at reltol 1e-4 and the vco bench's 41 decks a corner) and the faults' reruns. A further cut of a quarter would need the benches' lock-band curves and operating points shared, which the sign-off rules forbid, or a faster device evaluation.

## The repairs and crossings

`.ci/run` on a clean clone of commit aabb14c (empty HOME, CI=true, 8 cores) exited 0 in 36.5 minutes of wall time and 135.0 CPU minutes (133.4 user, 1.7 system). `make loop-rate` (16.2 CPU minutes) and `make power` (8.8) ran beside it on the same host. The typical closed loop took 12.66 CPU minutes, so the scaled CPU is 135.0 x 24.1 / 12.66 = 257 minutes against 200 (266 on d6826d1). Both the budget and the 30-minute aim are still missed.

| part | CPU minutes, d6826d1 | aabb14c |
|---|---|---|
| loop, three corners | 28.9 | 32.6 (15.96 / 8.23 / 8.44; closed loop 12.66 / 4.96 / 5.09) |
| vco, three corners | 20.3 | 21.8 (largest 8.32) |
| settle, six runs | 22.2 | 25.8 (largest 5.06) |
| model, six runs | 11.2 | 10.7 |
| pump, thirty samples | 6.9 | 9.4 |
| spur, clock, phase_monitor, logic | 7.1 | 6.7 |
| flow | 4.4 | 4.9 |
| faults | 14.8 | 17.0 (narrow R1 11.2) |

What moved:

- The pump and spur benches carry the phase monitor's input load on up and dn and its copies on upb and dnb. With the whole monitor on up and dn the pump bench cost 35 % more; with the monitor's input copy (`phase_monitor_dummy`) in its place, which loads up and dn exactly as the monitor does, it costs about 10 % more.
- The vco bench's drift curves now sweep the whole window (about 10 % more simulated time), and its lock-band run at the corner's supply is shared with the drift row at slow and fast.
- The model bench no longer runs an AC varactor deck for lock points outside its fit's set.
- The CPU figures of the same decks move by 10 to 30 % with the load on the host, and two more jobs ran beside this run.

Each bench's limit still holds 1.5 x 24.1 / 12.66 = 2.86 times its slowest run here: loop 60 (15.96), vco 40 (8.32), settle 15 (5.06), model 15 (2.99), flow 20 (4.87), spur 6 (1.10), phase_monitor 5 (0.50), pump 3 (0.36 a sample), clock 2 (0.07 a sample), logic 10 (0.26). The settle bench's limit has the least room (14.5 needed).

The next cut would be the narrow R1 fault's six model runs, whose slow runs spend 1.7 CPU minutes each on the jitter budget that its phase_margin row does not read; the bench cannot tell a fault run from a sign-off run, and signoff runs every corner and reference of the row.

A second clean-clone `.ci/run`, on commit b30e0e7 (the docs, plots and pending text from the run above), ran alone on the machine and exited 0 in 33.4 minutes of wall time and 134.9 CPU minutes (133.3 user, 1.6 system), with every row figure equal to the run on aabb14c. Its typical closed loop took 11.96 CPU minutes, which scales the run to 272 minutes. The scaled figure moves by about 6 % between two runs of the same benches, because the yardstick moves with the host as well.

## The near-lock gain

`.ci/run` on a clean clone of commit a2afcd1 (empty HOME, CI=true, 8 cores) exited 0 in 54.5 minutes of wall time and 206.7 CPU minutes (205.2 user, 1.6 system). `make loop-rate` ran beside it for its first 25 minutes. The typical closed loop took 18.16 CPU minutes, so the scaled CPU is 206.7 x 24.1 / 18.16 = 274 minutes against 200.

| part | CPU minutes, aabb14c | a2afcd1 |
|---|---|---|
| loop, three corners | 32.6 | 48.1 (22.98 / 12.65 / 12.48; closed loop 18.16 at typical) |
| vco, three corners | 21.8 | 33.2 |
| settle, six runs | 25.8 | 38.4 (5.74 to 6.94) |
| model, six runs | 10.7 | 23.0 (2.80 to 5.80) |
| pump, thirty samples | 9.4 | 13.9 |
| spur, clock, phase_monitor, logic | 6.7 | 10.2 |
| flow | 4.9 | 7.2 |

The vco, pump, clock and spur benches did not change, and they took 1.4 to 1.5 times their CPU of aabb14c, as did the typical closed loop, so most of the rise is the host. Read against the vco bench, the model bench's near-lock gain decks added about 5 CPU minutes over its six runs and the settle bench's 20 ps step about 1. The narrow R1 fault reruns the model bench six times and carries the gain decks too. Each bench's limit still holds 1.5 x 24.1 / 18.16 = 2.0 times its slowest run here: loop 60 (22.98), vco 40 (12.59), settle 15 (6.94), model 15 (5.80), flow 20, spur 6 (1.78), phase_monitor 5 (0.87), pump 3 (0.53 a sample), clock 2 (0.09 a sample), logic 10 (0.29).

A second clean-clone `.ci/run`, on commit 48dc415 (the docs, plots and pending text from the run above), ran alone on the machine and exited 0 in 52.7 minutes of wall time and 191.0 CPU minutes (189.5 user, 1.5 system), with every row figure equal to the run on a2afcd1. Its typical closed loop took 19.80 CPU minutes, which scales the run to 232 minutes against 200.

## The drift bandwidth rows

The vco bench now runs each lock band over the whole window at every supply and temperature end and over the landing range at 1.2 V, 27 C, and runs the pump, PFD and filter there for the drift bandwidth rows (`doc/notes/drift_bandwidth.md`). `.ci/run` on a clean clone of commit ca463aa (empty HOME, CI=true, 8 cores, alone on the machine) exited 0 in 45.6 minutes of wall time and 191.6 CPU minutes (189.6 user, 2.0 system). Its typical closed loop took 14.81 CPU minutes, so the scaled CPU is 191.6 x 24.1 / 14.81 = 312 minutes against 200.

| part | CPU minutes, a2afcd1 | ca463aa |
|---|---|---|
| vco, three corners | 33.2 | 49.0 (17.95 / 15.45 / 15.58) |
| loop, three corners | 48.1 | 39.0 (closed loop 14.81 at typical) |
| settle, six runs | 38.4 | 31.8 |
| model, six runs | 23.0 | 18.4 |
| pump, thirty samples | 13.9 | 9.8 |
| spur, clock, phase_monitor, logic | 10.2 | 7.9 |
| flow | 7.2 | 5.7 |

Every bench but the vco bench took 0.70 to 0.83 times its CPU of a2afcd1, a lighter host, while the vco bench took 1.48 times as much. Against the same lighter host its new runs cost about 22 CPU minutes over the three corners: each whole-window run of a band takes about a CPU minute and each near-lock gain deck 15 to 20 CPU seconds (hand runs of the bench). The yardstick ran faster here, so the scaled figure rose more than the work did.

A second clean-clone `.ci/run`, on commit 87834e7 (the docs, plots and pending text from the run above), ran alone on the machine and exited 0 in 44.4 minutes of wall time and 189.2 CPU minutes (187.3 user, 2.0 system), with every figure of values.csv equal to the run on ca463aa. Its typical closed loop took 14.89 CPU minutes, so it scales to 306 CPU minutes.

A third clean-clone `.ci/run`, on commit 85ecfc0 (the vco bench taking the bandwidth row's limits from the model bench), exited 0 in 42.9 minutes of wall time and 178.9 CPU minutes, with every figure of values.csv equal to the run on ca463aa. Its typical closed loop took 14.21 CPU minutes, so it scales to 303 CPU minutes.

## The 0.42 vdd preset

The preset moved to 0.42 vdd, and the pump's gain holds run four cycles at each offset instead of three (`doc/notes/drift_bandwidth.md`, `doc/notes/pump_gain.md`). `.ci/run` on a clean clone of commit 9e0e50c (empty HOME, CI=true, 8 cores, alone on the machine) exited 0 in 59.2 minutes of wall time and 231.3 CPU minutes (229.0 user, 2.2 system). Its typical closed loop took 17.78 CPU minutes, so the scaled CPU is 231.3 x 24.1 / 17.78 = 313 minutes against 200.

| part | CPU minutes, ca463aa | 9e0e50c |
|---|---|---|
| vco, three corners | 49.0 | 55.3 (19.96 / 17.97 / 17.38) |
| loop, three corners | 39.0 | 47.9 (closed loop 17.78 at typical) |
| settle, six runs | 31.8 | 39.2 |
| model, six runs | 18.4 | 22.5 |
| pump, thirty samples | 9.8 | 12.9 |
| spur, clock, phase_monitor, logic | 7.9 | 8.3 |
| flow | 5.7 | 6.7 |
| faults' reruns | | 31.3 (narrow_r1 24.4, six model runs) |

Every bench took 1.05 to 1.32 times its CPU of ca463aa, and the typical closed loop, which did not change, 1.20 times, so most of the rise is the host and the scaled figure stays where it was. The longer gain holds add two reference cycles to each of the eight gain decks of a vco bench corner and to the few of each model run. The faults took 24.9 of the run's 59.2 minutes of wall time, most of it the narrow R1 fault's six model runs, which ran one at a time (one model process on an otherwise idle machine).

A second clean-clone `.ci/run`, on commit b4df4b4 (the docs, plots and pending text from the run above), ran alone on the machine and exited 0 in 53.9 minutes of wall time and 213.8 CPU minutes (211.6 user, 2.2 system), with every figure of values.csv equal to the run on 9e0e50c. Its typical closed loop took 15.27 CPU minutes, so it scales to 337 CPU minutes.

A third clean-clone `.ci/run`, on commit a7568c6 (a refactor of the vco bench and the acquisition start with no change of figures), exited 0 in 54.4 minutes of wall time and 221.6 CPU minutes, with every figure of values.csv equal to the run on 9e0e50c. Its typical closed loop took 15.13 CPU minutes, so it scales to 353 CPU minutes.

## Held Ko

The model bench reads Ko off a held staircase over the landing range, the vco bench reads it held at the drift rows' extreme points, and the search starts from the bands that the model bench chooses at 0.42 vdd (`doc/notes/held_ko.md`). `.ci/run` on a clean clone of commit 85129b9 (empty HOME, CI=true, 8 cores) exited 0 in 75.1 minutes of wall time and 265.2 CPU minutes (262.5 user, 2.7 system). It did not run alone: a `make loop-rate` run (22 CPU minutes) ran beside its first half, and a vco bench and `make bandwidth-corners` beside its last half. Its typical closed loop took 18.41 CPU minutes, so the scaled CPU is 265.2 x 24.1 / 18.41 = 347 minutes against 200.

| part | CPU minutes, 9e0e50c | 85129b9 |
|---|---|---|
| vco, three corners | 55.3 | 75.5 (24.97 / 25.37 / 25.13) |
| loop, three corners | 47.9 | 46.4 (closed loop 18.41 at typical) |
| settle, six runs | 39.2 | 31.6 |
| model, six runs | 22.5 | 35.2 (4.53 to 8.05) |
| pump, thirty samples | 12.9 | 11.0 |
| spur, clock, phase_monitor, logic | 8.3 | 8.6 |
| flow | 6.7 | 6.3 |
| faults' reruns | 31.3 (narrow_r1 24.4) | narrow_r1 36.3 |

The held reads cost about 20 CPU minutes in the vco bench (six chords at each corner, about 70 to 80 CPU seconds each, where hand runs put them) and about 13 in the model bench's six runs, less the landing curve that each model run no longer reads twice (curve_bands is 1 in every run). The narrow R1 fault reruns the model bench six times and carries the same reads, 12 CPU minutes more. The faults took 36.9 of the 75.1 minutes of wall time.

A second clean-clone `.ci/run`, on commit 001e638 (the vco bench re-reading Ko held until every extreme point is held), ran alone on the machine and exited 0 in 80.3 minutes of wall time and 283.1 CPU minutes (280.3 user, 2.8 system). Every figure of values.csv equals the run on 85129b9 but the drift bandwidth at fast (4.981 against 4.931 MHz). Its typical closed loop took 17.96 CPU minutes, so it scales to 380 CPU minutes. The vco bench took 82.3 CPU minutes (25.96 / 28.15 / 28.23), the model bench 38.0 over its six runs (4.81 to 8.82), and the narrow R1 fault's six model runs 41.9. The faults took 42.4 of the 80.3 minutes of wall time. On a machine with two cores the scaled figure is about 190 minutes of wall time, beyond CI's hard limit of 120, as the 353 scaled minutes of a7568c6 already were.
