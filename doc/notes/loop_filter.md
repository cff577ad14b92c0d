# Loop filter design notes

The filter is R1 (4.81 kohm rppd, 2u wide, 36.94u long) in series with C1 (six 6 pF cap_cmim units) from vcp to vss, C2 (1.5 pF) at vcp, and R3 (8 kohm, 1u wide) to vctrl with C3 at vctrl. C3 is drawn at 0.19 pF so that the node, with its wire estimate and the R3 parasitic, holds 0.20 pF ahead of the varactor.

The preset divider (1.415 kohm from vdd and 0.985 kohm to vss, rppd 4u wide) has its tap on the C1 top plate (node c1top) and holds it at 0.42 vdd. Preset closes a two-device switch stack at each rail. While preset is low, the middle node of each stack is clamped to the opposite rail, so the device next to the divider has a reverse gate bias and the divider draws only leakage.

## R1 and the loop bandwidth

The first cut had R1 at 5.5 kohm. The model bench then put the bandwidth at the landing ranges' worst lock points between 3.03 and 4.74 MHz, 0.9% above the 3.0 MHz floor at slow with 200 MHz. R1 was raised rather than Icp, because Icp also sets the dummy buffer's current, the PFD's reset width, the monitor's threshold and the vcp jump of each acquisition pulse. Above the zero the loop gain scales with Icp times R1, so the bandwidth moves with R1 in nearly the same proportion, while the zero and the C2 pole both move down by the same factor.

We chose R1 with the loop model of `model/loop.py` on the fitted parameters and lock points of the CI run on d6826d1, scaling only R1. The aim was every judged bandwidth at least 5% inside the row (3.15 to 5.225 MHz) with the phase margin at 50° or more.

| R1 (kohm) | bandwidth over all lock points (MHz) | least phase margin (°) |
|---|---|---|
| 5.5 | 3.026 to 4.735 | 54.21 |
| 5.8 | 3.176 to 4.964 | 54.60 |
| 5.9 | 3.228 to 5.042 | 54.68 |
| 6.0 | 3.280 to 5.119 | 54.74 |
| 6.2 | 3.387 to 5.275 | 54.79 |

At 5.9 kohm the two ends sit 7.6% and 8.3% inside the limits, which is the centre on a log scale. 6.2 kohm would cross the 5.225 MHz aim at fast with 193.75 MHz.

The resistor is sized from the kit's rppd model. The sheet resistance is 260 ohm/sq at typical, the effective width is w + 0.012u (2.012u at w = 2u), and each head adds rzspec/w = 17.5 ohm. For 5.9 kohm this gives l = (5900 - 35) x 2.012u / 260 = 45.39u. An operating point of the bare resistor at typical gives 5900.5 ohm (5501.2 ohm at the old 42.3u). The 2u width is kept, so the width error stays under 0.5%. The same subcircuit is the R1 replica of `benches/bias_tb.sp`, whose Icp·R1 error is now taken against 200 uA times 5.9 kohm.

R1 is now 4.81 kohm. The model takes the PFD and pump's gain near lock, which is 1.09 to 1.37 times the static current, and with it R1 at 5.9 kohm put the bandwidth up to 6.39 MHz. The choice of 4.81 kohm and the corner sweep behind it are in `doc/notes/pump_gain.md`. The same sizing rule gives l = (4810 - 35) x 2.012u / 260 = 36.94u, and `benches/bias_tb.sp` takes its Icp·R1 error against 200 uA times 4.81 kohm.

## Failures met

**Charging C1 through R1.** R1·C1 alone is 212 ns, and 263 ns at the slow corner, so a switch on vcp cannot settle C1 in 200 ns. The divider therefore charges the C1 top plate directly, and vcp follows through R1 with R1·C2 of about 9 ns.

**Mid-rail transmission gate.** A transmission gate from a vdd/2 tap to C1 has almost no gate drive at 1.14 V. At ss and -40 C a 10u+10u gate at L=0.13u measured 2.4 kohm (L=0.3u measured 640 ohm, because the short device has the higher threshold). The gate that met the charging time (24u+48u at L=0.3u) leaked 4.3 nA into C1 at the slow corner and 11.6 nA at ff, 1.14 V, 125 C. Moving the switches to the rails gives full gate drive. With the clamped stacks the leakage is 1.9 nA at the slow corner and 2.4 nA at ff, 125 C. A single switch at each rail had leaked 42 nA at ff, 125 C.

