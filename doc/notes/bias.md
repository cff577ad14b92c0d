# Bias design notes

The bias is a beta multiplier (xmn1, xmn2 with 4.94 kohm of rppd) whose PMOS side is copied five times into ibn_cml. ibn_vco adds two copies of it to five copies of a Vgs/R current (xvgssense in weak inversion over 17.4 kohm of rppd), so that the rise of the constant-gm current with temperature cancels the fall of the Vgs/R current. The oscillator notes give the ratio and its effect on the frequency. The pump reference is separate. An amplifier forces vdd/4 from an rppd divider across 15 kohm of rppd, and the resistor current is copied into icp_ref. Icp times R1 then depends on vdd and a resistor ratio only.

## Failures met

**Pump reference offset from headroom.** The first cut drove an NMOS follower over the resistor from a one-stage amplifier with a PMOS input pair. The follower gate needed about 0.66 V while the pair's tail sat at 0.82 V, so the output-side input device ran at 0.16 V and the loop gain collapsed. The forced node was 10.8 mV below vref at typical, 3.6% of Icp. We replaced the follower by a second stage (xsecond into the diode xpcp) and a PMOS (xpforce) that drives the resistor. xsecond is four times the load device at the same current density, so the first stage balances with no systematic offset. The error at typical is now 0.06%.

**Output overshoot at start-up.** A 1u/0.5u start-up device pulled pbias so hard that ibn_vco reached 192 uA for about 5 ns before settling at 98 uA. A 0.5u/2u device still starts the core within 65 ns at every corner run, and the overshoot is now under 0.1% at typical, 10% at the fast corner and 21% at the slow-and-cold crossing.

**Pump reference phase margin.** With only the 1.5 pF capacitor at the first-stage output, the loop had 47 degrees of phase margin at the fast corner and icp_ref overshot by 26% at start-up. A 3.5 kohm rppd in series with the capacitor adds a zero near the crossover. The loop-gain run (loop broken at the amplifier input) gives 76 to 87 degrees at typical, slow and fast.

## Results

From benches/bias_tb.sp (schematic, run by hand at each corner and crossing with the oscillator reference in place), each output loaded by a sg13_lv_nmos diode of 4u/0.5u. The crossings keep the passives of the corner whose process they use. Icp·R uses a replica of the filter R1 at the same corner.

| corner | ibn_vco (uA) | ibn_cml (uA) | icp_ref (uA) | Icp·R1 error | start-up, slowest output (ns) | power (mW) |
|---|---|---|---|---|---|---|
| typical | 99.0 | 99.3 | 20.01 | +0.1% | 81 | 0.43 |
| slow | 91.1 | 114.6 | 17.03 | -4.5% | 105 | 0.41 |
| fast | 107.7 | 95.2 | 23.52 | +5.0% | 64 | 0.47 |
| ss, 1.14 V, -40 C | 98.4 | 62.8 | 17.34 | -5.5% | 132 | 0.33 |
| ff, 1.14 V, 125 C | 101.4 | 159.8 | 20.94 | -3.8% | 64 | 0.53 |

Nearly all of the Icp·R error comes from vdd (±5%), so the remaining terms leave little margin at 1.14 V and -40 C.

`make crossings` now runs this testbench at ss_cold, ff_hot_low, ss_bcs_hot_high and ff_wcs_cold_low, with each crossing's own passives, and records the start-up time, the three output currents and the Icp·R1 error in `doc/crossings.md`. The first two are the crossings of the table above.
