# CML-to-CMOS buffer

Each buffer turns one differential divider output into a CMOS clock and its complement. Two resistor-loaded NMOS pairs with resistor tails give it gain without a bias port. Each output of the second pair drives its own inverter chain, so one buffer makes `out` and `outb` from the same preamplifier.

A chain has three inverters. The first is AC-coupled from the preamplifier through 96 fF of cap_cmim and biased from the chain's output through 12 kΩ of rppd. There are three inversions from its gate to the output, so the DC loop is negative and the gate settles where the mean of the output equals the first inverter's trip point. The loop therefore corrects the duty error of the whole chain, device mismatch and corner skew included. The trip point sets where the duty lands over the corners, and a P/N ratio of about 1.5 in the first inverter centres it between ff hot and ss. Weak cross-coupled inverters (0.5 µm NMOS, 1 µm PMOS) between `out` and `outb` pull the two edges into step.

| port | direction | meaning |
|---|---|---|
| inp, inn | in | divider output, CML |
| out | out | CMOS clock in phase with inp, into 50 fF |
| outb | out | complement of out, into 50 fF |
| vdd, vss | supply | |

Two copies of cml2cmos make the four phase clocks. clk_fb comes from a smaller buffer of its own, `cml2cmos_feedback` (`cells/cml2cmos_feedback.sp`), because it drives only tspc_div16 and its duty is not part of the clock budget. It has the same two pairs at three quarters of the current, one chain on the true output at three quarters (first inverter) and half (later stages) of the phase chain, and no keepers. On Q its place is taken by `cml2cmos_dummy` (`cells/cml2cmos_dummy.sp`), which is the input pair of cml2cmos_feedback with its loads and tail, and the second pair's gates as a load. The dummy draws the first stage's current only, and it keeps I and Q equally loaded.

| instance | cell | input | outputs | load |
|---|---|---|---|---|
| xclk0 | cml2cmos | ip, in | clk0, clk180 | 50 fF each |
| xclk90 | cml2cmos | qp, qn | clk90, clk270 | 50 fF each |
| xclkfb | cml2cmos_feedback | ip, in | clk_fb | tspc_div16 and wire, 12 fF estimate |
| xdummy | cml2cmos_dummy | qp, qn | none | |

The same four instances appear in `cells/chivel.sp`, `benches/clock.py` (and through it `benches/divider.py`), `model/oscillator.py` and the hand decks `benches/cml2cmos_tb.sp` and `benches/cml_div2_tb.sp`. Each of the two new cells has a bench model in `benches/behavioural/`, so a swap of all the buffers is `make swap BEHAVIOURAL=cml2cmos,cml2cmos_feedback,cml2cmos_dummy`.

The two new cells must be listed in `signoff/chivel.toml`, in `[library] cells` and in the `cell` list of every bench that lists cml2cmos (vco, loop, model, settle, spur and clock), because the netlist that signoff writes holds only the listed cells and their children.

## Clock bench

