# Oscillator bench notes

The oscillator bench (`benches/vco.py`) runs the oscillator with the divide-by-2 and its six cml2cmos loads, and reaches vctrl only through the filter's own R3 and C3. It reads every band at the two edges of the control window for the range rows, chooses the lock band at 6.4 and 6.2 GHz as the band search does, reads Ko over the landing range of that band, and then holds each lock band while supply and temperature move, for the drift row (6.4 GHz band) and the drift bandwidth rows (both bands, `doc/notes/drift_bandwidth.md`). Every frequency it reads is taken back through the trapezoidal rule at the run's own time step.

## Band edges

Every band is held at vcp = 0.3 V and at vdd - 0.3 V in a short run, and its frequency is read from 2 ns, once the swing has built up, to 3 ns. vctrl still carries start-up charge at that time, so each edge is reached along the line through the two reads.

The bias is still settling in those runs, so the short reads sit low, by 0.36 to 0.55 % against settled runs. The earlier 4.5 ns reads were found 0.32 to 0.46 % low against whole-window curves, which were themselves read before the bias had settled. The range rows are therefore read from settled runs:

- Band 0 at the low edge and band 15 at the high edge are held for 23 ns. Their first 3 ns are read as every short run is.
- The settled read uses the cycles from 11 to 23 ns. Each cycle is first moved along the band's line to the window edge, because vctrl settles to vcp through R3 on its own time.
- When the frequency still moves by more than 5 ppm a ns over the last 4 ns, a single exponential is fitted and carried on to its end. The read fails when the best time constant is longer than 16 ns or the exponential explains less than half of the movement. The part carried on is printed (`settled_rest_low_ppm`, `settled_rest_high_ppm`), as is the vctrl slope over the last 4 ns.
- range_low and range_high are these two settled edges.

The two settled runs also give the fraction by which the short reads sat low at each edge (`short_read_error_low_pct`, `short_read_error_high_pct`). Every short low edge is raised by the low-edge fraction and every short high edge by the high-edge fraction, and band_overlap and tuning.csv are made from the raised edges. The overlap is a difference of two edges, so what is left in it is the change of that fraction from band to band. We checked it by settling all four end edges by hand at typical:

| edge | short read against settled, read to 3.0 ns | read to 3.5 ns | read to 4.5 ns |
|---|---|---|---|
| band 0, low | -0.518 % | -0.485 % | -0.432 % |
| band 15, low | -0.541 % | -0.502 % | -0.454 % |
| band 0, high | -0.442 % | -0.403 % | -0.341 % |
| band 15, high | -0.493 % | -0.447 % | -0.381 % |

With reads to 3.0 ns the fraction changes by at most 0.05 % from band 0 to band 15 at either edge, about 3.5 MHz, so the raised overlap is good to a few MHz against a figure near 180 MHz and a limit of 1 MHz. These were hand runs of the bench's own decks, made through `run()` of `model/oscillator.py` with the signoff netlist and header of the typical corner but outside signoff (schematic, twelve varactors a side).

A settled run costs about 30 s of CPU against 5 to 6 s for a short one. To keep the bench's CPU flat, one operating point now serves all 16 bands (the bank is AC coupled, so the DC point does not depend on the band) and the short reads end at 3 ns instead of 4.5 ns.

## Lock band

The bench models the band search of the logic (`search` in `model/band_table.py`):

- Each band's count is 256 times its frequency at the preset level (vctrl = 0.42 vdd) over the target, cut at the middle of a count (`window_counts`).
- Bands 8, 4 or 12, and so on are tried MSB first. A band is too slow when its count is below 256.
- The result is the nearer of the last two neighbours, and a tie takes the lower band.
- When band 1 still counts fast, band 0's count is taken as c1 less the mean step (c8 - c1)/7, and band 0 is chosen when c1 exceeds 256 by more than half that step. Band 0 is never read.
- When every trial is slow, band 15 is taken.

The short runs never visit the preset level, where the search counts. A band's preset frequency is taken as the mean of its two edges scaled by a sag, which is read from the landing curve of the band chosen. The choice is then made again, and a landing curve is added only when the band changes. With the preset at vdd/2 the first guess of 0.4 % led straight to the band kept at every corner, and the sag came out at 0.22 to 0.41 %. At 0.42 vdd the preset sits below the middle of the edges' chord, and the first guess is -0.4 %.

Note that a count can read one higher or lower than the rounded value, depending on the sampling phase. The landing error below includes one count for that reason.

`rtl/band_search.sv` estimates band 0 in the same way, so the model and the logic agree on every band.

## Landing range and Ko

The landing range of a band is the set of control voltages where it locks when its frequency at the preset level is off by the landing error. The landing error is half the larger step to a neighbour plus one count (0.39 %), plus at band 0 the difference between its own step and the mean step. The bench prints it as measured (`landing_6400_pct`, `landing_6200_pct`). Ko is read over at least ±0.9 % (`ko_landing_6400_pct`, `ko_landing_6200_pct`), because the loop budget was closed with that landing and the Ko window comes from it, so a band that lands closer does not narrow the check. The window for Ko over that range is 370 to 575 MHz/V at 6.4 GHz and 352 to 548 MHz/V at 6.2 GHz, the same window over the rate's 1.05. The bandwidth row, with Ko read held, is the judge.