**Preset level offset.** With 16u PMOS and 8u NMOS rail switches, the preset level was 22 mV below vdd/2, which spends half of the 50 mV drift margin of the control window. Widening the PMOS devices to 24u brings it within -5 to +12 mV over the corners.

## Preset level

The preset sits at 0.42 vdd rather than vdd/2, because the band's curve holds more tuning below vdd/2 than above. Ko falls from about 540 MHz/V near 0.45 V to under 300 MHz/V in the window's top 0.2 V, and a band chosen at one supply and temperature end and held to another must still lock where the loop keeps its bandwidth (`doc/notes/drift_bandwidth.md`). The two legs keep the 2.4 kohm total and the 0.44 mA of the vdd/2 divider. From `benches/loop_filter_tb.sp` by hand on commit caa7ff4 (schematic, 0.47 pF on vctrl):

| corner, supply, temperature | level (vdd) | preset from 0 V / from vdd (ns) | vcp step at release (mV) | divider current (uA) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.4200 | 119 / 127 | 1.81 | 438 |
| ss wcs, 1.14 V, -40 C | 0.4172 | 140 / 151 | 1.58 | 381 |
| ss wcs, 1.14 V, 125 C | 0.4225 | 148 / 159 | 1.59 | 361 |
| ss wcs, 1.26 V, 125 C | 0.4201 | 148 / 159 | 1.65 | 407 |
| ff bcs, 1.14 V, -40 C | 0.4261 | 95 / 102 | 2.00 | 467 |
| ff bcs, 1.26 V, -40 C | 0.4241 | 96 / 103 | 2.04 | 524 |
| ff bcs, 1.26 V, 125 C | 0.4318 | 102 / 108 | 2.02 | 497 |

The benches and the model take 0.42 vdd (`PRESET_LEVEL` in `model/acquisition.py`). The switches put the level between 3 mV below and 15 mV above it over the corners, up to 0.13 % of frequency at 540 MHz/V, which the benches do not add, as the -5 to +12 mV of the vdd/2 divider was not added before.

## Block results

From `benches/loop_filter_tb.sp`, run by hand with ngspice at each corner on the schematic. R and C values are solved from the AC response of the block (1 A into vcp). The zero and poles are those of vctrl per unit of pump current with 0.47 pF on vctrl, the varactor load that the landing ramp gives at the typical lock point (see below). Leakage is measured with vcp held at 0.3 V and at vdd-0.3 V with preset low. The preset time runs from the preset edge until vcp is within 10 mV of its final value.

| corner | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (pF) | zero (kHz) | poles (MHz) | preset (ns) | leakage (nA) |
|---|---|---|---|---|---|---|---|---|---|
| plan | 5.9 | 36 | 1.5 | 8 | 0.2 | 749 | 11.2, 50.5 | | |
| typical | 5.90 | 36.1 | 1.53 | 7.98 | 0.200 | 747 | 11.1, 50.1 | 131 | 0.01 |
| slow | 6.62 | 39.7 | 1.68 | 8.94 | 0.219 | 606 | 9.3, 42.1 | 163 | 1.9 |
| fast | 5.27 | 32.5 | 1.38 | 7.13 | 0.181 | 930 | 13.3, 60.1 | 106 | 0.03 |

The preset column and the divider's current are those of the vdd/2 divider; the 0.42 vdd divider's are in the table above.

The first cut (R1 of 5.5 kohm, 0.3 pF on vctrl) was also run at ss, 1.14 V, -40 C (preset 149 ns, leakage 0.002 nA) and at ff, 1.14 V, 125 C (preset 106 ns, leakage 2.4 nA). These crossings were not run again after the R1 change. R1 does not sit in the preset path or the leakage path, so only the R1·C2 tail of the preset time moves.

## Loop figures

