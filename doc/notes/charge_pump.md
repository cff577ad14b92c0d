# Charge pump design notes

## UP/DN mismatch at the window edges

With plain mirrors the UP and DN currents drifted apart towards the ends of the control window. At 0.3 V from either rail the output device has about 0.28 V across it, close to its saturation edge, and its current falls while the opposite device runs with 0.8 V. We measured 7% to 11% mismatch at vcp = 0.3 V and up to -7% at vdd - 0.3 V over the corners with L = 2 um mirrors, and L = 4 um with twice the width improved this by less than one point. A cascode does not fit in 0.3 V.

We fixed it with a replica loop. A branch at one tenth of the output current (source, an always-on switch, sink) has its midpoint compared with vcp by a second copy of the rail-to-rail amplifier, which trims the pmos gate (gate_up) until source and sink agree at the present vcp. A 2 pF MIM capacitor on the replica midpoint is the dominant pole of that loop. The pmos bias diode stays on gate_up so the amplifier only supplies a correction current and gate_up remains a low-impedance node. With the units widened to 8/2 um (nmos) and 24/2 um (pmos) the DC mismatch is within 1.5% over the window at every corner run.

## Amplifier output range

A plain pair of five-transistor OTAs with tied outputs could not drive gate_up, because with vcp near vdd - 0.3 V the nmos pair sits at the same voltage as gate_up and falls out of saturation. The amplifier therefore folds both pairs through mirrors into one output branch, so its output range does not depend on the input common mode. The same cell is used as the dummy buffer.
