# PFD design notes

## Reset pulse too long

The first version had a delay cell in the reset path (inverter, rppd and MIM capacitor, two inverters). With the switch drivers of the pump as load, the overlap of up and dn came out at 637 ps at typical. The flip-flop gates were slower than estimated, at 40 to 60 ps a stage, because each node fans out to three gates. We removed the delay cell and widened the flip-flop devices. The five gates of the reset loop now give about 190 ps at typical.

The overlap is set by gate delay alone, so it follows process, supply and temperature. It spreads from about 138 ps (ff, 1.26 V, -40 C) to about 267 ps (ss, 1.14 V, 125 C), against a target of 150 to 250 ps, so both ends miss by 12 to 17 ps. An RC delay does not help, because rppd and MIM move to their slow ends in the same corner. The pump sources never switch off, so the short end is not a dead zone, but the long end adds pump noise and the short end leaves less settling time for the switches.

## Complementary output skew

With a transmission gate alone balancing the inverter in the upb path, up and upb were 12 to 17 ps apart and the sign changed with sizing. A weak latch (0.3/0.6 um inverters) across the inputs of the two output inverters pulls them to cross together. The skew is now within about 6 ps over the corners checked.

## Floating state node in DC

Node b of each flip-flop floats while its clock is low, so a DC sweep of the testbench had no defined operating point and failed at the slow-cold crossing. A weak keeper (0.15/1 um inverter from q back to b) turns b and q into a static latch. It costs about 10 ps of reset width, and it also holds the state against junction leakage at 125 C.

## Reset delay stage

Gate delay alone could not hold the overlap inside 100 to 200 ps, so the reset now has a stage of its own and fewer gates around it. The NAND of q_ref and q_fb drives an rppd of 2.5 kohm (0.5 x 4.5 um) into a 2 x 2 um MIM capacitor, and one inverter turns the delayed node into rst. The q stage of each flip-flop is a NOR of b and rst, so rst clears q in one gate instead of three. Node a is still discharged by rst, and b follows within the reset pulse, so the flip-flop stays cleared after rst falls.

Each NAND pull-down is split into two stacks with the inputs in both orders. With a single stack the input at the bottom arrived last in one sign only, and the two reset widths differed by 20 ps at the slow corner.

We measured the width with `benches/pfd_tb.sp` (PFD loaded by the pump, ref leading and lagging by 300 ps, third cycle), schematic, run by hand at each condition with the kit's corner libraries.

| process, supply, temperature | res and cap | reset width, up / dn (ps) | largest up/upb or dn/dnb skew (ps) |
|---|---|---|---|
| tt, 1.20 V, 27 C | typ | 139.2 / 138.7 | 5.2 |
| ff, 1.26 V, -40 C | bcs | 114.5 / 113.8 | 3.4 |
| ss, 1.14 V, 125 C | wcs | 171.7 / 171.5 | 5.1 |
| ss, 1.14 V, -40 C | wcs | 186.0 / 185.5 | 2.4 |
| ff, 1.14 V, 125 C | bcs | 116.3 / 116.4 | 4.6 |

The stage still tracks the gates more than the RC alone would, because the delayed node reaches the inverter as a slow ramp. A larger MIM capacitor made the spread worse (132 to 256 ps with 5 x 5 um), so the RC is a high resistance into a small capacitor. The cold slow crossing, not the hot one, sets the long end. The phase_monitor bench prints the same width with lumped pump loads (138.1, 170.5 and 113.6 ps at typical, slow and fast).

## Start-up state of the reset loop

With b low in both flip-flops, q, the NAND, the delayed node and the rst inverter close a three-stage ring through the NOR. The operating point found that ring's mid-supply solution (q at 0.6 V, b at 0.03 V) in spite of a nodeset on q, and the PFD oscillated until the first edges cleared it. We made the keeper pmos the stronger side (0.6/0.3 um against an nmos of 0.15/1.5 um). The operating point now lands with b high and q low at every corner and at both crossings, without any nodeset, and the reset widths moved by less than 1 ps.
