# Bandwidth with the band held through supply and temperature moves

A die chooses its band once, at whatever supply and temperature it starts at, and the loop then follows supply and temperature with the band held (`doc/datasheet.md`, the drift row). The bandwidth row must hold at every lock point such a move reaches, not only over the landing range at the corner where the band was chosen. The vco bench now judges those points (rows drift_bandwidth and drift_phase_margin, model). With the preset at vdd/2 they miss at every corner, and three attempts that met them each worsened the slow corner's gate-bias jitter term, a listed miss, by more than a tenth, so none was kept. Both rows are open in `signoff/pending`.

## The bench

The vco bench runs the lock band of each reference (6.4 and 6.2 GHz) held at every supply and temperature end: a whole-window run up and down at the landing rate at each end, read at zero rate one fine step past each window edge, and a landing-range run at 1.2 V and 27 C. A band chosen at any of those five origins with up to the landing error either way (at least 0.9 %, as the model bench takes it) locks at each end where that end's curve meets the frequency it was chosen for, so the lock points at an end run from the lowest origin's frequency at vdd/2 less the landing error to the highest one's plus it. Nine points over each end's range are judged with the phase-domain model, with the blocks run at that end (`Session.at` sets the supply and temperature after the corner's header):

- the filter's values at the end's temperature,
- the pump's static current at each point, and its near-lock gain at the middle point, carried to the other points in proportion to their static current (over 0.51 to 0.76 V at fast, 200 MHz, the gain over static moved by 1 % in the model bench),
- the pump's delay at the middle point,
- Ko from the end's curve, and the varactor load read off the same ramp.

The lock band of each reference stands for the band that each origin chooses, as in the drift row. The bandwidth row's figure is the point nearest a limit of 3.0 to 5.5 MHz over both references, and the phase margin row's the least. Where the lock points of an end reach past its curve, the points read are not all the loop's, and both figures are left out, so the rows fail as not measured. In the clean-clone CI run on ca463aa the vco bench took 17.95 / 15.45 / 15.58 CPU minutes at typical / slow / fast, 1.48 times its 33.2 CPU minutes over the three corners on a2afcd1 (`doc/notes/ci_budget.md`). The drift row's curves at the other temperatures, now read on a rise and a fall, moved it from 72.7 / 122.0 / 85.3 mV (a2afcd1) to 71.1 / 123.1 / 80.5 mV. `tests/test_vco_bench.py` works a case with straight curves by hand, and pins the ranges, the cut at a curve's end and the rows left out.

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

Each was run with `signoff sim` on a copy of the working tree, schematic with the extracted divider. The gate-bias jitter term at slow is the listed vgate-noise miss; on the current circuit the model bench gives 0.761 ps at 200 MHz (band 4, lock at 0.629 V, gate-bias gain -421 MHz/V).

1. **Preset at 0.42 vdd.** The loop filter's divider at 1.42 and 0.98 kohm (0.421 vdd at typical, 0.418 to 0.432 over the corners with the switches), and every bench reading the bands at 0.42 vdd. The drift rows were met at every corner: 3.595 to 5.348 MHz and at least 52.35 deg (vco bench, three corners); lock points at 0.298 to 0.742 V. The model bench gave 4.20 to 5.31 MHz, at least 53.58 deg and at most 8.12 us of lock time, and the drift row's margin fell from 71 to 123 mV to 34 to 39 mV. At slow and 200 MHz the search now chooses band 5, which locks at 0.518 V with a gate-bias gain of -497 MHz/V, and the gate-bias term rose to 0.853 ps (+12.0 %; 0.830 ps at 193.75 MHz). Not kept.
2. **Preset at 0.46 vdd** (1.31 and 1.10 kohm, 0.461 vdd at typical). Slow at 200 MHz still chooses band 5 (0.516 V): 0.846 ps (+11.1 %). An estimate from the vdd/2 runs' curves and block figures puts the drift rows' least bandwidth at typical at 3.18 MHz. Not kept.
3. **Preset at 0.42 vdd with R1 4 % higher** (38.42 um), to widen the loop at the slow lock point. The gate-bias term fell only to 0.841 ps (+10.4 %), and the bandwidth row broke at slow with 193.75 MHz: 5.514 MHz. Not kept.

With the preset at 0.49 vdd, slow at 200 MHz keeps band 4 (0.629 V) and 0.761 ps. The band changes between 0.46 and 0.49 vdd, and the gate-bias term follows the band, not the preset.

## Where it stands

Both rows stay in `signoff/pending` with the figures above. The preset is the lever that meets them; it wants the gate-bias noise (vgate-noise) lowered by about a tenth first, or a decision that the jitter row be judged over the landing range rather than at one lock point.
