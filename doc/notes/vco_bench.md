# Oscillator bench notes

The oscillator bench (`benches/vco.py`) runs the oscillator with the divide-by-2 and its six cml2cmos loads, and reaches vctrl only through the filter's own R3 and C3. It reads every band at the two edges of the control window for the range rows, chooses the lock band at 6.4 and 6.2 GHz as the band search does, reads Ko over the landing range of that band, and then holds the 6.4 GHz band while supply and temperature move for the drift row.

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

- Each band's count is 256 times its frequency at vctrl = vdd/2 over the target, cut at the middle of a count (`window_counts`).
- Bands 8, 4 or 12, and so on are tried MSB first. A band is too slow when its count is below 256.
- The result is the nearer of the last two neighbours, and a tie takes the lower band.
- When band 1 still counts fast, band 0's count is taken as c1 less the mean step (c8 - c1)/7, and band 0 is chosen when c1 exceeds 256 by more than half that step. Band 0 is never read.
- When every trial is slow, band 15 is taken.

The short runs never visit vdd/2, where the search counts. A band's preset frequency is taken as the mean of its two edges raised by a sag, which is read from the landing curve of the band chosen. The choice is then made again, and a landing curve is added only when the band changes. At every corner the first guess of 0.4 % led straight to the band kept, so the bench ran two landing curves, as before. The sag came out at 0.22 to 0.41 %.

Note that a count can read one higher or lower than the rounded value, depending on the sampling phase. The landing error below includes one count for that reason.

`rtl/band_search.sv` estimates band 0 in the same way, so the model and the logic agree on every band.

## Landing range and Ko

The landing range of a band is the set of control voltages where it locks when its frequency at vdd/2 is off by the landing error. The landing error is half the larger step to a neighbour plus one count (0.39 %), plus at band 0 the difference between its own step and the mean step. The bench prints it as measured (`landing_6400_pct`, `landing_6200_pct`). Ko is read over at least ±0.9 % (`ko_landing_6400_pct`, `ko_landing_6200_pct`), because the loop budget was closed with that landing and the Ko window comes from it, so a band that lands closer does not narrow the check. The window for Ko over that range is 370 to 575 MHz/V at 6.4 GHz and 336 to 523 MHz/V at 6.2 GHz.

The landing curve of the chosen band is read on a rise and a fall, at points from vdd/2 - 0.22 V to vdd/2 + 0.205 V (the ramp runs 80 mV further each way). Each point of it is already a local fit over ±50 mV of cycles, so Ko is taken as the chord over ±25 mV, at nine points across the landing range. A landing range that reaches past the curve fails the bench.

The earlier bench read the curve over vdd/2 ± 0.18 V with ±50 mV chords, and silently cut the landing range at 0.47 and 0.73 V (typical). Ko falls with vctrl, so the cut hid the lowest Ko. On the typical run with twelve varactors, Ko at the top of the range was 376.9 MHz/V (6.4 GHz) and 342.2 MHz/V (6.2 GHz), where the cut range gave 387.8 and 360.5 MHz/V. The ramps now last 11.5 ns each way, which keeps their rate at what 10 ns gave over the narrower span.

## Drift row

The drift row holds the 6.4 GHz lock band and locks at each supply end (1.14 and 1.26 V) at the corner's temperature, with vctrl off vdd/2 by up to the landing error in seven steps from -error to +error. From each lock it moves to the other supply and to -40 and 125 C. The margin of a case is the smaller distance of its two control voltages to the window edges (0.3 V and vdd - 0.3 V), and the row is the least margin over all cases.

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

### Cases read past the curve

At typical and fast the worst case moves vctrl towards the top of the 1.26 V window (0.96 V), but the curves end at vdd/2 + 0.205 V (0.835 V at 1.26 V), and `inverse` extends their last segment. Ko falls there, from about 325 MHz/V near 0.80 V to 220 MHz/V near 0.87 V on the typical 1.26 V, 125 C rise, so the extended segment places vctrl too low and the margin reads high. The bench now prints how far the worst case lies past its curve (`drift_past_curve_mv`), and `drift.csv` has the same figure for every case.

To size the error, we read the same runs' rises on to vdd/2 + 0.28 V, holding the lag at its value at the top of the static curve, and worked the row again with `drift_margins`. This was a hand script on the raw files of the runs above, not part of the bench:

| corner, landing error | margin as the bench reads it (mV) | margin with rises read to vdd/2 + 0.28 V (mV) | still past that curve (mV) |
|---|---|---|---|
| typical, 0.9 % | 56.2 | 43.8 | 6.2 |
| typical, 0.800 % | 81.4 | 78.6 | 0 |
| slow, 0.9 % | 109.4 | 108.9 | 0 |
| slow, 0.846 % | 119.5 | 119.3 | 0 |
| fast, 0.9 % | 51.8 | 37.1 | 12.9 |
| fast, 0.754 % | 91.1 | 89.7 | 0 |

So the old figures at typical and fast overstated the margin by 12 to 15 mV or more, and the present ones overstate it by 0.2 to 2.8 mV. The bench cannot read further with the present stimulus, since its ramps stop at vdd/2 + 0.30 V and the vcp lead (TAU times the ramp rate, about 0.34 V) already reaches the supply near the top. A drift curve that covers the whole window needs a different stimulus and more CPU, and is left open.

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

