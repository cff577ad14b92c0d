# LC oscillator design notes

The oscillator is a complementary cross-coupled pair on a 0.8 nH coil, with a 3 mA NMOS tail mirrored 27:1 from the 100 uA bias input. The tank capacitance is the devices' own, a 4-bit binary cap_cmim bank with NMOS switches, and an AC-coupled NMOS varactor. These notes record the failures met on the first cut and how each was fixed.

## Tail starved by the stack

With 32 um NMOS and PMOS pairs, each device needed about 0.55 V of gate drive at 1.5 mA, which left the tail under 0.1 V. The tail sat in triode and the supply current reached only 1.7 mA.

- The pairs were widened to 128 um (NMOS) and 224 um (PMOS). The strong PMOS pair lifts the tank common mode to about 0.7 V.
- The tail was made 432/0.5 um, so that it holds 3 mA down to about 0.15 V.
- The tail now has about 0.2 V across it while oscillating, and the supply current is about 3.2 mA at typical.

## Start-up margin at the slow corner

Before oscillation starts, the tail is in triode at every corner (0.1 V at the slow corner), because the two gate drives take most of the supply. At the slow corner the balanced operating point carried only 1.7 mA, and the small-signal margin of the pairs' negative conductance over the tank loss was 1.8 in the lowest band.

- The wider pairs and tail raise the current at that point to 2.1 mA.
- The bank switches were widened by 1.6 times, which lowers their loss with every switch closed (band 0).
- The fixed tank capacitor was removed, because the extra device capacitance took its place. The higher tank impedance raises the margin further.

## Varactor gate tied to the tank

With the varactor gates tied straight to the outputs, the gate sits at the tank common mode (0.7 V). Inversion needs a gate voltage of about vctrl + 0.35 V, so above vctrl = 0.75 V only the tops of the swing reach it. The tuning curve went flat in the upper part of the window, and the gain over the upper half was half that over the lower half.

- The gates are coupled to the tank through 1.8 pF cap_cmim and biased at 0.8 vdd through 20 kOhm rppd resistors.
- At typical the gain is 486 MHz/V over the lower half of the window and 449 MHz/V over the upper half, at 6.4 GHz.
- By estimate from the bias and the swing, the gate peaks at about 1.4 V and the gate-source voltage stays under 1.1 V at vctrl = 0.3 V. This has not been checked in simulation.

## Gate resistance of the RF varactor model

The rfmode=1 model adds a fixed gate resistance of about 40 Ohm to every instance, whatever its width or finger count. A single 200 um varactor had a Q near 1 at 6.4 GHz, and the swing fell from 1.0 V to 0.4 V at low vctrl.

- The varactor is split into 14 instances of 8/0.25 um (4 fingers) on each side, with a Q of 14 to 20 over the window.
- Splitting any further would raise the Q, at the cost of more instances in every simulation.
- For the Ko window the count later fell to 12 a side, with a 23 fF cap_cmim from each tank side to vss that keeps the bands where they were (`doc/notes/vco_bench.md`).

## Band step against range

With a gain near 480 MHz/V the varactor spans about 4.5% of frequency over the 0.6 V window. Fitting a typical range of 5.8 to 6.9 GHz then leaves a band step of 0.75 to 0.9%, smaller than the 1.1% in the plan. Adjacent bands overlap by more than three steps as a result. A 1.1% step would stretch the range to about 5.8 to 7.2 GHz at typical and beyond the 7.3 GHz that the divider is designed for at the fast corner. The step asked for is now 0.6 to 1.1%. With the settled bias the step at mid-window is 0.76 to 0.91% at typical, 0.81 to 1.06% at slow and 0.63 to 0.80% at fast (tuning.csv of the vco bench in the CI run), and the top band reaches 7.13 GHz at slow, inside the divider's 5.5 to 7.3 GHz.

## Supply pushing through the varactor gate bias

With the varactor gates biased at 0.8 vdd from an rppd divider, the frequency fell by about 1 GHz per volt of supply at a fixed control voltage. A loop locked at 1.26 V had to move vctrl by about 0.25 V when the supply fell to 1.14 V.

- The gate bias is now a diode-connected NMOS (2/0.25 um, the varactor length) under a 15 um rppd, fed with about 50 uA from a PMOS mirror of the tail reference. It sits at 0.95 V at typical and rises by about 0.25 V per volt of supply, through the output conductance of the mirrors.
- The added current is 49 uA at typical, and the device count rises by three.
- With the gate bias held by an ideal source, the core alone still pushes by -0.67 GHz/V. It comes from the rest of the tank (the pairs, the bank and the swing seen by the varactor), which was not broken down further, and a supply-independent bias cannot remove it. A current sink that pulled the bias down as the supply rose brought the pushing to -0.59 GHz/V, but the bias then fell to 0.75 V at the fast corner and the gain over the upper half of the window dropped to 270 MHz/V, so it was not kept.

Band 9 at vctrl = 0.6 V, tt:

| Condition | Divider bias | Diode bias |
|---|---|---|
| 1.14 V, 27 C | 6.484 GHz | 6.471 GHz |
| 1.26 V, 27 C | 6.359 GHz | 6.376 GHz |
| Supply pushing | -1.04 GHz/V | -0.79 GHz/V |
| 1.2 V, -40 C | 6.421 GHz | 6.397 GHz |
| 1.2 V, 27 C | 6.419 GHz | 6.421 GHz |
| 1.2 V, 125 C | 6.388 GHz | 6.419 GHz |

The supply target of 0.25 GHz/V is not met. A 0.12 V supply step still moves the lock point by about 0.2 V of vctrl. The bias current comes from an ideal 100 uA source in the testbench, so the temperature figures leave out the drift of the bias cell output.

Gain at the corners (lower and upper half of the window, MHz/V):

| Corner | Band | Divider bias | Diode bias |
|---|---|---|---|
| typical | 0 | 406 / 388 | 408 / 387 |
| typical | 9 | 486 / 449 | 488 / 448 |
| typical | 15 | 554 / 502 | 555 / 501 |
| slow | 0 | 453 / 390 | 437 / 412 |
| slow | 9 | 543 / 464 | 530 / 486 |
| slow | 15 | 623 / 530 | 614 / 553 |
| fast | 0 | 331 / 383 | 381 / 362 |
| fast | 9 | 397 / 435 | 447 / 414 |
| fast | 15 | 453 / 477 | 503 / 456 |

The band edges moved by less than 20 MHz at typical and slow and by up to 25 MHz at the fast corner, and the swing at slow is 0.86 V or more.

## Varactor gate bias drifted for 250 ns after start-up

In the closed loop at typical the phase error was still moving at the end of the run, and lock_typical read 74.7 ps. An oscillator run of 150 ns (band 8, vctrl held at 0.6 V, tt) with the bias nodes saved showed why. As the swing builds up, the tank common mode rises from 0.685 V to 0.758 V and the tail node from 0.14 V to 0.30 V. The coupling caps carried the common-mode step onto the varactor gates, which then returned through 20 kohm with about 45 ns, and vgate itself sat behind roughly 10 kohm with those gates as its load. The frequency was still rising at 150 ns (6.476 GHz at 15 ns, 6.500 GHz at 150 ns), and the loop tracked that ramp for its whole run.

The tail's rise also kicked the tail gate up by 10 mV through its Cgd. The 1 kohm filter resistor between the diode and the tail gate held that kick for about 8 ns, and the varactor bias mirror, which took its gate from the same node, turned it into 8 mV on the reference through the resistor drop.

- The gate resistors went from 20 kohm to 1.1 kohm, which brings their time constant with the coupling caps to about 2.4 ns. They load the tank with 2.2 kohm differential, and the swing at typical fell from 0.905 V to 0.870 V peak differential.
- vgate is now driven by a PMOS follower at 156 uA (about 300 ohm), and a replica PMOS at one twelfth of its width and current takes the follower's Vsg back out, so vgate equals the diode and resistor reference as before and keeps its threshold tracking.
- The tail gate is tied straight to the mirror diode (filter resistor and its cap removed), and the PMOS mirror of the varactor bias runs at 52 uA with l = 1 um, so that its node settles in about 2 ns.

Same run with the new bias (band 8, vctrl 0.6 V, tt, 50 ns, frequency averaged over 32 cycles):

| time | before | after |
|---|---|---|
| 15 ns | 6.4760 GHz | 6.5375 GHz |
| 25 ns | 6.4822 GHz | 6.5435 GHz |
| 30 ns | 6.4838 GHz | 6.5445 GHz |
| 35 ns | 6.4851 GHz | 6.5448 GHz |
| 40 ns | 6.4863 GHz | 6.5450 GHz |
| 50 ns | 6.4884 GHz | 6.5450 GHz |
| 150 ns | 6.4999 GHz | not run |

With the new bias the frequency is within 84 ppm of its final value 20 ns after the swing has built up (about 10 ns), within 28 ppm at 34 ns and within 8 ppm at 39 ns. Every bias node (gatep, gaten, vgate, vref, vlow, the mirror gate and the tail gate) is within 1 mV of its final value by 30 ns. The bias draws about 0.2 mA more than before, and vgate sits at 0.952 V, 8 mV lower.

Two side effects were measured on `benches/vco_tb.sp`. The start-up gm margin at ss, 1.14 V, -40 C in band 0 fell from 1.84 to 1.69 with the new bias. The lower gate resistors load the tank and are the likely cause, but that was not run apart. It stays listed under the crossings. Supply pushing at band 9 and vctrl = 0.6 V (tt) went from -0.79 to -0.56 GHz/V, which was not broken down further.