The clock bench (`benches/clock.py`) runs the bias cell, the divider and the four buffers as placed in the chip, with 50 fF on the four phase clocks and 12 fF on clk_fb. The divider input is a 6.4 GHz sine through 150 Ω a side. This stands for the tank at resonance, whose parallel resistance is about 303 Ω differential (the coil's 322 Ω at Q = 10 against its 5.2 kΩ of substrate shunts). The swing and common mode are those of the vco bench's bands 5 to 7 where they cross 6.4 GHz: 0.85 V peak differential at 0.77 V (tt), 0.88 V at 0.68 V (ss) and 0.85 V at 0.85 V (ff).

The run lasts 5 ns, with the time step capped at a fiftieth of the input period (3.125 ps at 6.4 GHz). The duty of each phase clock is measured at vdd/2 over the whole cycles from 3.5 ns, and every cycle must swing from 10% to 90% of the supply. `duty_pct` is the duty of the phase farthest from 50%, with its value. clk_fb is measured the same way and printed as `duty_pct_clk_fb`, outside duty_pct, but a clk_fb that misses a cycle or does not swing fails the run, since the feedback divider would then miscount. The skew of a complementary pair (`skew_ps_0_180`, `skew_ps_90_270`) is the mean delay from each rise of the first clock to the next rise of the second, less half the period, over the same cycles. A pair that is not half a period apart within a quarter period is refused. `skew_ps` is the larger of the two, with its sign. The input frequency can be set with SIGNOFF_FIN_GHZ (6.4 by default).

A 14 ns run of one sample at typical and one at ss, 1.14 V, -40 °C moved the duty by at most 0.07% and the skew by at most 0.2 ps between the 3.5 to 5 ns window and the 12 to 14 ns window.

## Results

Every row comes from `signoff sim -j 1 signoff/chivel.toml clock --corner CORNER`, ten mismatch samples (seeds 1 to 10), with schematic buffers and the extracted divider. "Six" is commit 6594d13 and "four" is this branch. The skew of the six-copy runs was read from their raw files with the same function. Duty and skew are given as mean ± 3 sigma, the skew pooled over both pairs. The power is that of the buffer supply, loads included. CPU is the sum of the bench's printed `cpu_minutes` over the ten samples, with the two runs of a corner made one after the other.

| corner | copies | duty mean | duty ± 3 sigma | worst sample | skew sigma | skew ± 3 sigma | worst skew | power | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | six | 49.57% | 48.53 to 50.61% | 49.07% | 2.11 ps | -5.9 to 6.8 ps | 4.75 ps | 9.94 mW | 1.05 min |
| typical | four | 49.82% | 48.51 to 51.14% | 49.34% | 1.58 ps | -4.4 to 5.1 ps | 3.56 ps | 8.45 mW | 0.81 min |
| slow | six | 49.08% | 48.35 to 49.81% | 48.60% | 2.24 ps | -6.2 to 7.3 ps | 4.76 ps | 7.88 mW | 0.86 min |
| slow | four | 49.01% | 48.37 to 49.66% | 48.70% | 1.77 ps | -5.1 to 5.5 ps | 3.52 ps | 6.82 mW | 0.73 min |
| fast | six | 50.41% | 49.42 to 51.40% | 50.80% | 1.53 ps | -4.2 to 5.0 ps | 3.57 ps | 12.36 mW | 0.86 min |
| fast | four | 50.71% | 50.09 to 51.33% | 51.09% | 1.22 ps | -3.3 to 4.0 ps | 2.89 ps | 10.39 mW | 0.81 min |

The duty_cycle row (47 to 53% at 3 sigma) is met at every corner, and so is the buffers' share of ±2%. Without mismatch the skew is under 0.2 ps at every corner.

### Feedback buffer

The feedback buffer and the input-load dummy were checked against the clean-clone CI run of d6826d1 (`/work/ci-d6826d1/clock`, four cml2cmos copies). The after runs are commit 98ccfff with `signoff sim -j 1 build/chivel_cells.toml clock --corner CORNER`, where build/chivel_cells.toml is `signoff/chivel.toml` with cml2cmos_feedback and cml2cmos_dummy added to the cell lists as described above. Both use schematic buffers, the extracted divider and seeds 1 to 10. CPU is the sum of the ten samples' `cpu_minutes`, and the before figures come from a different machine.

| corner | | duty ± 3 sigma | duty mean | worst sample | skew sigma | worst skew | buffer power | clk_fb duty, ten samples | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | before | 48.505 to 51.138% | 49.82% | 49.34% | 1.58 ps | 3.56 ps | 8.44 mW | | 0.65 min |
| typical | after | 48.501 to 51.130% | 49.82% | 49.33% | 1.58 ps | 3.55 ps | 5.92 mW | 49.66 to 51.08% | 0.54 min |
| slow | before | 48.365 to 49.655% | 49.01% | 48.70% | 1.77 ps | 3.52 ps | 6.81 mW | | 0.65 min |
| slow | after | 48.364 to 49.652% | 49.01% | 48.70% | 1.77 ps | 3.51 ps | 4.75 mW | 48.86 to 50.42% | 0.51 min |
| fast | before | 50.092 to 51.333% | 50.71% | 51.09% | 1.22 ps | 2.89 ps | 10.38 mW | | 0.61 min |
| fast | after | 50.084 to 51.328% | 50.71% | 51.08% | 1.22 ps | 2.87 ps | 7.32 mW | 50.11 to 51.44% | 0.52 min |

The phase clocks moved by under 0.01% of duty and 0.02 ps of skew, since their buffers are unchanged and only the divider's other loads are smaller.

## Crossings

The crossings were run with the same bench from a configuration of our own (crossings.toml, kept out of signoff/ so that CI does not run it) that repeats the `[library]`, `[[cell]]`, `[spice]` and clock bench entries of `signoff/chivel.toml`, holds one row (duty_pct 48 to 52% at 3 sigma, ten samples) and has these corners (fref_mhz = 200 in each):

| corner | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs |
| ss_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_wcs | ff | 1.26 V | -40 °C | wcs |

Each figure comes from `signoff sim -j 1 crossings.toml clock --corner NAME`, schematic buffers, extracted divider, seeds 1 to 10, six copies at 6594d13 and four on this branch.

| condition | copies | duty mean | duty ± 3 sigma | worst sample | skew ± 3 sigma | power |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 °C, wcs passives | six | 49.72% | 48.35 to 51.10% | 49.10% | -6.6 to 7.5 ps | 7.59 mW |
| ss, 1.14 V, -40 °C, wcs passives | four | 49.33% | 48.70 to 49.95% | 49.07% | -5.7 to 6.0 ps | 6.65 mW |
| ff, 1.14 V, 125 °C, bcs passives | six | 50.83% | 50.13 to 51.54% | 51.29% | -5.8 to 6.9 ps | 9.89 mW |
| ff, 1.14 V, 125 °C, bcs passives | four | 51.00% | 50.20 to 51.79% | 51.51% | -4.1 to 5.2 ps | 8.35 mW |
| ss, 1.14 V, 125 °C, bcs passives | six | 49.02% | 48.29 to 49.75% | 48.53% | -6.6 to 7.6 ps | 8.69 mW |
| ss, 1.14 V, 125 °C, bcs passives | four | 48.88% | 48.26 to 49.49% | 48.55% | -5.2 to 5.8 ps | 7.36 mW |
| ff, 1.26 V, -40 °C, wcs passives | six | 50.66% | 50.12 to 51.19% | 50.98% | -4.3 to 5.1 ps | 11.08 mW |
| ff, 1.26 V, -40 °C, wcs passives | four | 51.02% | 50.41 to 51.64% | 51.35% | -4.1 to 3.5 ps | 9.50 mW |

The duty at 6.4 GHz holds 50 ± 2% at 3 sigma at every crossing. The margin is smallest at ff, 1.14 V, 125 °C and at ss with bcs passives, about 0.2% on each side.

These crossings were not rerun with the feedback buffer. The phase buffers are unchanged, and at the three corners the phase clocks moved by under 0.01%, so we expect the same figures, but only the slow cold top frequency below was run.

### Highest input frequency at ss, 1.14 V, -40 °C

The sweep is `signoff sim -j 1 --samples 0 crossings.toml clock --corner ss_cold --at fin_ghz=7.0,7.15,7.3,7.5,7.7,7.9`, without mismatch. A step fails when a phase clock misses a cycle or stops swinging from 10% to 90% of the supply.

The feedback buffer was swept at commit 98ccfff with `signoff sim -j 1 --samples 0 build/chivel_cells.toml clock --corner slow --at temp=-40 --at fin_ghz=7.0,7.3,7.5,7.7,7.9`, which is the same condition as ss_cold. Its runs took 0.06 to 0.07 CPU minutes each.

| input | six copies (6594d13) | four copies | feedback buffer, phase clocks | feedback buffer, clk_fb |
|---|---|---|---|---|
| 7.0 GHz | 50.13% | 49.53% | 49.53% | 49.95% |
| 7.15 GHz | 50.20% | 49.55% | | |
| 7.3 GHz | misses cycles | 49.58% | 49.59% | 49.94% |
| 7.5 GHz | | 49.63% | 49.64% | 49.96% |
| 7.7 GHz | | 49.66% | 49.67% | 50.00% |
| 7.9 GHz | | misses cycles | misses cycles | |

With mismatch the four copies still run at 7.5 GHz (`--at fin_ghz=7.5`, ten samples): the duty is 48.66 to 50.16% at 3 sigma and every sample toggles. With the feedback buffer the same run gives 48.665 to 50.159%, clk_fb toggles in every sample (49.25 to 50.67%), and the ten samples took 0.78 CPU minutes. The divider itself divides to 12.6 GHz at the slow corner, so the buffers still set the top of the chain, but it now lies above the 7.3 GHz top of the band range.

We keep 7.7 GHz without mismatch and 7.5 GHz with it as the requirement for clk_fb as well as the phase clocks. The loop needs 6.45 GHz, but the band search and acquisition can drive the oscillator to the top of its highest band, which reaches 7.13 GHz at slow, and the divider is designed to 7.3 GHz. If clk_fb missed cycles there, the feedback count would read low and the loop would push the oscillator further up, so clk_fb must follow the whole band range with some margin. A half-current feedback buffer that still reached 7.5 GHz was rejected for this reason (see Failures met).

## Quadrature

The divider bench (`signoff sim -j 1 signoff/div2.toml divider --corner typical`, extracted divider, schematic bias and buffers) loads the divider with the clock bench's four buffers.

| copies | iq_phase_deg | fmax_ghz | divider power |
|---|---|---|---|
| six (6594d13) | 89.86° | 14.7 GHz | 3.49 mW |
| four | 89.86° | 16.1 GHz | 3.51 mW |

The I/Q phase is unchanged. The top frequency rose because the divider now drives four buffer inputs rather than six.

The divider bench was not rerun with the feedback buffer. In hand runs of the clock bench's deck at typical without mismatch, clk90 lags clk0 by 89.91° with four cml2cmos copies and by 89.93° with the feedback buffer and its dummy. A dummy made of the input stage alone, without the second pair's gates, gave 90.30°.

## Power

The buffers with their loads draw 5.92 mW at typical (mean of ten samples), against 6 mW in the power plan. The four cml2cmos copies drew 8.44 mW. The breakdown below comes from hand runs of the clock bench's deck at typical without mismatch, with a zero-volt source in each supply branch of the cml2cmos copies. The split between xclkfb and xdummy after the change is estimated from the first pair's share, and only their sum is measured.

| part | four cml2cmos | feedback buffer |
|---|---|---|
| preamplifiers of xclk0 and xclk90 | 2.16 mW | 2.16 mW |
| chains and keepers of xclk0 and xclk90, 50 fF loads | 2.38 mW | 2.38 mW |
| xclkfb | 1.92 mW | about 1.1 mW |
| xdummy | 1.92 mW | about 0.3 mW |
| total | 8.45 mW | 5.93 mW |

A cml2cmos preamplifier takes 1.08 mW (0.40 mW in the first pair and 0.68 mW in the second), a chain with 50 fF 0.58 mW and a chain with 12 fF 0.41 mW. The four copies spent 3.84 mW on clk_fb and its matching dummy, whose three spare outputs drove nothing. The phase buffers were left alone, so their duty, skew and slow cold top frequency stay as they were.

Three attempts are recorded. The first two cut the current of every copy and were tried in hand runs of the clock bench's deck without mismatch:

- The second stage's current cut by about 17% (tail 3 µm long, loads 8.4 µm) saved 0.34 mW at typical, but at ss, 1.14 V, -40 °C and 7.7 GHz input the edges began to wander (0.9 ps of skew without mismatch).
- The same cut in the first stage (tail 7 µm, loads 9.7 µm) saved 0.33 mW and stopped the output at 7.7 GHz.

The third sizes the feedback path for its own load (cml2cmos_feedback) and replaces the Q dummy by a copy of its input load (cml2cmos_dummy). It meets 6 mW with 0.08 mW to spare at typical and keeps every other figure above.

## Planted fault

`tests/faults/cml2cmos_open_duty_loop.patch` biases the first inverter of each chain from its own output, which opens the duty loop. Applied to a copy of this branch, the clock bench misses duty_cycle at typical (46.97% at 3 sigma) and at slow (44.13%), and meets it at fast (47.89%). With the feedback buffer (98ccfff, the patch applied to a copy, `signoff sim -j 1 build/chivel_cells.toml clock --corner CORNER`) it misses at typical with 46.96% (0.62 CPU minutes) and at slow with 44.13% (0.52 CPU minutes). The patch touches only cml2cmos, so the feedback buffer keeps its duty loop under the fault. Fast was not run.

## Bench cost

The clock bench's run is one transient whose step was set by its cap almost everywhere, so its cost follows the number of steps. The cap was 2.5 ps, 62 steps to a 6.4 GHz input cycle. It is now 50 steps to a cycle, which is 3.125 ps at 6.4 GHz and follows SIGNOFF_FIN_GHZ. We ran the bench before and after at each corner, the two runs side by side (`signoff sim -j 1 signoff/chivel.toml clock --corner CORNER`, schematic buffers and extracted divider, ten samples, before on commit 8183664, after on d51eaa2):

| corner | duty_cycle (3 sigma) before | after | largest change of a sample's duty | largest change of a skew | time points before, after | cpu_minutes before, after (ten runs) |
|---|---|---|---|---|---|---|
| typical | 48.509 to 51.138% | 48.505 to 51.138% | 0.003% | 0.013 ps | 20090, 16100 | 0.81, 0.67 |
| slow | 48.367 to 49.655% | 48.365 to 49.655% | 0.003% | 0.008 ps | 20090, 16100 | 0.69, 0.58 |
| fast | 50.094 to 51.335% | 50.092 to 51.333% | 0.004% | 0.015 ps | 20090, 16100 | 0.70, 0.58 |

The buffer power moved by at most 0.014 mW and the divider power by 0.006 mW. With the planted fault applied to d51eaa2 the bench still misses duty_cycle, at 46.97% at typical and 44.13% at slow (3 sigma).

The run cannot be shortened for free. The duty loop starts from the operating point without a clock, and clk0 climbs from 22% in its first cycle to within 0.1% of its final duty by about 3.5 ns (typical, sample 1). Every later cycle still moves by a few hundredths of a percent, and the window from 3.5 to 5 ns holds three whole cycles of one phase clock and four of the others, where the measure asks for three. A start nearer the running bias would move the figures, so it was not tried.

## Failures met

- **Self-biased inverters alone were too slow.** Fed straight from the divider (0.35 to 0.6 V peak differential), an AC-coupled inverter biased at its trip point is near threshold at 1.2 V and has a gain of about 1.5 at 3.2 GHz. At the slow corner the output did not toggle. We placed the resistor-loaded preamplifier in front.
- **Cross-coupled keepers latched.** Weak inverter pairs between the two sides were tried to force complementary edges. Driven from rail-to-rail nodes, they overpowered the small-signal first stage, and the output stopped. They were removed.
- **DC offset down the chain.** A first stage biased from a separate threshold replica, or given a P/N ratio other than the later stages, shifted the second stage off its trip point. The output then toggled at 25 to 70% duty, or not at all.
- **No full swing at ss, 1.14 V, -40 °C.** With one preamplifier the first inverter's gate swung 0.42 V peak to peak and its output no more, so in the clock bench the output swung only 0.25 to 0.89 V. The inverters sit below threshold at their trip point there and have no gain at 3.2 GHz unless they are driven hard. A second resistor-loaded pair (about 1.6 kΩ loads) and a wider first inverter (3 µm NMOS and 4.8 µm PMOS, from 1.5 and 3 µm) gave a full-swing clock.
- **Mismatch spread the duty by 1% sigma.** The first clock bench, with the earlier buffer at typical, gave 0.9 to 1.0% sigma for each phase (3 sigma of duty_pct 54.0%). With mismatch switched off in the divider the spread stayed, and with it switched off in the buffers it fell to 0.1%, so the buffers caused it. Switching mismatch on one group at a time at the slow corner showed the second inverter, the output driver and the first inverter as the main sources. Their offsets and current mismatch skew the rise and fall delays, which a trip-point bias cannot see. Larger inverters and keepers between complementary chains brought it only to 0.6 to 0.9% at 12 to 14 mW. Biasing the first inverter from the output, as above, brought it to 0.3% at the same size, and the keepers and the second chain they needed were then removed, which saved 2 mW.
- **Duty differed between clk0 and clk180.** A first version with a 96 fF coupling cap and 21 kΩ feedback (2 ns) gave 50.0% on clk0 and 52.5% on clk180 at typical, although the divider output crossed at 50.000%. The copies had not settled within the bench's 3 ns and started from opposite states. The time constant was then cut to about 0.65 ns. With the 96 fF capacitor now back and 12 kΩ of feedback it is about 1.2 ns (1.4 ns with wcs passives).
- **Duty skew of the inverters.** Before the output loop, the output driver alone moved the duty by 5 to 9% per unit of its P/N ratio, and 1.8 in place of 2 centred it. With the loop in place and P/N of 2 in the first inverter the duty sat 0.9 to 1.6% high at every corner. A P/N of 1.6 there brought it to 49.4 to 50.6% over the corners and crossings.
- **Complement chain missed cycles at 7.3 GHz input, ss, 1.14 V, -40 °C.** With the four copies and the first sizing (54 fF coupling, 1.6 kΩ second-stage loads) the clk180 chain's first inverter did not reach full swing at 3.65 GHz, and the duty loop then walked its gate around. A wider second pair (12 µm) loaded the first pair and failed at 7.3 GHz too, and a smaller second inverter did not help. A 96 fF coupling capacitor alone reached 7.5 GHz, and with the feedback resistor cut to 6.8 kΩ to keep the time constant it failed at 7.5 GHz again. The 96 fF capacitor with 1.9 kΩ loads on the second pair reaches 7.7 GHz and was kept.
- **Complement skew grew.** The four copies without keepers had a skew sigma of 2.5 to 2.8 ps at typical and slow (worst sample 7.3 ps), against 2.1 to 2.2 ps with six copies. The keepers on the outputs brought it to 1.6 to 1.8 ps.
- **Duty high at ff, 1.14 V, 125 °C.** With the larger coupling capacitor and second-stage loads the duty rose by about 0.4% at ff (the keepers moved it by under 0.05%), and ff, 1.14 V, 125 °C reached 52.04% at 3 sigma. Because the loop sets the output's mean to the first inverter's trip point, the PMOS of that inverter was narrowed from 4.8 to 4.6 µm, which lowers the duty by about 0.25% at every corner.
- **Half-size feedback buffer.** cml2cmos_feedback at half the current, with every device and the coupling and feedback parts scaled alike, drew 5.82 mW in all but reached 7.5 GHz at ss, 1.14 V, -40 °C only with the wire estimates halved too. With the estimates kept whole it stopped at 7.3 GHz, and a half-size chain behind a full preamplifier stopped at 7.7 GHz. The chain's gate then swung only 0.5 V, and the duty loop walked it around while the output toggled near 1.2 GHz, a relaxation of the feedback resistor rather than the input. Three quarters of the current with a three-quarter first inverter reaches 7.7 GHz with the estimates whole and was kept.
- **Quarter-size feedback buffer.** At a quarter of the size the single-finger devices' junctions and the fixed wire loads outweighed the gates, the first inverter's output no longer reached the rails, and clk_fb ran near 1 GHz at 6.4 GHz input at ss, 1.14 V, -40 °C.
- **Dummy without the second pair.** An input stage alone on Q saved the same power but moved clk90 by 0.4° against clk0. The second pair's gates, kept as a load with no current, bring it back within 0.05°.
- **Bench cost.** The keepers added about 15% to the run's CPU time. The bench now runs to 5 ns rather than 5.5 ns at a 2.5 ps step rather than 2 ps, which moves the duty by under 0.02% and the skew by under 0.05 ps, and its CPU time is below the six-copy bench's at every corner.