The run of the chosen band sweeps the whole window (see Drift row), and its landing curve is read on the rise and the fall at points from 0.42 vdd - 0.22 V to 0.42 vdd + 0.205 V. Each point of it is already a local fit over ±50 mV of cycles, so Ko is taken as the chord over ±25 mV, at nine points across the landing range. A landing range that reaches past the curve fails the bench.

The earlier bench read the curve over vdd/2 ± 0.18 V with ±50 mV chords, and silently cut the landing range at 0.47 and 0.73 V (typical). Ko falls with vctrl, so the cut hid the lowest Ko. On the typical run with twelve varactors, Ko at the top of the range was 376.9 MHz/V (6.4 GHz) and 342.2 MHz/V (6.2 GHz), where the cut range gave 387.8 and 360.5 MHz/V. The ramps run at 52 mV/ns, the rate that 10 ns gave over the narrower span.

## Drift row

The drift row holds the 6.4 GHz lock band and locks at each supply end (1.14 and 1.26 V) at the corner's temperature, with vctrl off the preset level by up to the landing error in seven steps from -error to +error. From each lock it moves to the other supply and to -40 and 125 C. The margin of a case is the smaller distance of its two control voltages to the window edges (0.3 V and vdd - 0.3 V), and the row is the least margin over all cases.

Every curve of the row covers the whole window at its supply. Its run sweeps vctrl from 0.22 V to vdd - 0.22 V and back at 52 mV/ns, and it is read on the rise and the fall at 25 to 30 points from 0.275 V to vdd - 0.275 V, about 25 mV apart, one step past each window edge, so that a case just outside the window gets a negative margin. Each supply end at the corner's temperature and each supply and temperature end has a run of its own (the lock band's run at the corner serves where the corner is an end), and each run also gives the varactor load for the drift bandwidth rows. The vcp lead of 0.34 V would take vcp past the supply near the top of a sweep and below ground near the bottom, so vcp rests on the rail there until vctrl, now settling towards the rail through R3, reaches the end of the sweep (`clipped_ramp` in `model/oscillator.py`). The rate read near the ends therefore differs from the middle, which the lag takes out point by point as elsewhere.

The lock-band runs use the same sweep. At slow and fast the row takes the lock band's own run at the corner's supply, and at typical it runs both supply ends. A case whose control voltage falls outside its curve fails the bench, because it could only be read on an extended end segment.

Every lock used to be judged with a fixed 0.9 % (review finding 41), while the bench already measured the landing error of its lock band. The row now takes the measured figure, prints it again as `drift_landing_error_pct`, and has no floor. The error is already a bound over every target that lands in the band, and its steps are ratios of presets read at one corner, which the short-read correction and the sag change by a few hundredths of a percent at most.

All three lock bands at 6.4 GHz land closer than 0.9 %, so the row gained margin at every corner. Schematic with the extracted divider, `signoff sim signoff/chivel.toml vco --corner CORNER`. Before is commit 335c603, whose bench and cells equal those of the CI run on 976ae49, and after is e091ae9:

| figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock band at 6.4 GHz | 5 | 5 | 4 | 4 | 7 | 7 |
| landing_6400_pct | 0.900 (floor) | 0.800 | 0.900 (floor) | 0.846 | 0.900 (floor) | 0.754 |
| landing error used by the drift row (%) | 0.9 | 0.800 | 0.9 | 0.846 | 0.9 | 0.754 |
| drift margin (mV, at least 0) | 56.2 | 81.4 | 109.4 | 119.5 | 51.8 | 91.1 |
| worst case (lock supply, landing, to supply and temperature) | 1.14 V, +0.90 %, 1.26 V, 125 C | 1.14 V, +0.80 %, 1.26 V, 125 C | 1.14 V, +0.90 %, 1.26 V, -40 C | 1.14 V, +0.85 %, 1.26 V, -40 C | 1.14 V, +0.90 %, 1.26 V, 125 C | 1.14 V, +0.75 %, 1.26 V, 125 C |
| worst case read past its curve (mV) | 68.8 | 43.6 | 15.6 | 5.5 | 73.2 | 33.9 |
| landing_6200_pct | 0.900 (floor) | 0.771 | 0.900 (floor) | 0.823 | 0.900 (floor) | 0.722 |

The range rows, the pushing and Ko are unchanged to the last printed digit: range_low 6.00987 / 6.02821 / 5.94861 GHz, range_high 7.09031 / 7.22512 / 6.90234 GHz, band_overlap 192.91 / 177.72 / 205.66 MHz, pushing -0.437 / -0.405 / -0.481 GHz/V, Ko over the landing range 374.9 to 515.7 / 383.2 to 535.1 / 377.7 to 498.0 MHz/V at 6.4 GHz and 339.7 to 487.3 / 354.9 to 512.0 / 339.2 to 465.9 MHz/V at 6.2 GHz (typical / slow / fast). The before columns of the past-curve row were worked from each run's `drift.csv`, since the bench did not print it then.