## Oscillator bench behind R3 and C3

In the chip vctrl carries the varactors' even-harmonic current at 12.8 GHz, and a bench that held vctrl with an ideal source ran about 0.5% off the chip. The vco bench now drives vcp and reaches vctrl through the loop filter cell with its preset off, so the tank sees the filter's own R3, C3 and their wire loads.

- R3 with the load on vctrl has a time constant of 6.0 to 6.2 ns at typical, 7.1 ns at slow and 5.0 to 5.6 ns at fast, measured from the lag of vctrl behind vcp on the lock-band ramps. R3 is 8 kOhm and C3 0.2 pF, so the varactors load vctrl with about 0.55 pF, nearly twice the 0.3 pF that the loop budget assumes. C3 plus that load is then about 0.75 pF, above C2/3 (0.5 pF).
- The varactor gates lag a moving vctrl. A rising vctrl reads low by about 300 MHz per V/ns at vctrl = 0.45 V and by about 50 MHz per V/ns at 0.75 V (band 6, typical). By that figure the old 8 ns ramp (0.075 V/ns) read the low end of every curve about 20 MHz low and the top about 4 MHz low, which explains why its half-window gains were lower.
- Each lock-band curve is read on a linear rise and fall of vctrl over the landing range (vdd/2 +- 0.18 V, 10 ns each way). vcp leads each ramp by 6.5 ns times its slope and stays inside the rails. At every point the frequency at zero rate is taken from the line through the rising and falling reads.
- The range rows need only the window edges of each band. They come from two 4.5 ns runs per band with vcp held at 0.3 V and at vdd - 0.3 V. vctrl still carries start-up charge then (up to 30 mV), so each edge is reached along the line through the two reads. tuning.csv now holds these two edges only.
- The band's frequency is still settling by about 0.07% when the edge runs are read, which is small next to the margins of the range rows.
- tuning_curve in model/oscillator.py reads the whole window the same way (16 ns each way), for the benches that fit the oscillator. Its decks hold the loop filter cell, so a bench that calls it must list loop_filter among its cells.
- With these curves the loop bench still locks at typical (`signoff sim signoff/chivel.toml loop --corner typical`, schematic): band 5 at vctrl = 0.612 V, start offset -19 ppm after two pre-runs, lock_typical 8.91 ps, phase slope -0.464 ps a cycle, power 14.549 mW, 20.2 CPU minutes.

The drift part holds the lock band while supply and temperature move; `doc/notes/vco_bench.md` describes how it is read now.

## Bias settling with vctrl behind R3

The 20 ns settling of the bias nodes was checked with vctrl held by a source. With vctrl behind R3 and C3 it is slower. In a 40 ns run (band 9, vcp held at 0.6 V, tt, cycle means) the swing has built up by 2 ns, and the frequency then sits 750 ppm low from 5 to 13 ns, 340 ppm low at 21 ns and 75 ppm low at 31 ns.

- vctrl itself carries start-up charge, 61 mV above vcp at 1 ns, which R3 removes with about 4 ns.
- vmirror settles with about 5 ns after the tail's kick on the mirror gate, not the 2 ns expected, and vref, vgate and the varactor gates follow it. gatep is still 2.3 mV high at 21 ns.

So the bias nodes do not meet the 20 ns rule on the chip's vctrl. A loop started 20 ns after the swing would see a drift of about 2 MHz over the next 10 ns. The benches here start their reads 6 ns after start-up. The rise and fall do not take the drift out: in hand runs of `tuning_curve` at typical, band 5, the curve read from a 6 ns start is 970 ppm below one read from a 24 ns start at 0.3 V, 400 ppm at 0.6 V and 70 ppm at 0.9 V, and one from a 12 ns start is 330, 130 and 20 ppm below it (Ko at 0.61 V 544.6, 538.3 and 535.2 MHz/V). This is a large part of the 770 to 1250 ppm by which the loop bench's pre-run finds the chip off the curve.

## Results of the oscillator bench

Schematic, `signoff sim signoff/chivel.toml vco` with the three corners run at once, after the oscillator reference of the bias cell (see below).

| figure | typical | slow | fast |
|---|---|---|---|
| range_low (GHz, at most 6.15) | 5.9623 | 5.9865 | 5.9023 |
| range_high (GHz, at least 6.45) | 7.0789 | 7.2159 | 6.8929 |
| band_overlap (MHz, at least 1) | 227.0 | 206.4 | 242.5 |
| lock band and vctrl at 6.4 GHz | 6, 0.536 V | 5, 0.517 V | 9, 0.507 V |
| Ko at the 6.4 GHz lock point (MHz/V) | 581.2 | 606.3 | 575.3 |
| Ko over the landing range at 6.4 GHz (MHz/V) | 455.6 to 591.4 | 470.9 to 618.4 | 457.1 to 571.6 |
| lock band and vctrl at 6.2 GHz | 2, 0.530 V | 2, 0.461 V | 4, 0.535 V |
| Ko at the 6.2 GHz lock point (MHz/V) | 550.1 | 591.5 | 532.6 |
| Ko over the landing range at 6.2 GHz (MHz/V) | 416.9 to 558.4 | 438.9 to 590.4 | 417.4 to 535.3 |
| vctrl ripple at the 6.4 GHz lock point (mV peak to peak) | 82.2 | 67.2 | 85.6 |
| pushing at vctrl = 0.6 V, 1.14 to 1.26 V (GHz/V) | -0.469 | -0.441 | -0.516 |
| drift margin (mV, at least 0) | 111.1 | 138.7 | 123.6 |
| worst drift case | lock at 1.14 V, +0.9%, to 1.26 V and -40 C | lock at 1.14 V, +0.9%, to 1.26 V and -40 C | lock at 1.26 V, -0.9%, to 1.14 V and 125 C |
| smallest swing, window edges (V peak differential) | 0.845 | 0.777 | 0.891 |
| bench CPU (minutes) | 11.20 | 9.29 | 9.71 |

The range rows and the drift row hold at every corner. Ko at the lock point breaks the 575 MHz/V bound at every corner, and over the landing range it reaches from 417 to 618 MHz/V. The bench took 30.2 CPU minutes over the three corners when they ran at once, against 23.3 minutes one corner at a time before the change, and the cell grew by nine devices only, so most of the difference is likely the shared machine.

## Temperature drift through the bias current

With the constant-gm current as the tail reference, the drift row failed at every corner (-374.4, -74.9 and -837.5 mV), and temperature was the cause. With the landing error, a supply move alone leaves 117, 82 and 109 mV of window (typical, slow, fast), so the pushing fits its budget once the lock sits within 0.9% of the preset. A temperature move alone leaves -281, -30 and -732 mV (drift.csv). Past the window the curves are extended along their end slopes, so those figures only say how far out the lock point goes. In band 6 at vctrl = 0.6 V and 1.14 V the oscillator runs at 6.564 GHz at -40 C, 6.462 GHz at 27 C and 6.294 GHz at 125 C, about -1.6 MHz/K, where the drift budget allows 24 MHz over the whole range.

The cause is the bias cell's constant-gm current, which rises with temperature. We ran the oscillator alone (band 6, vctrl 0.6 V, tt, 1.2 V, 16 ns runs) from an ideal 100 uA source and from the bias cell:

| reference | 27 C | 125 C | vgate at 27 / 125 C | supply current at 27 / 125 C |
|---|---|---|---|---|
| ideal 100 uA | 6.4225 GHz | 6.3995 GHz | 0.957 / 0.905 V | 2.9 / 3.0 mA |
| bias cell | 6.4222 GHz | 6.2463 GHz | 0.957 / 0.990 V | 3.1 / 4.2 mA |

- From the bias cell the tail current rises by 35% from 27 to 125 C, and the swing from 0.86 to 0.97 V. The tank is current-limited, so a larger swing lowers the frequency, as it does under supply pushing.
- The varactor gate bias is a diode drop plus an I R drop fed from the same current. With the ideal source vgate falls by 52 mV and tracks the varactor threshold. From the bias cell the I R drop grows faster than the diode drop falls, and vgate rises by 33 mV instead. The 85 mV between the two cases is worth about 40 MHz, and the rest, about 110 MHz, comes with the tail current.

The fix is an oscillator reference of its own, flat over temperature, for both the tail and the gate bias. The constant-gm current still feeds the CML stages.

## Oscillator reference flat over temperature

ibn_vco is now the sum of two currents in the bias cell:

- 40 uA from a copy of the beta multiplier (xmvco), which rises by about 0.38 %/K.
- 60 uA from a Vgs/R reference (xvgssense, xvgsfollow, xrvgs), mirrored five times, which falls by about 0.3 %/K. xvgssense runs in weak inversion at 20 uA from the beta multiplier, and its Vgs of about 0.2 V across 17.4 kohm of rppd falls by 0.6 mV/K. The rppd temperature coefficient (170 ppm/K) is small next to it.

The ratio was set on the oscillator alone rather than on the current, because with an ideal 100 uA source the oscillator still falls by 23 MHz from 27 to 125 C. A sum of 45 and 55 uA held the current within 1.5% over temperature but left the oscillator 26 MHz higher at -40 C than at 125 C, and 38 and 62 uA left it 9 MHz lower, so 40 and 60 uA was kept. The Vgs/R loop is fed from the beta multiplier, so it needs no start-up circuit of its own, and it is pulled off with the rest of the cell when en is low.

Oscillator alone (band 6, vctrl held at 0.6 V, 16 ns runs, frequency over 40 cycles from 8 ns), hand deck of `benches/vco_tb.sp` with the bias cell in place of the ideal source:

| reference | corner, supply | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| constant-gm | tt, 1.2 V | 6.5160 GHz | 6.4098 GHz | 6.2393 GHz |
| constant-gm and Vgs/R | tt, 1.2 V | 6.3951 GHz | 6.4109 GHz | 6.3938 GHz |
| constant-gm and Vgs/R | ss, 1.14 V | 6.4992 GHz | 6.5060 GHz | 6.4881 GHz |
| constant-gm and Vgs/R | ff, 1.26 V | 6.2949 GHz | 6.3125 GHz | 6.2880 GHz |

- The drift over -40 to 125 C falls from 277 MHz to 17 MHz at typical, and to 18 and 25 MHz at ss and ff. What is left is a bow with its top near 27 C, which a sum of two near-linear currents cannot remove.
- In the same deck the supply pushing at 27 C went from -0.65 to -0.56 GHz/V, because the Vgs/R part depends less on vdd than the beta multiplier copy. The vco bench gives -0.47, -0.44 and -0.52 GHz/V (typical, slow, fast), against -0.57 to -0.64 before.
- The swing at ss, 1.14 V, 125 C is 0.79 V peak differential. The smallest swing at the slow corner in the vco bench is 0.777 V.
- In a 40 ns run with the bias cell (band 9, vctrl held at 0.6 V, tt) the new nodes are within 0.1 mV of their final values 5 ns after start-up. The oscillator's own bias nodes settle as they did with the old reference (vgate within 1 mV by 25 ns in both).

With the vco bench (`signoff sim signoff/chivel.toml vco`, schematic), a temperature move alone now shifts the lock point by at most 47 mV (typical, lock at 1.26 V, to -40 C). The drift margin is 111.1, 138.7 and 123.6 mV at typical, slow and fast, and the smallest margin of a supply move alone is 136, 143 and 127 mV.

The loop still locks at typical with the new reference (`signoff sim signoff/chivel.toml loop --corner typical`, schematic): band 5 at vctrl = 0.610 V, start offset -18 ppm, lock_typical 4.14 ps, power 14.626 mW, 27.6 CPU minutes on the shared machine. The phase slope reads -0.902 ps a cycle, against -0.464 before, but loop_cycles.csv shows the phase error ringing between -4.1 and +3.8 ps over the last 15 cycles with vctrl moving by 5 mV, so the slope follows the phase of that ringing rather than a drift.

In power-down the cell leaks 2.1 uA at ff, 1.14 V, 125 C, against 1.1 uA before, through the wide xvgssense and its mirror.

## Supply pushing and the tail current

A tail-current sweep on `benches/vco_tb.sp` at band 9, vctrl = 0.6 V, tt (20 ns runs) shows that the tank is current-limited at 3 mA, not voltage-limited.

| bias current | swing at 1.14 V | swing at 1.26 V | supply current at 1.14 / 1.26 V |
|---|---|---|---|
| 60 uA | 0.670 V | 0.703 V | 1.84 / 1.96 mA |
| 100 uA | 0.859 V | 0.893 V | 2.83 / 2.99 mA |
| 150 uA | 1.015 V | 1.067 V | 3.84 / 4.16 mA |

- The swing follows the tail current, and the tail current rises by 6% from 1.14 to 1.26 V because the tail has only 0.26 to 0.36 V across it.
- vgate rises by 43 mV over the same step (0.36 V/V), through the mirror that feeds the gate bias with 0.19 to 0.31 V across it.
- The tank common mode follows the supply at 0.9 V/V.

With the constant-gm tail reference the bench measured -0.57 to -0.64 GHz/V in the lock band over the corners, against the 0.33 GHz/V of the drift budget. The drift row still keeps at least 82 mV for the supply moves, because the budget took the lowest Ko (370 MHz/V) and the lock-band Ko is higher. The pushing was not mended in this change. A longer tail, or a wider mirror output for the gate bias, would lower the first two terms.

## Start-up margin at the cold slow corner

At ss, 1.14 V, -40 C in band 0 (wcs passives) the start-up margin is 1.69. The balanced operating point carries only 0.76 mA, because the two gate drives share 1.12 V and leave 23 mV on the tail. The coil's loss is 3.4 mS of the 4.8 mS total at 6.16 GHz, and the rest is the gate resistors (0.45 mS), the pairs' output conductance (0.4 mS), the substrate shunts, the varactor and the bank.

Trials on `benches/vco_tb.sp` (operating point and AC only, junction areas of the widened pairs not rescaled):

| change | margin | small-signal resonance |
|---|---|---|
| none | 1.69 | 6.16 GHz |
| gate resistors 2.2 kOhm | 1.75 | 6.16 GHz |
| gate resistors removed | 1.82 | 6.16 GHz |
| bank switches twice as wide | 1.75 | 6.16 GHz |
| pairs 1.25 times wider | 1.86 | 5.80 GHz |
| pairs 1.25 times wider, gate resistors 2.2 kOhm | 1.92 | 5.80 GHz |
| pairs 1.375 times wider, gate resistors 2.2 kOhm | 1.98 | 5.64 GHz |
| pairs 1.5 times wider | 1.97 | 5.50 GHz |

Wider pairs add current but lower the frequency, and the coil's loss grows as the square of the frequency falls, so no single change reaches 2. None was kept.

## Open: gain spread over corners

The lock-point gain is above the 575 MHz/V bound at typical and fast, and over the landing range it spans 383 to 595 MHz/V over the corners and both rates. The curve bends by about 25% across the landing range alone. The whole spread is a ratio of 1.55, the same as that of the bounds, so a smaller varactor alone would meet them with no margin. The varactor needs a flatter curve, for example two groups with gate biases about 0.2 V apart.

## Start-up transient at the cold slow crossing

The small-signal margin at ss, 1.14 V, -40 C stays under 2, so we ran the start-up itself at that crossing with the bias cell in place of the ideal source. `benches/vco_startup_tb.sp` keeps the bias cell on from t = 0, drives en from a logic output through 500 ohm at 5 ns, reaches vctrl through the loop filter cell with vcp at vdd/2, and uses wcs resistors and capacitors. The deck leaves a 40 mV imbalance on the tank at t = 0, which decays while the tail is off, so the time to full swing depends on that seed.

| band | final swing (V peak differential) | 90% of final swing after en | frequency at 80 to 100 ns |
|---|---|---|---|
| 0 | 0.804 | 15.9 ns | 6.162 GHz |
| 15 | 0.923 | 10.5 ns | 7.096 GHz |

Run from the worktree root with `ngspice -b benches/vco_startup_tb.sp` (band 0), and with `.param band=15` for band 15. Both bands start and reach well over the 0.6 V swing that the slow corner needs, so this run is the evidence for keeping the gm margin of 2 as a listed miss with its best figure (1.69 in band 0).

## Varactor gate bias filter, first round (not kept)

The gate bias is a second tuning input with about -480 MHz/V against the gates' common mode, and its noise is the largest term of the jitter estimate. The spectrum at vgate (`.noise v(xvco.vgate)` with the bias cell, band 6, vcp 0.55 V behind the filter cell, no KLU) and the jitter term it gives are below. The term comes from `clock_budget` in `model/noise.py` with the plan's filter values, Icp 200 uA, Ko 600 MHz/V and a gate gain of -480 MHz/V, so it is an estimate and differs from the model bench's figure.

| design, corner | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | vgate term |
|---|---|---|---|---|---|---|
| present cell, slow | 572 | 195 | 94 | 65 | 6.9 | 0.79 ps |
| present cell, typical | 627 | 212 | 100 | 72 | 9.0 | 0.84 ps |
| attempt 1, slow | 1213 | 206 | 18.9 | 7.3 | 3.8 | 0.13 ps |
| attempt 1, typical | 1009 | 204 | 19.1 | 6.5 | 3.5 | 0.12 ps |
| attempt 1 without the two filters, slow | 1293 | 441 | 215 | 133 | 6.8 | 1.75 ps |

Noise densities are in nV/rtHz. The rise at 10 kHz comes from the filter resistors and sits well inside the loop bandwidth.

Attempt 1 changed the bias as follows:

- an rppd of 4 Mohm and a 0.38 pF cap_cmim at the follower's gate (vfollow), and 2.6 Mohm with 0.38 pF at the gate of the pull-up, which with the gate capacitance of the two devices puts both poles near 35 kHz by estimate
- NMOS cascodes on xmvm and xmrs, from a diode fed through an rppd that en switches
- the pull-up on a diode of its own, fed by a cascoded mirror
- PMOS devices in series with the two PMOS diodes, biased from vlow, which hold each diode's drain at the voltage of its output (vref and vgate), so that xmvs and xmpu copy their diodes exactly even in triode
- an rppd from vdd into the source of the xmvm cascode, which takes more current out of the reference leg as the supply rises and cancels the rise of the bias cell's current (3.6% from 1.14 to 1.26 V)
- a bypass of both filter resistors, closed from en until an rppd and cap_cmim delay (about 63 ns) trips an inverter, at about 53 ns at typical

With the band held the supply slope of vgate fell from 0.43, 0.46, 0.42 and 0.71 V/V (typical, slow, fast, ss at -40 C) to 0.09, 0.13, 0.06 and 0.05 V/V. In 30 ns runs of the oscillator with the bias cell (vcp 0.6 V, frequency over 20 to 30 ns), pushing went from -0.491 to -0.328 GHz/V at typical in band 6, and was -0.368 GHz/V at fast in band 9. vgate sat 47 mV lower at typical and 55 to 98 mV lower at fast than today. Without the filters the cascode bias, the second diode and the supply compensation raise the noise at 1 MHz from 94 to 215 nV/rtHz, so none of them can be kept alone.