## Results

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
- A coarser step for the drift runs alone was not tried. The trapezoidal rule at 3 ps reads the tank about 0.11 % low (band 5's short deck at typical reads 0.086 % higher at 1.5 ps, and an ideal LC at 6.4 GHz reads 0.121 % low at 3 ps). The row compares curves, so that offset cancels only when every curve uses the same step, and at slow and fast one drift curve is the lock band's own curve, which Ko needs at 3 ps.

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

## Attempts that did not work

- A settled read that only checked the slope over its last 3 ns (20 ppm a ns, 0.5 mV a ns) failed at fast with fourteen varactors. At 22 to 25 ns the frequency still rose by 25.9 ppm a ns and vctrl by 0.23 mV a ns, after vctrl had undershot the 0.30 V edge by 3.7 mV at 15 ns. The frequency there settled with a time constant of 12 to 14 ns. We now fit and carry on the exponential, as described above.
- Landing ramps of 8 ns in place of 10 ns would have saved about 25 s of CPU at typical, but they lowered the largest Ko read over the typical landing range from 512.9 to 503.7 MHz/V. That is a change of the measurement in the direction of the window, so the 10 ns ramps were kept.
- Short reads to 3 ns at first failed every corner, since `cycles` in `model/oscillator.py` refused runs with fewer than 20 edges. A 3 ns run gives 17 to 21. The floor is now 15 edges, which still refuses an oscillator that has not started.
- Eleven varactors a side, see above.

## Measurement tests

The arithmetic of the edge reads and of the drift row sits in functions that run without ngspice, each with known-answer tests in `tests/test_vco_bench.py`:

- `edge_chord` takes the two short reads along the line through them to the window edges. `edge_runs` is tested whole, with `run` replaced by synthetic tank waveforms that follow a 500 MHz/V line while vctrl sits 30 to 50 mV off its edge, so a doubled gain or a reversed offset is 15 MHz or more out against a tolerance of 6 kHz. The settled read is tested at either edge the same way, and an oscillator that never starts must fail.
- `drift_margins` works every case of the drift row and picks the least margin. The tests check each case against the same case worked by hand on straight curves, for both signs of the pushing, in either order of the curves, with the landing error doubled, and with a curve missing, cut short or holding a non-finite value.
- `pushing_of` and `at_rest` (a rise less its lag times the vctrl rate) are tested for their signs.
- `landing_error` is tested on steps either side of the larger neighbour and at band 0, and must refuse bands that do not rise. `ko_landing` keeps 0.9 % below it and passes a larger error.
- `main` is run whole at a slow-like corner with every simulation replaced by straight curves, once with 1.6 % steps beside the 6.4 GHz band (landing 1.19 %) and once with 0.8 % steps (0.79 %), and other steps around the 6.2 GHz band. The printed drift margin must match the case worked by hand with that landing error, which is 13 mV or more away from what 0.9 % gives, and the printed past-curve figure must match the hand case on curves that end before it.
- `drift_margins` must refuse a landing error that is zero, negative or not a number, and reports how far a case lies past either end of the lock curve or of the curve moved to.

We planted slips in the bench by hand and restored it afterwards (a doubled gain, a reversed sign, the margin read against the wrong supply, the largest margin picked, a lag added), and every slip failed at least one test.

For the drift row's landing error we planted these slips the same way: the fixed 0.9 % passed to `drift` or to `drift_margins`, the Ko floor or the 6.2 GHz band's landing error passed to the drift row, the floor dropped from Ko, a whole step in place of half, only the positive landing errors, the past-curve distance with its sign reversed or read from one curve only, and the wrong field printed. Each failed at least one test.

No bench run failed. Two slips were met in the tests themselves. The whole-bench test first asked for 14 mV between the measured and the 0.9 % margins, and the 0.8 % case gives 13.96 mV, so the bound is now 13 mV. It also assumed that the landing curves end at vdd/2 + 0.22 V, but their points run from vdd/2 - 0.22 V in 25 mV steps and end at vdd/2 + 0.205 V. The test passed only because its worst case lies at the low end. We found it when the hand estimate above first failed to reproduce the bench's figure, and the test now takes the ends from the points.

The figures did not change. `signoff sim signoff/chivel.toml vco --corner fast` after the change (schematic, extracted divider) gave range_low 5.94861 GHz, range_high 6.90234 GHz, band_overlap 205.66 MHz, drift 51.8 mV, pushing -0.481 GHz/V and Ko over the landing range 377.7 to 498.0 MHz/V (6.4 GHz) and 339.2 to 465.9 MHz/V (6.2 GHz), as in the CI run on 0c21ccc. It took 5.83 CPU minutes, against 5.68 in the fast run of the table above. No simulation was added or changed, so the difference is the load of the other cores.

`swing_min_v` is the smallest swing over both window edges of every band, and `current_ma` the mean supply current of those runs. Until the bench's measurement tests were added, both came from the high-edge run alone, because the low-edge run's values were overwritten.
