# Phase monitor design notes

The phase monitor sits beside the PFD on up and dn and sets a sticky flag (wide) in any reference cycle where one of them rises more than about 100 ps before the other. The logic reads wide through a synchroniser and pulses clear once a logic cycle.

| port | direction | function |
|---|---|---|
| up, dn | in | PFD outputs, each loaded by one small inverter and four gates of the difference stage |
| clear | in | active high, empties the flag |
| wide | out | set when the difference of up and dn was wider than the threshold since the last clear |

## Operation

A complex gate drives node same low while exactly one of up and dn is high. While same is low, a pmos charges the timing node through a 10.5 kohm rppd into a 2 x 2 um MIM capacitor. The timing node is not discharged when the second output rises. It holds through the overlap of up and dn and is emptied only once both are low again. An inverter on the timing node sets a NAND latch, and the latch has the whole overlap (over 100 ps) to settle. The threshold is therefore the time the timing node needs to reach the inverter threshold, and the reset width does not enter it.

Both stacks of the difference gate and of the discharge path come in both input orders, so the two signs of offset see the same circuit.

## Measured threshold

`signoff sim signoff/chivel.toml phase_monitor --corner CORNER`, schematic. The bench drives a PFD and a monitor from 200 MHz sources through two inverters each, with the pump's switch drivers as 5 fF estimates, and bisects the offset of ref and fb for each sign over 20 to 300 ps in seven halvings (2.2 ps). Every run also checks that clear empties the flag.

| corner | ref leads (ps) | fb leads (ps) | reset width (ps) | cpu_minutes |
|---|---|---|---|---|
| typical | 100.9 | 100.9 | 138.1 | 0.60 |
| slow | 129.4 | 129.4 | 170.5 | 0.63 |
| fast | 81.2 | 81.2 | 113.6 | 0.62 |

The row monitor_threshold takes, of the two signs, the one farther from 105 ps, the middle of its 70 to 140 ps band.

## Latch race in the first version

The first version emptied the timing node as soon as same rose, so the set pulse ended one gate after the difference pulse and the latch had to capture within that time. With the RC shrunk to its minimum the threshold was still 79 ps at typical and 59 ps at fast, and a 100 ps threshold would have run from about 73 to over 140 ps. Holding the timing node through the overlap removed the latch from the threshold.

## Sign asymmetry

With the stacks in one order the two signs differed by 13 to 17 ps, and later by 9 ps from the discharge stack alone. In the discharge stack the input that turned off first was at the bottom for one sign only, so the middle node's capacitance was charged along with the timing node. Splitting each stack into two halves in both orders made the signs agree within the bisection step.

## Planted fault

`tests/faults/monitor_cap_before_resistor.patch` places the timing capacitor on the transistor side of the resistor. The threshold falls to 65.9 ps at typical, and monitor_threshold fails.

## In the chip

The monitor is placed on the PFD's up and dn in `cells/chivel.sp`, with wide and clear as top ports. The loop bench holds clear low through a source and loads wide with 50 fF. With the monitor, the new PFD reset and both half outputs in place, `signoff sim signoff/chivel.toml loop --corner typical` (schematic, 23.4 CPU minutes) gave lock_typical 5.82 ps, phase_slope_ps -0.905 ps a cycle and 14.59 mW. The slow and fast corners of the loop bench were not rerun.
