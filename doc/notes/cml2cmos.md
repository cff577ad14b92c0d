# CML-to-CMOS buffer

Each buffer has two resistor-loaded NMOS pairs with resistor tails, so it needs no bias port. The second pair drives one AC-coupled inverter, followed by a second inverter and the output driver into the 50 fF load. The first inverter's gate is biased from the buffer output through 12 kΩ of rppd. There are three inversions from that gate to the output, so the DC loop is negative and the gate settles where the mean of the output is near vdd/2. The loop therefore corrects the duty error of the whole chain, device mismatch and corner skew included. The other output of the second pair carries a cap_cmim that stands for the coupling load, so the pair is loaded equally.

| port | direction | meaning |
|---|---|---|
| inp, inn | in | divider output, CML |
| out | out | CMOS clock into 50 fF |
| vdd, vss | supply | |

Six copies sit on the divider (cells/chivel.sp): clk0, clk180, clk90, clk270, clk_fb on I, and a dummy on Q so that I and Q see equal loads.

## Results

The clock bench (`benches/clock.py`) runs the bias cell, the divider and the six buffers as placed in the chip, with 50 fF on the four phase clocks and the dummy and 12 fF on clk_fb (an estimate of the tspc_div16 input and its wire). The divider input is driven by a 6.4 GHz sine through 150 Ω a side. This stands for the tank at resonance, whose parallel resistance is about 303 Ω differential (the coil's 322 Ω at Q = 10 against its 5.2 kΩ of substrate shunts). The swing and common mode are those of the vco bench's bands 5 to 7 where they cross 6.4 GHz: 0.85 V peak differential at 0.77 V (tt), 0.88 V at 0.68 V (ss) and 0.85 V at 0.85 V (ff). The duty of each phase clock is measured at vdd/2 over six whole cycles from 3.5 ns, and every cycle must swing from 10% to 90% of the supply. The bench prints `duty_pct`, the duty of the phase farthest from 50% with its value, and each phase's duty.

`signoff sim -j 1 signoff/chivel.toml clock`, schematic, ten mismatch samples (seeds 1 to 10) at each corner:

| corner | duty_pct mean | sigma | mean ± 3 sigma | worst sample | sigma of one phase | six copies with loads | CPU |
|---|---|---|---|---|---|---|---|
| typical | 49.70% | 0.49% | 48.22 to 51.17% | 50.90% | 0.30% | 9.9 mW | 0.87 min |
| slow | 49.14% | 0.23% | 48.45 to 49.83% | 48.79% | 0.33% | 7.9 mW | 0.89 min |
| fast | 50.40% | 0.41% | 49.16 to 51.63% | 51.26% | 0.29% | 12.4 mW | 0.91 min |

The duty_cycle row (47 to 53% at 3 sigma) is met at every corner, and so is the ±2% share of the buffers. The 30 runs take 2.7 CPU minutes.

The crossings were run with the same bench by hand (the bench's deck with the corner's models, supply and temperature set as signoff sets them), ten mismatch samples each with seeds 1 to 10:

| condition | duty_pct mean | sigma | mean ± 3 sigma | worst sample | output swing | six copies |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 °C, wcs passives | 49.81% | 0.49% | 48.33 to 51.29% | 50.81% | -0.03 to 1.17 V | 7.6 mW |
| ff, 1.14 V, 125 °C, bcs passives | 50.87% | 0.36% | 49.79 to 51.96% | 51.78% | -0.02 to 1.17 V | 9.9 mW |
| ss, 1.14 V, 125 °C, bcs passives | 49.07% | 0.23% | 48.37 to 49.77% | 48.71% | -0.02 to 1.15 V | 8.7 mW |
| ff, 1.26 V, -40 °C, wcs passives | 50.64% | 0.31% | 49.70 to 51.58% | 51.45% | -0.03 to 1.30 V | 11.1 mW |

The bench reads the input frequency from SIGNOFF_FIN_GHZ (6.4 by default). Without mismatch the duty stays within 49.5 to 50.2% from 5.5 to 7.3 GHz input at typical, slow and fast. At ss, 1.14 V, -40 °C it is 49.8% at 5.5 GHz and 50.2% at 7.0 GHz, but at 7.15 GHz the output misses cycles while the divider still divides correctly. The bench does not sweep the input frequency.

## Power

Six copies with their loads draw 9.9 mW at typical, against 6 mW in the power plan. The second preamplifier takes about 4.4 mW of that, and the slow-cold corner does not reach full swing without it. The whole chip's limit is 36 mW, and the loop bench measured 14.5 mW with the earlier buffers (about 6.6 mW), so the chip should stay near 18 mW. The loop bench has not been rerun with this buffer. The vco bench at typical (`signoff sim signoff/chivel.toml vco --corner typical`, schematic) still meets its rows with these copies on the divider. The lock point is band 6 at 0.5632 V (0.5634 V before), and the bench's supply current rose from 11.6 to 14.4 mA.

## Failures met

- **Self-biased inverters alone were too slow.** Fed straight from the divider (0.35 to 0.6 V peak differential), an AC-coupled inverter biased at its trip point is near threshold at 1.2 V and has a gain of about 1.5 at 3.2 GHz. At the slow corner the output did not toggle. We placed the resistor-loaded preamplifier in front.
- **Cross-coupled keepers latched.** Weak inverter pairs between the two sides were tried to force complementary edges. Driven from rail-to-rail nodes, they overpowered the small-signal first stage, and the output stopped. They were removed.
- **DC offset down the chain.** A first stage biased from a separate threshold replica, or given a P/N ratio other than the later stages, shifted the second stage off its trip point. The output then toggled at 25 to 70% duty, or not at all.
- **No full swing at ss, 1.14 V, -40 °C.** With one preamplifier the first inverter's gate swung 0.42 V peak to peak and its output no more, so in the clock bench the output swung only 0.25 to 0.89 V. The inverters sit below threshold at their trip point there and have no gain at 3.2 GHz unless they are driven hard. A second resistor-loaded pair (about 1.6 kΩ loads) and a wider first inverter (3 µm NMOS and 4.8 µm PMOS, from 1.5 and 3 µm) now give a full-swing clock.
- **Mismatch spread the duty by 1% sigma.** The first clock bench, with the earlier buffer at typical, gave 0.9 to 1.0% sigma for each phase (3 sigma of duty_pct 54.0%). With mismatch switched off in the divider the spread stayed, and with it switched off in the buffers it fell to 0.1%, so the buffers caused it. Switching mismatch on one group at a time at the slow corner showed the second inverter, the output driver and the first inverter as the main sources. Their offsets and current mismatch skew the rise and fall delays, which a trip-point bias cannot see. Larger inverters and keepers between complementary chains brought it only to 0.6 to 0.9% at 12 to 14 mW. Biasing the first inverter from the output, as above, brought it to 0.3% at the same size, and the keepers and the second chain they needed were then removed, which saved 2 mW.
- **Duty differed between clk0 and clk180.** A first version with a 96 fF coupling cap and 21 kΩ feedback (2 ns) gave 50.0% on clk0 and 52.5% on clk180 at typical, although the divider output crossed at 50.000%. The copies had not settled within the bench's 3 ns and started from opposite states. The time constant is now near 0.65 ns, and a 14 ns run of one sample at ss, 1.14 V, -40 °C moves by less than 0.005% after 3 ns.
- **Duty skew of the inverters.** Before the output loop, the output driver alone moved the duty by 5 to 9% per unit of its P/N ratio, and 1.8 in place of 2 centred it. With the loop in place and P/N of 2 in the first inverter the duty sat 0.9 to 1.6% high at every corner. A P/N of 1.6 there brought it to 49.4 to 50.6% over the corners and crossings.
