# Bandwidth with the band held through supply and temperature moves

A die chooses its band once, at whatever supply and temperature it starts at, and the loop then follows supply and temperature with the band held (`doc/datasheet.md`, the drift row). The bandwidth row must hold at every lock point such a move reaches, not only over the landing range at the corner where the band was chosen. The vco bench judges those points (rows drift_bandwidth and drift_phase_margin, model). With the preset at vdd/2 both rows missed at every corner. The loop filter now presets vctrl to 0.42 vdd (`doc/notes/loop_filter.md`), and both rows hold at every corner and both references.

## The bench

The vco bench runs the lock band of each reference (6.4 and 6.2 GHz) held at every supply and temperature end: a whole-window run up and down at the landing rate at each end, read at zero rate one fine step past each window edge, and a landing-range run at 1.2 V and 27 C. A band chosen at any of those five origins with up to the landing error either way (at least 0.9 %, as the model bench takes it) locks at each end where that end's curve meets the frequency it was chosen for, so the lock points at an end run from the lowest origin's frequency at the preset level less the landing error to the highest one's plus it. Nine points over each end's range are judged with the phase-domain model, with the blocks run at that end (`Session.at` sets the supply and temperature after the corner's header):

- the filter's values at the end's temperature,
- the pump's static current at each point, and its near-lock gain at the middle point, carried to the other points in proportion to their static current (over 0.51 to 0.76 V at fast, 200 MHz, the gain over static moved by 1 % in the model bench),
- the pump's delay at the middle point,
- Ko from the end's curve, and the varactor load read off the same ramp.

The lock band of each reference stands for the band that each origin chooses, as in the drift row. The bandwidth row's figure is the point nearest a limit of 3.0 to 5.5 MHz over both references, and the phase margin row's the least. Where the lock points of an end reach past its curve, the points read are not all the loop's, and both figures are left out, so the rows fail as not measured. In the clean-clone CI run on ca463aa the vco bench took 17.95 / 15.45 / 15.58 CPU minutes at typical / slow / fast, 1.48 times its 33.2 CPU minutes over the three corners on a2afcd1 (`doc/notes/ci_budget.md`). `tests/test_vco_bench.py` works a case with straight curves by hand, and pins the ranges, the cut at a curve's end and the rows left out.

## What fails

The clean-clone CI run on ca463aa (vco bench, schematic with the extracted divider), with the preset at vdd/2; hand runs of `signoff sim` before it gave the same figures:

| corner | least bandwidth | where | least phase margin |
|---|---|---|---|
| typical | 2.032 MHz | 1.26 V, 125 C, 193.75 MHz, vctrl 0.877 V, Ko 168 MHz/V | 49.17 deg (same point) |
| slow | 2.301 MHz | 1.26 V, 125 C, 193.75 MHz, vctrl 0.860 V, Ko 208 MHz/V | 54.52 deg |
| fast | not judged | the 6.2 GHz band's lock points at 1.26 V, 125 C run past its curve, read to 0.985 V | |

The highest bandwidths were 5.131 (typical) and 5.426 MHz (slow), at 1.14 V, 125 C near 0.45 V. At fast the points read, cut at the curve's end, reach 1.388 MHz and 35.38 deg at 200 MHz and 1.208 MHz and 32.03 deg at 193.75 MHz, all at 1.26 V, 125 C.

## Cause

With the preset at vdd/2, the upper half of the window holds less tuning than the lower, because Ko falls from about 540 MHz/V near 0.45 V to under 300 MHz/V in its top 0.2 V. At fast, band 7 reads 6.3908 GHz at vdd/2 at 1.26 V, 125 C and 6.4235 GHz at 1.2 V, 27 C: supply pushing of about -0.48 GHz/V, and a bow in temperature that puts 27 C 17 MHz above -40 C at 1.2 V (6.4245 against 6.4077 GHz on whole-window runs by hand), while 125 C lies below -40 C at both supply ends. A band chosen at 1.2 V, 27 C 0.9 % low therefore needs 1.42 % above the 1.26 V, 125 C preset, which that curve reaches only at its top edge, against 0.9 % below, for which it has 2.46 %. The near-lock gain, from 1.09 times static (1.26 V, -40 C) to 1.36 (1.14 V, 125 C) at ss, widens the spread.

## Attempts

Each was run with `signoff sim` on a copy of the working tree, schematic with the extracted divider. The gate-bias jitter term at slow is the listed vgate-noise miss; with the preset at vdd/2 the model bench gave 0.761 ps at 200 MHz (band 4, lock at 0.629 V, gate-bias gain -421 MHz/V). A change that raised a listed miss's figure by more than a tenth was left out, so none of the three was kept at first.

1. **Preset at 0.42 vdd.** The loop filter's divider at 1.42 and 0.98 kohm (0.421 vdd at typical, 0.418 to 0.432 over the corners with the switches), and every bench reading the bands at 0.42 vdd. The drift rows were met at every corner: 3.595 to 5.348 MHz and at least 52.35 deg (vco bench, three corners); lock points at 0.298 to 0.742 V. The model bench gave 4.20 to 5.31 MHz, at least 53.58 deg and at most 8.12 us of lock time, and the drift row's margin fell from 71 to 123 mV to 34 to 39 mV. At slow and 200 MHz the search now chooses band 5, which locks at 0.518 V with a gate-bias gain of -497 MHz/V, and the gate-bias term rose to 0.853 ps (+12.0 %; 0.830 ps at 193.75 MHz). Not kept at first, and kept later as the repair (below).
2. **Preset at 0.46 vdd** (1.31 and 1.10 kohm, 0.461 vdd at typical). Slow at 200 MHz still chooses band 5 (0.516 V): 0.846 ps (+11.1 %). An estimate from the vdd/2 runs' curves and block figures puts the drift rows' least bandwidth at typical at 3.18 MHz. Not kept.
3. **Preset at 0.42 vdd with R1 4 % higher** (38.42 um), to widen the loop at the slow lock point. The gate-bias term fell only to 0.841 ps (+10.4 %), and the bandwidth row broke at slow with 193.75 MHz: 5.514 MHz. Not kept.

With the preset at 0.49 vdd, slow at 200 MHz keeps band 4 (0.629 V) and 0.761 ps. The band changes between 0.46 and 0.49 vdd, and the gate-bias term follows the band, not the preset.

## Repair

The first attempt is the repair. The drift rows fail in ordinary use without it, and the rise of the gate-bias term is accepted because the jitter row and its stretch still hold. The divider taps 0.985 of 2.4 kohm (0.420 vdd at typical, 0.417 to 0.432 over the corners with the switches). The clean-clone CI run on 9e0e50c (schematic with the extracted divider) gives the figures below. Hand runs of `signoff sim` on caa7ff4, one bench and corner to a copy of the tree, gave the drift rows within 0.02 MHz and 0.02 deg of these before the pump's gain holds were lengthened (`doc/notes/pump_gain.md`), and the same settle, loop, pump and spur figures.

| row, bench | typical | slow | fast |
|---|---|---|---|
| drift_bandwidth, MHz (vco, model) | 5.155 | 5.361 | 5.071 |
| over the held lock points, MHz | 3.930 to 5.155 | 3.765 to 5.361 | 3.596 to 5.071 |
| drift_phase_margin, deg | 54.11 | 55.25 | 52.37 |
| drift, mV (vco) | 39.1 | 39.4 | 33.8 |
| bandwidth over the landing ranges, MHz (model) | 4.213 to 4.664 | 4.734 to 5.309 | 4.218 to 4.701 |
| phase_margin, deg (model) | 55.45 | 55.55 | 53.59 |
| lock_time, us (model) | 7.773 | 8.124 | 7.938 |
| jitter, ps (model, slow only) | | 0.897 | |
| lock_settled, ps (settle) | 5.49 | 8.55 | 3.30 |
| acquisition_agreement (settle) | 0.988 to 0.989 | 0.941 to 0.942 | 0.987 to 1.014 |
| static_phase_error, 3 sigma, ps (pump) | 27.12 | 30.35 | 21.20 |
| spur, dBc (spur) | -90.08 | -90.72 | -88.79 |
| lock_typical, ps (loop, typical only) | 17.63 | | |
| model_agreement, % (loop) | 6.99 | 1.52 | 1.82 |
| loop_gain_ratio (loop) | 0.997 | 1.011 | 0.950 |
| power, mW (loop) | 14.80 | 12.17 | 17.93 |

Since then Ko at each extreme point of the rows is read held and the rate leg is half a unit (`doc/notes/held_ko.md`); the CI run on 001e638 gives 3.679 to 5.065, 3.650 to 5.284 and 3.667 to 4.981 MHz over the held lock points at typical, slow and fast, with at least 53.76, 55.20 and 51.77 deg; the least margin is at fast with 193.75 MHz, 1.14 V, -40 C and 0.309 V, where held Ko is 444.8 MHz/V against 460.5 from the ramp.

The drift row's worst case now sits on the low side, a lock at 1.26 V with the band landed low and moved to 1.14 V, and it keeps 33.8 to 39.4 mV to the 0.3 V edge, against 228 to 248 mV to the top edge. At slow and 200 MHz the search chooses band 5, which locks at 0.518 V with a gate-bias gain of -497 MHz/V. The gate-bias term is 0.854 ps (0.830 ps at 193.75 MHz) and the jitter estimate 0.897 ps, against the row's 1.5 ps and the stretch's 1.2 ps. The logic bench passes its 49 cases once the acquisition model's deferred reference edge is mended (`doc/notes/logic.md`).

The held lock points at slow reach 0.298 V at 1.14 V, 125 C at both references, 2 mV below the window edge. They are the lowest lock points of a band chosen at any of the five origins with 0.9 % of landing error. The drift row takes its origins at the two supply ends at the corner's own temperature with the measured 0.85 %, and keeps 39.4 mV. The loop keeps 55.3 deg at that point, the pump was not run below its 0.30 V point, and the case is listed in `signoff/pending` (drift-envelope).

## Review of the change

A fresh review of the plan with the preset at 0.42 vdd, given only the specification and the plan, raised these points.

| finding | severity | fix or reason for none | covered by |
|---|---|---|---|
| The plan's drift budget, written at 370 MHz/V, does not close on the low side (65 MHz below a 1.14 V preset against 82 MHz of landing and temperature). | serious | None in the circuit. The drift row judges the measured curves at every corner instead of the budget's least Ko, and holds with 33.8 mV or more. | vco bench drift row |
| The drift margin may not include the worst landing of either sign or the switches' offset. | serious | The row takes the measured landing error of both signs in seven steps. The switches' offset of up to 3 mV below 0.42 vdd is not added, as before. | vco bench drift row; `doc/notes/loop_filter.md` |
| Positive supply pushing would drive vctrl into the low side after a supply rise. | moderate | None. Pushing is negative at every corner (-0.442 / -0.407 / -0.490 GHz/V). | vco bench pushing_ghz_v |
| The bandwidth nears 5.5 MHz. | moderate | None. The largest is 5.361 MHz at slow, 2.5 % inside, against 5.324 MHz over the landing ranges with the vdd/2 preset. | vco and model benches |
| A DN pulse near the preset has less headroom than an UP pulse during acquisition. | moderate | Not run. The settle runs' worst landings were all low (-4.8 to -37.1 MHz), so they pump up, and acquire within 0.941 to 1.014 of the model; a start landed high, which pumps down from 0.42 vdd, was not run. | settle bench acquisition_agreement, upward only |
| The jitter estimate is taken at one lock point, not over the landing range. | moderate | Open, with the gate-bias noise itself. | model bench jitter; pending vgate-noise |
| The pump bench's middle point stays at vdd/2, above the slow lock point of 0.518 V. | minor | None. Its three points span the window, and each lock point lies between two of them. | pump bench |

The plan's loop filter row, drift paragraph and gate-bias jitter share still give the vdd/2 preset and its figures; the datasheet and these notes give the design as built.