The attempt failed at start-up. The filtered node has to be brought from 0 V to about 0.4 V through the bypass while the bias starts, and it is fed only by the replica, which carries 13 uA out of vref, while vref itself sits behind about 8 kohm. The 4 Mohm rppd adds about 0.37 pF at each end through its model's area and perimeter terms, so the bypass sees roughly 1.5 pF. We measured the bias from an en step at typical in a hand deck built like `benches/vco_startup_tb.sp` (band 6, vcp 0.6 V, en at 5 ns):

| design | vlow or vfollow when the bypass opens | vgate at 130 ns, settled value |
|---|---|---|
| attempt 1 | vfollow 0.367 V, 58 mV under vlow's final | 0.834 V, 0.908 V |
| attempt 2: follower and replica halved, 5 Mohm with 73 fF, vgate pulled up by a 4 um PMOS for the first 28 ns | vfollow 72 mV under vlow's final at 80 ns | 0.816 V at 80 ns, 0.907 V |
| attempt 3: reference leg and replica doubled, faster cascode bias | vfollow 0.313 V, 21 mV under vlow's final | 0.845 V at 80 ns, 0.874 V |

The error left on the filtered node decays with the filter's 2.6 us, so it would bias the first search windows by up to 1% and then leave a slow drift under the loop. The present cell has no such error. Its vgate is within 1 mV of its final value 40 ns after en, so we kept it and corrected the two comments on the gate bias mirror.

What the filter needs is a stiff source during the bypass. We estimate that the replica and the reference leg would have to carry about four times their present current (about 0.25 mA more) to bring the bypass time constant under 4 ns, with short PMOS mirror devices so that the diode nodes are not slowed by the pull-up's gate, and vgate precharged for the first 20 ns. That is a larger change to the oscillator's power than this round allowed.

## Bias settling from en

The 20 ns rule was measured so far with en high from the operating point. From an en step the present cell does not meet it. In the same hand deck (typical, band 6, vcp 0.6 V) the swing has built up 8 ns after en, and the frequency is 1.04% high at 30 to 40 ns, 0.26% at 40 to 50 ns, 453 ppm at 50 to 60 ns and 40 ppm at 60 to 80 ns, against 6.4334 GHz at 80 to 130 ns. The early error is vgate. Before the follower takes over, the pull-up alone (150 uA) has to charge about 6 pF from 0.28 V to 0.95 V, made of the coupling caps, xcvg and the varactor gates, and that takes about 30 ns. vgate also dips by 67 mV when the tail starts, as the tank common mode falls and the coupling caps carry the step onto the gates. vgate is within 1 mV of its final value 40 ns after en. The error left after that is vctrl, which the rising gates lift through the varactors and which returns through R3 (section on the flipped follower below).

## Varactor gate bias filter with start-up boost (not kept)

This second round was built and measured but is not in the cell. It adds 129 devices that every bench carrying the oscillator must simulate (the vco bench went from 9.03 to 13.19 CPU minutes at typical and the model bench from 3.63 to 4.52 at slow), which CI's 150 CPU-minute budget cannot absorb, and at ss, 1.14 V, -40 C its bias is still about 900 ppm off 80 ns after en. The jitter row holds without the filter, with the gate bias as its largest term (`vgate-noise` pending).

The filter of the first round is reused (4 Mohm and 0.38 pF at vfollow, 2.6 Mohm and 0.38 pF at vpullf, cascoded mirrors, the pull-up on its own diode, the drain-matching PMOS devices and the supply compensation). What is new is how the filtered nodes are brought up from en:

- Start-up boost. Six more copies of the reference leg, the replica and the pull-up diode, each with its own cascode bias, run beside the originals at the same current density while the bypass is closed. They are tied to the originals at vref, vlow and vpull and carry no current through the ties when they match, so the filtered nodes charge about seven times as fast and nothing steps when they are cut off. They draw about 1 mA during start-up and nothing afterwards.
- The main legs take ibias through a transmission gate that is always on, one sixth the size of the boost legs' gate. Both then see the same filtered ripple from the tail's kick, which the devices rectify.
- Both filter resistors are split into eight pieces and every tap is shorted to its source while the bypass is closed. The rppd model lumps its capacitance at the two ends, but in silicon it is spread along the 7.7 mm of the 4 Mohm resistor, and with only its ends shorted its middle would still be charging some 0.3 us after the bypass opens.
- vgate and its 6 pF are precharged from vdd through two 4 um PMOS devices until a shorter copy of the timer trips (about 30 ns after en at typical). vgate is left above its final value and the follower pulls it down within a few ns, while the bypass still takes out the kick that this gives vfollow through the follower's Cgs.
- The timer is xrtm (rppd, 295 um) into xctm (18 x 18 um cap_cmim) from en, followed by a chain of inverters. The filter switches open first, the ties two gates later, and the boost legs are cut two gates after that, so that the ties' charge lands on the unfiltered nodes.

Steady power is unchanged. The cell has 217 devices against 88 in the present one, 38 of the new ones rppd pieces.

### Start-up from en

Hand deck `build/vcocell/tran2.py` (schematic, band 6, vcp 0.6 V behind the filter cell, bias cell on from t = 0, en at 5 ns through 500 ohm, 130 ns), for example `../../.venv/bin/python tran2.py slow c_slow 130 5` from `build/vcocell`. The cold crossing is ss, 1.14 V, -40 C with wcs passives. Times are after en. A 3 us run costs about an hour of CPU, so the settled frequency is estimated from the 100 to 130 ns window and the offset still left on vfollow, at -480 MHz/V. The offset is taken against vlow at 130 ns plus the small static difference between vfollow and vlow in the operating point.

| corner | bypass opens | vfollow step at opening | vfollow left at 130 ns | f at 80 to 100 ns | f at 100 to 130 ns | f at 80 to 100 ns against the settled estimate |
|---|---|---|---|---|---|---|
| typical | 57.1 ns | +0.5 mV | -0.8 mV | 6.455846 GHz | 6.455941 GHz | +43 ppm |
| slow | 69.8 ns | +0.6 mV | -1.4 mV | 6.502259 GHz | 6.501949 GHz | about +150 ppm |
| fast (ff, 1.26 V, -40 C, bcs) | 46.6 ns | +0.2 mV | -1.6 mV | 6.357998 GHz | 6.358135 GHz | about +100 ppm |
| cold | 67.8 ns | not settled | -10.8 mV | 6.467788 GHz | 6.467204 GHz | about +900 ppm |

- At typical, fast and slow the bypass opens with no visible step, and the frequency moves by less than 40 ppm from one 10 ns window to the next after it opens. What remains is about 1 mV on vfollow. Roughly half is charge from the tap switches, which reaches vfollow over the next 50 ns, and the rest is the boosted state sitting slightly below the settled one. At -480 MHz/V, 1 mV is 75 ppm, so the 100 ppm aim needs about 1.3 mV or less.
- At the cold crossing the bias does not settle within 130 ns, with or without the boost. vmirror moves from 0.411 V at 67 ns to 0.363 V at 125 ns (0.352 V in the operating point) and vpull from 0.437 V to 0.400 V. At -40 C on ss at 1.14 V vref sits 43 mV under vdd, and xmvpc holds the drain of the diode xmvp at vref, so the diode runs in deep triode and its node has almost no conductance. xmpdc does the same to xmpd. The present cell has plain diodes there and does not have this mode.
- The first search window sees the cold error as about 0.09 % of frequency, well inside the band step, but the loop then has to follow a drift of about 5 MHz over the filter's 2.6 us.

### Noise and jitter

`.noise v(xvco.vgate)` at vcp 0.55 V (no KLU), `build/vcocell/noise.py slow ../../cells v2`, and the term from `build/vcocell/jit.py` (model/noise.py with Ko 600 MHz/V and -480 MHz/V at the gates):

| design, corner | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | vgate term |
|---|---|---|---|---|---|---|
| present cell, slow | 572 | 195 | 94 | 65 | 6.9 | 0.79 ps |
| present cell, typical | 627 | 212 | 100 | 72 | 9.0 | 0.84 ps |
| boosted filter, slow | 1311 | 239 | 33.6 | 9.4 | 3.9 | 0.20 ps |
| boosted filter, typical | 1026 | 232 | 35.6 | 9.3 | 3.8 | 0.21 ps |

Noise densities are in nV/rtHz. The term falls by a factor of four but stays above the 0.15 ps target. The first round reported 18.9 nV/rtHz at 1 MHz and 0.13 ps for its filter, a figure we could not rerun because the cell that made it was not kept.

A breakdown over 0.9 to 1.1 MHz at slow (`build/vcocell/nbreak.py slow ../../cells nb`) puts the filter resistors' own thermal noise first, the pieces nearest vfollow and vpullf above all, followed by xmpu and xmfol. At a fixed R*C that noise falls with R, so 2 Mohm with twice the capacitance would halve its power, at the cost of twice the charge for the bypass to deliver.

### Attempts in this round

| attempt | change | result |
|---|---|---|
| 1 | three boost copies sharing the cascode bias vcasc, plus a second pull-up and follower for vgate, cut at the bypass | the copies' cascode gates kicked vcasc by 0.12 V when they were cut off, and vref and vlow took 60 ns to recover. Cutting the vgate follower before the pull-up lifted vgate, which carried vfollow up by 26 mV through the follower's Cgs |
| 2 | own cascode bias for the copies, the second pull-up and follower removed | vgate was now slew limited by the 150 uA pull-up into 6 pF and still rose 30 mV after the bypass opened, which again lifted vfollow (+9 mV) |
| 3 | six copies, vgate precharge, the copies' cascode bias on a supply switch of its own (sharing xmcs lowered vcasc by 16 mV), wider pull-up bypass switch, sharper bypass edge, ties opened after the filter switches, taps shorted, always-on gate on the main legs | kept, figures above |

