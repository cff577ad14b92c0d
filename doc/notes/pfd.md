# PFD design notes

## Reset pulse too long

The first version had a delay cell in the reset path (inverter, rppd and MIM capacitor, two inverters). With the switch drivers of the pump as load, the overlap of up and dn came out at 637 ps at typical. The flip-flop gates were slower than estimated, at 40 to 60 ps a stage, because each node fans out to three gates. We removed the delay cell and widened the flip-flop devices. The five gates of the reset loop now give about 190 ps at typical.

The overlap is set by gate delay alone, so it follows process, supply and temperature. It spreads from about 138 ps (ff, 1.26 V, -40 C) to about 267 ps (ss, 1.14 V, 125 C), against a target of 150 to 250 ps, so both ends miss by 12 to 17 ps. An RC delay does not help, because rppd and MIM move to their slow ends in the same corner. The pump sources never switch off, so the short end is not a dead zone, but the long end adds pump noise and the short end leaves less settling time for the switches.

## Complementary output skew

With a transmission gate alone balancing the inverter in the upb path, up and upb were 12 to 17 ps apart and the sign changed with sizing. A weak latch (0.3/0.6 um inverters) across the inputs of the two output inverters pulls them to cross together. The skew is now within about 6 ps over the corners checked.

## Floating state node in DC

Node b of each flip-flop floats while its clock is low, so a DC sweep of the testbench had no defined operating point and failed at the slow-cold crossing. A weak keeper (0.15/1 um inverter from q back to b) turns b and q into a static latch. It costs about 10 ps of reset width, and it also holds the state against junction leakage at 125 C.
