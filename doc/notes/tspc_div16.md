# TSPC divide-by-16

The divider is four ripple-connected TSPC toggle stages (nine transistors each, with q fed back to d) and two output inverters. Stage 1 runs at the full clk_fb rate and sets the input load through its four clocked gates (m2, m4, m6, m8, 5.2 um in total). Stage 2 is clocked from an inverter on q1, and stages 3 and 4 are near minimum size. The divide-by-4 uses the same stage twice at minimum size with a larger output buffer for the 50 fF logic clock load.

## Failures met during sizing

- **Stage 2 divided by 3 at the slow corner.** With stage 2 clocked directly from q1 at half the size of stage 1, the chain divided by 24 at 5 GHz (ss, 1.14 V, 125 C) although stage 1 still toggled. The slow q1 edges and the clocked-gate load on q1 were the cause. We now clock stage 2 from a small inverter on q1, so q1 drives only its own feedback and one 1.2 um gate. Stage 2 toggles on falling q1 edges, which does not change the ratio.
- **Stage 1 divided by 3 after it was scaled down.** At 0.75 of its first size, b1 precharged to only 0.8 V in the 100 ps low phase at 5 GHz, so q1 was only half discharged on the next edge. We widened the precharge device m4 to 1.4 um and trimmed the gates on b1 (m7, m9) instead of scaling the whole stage.
- **Input capacitance read 13.7 fF.** The sense source sat between the bench wire estimate and the driver, so the 5 fF wire was counted. With the sense source at the cell pin the cell reads 7.8 to 8.8 fF over corners, including its own 1 fF wire estimate.
- **An initial condition on q alone gave the wrong start state.** With `.ic` on q1 to q4 only, the first fb edge came four clk_fb edges early, because a stage whose clock is high has floating a and b nodes that the operating point settles arbitrarily. Every stage needs a, b and q set, as below.

## Start state

The chain has no reset. A closed-loop deck can place the first fb rising edge by setting `.ic` on the nodes `a`, `b` and `q` of every stage (for example `v(xdiv16.q3)`), with clk_fb held low until its first rising edge. The first fb rise then follows clk_fb rising edge

n = 2 - q1 + 2 q2 + 4 q3 + 8 q4 (q as logic levels, n from 1 to 16)

by the clock-to-output delay. The stage clocks are clk_fb, not q1, q2 and q3.

| stage clock at t = 0 | a | b | q |
|---|---|---|---|
| low | not q | 1 | chosen |
| high | 0 | not q | chosen |

For the divide-by-4 the first output rise follows input rising edge 1 + q1 + 2 q2, with the stage clocks clk and q1 and the same table.

## Results

Bench `benches/tspc_tb.sp`, clk_fb at 3.2 GHz from an sg13_lv inverter, fb loaded by 10 fF for the PFD, a divide-by-4 and a 16 fF wire estimate. Edges are 10 to 90%.

| corner | max input frequency | clk_fb to fb | fb rise / fall | div16 current at 3.2 GHz | input capacitance |
|---|---|---|---|---|---|
| typical (tt, 1.2 V, 27 C) | 7.0 GHz | 547 ps | 62 / 59 ps | 101 uA | 8.4 fF |
| slow (ss, 1.14 V, 125 C) | 5.0 GHz | 763 ps | 86 / 83 ps | 94 uA | 7.8 fF |
| fast (ff, 1.26 V, -40 C) | above 9.0 GHz | 397 ps | 45 / 44 ps | 108 uA | 8.8 fF |
| ss, 1.14 V, -40 C | 5.0 GHz | 743 ps | 75 / 73 ps | 93 uA | 8.0 fF |
| ff, 1.14 V, 125 C | 8.0 GHz | 496 ps | 61 / 62 ps | 99 uA | 8.6 fF |

The sweep steps through 2, 3.2, 4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5, 8 and 9 GHz and stops at the first frequency that does not divide by exactly 16, so the maximum is resolved to 0.5 GHz. The three TSPC dividers draw 0.14 mW together at typical.
