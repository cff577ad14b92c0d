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

## Open: gain spread over corners

With the diode bias the gain at the fast corner is 447 MHz/V over the lower half of the window in band 9 (6.14 to 6.43 GHz), where it was 397 MHz/V. At the slow corner the lower half of band 9 still reaches 530 MHz/V. Only bands 0, 9 and 15 have been simulated at the corners with the new bias.