Runs of `signoff sim signoff/chivel.toml model --corner CORNER --at fref_mhz=F`, one at a time, on the schematic blocks with the extracted divider. Before is the CI run on d6826d1 (R1 of 5.5 kohm). R1 is commit f3734e3 (R1 of 5.9 kohm, varactor load from the held runs). R1 and ramp is commit 6091af0 (the same R1, varactor load from the landing ramp). Every figure is from the model fitted to block runs.

| corner, reference | bandwidth over the lock points (MHz), before / R1 / R1 and ramp | judged bandwidth (MHz), before / R1 / R1 and ramp | phase margin (°), before / R1 / R1 and ramp | lock time (µs), before / R1 and ramp | CPU (min), before / R1 / R1 and ramp |
|---|---|---|---|---|---|
| typical, 200 MHz | 3.198-4.423 / 3.391-4.724 / 3.435-4.705 | 3.198 / 3.391 / 3.435 | 55.67 / 55.77 / 56.62 | 7.510 / 7.530 | 1.11 / 1.13 / 1.32 |
| typical, 193.75 MHz | 3.178-4.583 / 3.370-4.895 / 3.411-4.876 | 3.178 / 3.370 / 3.411 | 55.56 / 55.56 / 56.47 | 7.505 / 7.505 | 1.17 / 1.16 / 1.11 |
| slow, 200 MHz | 3.026-4.294 / 3.228-4.590 / 3.266-4.580 | 3.026 / 3.228 / 3.266 | 56.12 / 55.77 / 56.51 | 7.430 / 7.450 | 3.20 / 3.07 / 3.19 |
| slow, 193.75 MHz | 3.078-4.506 / 3.285-4.814 / 3.323-4.806 | 3.078 / 3.285 / 3.323 | 55.85 / 55.36 / 56.15 | 7.814 / 7.835 | 3.23 / 3.22 / 3.14 |
| fast, 200 MHz | 3.513-4.620 / 3.708-4.917 / 3.759-4.884 | 3.513 / 4.917 / 4.884 | 54.23 / 54.77 / 55.99 | 7.630 / 7.650 | 1.17 / 1.19 / 1.29 |
| fast, 193.75 MHz | 3.470-4.735 / 3.661-5.041 / 3.708-5.008 | 3.470 / 5.041 / 5.008 | 54.22 / 54.68 / 55.97 | 7.566 / 7.566 | 1.33 / 1.37 / 1.52 |

With R1 at 5.9 kohm and the ramp load, the bandwidth spans 3.266 to 5.008 MHz over every corner and reference, 8.9% inside each limit, and the phase margin is 55.97° or more. At fast the judged figure is now the high end of the landing range, which sits nearer its limit than the low end. R1 fits at 5.901, 6.616 and 5.266 kohm at typical, slow and fast. The jitter at slow reads 0.8711 / 0.8960 ps with both changes (0.8797 / 0.9073 ps before), and the lock time moves by at most 0.02 µs. The CPU figures move with the load of the other cores, and the six runs took 11.21, 11.14 and 11.57 CPU minutes.

## Varactor load

The model bench used to read the varactor load with an AC analysis at 1 MHz, with the tank at rest and vctrl held by a source (`held_runs`). That gave 0.29 to 0.66 pF over the landing ranges. The landing curves, on the other hand, put R3 times (C3 plus the load) at 6 to 6.5 ns (TAU in `model/oscillator.py`), which points to about 0.55 pF. We measured the load at the typical lock point (band 5, vctrl 0.629 V, 200 MHz) in five ways, by hand on the decks of the run on commit f3734e3:

| run | tank | vctrl | load (pF) |
|---|---|---|---|
| AC at 1 MHz (the held runs) | at rest | held by a source | 0.311 |
| 10 mV step, charge per volt 1 ns after it and settled | swinging | held by a source | 0.307, 0.323 |
| 10 mV sine at 100 MHz, current in phase with its slope | swinging | held by a source | 0.364 |
| 10 mV step on vcp, charge through R3 less C3, settled | swinging | behind R3 and C3 | 0.463 |
| the same step, time constant of vctrl (5.52 ns) over R3, less C3 | swinging | behind R3 and C3 | 0.491 |
| landing curve ramp, lag of vctrl behind vcp, mean of rise and fall | swinging | behind R3 and C3 | 0.465 |