A dummy switch on vfollow (2.25 um NMOS, gate on bypassb) was also tried against the tap switches' charge and overcorrected it, to +6.5 mV, so it was removed.

### Oscillator bench

`signoff sim signoff/chivel.toml vco --corner typical`, schematic, each run alone on the shared machine. The column before is the same command on the cell of commit 8fc84d6, run just after.

| figure | before | boosted filter |
|---|---|---|
| range_low (GHz) | 5.9613 | 5.9820 |
| range_high (GHz) | 7.0774 | 7.0871 |
| band_overlap (MHz) | 226.93 | 211.26 |
| lock band and vctrl at 6.4 GHz | 6, 0.538 V | 6, 0.496 V |
| Ko at the 6.4 GHz lock point (MHz/V) | 580.3 | 584.9 |
| Ko over the landing range at 6.4 GHz (MHz/V) | 455.5 to 591.4 | 394.2 to 584.9 |
| pushing at vctrl = 0.6 V (GHz/V) | -0.469 | -0.306 |
| drift margin (mV) | 111.3 | 102.6 |
| cpu_minutes | 9.03 | 13.19 |

The range, overlap and drift rows still hold, and the pushing meets the plan's 0.33 GHz/V at typical. Slow and fast were not run. The bench's CPU time grew by 46 %, in line with the devices that every transient now carries, although the boost legs, switches and timer do nothing once en is high. That cost lands on every bench that carries the oscillator, and it does not fit the CI budget as it stands.

### Model bench at slow

`signoff sim signoff/chivel.toml model --corner slow`, schematic. On this branch the bench still measures the gate gain the old way (-357 MHz/V at 200 MHz, -372 MHz/V at 193.75 MHz), so its gate bias term is lower than the estimate above at -480 MHz/V.

| jitter term (fs) | 200 MHz | 193.75 MHz |
|---|---|---|
| reference | 126.2 | 135.0 |
| PFD and pump | 191.9 | 205.1 |
| dividers and gates | 56.2 | 57.0 |
| oscillator | 109.0 | 92.1 |
| varactor gate bias | 184.7 | 179.9 |
| filter resistors | 200.5 | 204.5 |
| cml2cmos | 24.2 | 24.2 |
| jitter_ps | 0.3777 | 0.3832 |
| cpu_minutes | 4.52 | 4.49 |

Before this change the bench gave 0.7518 ps at slow and 200 MHz, with about 0.43 ps from the gate bias, in 3.63 CPU minutes. The gate bias is no longer the largest term, and the other rows of the bench hold (bandwidth 4.289 and 4.962 MHz, phase margin 58.58 and 56.63 degrees, lock time 7.45 and 9.218 us).

## Gate bias with a flipped follower (not kept)

Supply pushing and the settling from en both come from the varactor gate bias. We traced each to its devices and tried five gate-bias circuits in hand decks. None met the pushing and the settling together without moving the cold crossing, so the cell is unchanged. The figures below are schematic, from hand decks on commit dfa6b70, whose cells equal those of the CI run on d6826d1. The decks were run by hand with ngspice and are not part of any bench:

- DC deck: the oscillator with the bias cell, band code 6, vctrl held at 0.6 V by a source, operating points at 1.14, 1.2 and 1.26 V. The oscillator does not run in it. The slope is taken from 1.14 to 1.26 V and the level at 1.2 V. Cold is ss, -40 C with wcs passives.
- Pushing deck: built like `benches/vco_startup_tb.sp` but with en high from t = 0 and vcp held at 0.6 V, 30 ns, frequency over 60 cycles from 20 ns, at 1.14 and 1.26 V with the corner's process and temperature. It gives -0.453 and -0.497 GHz/V for the present cell at typical (band 5) and fast (band 7), against -0.437 and -0.481 GHz/V from the vco bench in the CI run.
- Start-up deck: `benches/vco_startup_tb.sp` at typical with band 6, vcp 0.6 V and 130 ns. Errors are against the mean frequency over 80 to 130 ns.
- Cold margin: `benches/vco_tb.sp` at ss, 1.14 V, -40 C, band 0, wcs passives, ideal 100 uA reference (the crossing of `crossing-vco`).

### Where the supply slope comes from

vgate rises by 0.43, 0.46 and 0.42 V per volt of supply at typical, slow and fast, and by 0.71 V/V at cold. Nearly all of it is already on vref. The follower and pull-up add only 0.03 V/V. At typical the parts are:

| change in the DC deck | vgate slope (V/V) |
|---|---|
| present cell | 0.43 |
| ideal 100 uA in place of the bias cell (its current rises 3.5 % from 1.14 to 1.26 V) | 0.35 |
| also xmvm replaced by an ideal 52 uA sink | 0.175 |

So the bias cell gives about 0.08 V/V, the output conductance of xmvm about 0.17 V/V, and xmvs in triode with the rest of the leg about 0.175 V/V. Every term reaches vref as a current error times R plus the diode's 1/gm, about 10 kohm.

With vgate held by an ideal source the pushing deck gives -0.260 GHz/V at typical (band 5) and -0.314 GHz/V at fast (band 9). A flat gate bias would therefore meet 0.33 GHz/V with little margin at fast, and for margin the gate bias must fall slightly as the supply rises. Each 0.1 V/V of vgate slope is worth about 0.045 GHz/V.

### Where the settling time goes

From an en step the present cell is 9041 ppm high at 30 to 40 ns and 9 ppm at 60 to 80 ns in the start-up deck. vgate reaches 0.95 V only at about 40 ns, because the 150 uA pull-up charges the gates. A second term follows it. As vgate rises the varactors' gate charge lifts vctrl by up to 50 mV, and vctrl then returns through R3 and C3 with about 6 ns. So the frequency settles 15 to 20 ns after vgate. Note that a gate bias which settles at 25 ns still leaves a few hundred ppm at 30 to 40 ns through vctrl, and only a smaller vgate step after en can remove it.

### Circuits tried

All five use a flipped voltage follower at vgate. xmfol keeps its gate on vlow, but its drain goes to a new node vfold with a 150 uA NMOS sink (xmfs, 30/1 um, from ibias), and xmpu (48/0.5 um) takes its gate from vfold. The follower's current is then set by the sink, and the pull-up is no longer limited to a fixed current when vgate has to rise. xcfc (12 by 12 um cap_cmim from vfold to vdd) compensates the loop at vfold. No ringing was seen in the start-up runs, but the loop's phase margin was not measured. xmgoff (2/0.13 um NMOS on enb) holds vgate at vss while en is low, because vgate otherwise charges to vdd in power-down and has to come down on the 150 uA sink alone. xcvl is removed, because it slowed vlow after en. The device counts below are net of xcvl.

| attempt | further changes | devices |
|---|---|---|
| A | none (xmfs 30 um, or 20 um to bring vgate back to the present level) | +2 |
| B | a drain-matched PMOS mirror (xmvpc, 16/0.5 um, gate on vlow, n-well on its source, between xmvp and vmirror) so that xmvp sees the drain voltage of xmvs, a 26 kohm rppd from vdd into that node, which takes current out of the reference leg as the supply rises, and xrvr at 18 um | +4 |
| C | B with xmvp and xmvs at l = 0.5 um and a quarter of the gate area, to speed up vmirror | +4 |
| D | A with the replica's n-well on vdd (its body effect lowers vlow as the supply rises) and an NMOS cascode (10/0.5 um, gate on vgate) on xmvm | +3 |
| E | D with a 36 kohm rppd from vdd into an NMOS diode (2/1 um) mirrored 1:1 out of vref, and xrvr 30 um | +6 |

DC deck, vgate at 1.2 V and its supply slope:

| design | typical | slow | fast | cold |
|---|---|---|---|---|
| present | 0.951 V, +0.43 V/V | 0.949 V, +0.46 V/V | 0.947 V, +0.42 V/V | 1.048 V, +0.71 V/V |
| A, xmfs 30 um | 0.977 V, +0.43 V/V | 0.975 V, +0.46 V/V | 0.972 V, +0.43 V/V | 1.079 V, +0.70 V/V |
| A, xmfs 20 um | 0.936 V, +0.43 V/V | 0.930 V, +0.46 V/V | 0.935 V, +0.43 V/V | 1.042 V, +0.68 V/V |
| B | 0.948 V, -0.19 V/V | 0.931 V, -0.18 V/V | 0.950 V, -0.15 V/V | 1.155 V, +0.90 V/V |
| C | 0.962 V, -0.22 V/V | 0.944 V, -0.22 V/V | 0.966 V, -0.18 V/V | 1.153 V, +0.90 V/V |
| D | 0.903 V, +0.21 V/V | 0.902 V, +0.25 V/V | 0.895 V, +0.21 V/V | 1.048 V, +0.57 V/V |
| E | 0.877 V, -0.04 V/V | 0.879 V, +0.05 V/V | 0.861 V, -0.02 V/V | 1.063 V, +0.66 V/V |

Pushing deck, start-up deck and cold margin:

| design | pushing, typical band 5 (GHz/V) | pushing, fast band 7 (GHz/V) | 30 to 40 ns | 40 to 50 ns | 50 to 60 ns | 60 to 80 ns | cold margin, f |
|---|---|---|---|---|---|---|---|
| present | -0.453 | -0.497 | 9041 ppm | 2008 ppm | 247 ppm | 9 ppm | 1.688, 6.152 GHz |
| A, xmfs 30 um | not run | not run | 635 ppm | 143 ppm | 39 ppm | 8 ppm | 1.656, 6.116 GHz |
| A, xmfs 20 um | not run | not run | 557 ppm | 123 ppm | 33 ppm | 8 ppm | 1.691, 6.155 GHz |
| B | -0.154 | -0.226 | 4475 ppm | 1106 ppm | 242 ppm | 36 ppm | 1.593, 6.001 GHz |
| C | -0.146 | not run | 1823 ppm | 347 ppm | 86 ppm | 16 ppm | 1.594, 6.003 GHz |
| D | -0.359 | -0.412 | 700 ppm | 149 ppm | 40 ppm | 9 ppm | 1.682, 6.146 GHz |
| E | -0.264 | -0.320 | 1203 ppm | 226 ppm | 59 ppm | 12 ppm | 1.672, 6.135 GHz |

- A settles. vgate is within 1 mV of its final value 25 ns after en, some 17 ns after the swing has built up, and what remains at 30 to 40 ns is vctrl returning through R3. It leaves the pushing as it is. With xmfs at 20 um the cold point is back where it was, and the DC deck draws 2.833 mA against 2.865 mA.
- B and C meet the pushing with margin, but xmvpc takes its gate from vlow, so the rppd, the mirror and vref form a positive loop with a gain of about 0.5. It slows the start, since vmirror waits for vlow while xmvpc sits in triode, and by estimate it doubles the spread of vref over process and temperature (in B vgate at slow sits 17 mV under typical, against 2 mV in the present cell). C is faster than B but still 1823 ppm off at 30 to 40 ns. Worse, the drain matching removes the triode limit that holds the present vref about 0.14 V under the supply at cold, where the diode and resistor ask for about 1.15 V. vgate then sits about 0.1 V higher at cold, the small-signal resonance falls by 150 MHz and the cold margin drops from 1.69 to 1.59.
- D has no loop and settles like A, with the cold margin nearly unchanged (1.682), but it halves the slope only, which leaves -0.36 and -0.41 GHz/V.
- E reaches a flat vgate without a loop, but only at 0.86 to 0.88 V, and vgate rises more slowly after en than in A. Raising it to 0.95 V with xrvr pushes xmvs deeper into triode and brings the slope back (0.92 V and +0.10 V/V at slow with xrvr 33 um). Raising it through the follower instead lifts the cold point with it. A trial with the follower at a third of its width overshot to 1.08 V at typical and put vgate at 1.18 V at cold, with a cold margin of 1.59. The cold margin is already 0.016 lower, and the pushing at fast is -0.320 GHz/V, inside 0.33 GHz/V by a small margin only.

A clamp on C was also tried, a PMOS from vref to vss with its gate on vmirror (4/0.5 um, n-well on vdd), meant to conduct only when vref comes within the mirror's overdrive of the supply. It moved vgate at typical, slow and fast by 1 mV or less but lowered vgate at cold by 29 mV only, and the cold margin stayed at 1.61.

Two intermediate steps of B were also run: with vgate charging to vdd in power-down (no xmgoff) and xcvl in place it was 8969 ppm off at 30 to 40 ns, and without xcvl 6397 ppm.

### Conclusion

A settling fix alone is cheap. Attempt A with xmfs at 20 um adds two devices and no current, and brings the error at 30 to 40 ns from 9041 to 557 ppm at typical without moving the cold point. Its vgate sits 15 mV lower at typical, which moves the tuning curves by about 0.1 % and would have to be checked on the vco bench. The pushing needs the reference leg itself to stop following the supply, and in the present topology the same triode that spoils the pushing is what keeps vgate off the rail at the cold crossing. A reference that is flat with supply will sit near 1.15 V at ss and -40 C unless its target there comes down. That needs the leg's current to track the cold corner less. In attempt C the resistor drop shows about 20 % more current in the leg at cold than at typical. One suspect is that xmvm (l = 1 um) mirrors a diode at l = 0.5 um, which we did not try. None of the attempts was put into the cell, so the vco bench, the model bench and the gate bias noise were not run for them. Slow was not run in the pushing or start-up decks, nor cold in the start-up deck.

## Flipped follower in the cell (not kept)

We put attempt A of the previous section into `cells/vco.sp` (xmfs 20/1 um, xmpu 48/0.5 um from vfold, xcfc, xmgoff, xcvl removed) on commit aa393ef, after merging main, and ran the oscillator and model benches on it. It settles as the hand decks said, but it bends the lock-band curves enough to take Ko over the landing range out of its window at every corner, and the loop bandwidth at slow falls under 3 MHz. The cell was put back in 52e71f6.

### Oscillator bench

`signoff sim signoff/chivel.toml vco --corner CORNER`, schematic, one corner at a time. Before is the CI run on d6826d1. The same command on the merged tree with the old cell (fa853a2, typical) gave the same figures to the last digit printed, apart from current_ma (11.400 against 13.509 mA), which follows the cells that main added. That rerun took 6.59 CPU minutes, so the CPU of the new cell is no different from the old.

| figure | typical before | typical A | slow before | slow A | fast before | fast A |
|---|---|---|---|---|---|---|
| range_low (GHz) | 6.00987 | 6.01530 | 6.02821 | 6.03494 | 5.94861 | 5.95229 |
| range_high (GHz) | 7.09031 | 7.09258 | 7.22512 | 7.22921 | 6.90234 | 6.90307 |
| band_overlap (MHz) | 192.91 | 188.75 | 177.72 | 173.05 | 205.66 | 202.44 |
| drift margin (mV) | 81.4 | 39.5 | 119.5 | 89.8 | 91.1 | 26.2 |
| drift case past the curve (mV) | 43.6 | 85.5 | 5.5 | 35.2 | 33.9 | 98.8 |
| Ko over the 6.4 GHz landing range (MHz/V, 370 to 575) | 374.9 to 515.7 | 341.6 to 530.3 | 383.2 to 535.1 | 326.6 to 556.1 | 377.7 to 498.0 | 363.7 to 513.1 |
| Ko over the 6.2 GHz landing range (MHz/V, 336 to 523) | 339.7 to 487.3 | 301.0 to 501.2 | 354.9 to 512.0 | 292.9 to 533.4 | 339.2 to 465.9 | 320.9 to 480.0 |
| lock band, vctrl and Ko at 6.4 GHz | 5, 0.629 V, 462.7 | 5, 0.604 V, 481.9 | 4, 0.629 V, 455.7 | 4, 0.596 V, 466.8 | 7, 0.662 V, 449.0 | 7, 0.645 V, 471.6 |
| settled rest, low and high edge (ppm) | 272, 40 | 0, 0 | 421, 115 | -7, 0 | 103, 0 | 0, 0 |
| pushing at vctrl = 0.6 V (GHz/V) | -0.437 | -0.448 | -0.405 | -0.413 | -0.481 | -0.502 |
| smallest swing (V peak differential) | 0.8357 | 0.8375 | 0.7696 | 0.7700 | 0.8765 | 0.8790 |
| cpu_minutes | 7.72 | 6.58 | 6.20 | 5.85 | 6.39 | 5.44 |

The range, overlap and drift rows hold at every corner. The band edges settle fully by the time the bench reads them, where the old cell still moved by up to 421 ppm. The pushing moves by 0.021 GHz/V at most, as expected.

Ko is what fails. Over the landing range its lowest value falls by 14 to 62 MHz/V and its highest rises by 14 to 21 MHz/V, so it leaves the 370 MHz/V and 336 MHz/V floors at every corner and passes the 523 MHz/V ceiling at slow. The lock points sit 17 to 33 mV lower, and the worst drift case now runs up to 99 mV past the end of its curve, which halves the drift margin at typical and leaves 26 mV at fast.

The band 5 landing curve at typical (`landing_band05.raw` of both runs, static curve from the rise and fall) shows the change in shape:

| vctrl | 0.405 V | 0.455 V | 0.58 V | 0.68 V | 0.78 V |
|---|---|---|---|---|---|
| frequency before (GHz) | 6.2874 | 6.3132 | 6.3767 | 6.4229 | 6.4605 |
| frequency with A (GHz) | 6.2965 | 6.3231 | 6.3883 | 6.4344 | 6.4693 |
| Ko before (MHz/V) | 513 | 518 | 488 | 428 | 317 |
| Ko with A (MHz/V) | 531 | 534 | 497 | 413 | 280 |

To separate a change in the static curve from an error of the two-way read, we ran the same landing deck of each run with vcp held at four points for 40 ns (band 5, typical, `ngspice -b` on copies of `landing_band05.sp` in `build/scratch/held/`, not a bench). Ko is the chord between two held points, read over 28 to 40 ns:

| vctrl | Ko before, held | Ko with A, held | Ko before, bench read | Ko with A, bench read |
|---|---|---|---|---|
| 0.405 to 0.455 V | 533.8 MHz/V | 534.8 MHz/V | 513 to 518 MHz/V | 531 to 534 MHz/V |
| 0.755 to 0.805 V | 300.7 MHz/V | 280.4 MHz/V | 317 MHz/V at 0.78 V | 280 MHz/V at 0.78 V |

- With A the held frequency moves by 46 ppm or less from 15 to 25 ns to 28 to 40 ns, so its held and bench reads agree.
- With the old cell the held frequency still rises by 240 to 410 ppm between the same two spans. Its bench read, taken from 6 to 30 ns, carries that settling and puts Ko about 20 MHz/V too low at the bottom of the landing range and about 16 MHz/V too high at the top.
- At the top the held Ko with A is 20 MHz/V lower than with the old cell. That is about what a 15 mV lower vgate gives, since Ko falls there by about 1.3 to 1.5 MHz/V per mV of vctrl.