The case that the review named does exist, but not in a lock band. At slow the step between bands 13 and 14 is 1.06 %, and those two bands land 0.919 % off (worked from the slow run's `tuning.csv` with `landing_error`). Over all sixteen bands the landing error spans 0.771 to 0.847 % at typical, 0.823 to 0.919 % at slow and 0.722 to 0.781 % at fast. Note that the drift row is run for the 6.4 GHz lock band only, not for the 6.2 GHz one.

### Held Ko at the drift rows' ends

The drift bandwidth rows judge nine points over each end's range with Ko from that end's ramped curve. The ramps read Ko a few percent low near the bottom of the window and high near its top (`doc/notes/held_ko.md`), which moves the rows' extremes further out and leaves the points between them in place. So at the points of highest and lowest bandwidth and least phase margin of each reference, Ko is read again off a 0.1 V chord of vctrl held on a source at that point's supply and temperature, and the loop is judged there with it. `drift_loop.csv` marks those points (ko_held) and keeps the ramp's Ko beside them. At slow the six held reads added about 5.5 CPU minutes (18.16 against 23.70, signoff sim by hand on a7568c6 and b369f1e, each beside other runs).

### Cases read past the curve

The curves used to run from vdd/2 - 0.22 V to vdd/2 + 0.205 V, and `inverse` extended their end segments. At typical and fast the worst case moves vctrl towards the top of the 1.26 V window (0.96 V), and it lay 43.6 and 33.9 mV past the end of its curve in the CI run on d6826d1, so its margin was read on the extended segment. Ko falls steeply there. On the typical 1.26 V, 125 C curve of the whole-window run it is 298 MHz/V at 0.79 V, 173 MHz/V at 0.89 V and 95 MHz/V at 0.96 V, so the extended segment placed vctrl too low and the margin read high.

A hand read of the old runs' rises on to vdd/2 + 0.28 V gave 78.6 / 119.3 / 89.7 mV (typical / slow / fast), which still sits above the whole-window figures below. That read held the lag at its value at the top of the old static curve (-50 MHz per V/ns). The whole-window run shows the lag falling to -25 MHz per V/ns near 0.89 V, so the hand read raised the rise by about 1.5 MHz too much there, which is 9 mV at 173 MHz/V.

## Time step

Every transient runs the trapezoidal rule with its step capped at 3 ps, about 50 steps a cycle. The rule maps an LC resonance at ω to one at ω_sim with tan(ω_sim h/2) = ω h/2, so a 6.4 GHz tank reads 0.121 % low at 3 ps, and the error grows as (ωh)². The bench takes each cycle's frequency back through that relation (`trap_frequency` in `model/oscillator.py`). For h it uses the root of the time-weighted mean square step inside the cycle (`cycle_steps`), so that the short steps at the breakpoints of the vcp source count for what they are. In the bench's runs the cap binds, and the effective step over a read is 3.000 ps (2.998 ps over the 2 to 3 ns read of a short run). The correction at the two range edges is printed as `trap_correction_low_pct` and `trap_correction_high_pct`.

We checked the relation on an ideal LC and on the oscillator itself. The oscillator decks are the bench's short decks of band 5 at typical from `signoff sim signoff/chivel.toml vco --corner typical` on commit dfa6b70 (schematic, extracted divider), run again by hand with the step cap changed and read from 2 to 3 ns. They are compared with the corrected read at 0.75 ps, and the LC with 1/(2π√(LC)):

| deck | step cap | read as run | read corrected |
|---|---|---|---|
| ideal LC, 6.4 GHz | 3 ps | -0.1210 % | 0.0000 % |
| ideal LC, 6.4 GHz | 2.94 ps | -0.1162 % | +0.0000 % |
| ideal LC, 6.4 GHz | 1.5 ps | -0.0303 % | +0.0000 % |
| band 5, vcp at 0.9 V (6.4757 GHz) | 3 ps | -0.1226 % | +0.0013 % |
| band 5, vcp at 0.9 V | 1.5 ps | -0.0308 % | +0.0003 % |
| band 5, vcp at 0.3 V (6.2261 GHz) | 3 ps | -0.1145 % | +0.0000 % |
| band 5, vcp at 0.3 V | 1.5 ps | -0.0287 % | +0.0000 % |

The corrected reads at 3 and 1.5 ps agree within 0.001 %, against 0.092 % between the uncorrected ones. The ideal LC at 3 and 1.5 ps is also a test in `tests/test_oscillator.py`.

With a cap of 4.5 or 6 ps the step control takes over (3.9 to 5.6 ps effective), and the corrected reads of the same decks still agree within 0.004 %. The bench keeps 3 ps.

## Results

Schematic with the extracted divider, `signoff sim signoff/chivel.toml vco --corner CORNER --out build/signoff/NAME`, one corner at a time. Before is the CI run on d6826d1, and after is this branch (commit 4f6c26a, with the lock-band runs shared). Every print of the bench:

| print | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `fmin_ghz` | 6.00987 | 6.01630 | 6.02821 | 6.03458 | 5.94861 | 5.95485 |
| `fmax_ghz` | 7.09031 | 7.10087 | 7.22512 | 7.23631 | 6.90234 | 6.91209 |
| `overlap_mhz` | 192.91 | 193.62 | 177.72 | 178.47 | 205.66 | 206.37 |
| `short_read_error_low_pct` | -0.519 | -0.520 | -0.493 | -0.492 | -0.434 | -0.435 |
| `short_read_error_high_pct` | -0.494 | -0.496 | -0.551 | -0.553 | -0.356 | -0.357 |
| `settled_rest_low_ppm` | 272 | 272 | 421 | 402 | 103 | 103 |
| `settled_rest_high_ppm` | 40 | 40 | 115 | 115 | 0 | 0 |
| `settled_vctrl_slope_low_mv_ns` | 0.203 | 0.203 | 0.030 | 0.030 | 0.244 | 0.244 |
| `settled_vctrl_slope_high_mv_ns` | 0.172 | 0.172 | 0.100 | 0.100 | 0.138 | 0.138 |
| `swing_min_v` | 0.8357 | 0.8357 | 0.7696 | 0.7696 | 0.8765 | 0.8765 |
| `current_ma` | 13.509 | 13.509 | 11.741 | 11.741 | 15.396 | 15.396 |
| `lock_band_6400` | 5 | 5 | 4 | 4 | 7 | 7 |
| `preset_sag_6400_pct` | 0.324 | 0.345 | 0.244 | 0.259 | 0.409 | 0.428 |
| `landing_6400_pct` | 0.800 | 0.801 | 0.846 | 0.847 | 0.754 | 0.755 |
| `ko_landing_6400_pct` | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| `lock_vctrl_6400_v` | 0.6289 | 0.6095 | 0.6287 | 0.6101 | 0.6624 | 0.6425 |
| `ko_lock_6400_mhz_v` | 462.7 | 479.5 | 455.7 | 472.6 | 449.0 | 467.5 |
| `ko_lock_6400_min_mhz_v` | 374.9 | 373.8 | 383.2 | 383.1 | 377.7 | 380.9 |
| `ko_lock_6400_max_mhz_v` | 515.7 | 522.7 | 535.1 | 539.5 | 498.0 | 509.6 |
| `vctrl_ripple_mv` | 81.2 | 81.3 | 64.5 | 64.9 | 91.8 | 91.6 |
| `lock_band_6200` | 1 | 1 | 1 | 1 | 2 | 2 |
| `preset_sag_6200_pct` | 0.310 | 0.331 | 0.223 | 0.238 | 0.397 | 0.418 |
| `landing_6200_pct` | 0.771 | 0.772 | 0.823 | 0.824 | 0.722 | 0.723 |
| `ko_landing_6200_pct` | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 | 0.900 |
| `lock_vctrl_6200_v` | 0.6176 | 0.5990 | 0.5569 | 0.5409 | 0.6939 | 0.6730 |
| `ko_lock_6200_mhz_v` | 441.8 | 456.6 | 482.4 | 494.7 | 401.3 | 419.7 |
| `ko_lock_6200_min_mhz_v` | 339.7 | 339.4 | 354.9 | 355.5 | 339.2 | 340.1 |
| `ko_lock_6200_max_mhz_v` | 487.3 | 493.9 | 512.0 | 516.2 | 465.9 | 476.8 |
| `landing_runs` | 2 | 2 | 2 | 2 | 2 | 2 |
| `pushing_ghz_v` | -0.437 | -0.434 | -0.405 | -0.399 | -0.481 | -0.482 |
| `drift_landing_error_pct` | 0.800 | 0.801 | 0.846 | 0.847 | 0.754 | 0.755 |
| `drift_margin_mv` | 81.4 | 72.7 | 119.5 | 122.0 | 91.1 | 85.3 |
| `drift_past_curve_mv` | 43.6 | not printed | 5.5 | not printed | 33.9 | not printed |
| `drift_lock_supply_v` | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 |
| `drift_landing_pct` | 0.80 | 0.80 | 0.85 | 0.85 | 0.75 | 0.75 |
| `drift_to_supply_v` | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 |
| `drift_to_temp_c` | 125 | 125 | -40 | -40 | 125 | 125 |
| `cpu_minutes` | 7.72 | 9.25 | 6.20 | 6.54 | 6.39 | 7.41 |
| `trap_correction_low_pct` | not printed | 0.1071 | not printed | 0.1077 | not printed | 0.1049 |
| `trap_correction_high_pct` | not printed | 0.1491 | not printed | 0.1549 | not printed | 0.1413 |

Every frequency rises by its correction (0.10 to 0.15 %), so range_low rises by 6.2 to 6.4 MHz and range_high by 9.8 to 11.2 MHz. The bands now reach 6.4 and 6.2 GHz 16 to 21 mV lower in vctrl, where Ko is higher, so Ko at the lock point rises by 2.5 to 4.6 %. Ko over the landing range stays inside 370 to 575 MHz/V and 336 to 523 MHz/V at every corner. Its lowest value at typical, 6.4 GHz, is 373.8 MHz/V (3.8 MHz/V of room).

The drift row now reads every case on its own curve. It fell by 8.7 mV at typical and 5.8 mV at fast, where the worst case had been read past its curve, and rose by 2.5 mV at slow. The worst cases are the same as before (moved vctrl 0.8873, 0.8380 and 0.8747 V at typical, slow and fast).

Sharing the lock band's run at the corner's supply changed only the Ko figures and the sag. At fast, the same code without the sharing (commit 648ade4) gave Ko over the landing range of 379.6 to 499.6 MHz/V at 6.4 GHz and 340.7 to 467.4 MHz/V at 6.2 GHz, and the same drift margin (85.3 mV). The old landing runs read the ends of the landing range within about 0.1 V of their turnaround, where the lag is not yet in proportion to the rate, while the sweep passes them far from both ends. We did not check with a slower ramp which of the two is closer.

## Varactor count

With fourteen varactors a side, Ko over the landing range reached 417 to 618 MHz/V. Within one band Ko falls steadily with vctrl (586 MHz/V at vdd/2 - 0.12 V and 440 MHz/V at vdd/2 + 0.12 V in band 5 at typical), so most of the spread is the C-V curve itself, and the whole set had to come down by about 0.85.

We dropped two varactors a side (xvp13, xvp14, xvn13, xvn14). The tank then runs 0.75 % fast at vdd/2, so a fixed 3.9 by 3.9 um cap_cmim from each side to vss (about 23 fF) was added in the band bank to put every band back on its frequency. The lock bands, the band table of the logic bench and the start bands of `find_lock` therefore stay as they were.

Hand runs of the bench's landing deck made the same way (band 5, typical, schematic), with Ko read as the earlier bench did, over a range cut to 0.47 to 0.73 V:

| varactors a side | f at vdd/2 | Ko over a 0.9 % landing range |
|---|---|---|
| 14 | 6.3834 GHz | 445.6 to 582.8 MHz/V |
| 12 | 6.4315 GHz | 395.5 to 520.7 MHz/V |
| 11 | 6.4565 GHz | 372.1 to 487.3 MHz/V |
| 12 with the trim | 6.3854 GHz | 387.8 to 512.9 MHz/V |

Eleven a side would put Ko at about 360 to 471 MHz/V once the bands are brought back to their frequencies (Ko goes as f³ at a fixed slope of the varactor), which is below 370 MHz/V.

The varactors also load vctrl less, so R3 with C3 and the varactors is now about 6.0 ns rather than 6.5 ns. The ramps still lead by 6.5 ns, and the read on a rise and a fall takes out the difference.

## Two gate-bias groups

We tried splitting the varactors into two groups of six a side, each with half the coupling cap and its own gate resistors, and lifting the second group's gate bias by an ideal offset. These were hand runs of the landing deck only (band 5, typical, schematic), and the cell keeps one bias:

| second group's offset | f at vdd/2 | Ko over the landing range | largest over smallest |
|---|---|---|---|
| 0 | 6.4180 GHz | 401.5 to 560.9 MHz/V | 1.40 |
| +0.1 V | 6.3928 GHz | 458.1 to 555.2 MHz/V | 1.21 |
| +0.2 V | 6.3667 GHz | 479.9 to 536.0 MHz/V | 1.12 |

The gate resistors were not doubled in the split, so the tank was loaded harder than in the cell and the zero-offset row does not match the cell. Only the change with the offset is meant. A gap of about 0.2 V between the two groups cuts the spread within the landing range from 1.40 to 1.12, which would leave margin at both ends of the window once the count and the trim are set again. Note that 0.2 V above today's vgate is near the supply at 1.14 V, so the gap would be better placed either side of it.

## Results with twelve varactors

Schematic, `signoff sim signoff/chivel.toml vco --corner CORNER`, one corner at a time. Before is commit 6594d13 (fourteen varactors, 4.5 ns edge reads, band nearest vdd/2). After is this branch.

| figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| range_low (GHz, at most 6.15) | 5.9613 | 6.0097 | 5.9854 | 6.0281 | 5.9013 | 5.9485 |
| range_high (GHz, at least 6.45) | 7.0774 | 7.0900 | 7.2136 | 7.2248 | 6.8914 | 6.9020 |
| band_overlap (MHz, at least 1) | 226.93 | 192.83 | 206.28 | 177.66 | 242.41 | 205.64 |
| short reads against settled, low / high edge | | -0.518 / -0.493 % | | -0.493 / -0.551 % | | -0.433 / -0.356 % |
| settled read carried on, low / high edge (ppm) | | 271 / 40 | | 420 / 114 | | 103 / 0 |
| lock band at 6.4 GHz | 6 (nearest) | 5 | 5 (nearest) | 4 | 9 (nearest) | 7 |
| lock vctrl at 6.4 GHz (V) | 0.538 | 0.629 | 0.519 | 0.629 | 0.509 | 0.663 |
| Ko at the 6.4 GHz lock point (MHz/V) | 580.3 | 462.3 | 605.0 | 455.2 | 574.7 | 448.6 |
| Ko over the 6.4 GHz landing range (MHz/V, 370 to 575) | 455.5 to 591.4 | 374.8 to 515.6 | 470.9 to 618.1 | 383.1 to 534.8 | 456.9 to 571.6 | 377.7 to 498.0 |
| lock band at 6.2 GHz | 2 (nearest) | 1 | 2 (nearest) | 1 | 4 (nearest) | 2 |
| lock vctrl at 6.2 GHz (V) | 0.532 | 0.618 | 0.463 | 0.557 | 0.537 | 0.694 |
| Ko at the 6.2 GHz lock point (MHz/V) | 549.2 | 441.4 | 591.3 | 482.1 | 532.1 | 400.5 |
| Ko over the 6.2 GHz landing range (MHz/V, 336 to 523) | 416.7 to 558.3 | 339.6 to 487.1 | 438.8 to 590.1 | 354.8 to 511.7 | 417.2 to 535.2 | 339.7 to 465.7 |
| preset sag at 6.4 / 6.2 GHz | | 0.324 / 0.310 % | | 0.243 / 0.223 % | | 0.408 / 0.397 % |
| vctrl ripple at the 6.4 GHz lock point (mV) | 83.1 | 81.3 | 66.9 | 64.0 | 85.3 | 91.9 |
| pushing at vctrl = 0.6 V (GHz/V) | -0.469 | -0.437 | -0.441 | -0.405 | -0.517 | -0.481 |
| drift margin (mV, at least 0) | 111.3 | 56.1 | 139.3 | 109.5 | 124.1 | 51.8 |
| worst drift case (lock supply, landing, to supply and temperature) | 1.14 V, +0.9 %, 1.26 V, -40 C | 1.14 V, +0.9 %, 1.26 V, 125 C | 1.14 V, +0.9 %, 1.26 V, -40 C | 1.14 V, +0.9 %, 1.26 V, -40 C | 1.26 V, -0.9 %, 1.14 V, 125 C | 1.14 V, +0.9 %, 1.26 V, 125 C |
| smallest swing (V peak differential) | 0.845 | 0.861 | 0.777 | 0.796 | 0.891 | 0.903 |
| supply current, mean over bands (mA) | 14.68 | 14.77 | 12.57 | 12.65 | 16.95 | 17.02 |
| bench CPU (minutes) | 8.13 | 7.60 | 6.58 | 5.76 | 7.13 | 5.68 |

Every landing error was printed at its 0.9 % floor of that time (the measured figures are under Drift row), and every corner needed only the two landing curves of the bands chosen. The Ko figures before were read over a landing range cut to 0.47 to 0.73 V (see above), so their lowest values are optimistic. The bench CPU shifts by up to 10 % between runs of the same code on this shared machine (7.33 and 8.13 minutes at typical before). The edge reads alone cost about 182 s against 203 s before, from timed runs of the decks at typical.

Ko now sits inside its window over the landing range at both lock frequencies and every corner, but with little room at the bottom (3.6 MHz/V at typical and 3.7 MHz/V at fast, 6.2 GHz) and 11.3 MHz/V at the top (slow, 6.2 GHz). The spread over corners and the landing range is 1.52 at 6.2 GHz against a window of 1.56, so a count of varactors cannot buy more margin at both ends. Two gate-bias groups, which flatten the summed C-V over the landing range, are the way to gain margin.

Lower Ko spends more of the control window on the same frequency moves, so the drift margin fell at every corner. It still holds, with the smallest margin (51.8 mV) at fast.

## Bench CPU

The vco bench took about 9.6 CPU minutes a corner in the CI run on 976ae49. We looked for runs that repeat another with the same figures, runs longer than their rows need and a solver tighter than its figures need. On a quiet host the typical run of 335c603 spent its time as follows (wall time of each deck, one thread):

| part | decks | seconds |
|---|---|---|
| short edge reads | 30 of 3 ns, 4.35 s each | 130 |
| settled edges | 2 of 23 ns | 54 |
| lock-band landing curves at 6.4 and 6.2 GHz | 2 of 30 ns | 72 |
| drift row | landing curves at 1.14 and 1.26 V, four rises of 18 ns | 156 |
| operating points | 9 | about 4 |

At slow and fast the drift row takes the lock band's own curve at the corner's supply and needs one landing curve and two rises. Inside a deck, ngspice spends 84 % of the transient loading the PSP devices, at 3.4 Newton iterations a time point, and the 3 ps step cap binds (1020 points in a 3 ns run). Of each short run, 0.47 s is the set-up of the circuit and 0.45 s its initial operating point, which every run needs. Only fewer simulated nanoseconds would save much, and every run left feeds a row or a printed figure.

Kept: the two lock-band landing curves now start from the operating point of the band sweep, since the bank and the varactors are AC coupled to the tank. That removes two operating-point decks a corner (0.5 s each on a quiet host, up to 1.7 s on a loaded one). Every deck that the bench wrote at typical and slow was compared with the run before the change, and all 41 and 38 decks are the same apart from their include paths.

Tried and not kept:

- Stopping each run at the end of its last ramp, which drops a 0.5 ns hold and would leave every earlier time point as it was. At typical and fast the edge after the last cycle read comes 0.5 to 2.2 ns before the ramp ends, but at slow the lock-band curves at 1.14 V and 125 C read cycles up to 29.47 ns, and the next edge falls after the 29.5 ns end of the ramp, so the slow figures would move. This was worked from the raw files of the runs above, and no run was made with it.
- Several short reads in one ngspice process, the band bits changed by `alter` and the circuit set up again by `reset` between runs. Two bands in one process took 9.19 s against 4.3 s each alone, and the second band's waveform differed from its own run by up to 0.4 V.
- Saving only the five vectors written. A short run took 4.26 and 4.41 s with `save`, against 4.26 and 4.46 s without.
- A coarser step for the drift runs alone was not tried. The row compares curves, and at slow and fast one drift curve is the lock band's own curve, which Ko needs at 3 ps. Every read is now corrected for the step (see Time step).

The bench's CPU is therefore unchanged to within the load of the shared host. Each run below is `signoff sim signoff/chivel.toml vco --corner CORNER --out build/signoff/NAME` (schematic, extracted divider):

| run | commit | run beside it | cpu_minutes |
|---|---|---|---|
| typical before | 335c603 | none | 6.99 |
| slow before | 335c603 | fast | 6.15 |
| fast before | 335c603 | slow | 6.25 |
| typical, operating point shared | 2f93ed4 | slow | 7.92 |
| slow, operating point shared | 2f93ed4 | typical | 6.51 |
| typical after | e091ae9 | fast | 8.64 |
| fast after | e091ae9 | typical | 6.73 |
| slow after | e091ae9 | none | 6.94 |
| typical after | e091ae9 | none | 7.37 |

Other jobs shared the host throughout. The same short decks took 4.35 s on average in the first typical run, 6.30 s in the second and 4.54 s in the last, so the spread is the host's.

### Whole-window drift

The whole-window sweeps simulate more nanoseconds than the landing runs and rises they replace:

| corner | simulated ns before | simulated ns after |
|---|---|---|
| typical | 328 | 371 |
| slow | 298 | 327 |
| fast | 298 | 331 |

These include the 136 ns of edge reads, which did not change. Each run below is `signoff sim signoff/chivel.toml vco --corner CORNER --out build/signoff/NAME` (schematic, extracted divider), with every other job of the host beside it (load average 8 to 12 during the runs on this branch):

| run | commit | cpu_minutes |
|---|---|---|
| typical before, CI | d6826d1 | 7.72 |
| typical before, this host | dfa6b70 | 7.54 |
| typical, whole-window drift | 648ade4 | 8.65 |
| typical, lock-band run shared | 4f6c26a | 9.25 |
| fast before, CI | d6826d1 | 6.39 |
| fast, whole-window drift | 648ade4 | 8.01 |
| fast, lock-band run shared | 4f6c26a | 7.41 |
| slow before, CI | d6826d1 | 6.20 |
| slow, lock-band run shared | 4f6c26a | 6.54 |

Kept: the lock-band runs sweep the whole window, so that at slow and fast the drift row takes the lock band's own run at the corner's supply, as it did before. At fast this saved 0.60 CPU minutes with the drift figures unchanged. At typical the corner's supply is not a drift end, so the longer lock-band runs cost about 14 ns more there.

Tried and not kept:

- A `.nodeset` of every node from the shared operating point, to spare each run the gmin stepping of its own operating point (a singular matrix at an rppd node of the bias). With KLU, ngspice stops on it ("KLU mode cannot create a new element"), both for every node and for the bias cell's nodes alone. This was a hand run of band 5's short deck, and no bench run was made.
- The TOP hold after the last ramp of a drift run is read by no point, and dropping it would save about 3 ns a corner. It was not made, since it saves under 1 %.

## Attempts that did not work

- A settled read that only checked the slope over its last 3 ns (20 ppm a ns, 0.5 mV a ns) failed at fast with fourteen varactors. At 22 to 25 ns the frequency still rose by 25.9 ppm a ns and vctrl by 0.23 mV a ns, after vctrl had undershot the 0.30 V edge by 3.7 mV at 15 ns. The frequency there settled with a time constant of 12 to 14 ns. We now fit and carry on the exponential, as described above.
- Landing ramps of 8 ns in place of 10 ns would have saved about 25 s of CPU at typical, but they lowered the largest Ko read over the typical landing range from 512.9 to 503.7 MHz/V. That is a change of the measurement in the direction of the window, so the 10 ns ramps were kept.
- Short reads to 3 ns at first failed every corner, since `cycles` in `model/oscillator.py` refused runs with fewer than 20 edges. A 3 ns run gives 17 to 21. The floor is now 15 edges, which still refuses an oscillator that has not started.
- Eleven varactors a side, see above.

## Measurement tests

The arithmetic of the edge reads and of the drift row sits in functions that run without ngspice, each with known-answer tests in `tests/test_vco_bench.py`:

- `edge_chord` takes the two short reads along the line through them to the window edges. `edge_runs` is tested whole, with `run` replaced by synthetic tank waveforms that follow a 500 MHz/V line while vctrl sits 30 to 50 mV off its edge, so a doubled gain or a reversed offset is 15 MHz or more out against a tolerance of 6 kHz. The settled read is tested at either edge the same way, and an oscillator that never starts must fail.
- `drift_margins` works every case of the drift row and picks the least margin. The tests check each case against the same case worked by hand on straight curves, for both signs of the pushing, in either order of the curves, with the landing error doubled, and with a curve missing, cut short or holding a non-finite value.
- `pushing_of` is tested for its sign.
- `landing_error` is tested on steps either side of the larger neighbour and at band 0, and must refuse bands that do not rise. `ko_landing` keeps 0.9 % below it and passes a larger error.
- `main` is run whole at a slow-like corner with every simulation replaced by straight curves, once with 1.6 % steps beside the 6.4 GHz band (landing 1.19 %) and once with 0.8 % steps (0.79 %), and other steps around the 6.2 GHz band. The printed drift margin must match the case worked by hand with that landing error, which is 13 mV or more away from what 0.9 % gives. The corner's own supply and temperature must take each lock band's run, every other end a whole-window run of each band, and 1.2 V, 27 C a landing-range run of each; drift curves cut to vdd/2 ± 0.12 V must fail the bench. The drift bandwidth rows' tests are listed in `doc/notes/drift_bandwidth.md`.
- `drift_margins` must refuse a landing error that is zero, negative or not a number, and a case that lies past either end of the lock curve or of the curve moved to. A case that reads exactly at the end of a curve passes.
- `trap_frequency` must undo the rule at 5.9, 6.4 and 7.2 GHz to 1e-12 and refuse a step or frequency it cannot undo. `cycle_steps` is tested on cycles of mixed steps, `cycles` on a tank whose step halves partway, and `curve` on a ramp through a 500 MHz/V tank, each against the same tank read without the correction (0.119 to 0.123 % low). The bench's edge tests now run their synthetic tanks through the rule at 0.5 ps, so an edge read without the correction is 34 ppm out against a tolerance of 1 ppm.
- The drift sweep is tested through a first-order lag of TAU: vctrl must reach 80 mV past each window edge, with vcp on the rail on the way, and run at the landing rate in the middle.

We planted slips in the bench by hand and restored it afterwards (a doubled gain, a reversed sign, the margin read against the wrong supply, the largest margin picked, a lag added), and every slip failed at least one test.

For the whole-window drift and the correction we planted these slips the same way, and each failed at least one test: the edge reads without the correction, the drift runs on the old landing stimulus or read at the old landing points, the check of a read past its curve dropped, the printed correction with its sign reversed, the tangent taken at twice the phase, the effective step halved, the clip time taken as a straight line, and `curve` not passing the correction on to `cycles` (which passed every test until the `curve` test was added).

For the drift row's landing error we planted these slips the same way: the fixed 0.9 % passed to `drift` or to `drift_margins`, the Ko floor or the 6.2 GHz band's landing error passed to the drift row, the floor dropped from Ko, a whole step in place of half, only the positive landing errors, the past-curve distance with its sign reversed or read from one curve only, and the wrong field printed. Each failed at least one test.

No bench run failed. Two slips were met in the tests themselves. The whole-bench test first asked for 14 mV between the measured and the 0.9 % margins, and the 0.8 % case gives 13.96 mV, so the bound is now 13 mV. It also assumed that the landing curves end at vdd/2 + 0.22 V, but their points run from vdd/2 - 0.22 V in 25 mV steps and end at vdd/2 + 0.205 V. The test passed only because its worst case lies at the low end. We found it when the hand estimate above first failed to reproduce the bench's figure, and the test now takes the ends from the points.

The figures did not change. `signoff sim signoff/chivel.toml vco --corner fast` after the change (schematic, extracted divider) gave range_low 5.94861 GHz, range_high 6.90234 GHz, band_overlap 205.66 MHz, drift 51.8 mV, pushing -0.481 GHz/V and Ko over the landing range 377.7 to 498.0 MHz/V (6.4 GHz) and 339.2 to 465.9 MHz/V (6.2 GHz), as in the CI run on 0c21ccc. It took 5.83 CPU minutes, against 5.68 in the fast run of the table above. No simulation was added or changed, so the difference is the load of the other cores.

`swing_min_v` is the smallest swing over both window edges of every band, and `current_ma` the mean supply current of those runs. Until the bench's measurement tests were added, both came from the high-edge run alone, because the low-edge run's values were overwritten.