Each step was run against the same deck without the step, and the difference was taken over whole oscillator cycles, so that the bias still settling and the 12.8 GHz current both cancel. The swing alone adds only 4% to the small-signal figure. The load grows by half once vctrl sits behind R3 and C3, which is the only difference between the two step runs. Behind R3 and C3, vctrl carries the varactors' even-harmonic current as ripple, and we take the extra charge to come with that ripple, although these runs do not separate it further. The sine reads 13% above the held step, and we did not trace why.

The loop sees vctrl behind R3 and C3 with the tank swinging, so the model must carry the load measured that way. The model bench now takes it from the fit band's landing curve, which it runs anyway (`ramp_load` in `benches/model.py`, `ramp_loads` in `model/fit.py`). R3 carries (C3 + load) times the rate of vctrl, each side a mean over whole oscillator cycles and a line over 13 cycles. The rise and the fall are read apart and averaged, which takes out any steady current into vctrl. The rise and fall differ by about 0.05 pF at the lock point. Points in another band take the fit band's load at their vctrl. The held runs still run, since the jitter budget at slow uses them, and their load is printed as cvar_held_pf.

| corner, reference | held load at the lock point (pF) | ramp load at the lock point (pF) | ramp load over the lock points (pF) |
|---|---|---|---|
| typical, 200 MHz | 0.311 | 0.465 | 0.404 to 0.533 |
| typical, 193.75 MHz | 0.320 | 0.469 | 0.397 to 0.535 |
| slow, 200 MHz | 0.310 | 0.434 | 0.394 to 0.520 |
| slow, 193.75 MHz | 0.393 | 0.472 | 0.388 to 0.521 |
| fast, 200 MHz | 0.304 | 0.483 | 0.422 to 0.550 |
| fast, 193.75 MHz | 0.294 | 0.463 | 0.415 to 0.552 |

The ramp load varies less with vctrl than the held one, because the ripple and the swing spread each read over a range of vctrl. It is larger at the high end of the landing range, which lowers the ripple pole there, and smaller at the low end, which raises the phase margin at the most-Ko point. C3 plus the load is 0.59 to 0.77 pF, still above C2/3 (0.46 to 0.56 pF), and the phase margin holds at 56° or more.

### Settle and loop benches

The settle and loop benches read the load in the same way, with `ramp_load` in `benches/model.py`, from the whole-window curve that their band search already runs. That curve ramps vcp over the whole window in 16 ns (0.044 V/ns on vctrl) where the landing curve covers ±0.22 V in 11.5 ns (0.052 V/ns), and each read uses the rise and fall of its own stimulus. No deck was added.

- The settle bench reads the landed band's curve, or the lock band's where the landed band has none, at the vctrl where the run settles (cvar_vctrl_v). The same load goes to the Verilog-A oscillator, the zero-charge offset run and the acquisition model (plus 5 fF of wire, as before). The held AC deck no longer runs in this bench.
- The loop bench's model fit (`fit_blocks`) reads its lock band's curve at the chip's lock vctrl, after the pre-run correction. It prints the load as cvar_pf and the held figure as cvar_held_pf.
- The acquisition model's default is now 0.465 pF, the model bench's ramp load at typical and 200 MHz. Every bench gives the model its own measured load, so the default only reaches the logic bench's cocotb cases and the unit tests.

At typical with 200 MHz the whole-window curve gives 0.472 pF at 0.624 V, and the model bench's landing curve gave 0.465 pF at 0.629 V, so the two ramps agree within the slope of the load with vctrl. Over the window the whole-window curve of the loop bench's run reads 0.556, 0.511, 0.485, 0.456, 0.425 and 0.364 pF at 0.45, 0.55, 0.60, 0.65, 0.70 and 0.80 V (typical, band 5).

Runs of `signoff sim signoff/chivel.toml settle --corner typical` on commit 820e42f (both references, schematic blocks with the extracted divider, Verilog-A oscillator model), against the CI run on d6826d1 with the held load:

| figure | 200 MHz, held (d6826d1) | 200 MHz, ramp (820e42f) | 193.75 MHz, held (d6826d1) | 193.75 MHz, ramp (820e42f) |
|---|---|---|---|---|
| cvar_pf | 0.315 | 0.472 | 0.325 | 0.476 |
| lock_settled, phase_error_ps | 7.03 | 7.21 | 6.34 | 6.38 |
| settled_error_ps | 6.90 | 7.05 | 6.30 | 6.35 |
| own_offset_ps | 7.04 | 7.04 | 5.83 | 5.90 |
| settle_offset, offset_difference_ps | -0.14 | 0.01 | 0.47 | 0.45 |
| zero_charge_error_ps | 6.53 | 6.29 | 5.82 | 5.77 |
| charge_scatter_fc | 0.109 | 0.115 | 0.010 | 0.024 |
| phase_slope_ps | -0.027 | -0.030 | -0.007 | -0.008 |
| model_acquisition_us | 0.4745 | 0.4695 | 0.4588 | 0.4536 |
| acquisition_us | 0.4696 | 0.4696 | 0.4537 | 0.4485 |
| acquisition_agreement, acquisition_ratio | 0.990 | 1.000 | 0.989 | 0.989 |
| run_us | 0.953 | 1.082 | 0.955 | 1.092 |
| cpu_minutes | 3.53 | 3.63 | 3.47 | 3.51 |

The CI run still had R1 of 5.5 kohm, which moves the other prints very little (landing error by 0.05 MHz, lock vctrl by 0.1 mV). The model's acquisition is 5 ns shorter at both references, and the transistors' is the same at 200 MHz and 5 ns shorter at 193.75 MHz. The model's error now takes about 1.03 µs after release to come within 0.5 ps of its end, more than the 0.9 µs floor, and that sets the longer run. The two references ran at the same time, as signoff starts them. Slow and fast were not run.

The loop bench at typical (`signoff sim signoff/chivel.toml loop --corner typical`, commit 820e42f, schematic blocks with the extracted divider) against the CI run on d6826d1:

| figure | d6826d1, held load | 820e42f, ramp load |
|---|---|---|
| vctrl_lock_v | 0.6123 | 0.6121 |
| start_offset_ppm | 867 | 880 |
| ko_mhz_v | 468.2 | 468.3 |
| cvar_pf (model fit) | not printed | 0.479 |
| cvar_held_pf | not printed | 0.326 |
| step_phase_ps | -0.52 | -0.09 |
| step_frequency_ppm | -88.6 | -131 |
| step_vcp_mv, step_vctrl_mv | -0.49, -0.44 | -0.98, -0.87 |
| initial_error_ps | 119.48 | 119.91 |
| lock_typical, phase_error_ps | 18.29 | 12.60 |
| phase_slope_ps | 0.001 | 0.211 |
| count_error, correction_sign | 0, 1 | 0, 1 |
| power_mw | 17.289 | 14.797 |
| model_agreement, step_error_pct | 4.08 | 8.87 |
| loop_gain_ratio | 1.032 | 0.970 |
| loop_gain_ratio_ko70, ko130 | 1.475, 0.794 | 1.386, 0.746 |
| cpu_minutes (tuning, pre-runs, loop) | 13.98 (0.92, 1.88, 11.02) | 13.38 (0.78, 1.76, 10.67) |

Most of this change is not the load. The transistor run is a different chip (R1 of 5.9 kohm, the PFD complement dummy and the feedback clock buffer cell came in between), and it sets the phase error, the slope and the power. To separate the load, we refitted the model of this same run with the held load, from its `loop_model.json` and `loop_cycles.csv`, with `step_response`, `loop_gain_ratio` and `step_error` of the bench:

| model load (pF) | step_error_pct | loop_gain_ratio | with Ko × 0.7, × 1.3 |
|---|---|---|---|
| 0.479 (ramp, as run) | 8.87 | 0.970 | 1.386, 0.746 |
| 0.326 (held) | 7.87 | 0.959 | 1.369, 0.737 |

The ramp load moves the fitted gain from 0.959 to 0.970 and the disagreement from 7.87 to 8.87%. After the step the transistors undershoot to -12.6 ps, and the model to -21.3 ps with the ramp load (-20.1 ps with the held one), so the larger load deepens an undershoot that the model already overstates. The rest of the rise from 4.08% came in with the chip changes, since the held load gives 7.87% on this run. Every row holds. Slow and fast were not run.