So about half of the drop at the top of the range is real and comes from the lower vgate, and the other half is the old cell's settling, which the bench's Ko figures for the present cell still carry. The present cell's settled Ko over the landing range is therefore likely lower than the bench prints, and may already sit under 370 MHz/V at the top. Only band 5 at typical was checked.

### Model bench at slow

`signoff sim signoff/chivel.toml model --corner slow`, schematic. On this branch the bench still measures the gate gain the old way (-357 MHz/V at 200 MHz, -372 MHz/V at 193.75 MHz), so its gate bias term is lower than the estimate above at -480 MHz/V.

| jitter term (fs) | 200 MHz | 193.75 MHz |
|---|---|---|
| reference | 126.2 | 135.0 |
| PFD and pump | 191.9 | 205.1 |
| dividers and gates | 56.2 | 57.0 |
| oscillator | 109.0 | 92.1 |
| varactor gate bias | 184.7 | 179.9 |
| filter resistors | 200.5 | 204.5 |
| cml2cmos | 24.2 | 24.2 |
| jitter_ps | 0.3777 | 0.3832 |
| cpu_minutes | 4.52 | 4.49 |

Before this change the bench gave 0.7518 ps at slow and 200 MHz, with about 0.43 ps from the gate bias, in 3.63 CPU minutes. The gate bias is no longer the largest term, and the other rows of the bench hold (bandwidth 4.289 and 4.962 MHz, phase margin 58.58 and 56.63 degrees, lock time 7.45 and 9.218 us).

## Gate bias with a flipped follower (not kept)

Supply pushing and the settling from en both come from the varactor gate bias. We traced each to its devices and tried five gate-bias circuits in hand decks. None met the pushing and the settling together without moving the cold crossing, so the cell is unchanged. The figures below are schematic, from hand decks on commit dfa6b70, whose cells equal those of the CI run on d6826d1. The decks were run by hand with ngspice and are not part of any bench:

- DC deck: the oscillator with the bias cell, band code 6, vctrl held at 0.6 V by a source, operating points at 1.14, 1.2 and 1.26 V. The oscillator does not run in it. The slope is taken from 1.14 to 1.26 V and the level at 1.2 V. Cold is ss, -40 C with wcs passives.
- Pushing deck: built like `benches/vco_startup_tb.sp` but with en high from t = 0 and vcp held at 0.6 V, 30 ns, frequency over 60 cycles from 20 ns, at 1.14 and 1.26 V with the corner's process and temperature. It gives -0.453 and -0.497 GHz/V for the present cell at typical (band 5) and fast (band 7), against -0.437 and -0.481 GHz/V from the vco bench in the CI run.
- Start-up deck: `benches/vco_startup_tb.sp` at typical with band 6, vcp 0.6 V and 130 ns. Errors are against the mean frequency over 80 to 130 ns.
- Cold margin: `benches/vco_tb.sp` at ss, 1.14 V, -40 C, band 0, wcs passives, ideal 100 uA reference (the crossing of `crossing-vco`).

### Where the supply slope comes from

vgate rises by 0.43, 0.46 and 0.42 V per volt of supply at typical, slow and fast, and by 0.71 V/V at cold. Nearly all of it is already on vref. The follower and pull-up add only 0.03 V/V. At typical the parts are:

| change in the DC deck | vgate slope (V/V) |
|---|---|
| present cell | 0.43 |
| ideal 100 uA in place of the bias cell (its current rises 3.5 % from 1.14 to 1.26 V) | 0.35 |
| also xmvm replaced by an ideal 52 uA sink | 0.175 |

So the bias cell gives about 0.08 V/V, the output conductance of xmvm about 0.17 V/V, and xmvs in triode with the rest of the leg about 0.175 V/V. Every term reaches vref as a current error times R plus the diode's 1/gm, about 10 kohm.

With vgate held by an ideal source the pushing deck gives -0.260 GHz/V at typical (band 5) and -0.314 GHz/V at fast (band 9). A flat gate bias would therefore meet 0.33 GHz/V with little margin at fast, and for margin the gate bias must fall slightly as the supply rises. Each 0.1 V/V of vgate slope is worth about 0.045 GHz/V.

### Where the settling time goes

From an en step the present cell is 9041 ppm high at 30 to 40 ns and 9 ppm at 60 to 80 ns in the start-up deck. vgate reaches 0.95 V only at about 40 ns, because the 150 uA pull-up charges the gates. A second term follows it. As vgate rises the varactors' gate charge lifts vctrl by up to 50 mV, and vctrl then returns through R3 and C3 with about 6 ns. So the frequency settles 15 to 20 ns after vgate. Note that a gate bias which settles at 25 ns still leaves a few hundred ppm at 30 to 40 ns through vctrl, and only a smaller vgate step after en can remove it.

### Circuits tried

All five use a flipped voltage follower at vgate. xmfol keeps its gate on vlow, but its drain goes to a new node vfold with a 150 uA NMOS sink (xmfs, 30/1 um, from ibias), and xmpu (48/0.5 um) takes its gate from vfold. The follower's current is then set by the sink, and the pull-up is no longer limited to a fixed current when vgate has to rise. xcfc (12 by 12 um cap_cmim from vfold to vdd) compensates the loop at vfold. No ringing was seen in the start-up runs, but the loop's phase margin was not measured. xmgoff (2/0.13 um NMOS on enb) holds vgate at vss while en is low, because vgate otherwise charges to vdd in power-down and has to come down on the 150 uA sink alone. xcvl is removed, because it slowed vlow after en. The device counts below are net of xcvl.

| attempt | further changes | devices |
|---|---|---|
| A | none (xmfs 30 um, or 20 um to bring vgate back to the present level) | +2 |
| B | a drain-matched PMOS mirror (xmvpc, 16/0.5 um, gate on vlow, n-well on its source, between xmvp and vmirror) so that xmvp sees the drain voltage of xmvs, a 26 kohm rppd from vdd into that node, which takes current out of the reference leg as the supply rises, and xrvr at 18 um | +4 |
| C | B with xmvp and xmvs at l = 0.5 um and a quarter of the gate area, to speed up vmirror | +4 |
| D | A with the replica's n-well on vdd (its body effect lowers vlow as the supply rises) and an NMOS cascode (10/0.5 um, gate on vgate) on xmvm | +3 |
| E | D with a 36 kohm rppd from vdd into an NMOS diode (2/1 um) mirrored 1:1 out of vref, and xrvr 30 um | +6 |

DC deck, vgate at 1.2 V and its supply slope:

| design | typical | slow | fast | cold |
|---|---|---|---|---|
| present | 0.951 V, +0.43 V/V | 0.949 V, +0.46 V/V | 0.947 V, +0.42 V/V | 1.048 V, +0.71 V/V |
| A, xmfs 30 um | 0.977 V, +0.43 V/V | 0.975 V, +0.46 V/V | 0.972 V, +0.43 V/V | 1.079 V, +0.70 V/V |
| A, xmfs 20 um | 0.936 V, +0.43 V/V | 0.930 V, +0.46 V/V | 0.935 V, +0.43 V/V | 1.042 V, +0.68 V/V |
| B | 0.948 V, -0.19 V/V | 0.931 V, -0.18 V/V | 0.950 V, -0.15 V/V | 1.155 V, +0.90 V/V |
| C | 0.962 V, -0.22 V/V | 0.944 V, -0.22 V/V | 0.966 V, -0.18 V/V | 1.153 V, +0.90 V/V |
| D | 0.903 V, +0.21 V/V | 0.902 V, +0.25 V/V | 0.895 V, +0.21 V/V | 1.048 V, +0.57 V/V |
| E | 0.877 V, -0.04 V/V | 0.879 V, +0.05 V/V | 0.861 V, -0.02 V/V | 1.063 V, +0.66 V/V |

Pushing deck, start-up deck and cold margin:

| design | pushing, typical band 5 (GHz/V) | pushing, fast band 7 (GHz/V) | 30 to 40 ns | 40 to 50 ns | 50 to 60 ns | 60 to 80 ns | cold margin, f |
|---|---|---|---|---|---|---|---|
| present | -0.453 | -0.497 | 9041 ppm | 2008 ppm | 247 ppm | 9 ppm | 1.688, 6.152 GHz |
| A, xmfs 30 um | not run | not run | 635 ppm | 143 ppm | 39 ppm | 8 ppm | 1.656, 6.116 GHz |
| A, xmfs 20 um | not run | not run | 557 ppm | 123 ppm | 33 ppm | 8 ppm | 1.691, 6.155 GHz |
| B | -0.154 | -0.226 | 4475 ppm | 1106 ppm | 242 ppm | 36 ppm | 1.593, 6.001 GHz |
| C | -0.146 | not run | 1823 ppm | 347 ppm | 86 ppm | 16 ppm | 1.594, 6.003 GHz |
| D | -0.359 | -0.412 | 700 ppm | 149 ppm | 40 ppm | 9 ppm | 1.682, 6.146 GHz |
| E | -0.264 | -0.320 | 1203 ppm | 226 ppm | 59 ppm | 12 ppm | 1.672, 6.135 GHz |

