# CML-to-CMOS buffer

Each buffer has a resistor-loaded NMOS pair with a resistor tail, so it needs no bias port. The pair drives two AC-coupled inverters held at their own trip points by 21 kΩ feedback resistors. One side continues through two inverters to the 50 fF load. The other side ends on a gate-only dummy, so inp and inn load the divider equally. A copy draws about 0.9 mA at typical with a 50 fF load.

## Failures met

- **Self-biased inverters alone were too slow.** Fed straight from the divider (0.35 to 0.6 V peak differential), an AC-coupled inverter biased at its trip point is near threshold at 1.2 V and has a gain of about 1.5 at 3.2 GHz. At the slow corner the output did not toggle. We placed the resistor-loaded preamplifier in front.
- **Cross-coupled keepers latched.** Weak inverter pairs between the two sides were tried to force complementary edges. Driven from rail-to-rail nodes, they overpowered the small-signal first stage, and the output stopped. They were removed.
- **DC offset down the chain.** A first stage biased from a separate threshold replica, or given a P/N ratio other than the later stages, shifted the second stage off its trip point. The output then toggled at 25 to 70% duty, or not at all. Every inverter now has P/N = 2, and the first stage biases itself.
- **Still open: slow corner and slow-cold.** At ss, 1.14 V, 125 °C the duty is 51.3 to 51.4% at 5.5 GHz input, 46.6 to 48.5% at 6.4 GHz, and at 7.3 GHz the output no longer reaches 20 and 80% of the supply and crosses mid-supply at 22 to 32% duty. At ss, 1.14 V, -40 °C the output swings only between 0.36 and 0.89 V. The inverters near threshold have too little gain there. The likely fix is a second resistor-loaded stage, so that the first inverter sees at least 0.8 V peak to peak, or a duty-correction loop. Either will need power taken from elsewhere, because six copies already draw 6.1 to 6.6 mW at typical against the 6 mW budget.

## Results

Divider testbench, clk0 and clk90 with 50 fF loads.

| corner | duty clk0 and clk90 | rise and fall, 20 to 80% | six copies |
|---|---|---|---|
| typical | 50.6 to 51.6% | 35 to 39 ps | 5.05 to 5.53 mA |
| slow | 46.6 to 51.4% up to 6.4 GHz, fails at 7.3 GHz | 56 to 85 ps | 3.4 to 4.0 mA |
| fast | 50.2 to 51.1% | 25 to 26 ps | 6.0 to 7.0 mA |
| ss, 1.14 V, -40 °C | fails (no full swing) | | 2.1 to 2.6 mA |
| ff, 1.14 V, 125 °C | 50.8 to 51.4% | 34 to 36 ps | 5.5 to 6.3 mA |

The buffer-only testbench (ideal quadrature sine through 400 Ω) gives 51.1 to 53.3% at typical, which is worse than with the divider driving it. Mismatch has not been run.