The logic bench (`signoff sim signoff/chivel.toml logic`, commit 820e42f), whose cocotb cases use the model's defaults, passes all 49 cases with lock times of 6.97 and 7.649 µs at 200 and 193.75 MHz, against 6.97 and 7.628 µs in CI. That run also carries the R1 default of 5.9 kohm, so the load's own share of the 21 ns was not separated.

### Pump and spur benches

The pump and spur benches hold vcp at 0.30 V, vdd/2 and vdd - 0.30 V with no oscillator, so the load is a fixed capacitor on vctrl (`VARACTOR` in `model/pump.py`). The least load gives the most ripple on vctrl, so the benches carry the least load over the control window at any corner, 0.28 pF. The held AC figures over the window, in pF, from the varactor decks of the run on commit f3734e3 with the fit band at 200 MHz:

| corner | 0.30 V | 0.40 V | 0.50 V | 0.60 V | 0.70 V | 0.80 V | vdd - 0.30 V |
|---|---|---|---|---|---|---|---|
| typical (band 5) | 0.764 | 0.709 | 0.574 | 0.341 | 0.290 | 0.284 | 0.279 |
| slow (band 4) | 0.722 | 0.654 | 0.508 | 0.332 | 0.289 | 0.282 | 0.280 |
| fast (band 7) | 0.807 | 0.768 | 0.675 | 0.402 | 0.294 | 0.287 | 0.280 |

The ramp load lies above the held one near the top of the window (0.34 pF at 0.88 V at typical), so 0.28 pF stays the least. The hand testbench `benches/loop_filter_tb.sp` carries 0.47 pF, since its zero and poles describe the loop at the lock point.

We ran both benches at typical on commit 6091af0 with 0.28 pF, against the CI run on d6826d1 with 0.3 pF (`signoff sim signoff/chivel.toml pump --corner typical`, ten mismatch samples, and the same for spur):

| figure | 0.3 pF (d6826d1) | 0.28 pF (6091af0) |
|---|---|---|
| static_phase_error, 3 sigma about the mean (ps) | -16.81, 25.96 | -16.77, 26.02 |
| static_phase_error over the samples (ps) | -7.70 to 11.24 | -7.70 to 11.23 |
| spur (dBc) | -90.13 | -89.78 |
| ripple at 0.30 V (uV) | 25.73 | 26.78 |

As expected the held offset does not move, and the ripple grows by 4%. Neither bench was run at slow or fast with the new load.

## Planted fault

`tests/faults/narrow_r1.patch` draws R1 1u wide at the 2u resistor's length (36.94u), about 9.5 kohm at typical instead of 4.81 kohm. The runs below were made with R1 at 5.9 kohm, when the patch drew 45.39u at 1u, 11.73 kohm. The patch applies with `patch -p1` to this cell. On a patched copy of commit 6091af0, the model bench at slow with 193.75 MHz (the case with the least margin under the fault) fitted R1 at 13.154 kohm and gave a phase margin of 37.67° and a bandwidth of 7.311 MHz at the worst lock points, so the phase_margin row fails as it must. With the held varactor load (commit f3734e3) the same run gave 36.81°. The other five corners and references were not run with the fault.

## CPU of the model bench

The ramp load costs no simulation, since it reads the landing curve that the search runs anyway. The AC varactor run for lock points outside the fit's own set is no longer needed, which saves about 0.6 CPU s at slow. We looked for other repeated work in the slow run's decks (`cpu_runs.csv` of the run on f3734e3):

| deck | CPU (s) |
|---|---|
| kick transient | 101.8 |
| landing curve of the fit band | 44.7 |
| preset reads | 11.8 |
| PFD and pump timing, reset width | 6.3 |
| pump currents, filter, held oscillator, varactor, bias, gate, tank, coil | 13.1 |

No deck repeats another's figures. The kick transient and the landing curve are the floor, as in `doc/notes/model.md`. At slow the jitter budget takes 1.76 to 1.99 CPU minutes of each run, and a narrow R1 fault run repeats it although its row is the phase margin. The bench cannot tell a fault run from a signoff run, so that time can only be saved in the configuration, not in the bench.