- A settles. vgate is within 1 mV of its final value 25 ns after en, some 17 ns after the swing has built up, and what remains at 30 to 40 ns is vctrl returning through R3. It leaves the pushing as it is. With xmfs at 20 um the cold point is back where it was, and the DC deck draws 2.833 mA against 2.865 mA.
- B and C meet the pushing with margin, but xmvpc takes its gate from vlow, so the rppd, the mirror and vref form a positive loop with a gain of about 0.5. It slows the start, since vmirror waits for vlow while xmvpc sits in triode, and by estimate it doubles the spread of vref over process and temperature (in B vgate at slow sits 17 mV under typical, against 2 mV in the present cell). C is faster than B but still 1823 ppm off at 30 to 40 ns. Worse, the drain matching removes the triode limit that holds the present vref about 0.14 V under the supply at cold, where the diode and resistor ask for about 1.15 V. vgate then sits about 0.1 V higher at cold, the small-signal resonance falls by 150 MHz and the cold margin drops from 1.69 to 1.59.
- D has no loop and settles like A, with the cold margin nearly unchanged (1.682), but it halves the slope only, which leaves -0.36 and -0.41 GHz/V.
- E reaches a flat vgate without a loop, but only at 0.86 to 0.88 V, and vgate rises more slowly after en than in A. Raising it to 0.95 V with xrvr pushes xmvs deeper into triode and brings the slope back (0.92 V and +0.10 V/V at slow with xrvr 33 um). Raising it through the follower instead lifts the cold point with it. A trial with the follower at a third of its width overshot to 1.08 V at typical and put vgate at 1.18 V at cold, with a cold margin of 1.59. The cold margin is already 0.016 lower, and the pushing at fast is -0.320 GHz/V, inside 0.33 GHz/V by a small margin only.

A clamp on C was also tried, a PMOS from vref to vss with its gate on vmirror (4/0.5 um, n-well on vdd), meant to conduct only when vref comes within the mirror's overdrive of the supply. It moved vgate at typical, slow and fast by 1 mV or less but lowered vgate at cold by 29 mV only, and the cold margin stayed at 1.61.

Two intermediate steps of B were also run: with vgate charging to vdd in power-down (no xmgoff) and xcvl in place it was 8969 ppm off at 30 to 40 ns, and without xcvl 6397 ppm.

### Conclusion

A settling fix alone is cheap. Attempt A with xmfs at 20 um adds two devices and no current, and brings the error at 30 to 40 ns from 9041 to 557 ppm at typical without moving the cold point. Its vgate sits 15 mV lower at typical, which moves the tuning curves by about 0.1 % and would have to be checked on the vco bench. The pushing needs the reference leg itself to stop following the supply, and in the present topology the same triode that spoils the pushing is what keeps vgate off the rail at the cold crossing. A reference that is flat with supply will sit near 1.15 V at ss and -40 C unless its target there comes down. That needs the leg's current to track the cold corner less. In attempt C the resistor drop shows about 20 % more current in the leg at cold than at typical. One suspect is that xmvm (l = 1 um) mirrors a diode at l = 0.5 um, which we did not try. None of the attempts was put into the cell, so the vco bench, the model bench and the gate bias noise were not run for them. Slow was not run in the pushing or start-up decks, nor cold in the start-up deck.

## Flipped follower in the cell (not kept)

We put attempt A of the previous section into `cells/vco.sp` (xmfs 20/1 um, xmpu 48/0.5 um from vfold, xcfc, xmgoff, xcvl removed) on commit aa393ef, after merging main, and ran the oscillator and model benches on it. It settles as the hand decks said, but it bends the lock-band curves enough to take Ko over the landing range out of its window at every corner, and the loop bandwidth at slow falls under 3 MHz. The cell was put back in 52e71f6.

### Oscillator bench

`signoff sim signoff/chivel.toml vco --corner CORNER`, schematic, one corner at a time. Before is the CI run on d6826d1. The same command on the merged tree with the old cell (fa853a2, typical) gave the same figures to the last digit printed, apart from current_ma (11.400 against 13.509 mA), which follows the cells that main added. That rerun took 6.59 CPU minutes, so the CPU of the new cell is no different from the old.

| figure | typical before | typical A | slow before | slow A | fast before | fast A |
|---|---|---|---|---|---|---|
| range_low (GHz) | 6.00987 | 6.01530 | 6.02821 | 6.03494 | 5.94861 | 5.95229 |
| range_high (GHz) | 7.09031 | 7.09258 | 7.22512 | 7.22921 | 6.90234 | 6.90307 |
| band_overlap (MHz) | 192.91 | 188.75 | 177.72 | 173.05 | 205.66 | 202.44 |
| drift margin (mV) | 81.4 | 39.5 | 119.5 | 89.8 | 91.1 | 26.2 |
| drift case past the curve (mV) | 43.6 | 85.5 | 5.5 | 35.2 | 33.9 | 98.8 |
| Ko over the 6.4 GHz landing range (MHz/V, 370 to 575) | 374.9 to 515.7 | 341.6 to 530.3 | 383.2 to 535.1 | 326.6 to 556.1 | 377.7 to 498.0 | 363.7 to 513.1 |
| Ko over the 6.2 GHz landing range (MHz/V, 336 to 523) | 339.7 to 487.3 | 301.0 to 501.2 | 354.9 to 512.0 | 292.9 to 533.4 | 339.2 to 465.9 | 320.9 to 480.0 |
| lock band, vctrl and Ko at 6.4 GHz | 5, 0.629 V, 462.7 | 5, 0.604 V, 481.9 | 4, 0.629 V, 455.7 | 4, 0.596 V, 466.8 | 7, 0.662 V, 449.0 | 7, 0.645 V, 471.6 |
| settled rest, low and high edge (ppm) | 272, 40 | 0, 0 | 421, 115 | -7, 0 | 103, 0 | 0, 0 |
| pushing at vctrl = 0.6 V (GHz/V) | -0.437 | -0.448 | -0.405 | -0.413 | -0.481 | -0.502 |
| smallest swing (V peak differential) | 0.8357 | 0.8375 | 0.7696 | 0.7700 | 0.8765 | 0.8790 |
| cpu_minutes | 7.72 | 6.58 | 6.20 | 5.85 | 6.39 | 5.44 |

The range, overlap and drift rows hold at every corner. The band edges settle fully by the time the bench reads them, where the old cell still moved by up to 421 ppm. The pushing moves by 0.021 GHz/V at most, as expected.

Ko is what fails. Over the landing range its lowest value falls by 14 to 62 MHz/V and its highest rises by 14 to 21 MHz/V, so it leaves the 370 MHz/V and 336 MHz/V floors at every corner and passes the 523 MHz/V ceiling at slow. The lock points sit 17 to 33 mV lower, and the worst drift case now runs up to 99 mV past the end of its curve, which halves the drift margin at typical and leaves 26 mV at fast.

The band 5 landing curve at typical (`landing_band05.raw` of both runs, static curve from the rise and fall) shows the change in shape:

| vctrl | 0.405 V | 0.455 V | 0.58 V | 0.68 V | 0.78 V |
|---|---|---|---|---|---|
| frequency before (GHz) | 6.2874 | 6.3132 | 6.3767 | 6.4229 | 6.4605 |
| frequency with A (GHz) | 6.2965 | 6.3231 | 6.3883 | 6.4344 | 6.4693 |
| Ko before (MHz/V) | 513 | 518 | 488 | 428 | 317 |
| Ko with A (MHz/V) | 531 | 534 | 497 | 413 | 280 |

A 15 mV lower vgate alone would slide the curve by 15 mV along vctrl. It would not raise the peak gain, so the curve itself has become steeper at the bottom and flatter at the top. The offset of a rising read against a falling one also fell from about 245 to 141 MHz per V/ns at 0.38 V, likely because the stiffer vgate lets the gates follow a moving vctrl. We did not separate the two effects. Reading the curve at held points would tell whether the static curve moved or only the two-way read did.

### Model bench at slow

`signoff sim signoff/chivel.toml model --corner slow`, schematic, on aa393ef. Before is the CI run on d6826d1.

| figure | 200 MHz before | 200 MHz A | 193.75 MHz before | 193.75 MHz A |
|---|---|---|---|---|
| bandwidth (MHz, 3.0 to 5.5) | 3.026 | 2.611 | 3.078 | 2.568 |
| Ko where the bandwidth is least (MHz/V) | 381.4 | 326.5 | 354.2 | 292.6 |
| phase margin (degrees) | 56.12 | 56.29 | 55.85 | 55.96 |
| lock time (us) | 7.430 | 7.690 | 7.814 | 7.835 |
| jitter (ps) | 0.8797 | not measured | 0.9073 | not measured |
| varactor gate bias term (fs) | 831.5 | not measured | 857.9 | not measured |
| cpu_minutes | 3.20 | not printed | 3.23 | not printed |

The bandwidth row fails at both reference frequencies, at the top of the landing range where Ko is least. The jitter was not measured. The bench steps a current into vgate to read the gate gain, and with the flipped follower that step moved the gates' common mode by 0.846 mV (0.836 mV at 193.75 MHz) against 8.52 and 8.50 mV before, under the bench's 1 mV floor, so the run stopped with an error. The figure says that the flipped follower lowers vgate's impedance about tenfold at low frequency. It gives no noise figure, and the gate bias noise of this circuit was not simulated. The lines printed before the error are those above.

### What is left

Attempt A settles as intended, but the cell cannot take it as it stands. A sink between 20 and 30 um would bring vgate back to its old level and remove the real part of the Ko drop, at some cost in the cold margin, but the Ko window would still miss by the part that the old cell's settling had hidden. Ko has to be brought back into its window on settled curves (varactor count or split) before the flipped follower can go in, and the three corners and the model bench have to be run again. For this cell we did not run the start-up deck at slow or fast, the cold start-up transient, or the gate bias noise.
