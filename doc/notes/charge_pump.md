# Charge pump design notes

## UP/DN mismatch at the window edges

With plain mirrors the UP and DN currents drifted apart towards the ends of the control window. At 0.3 V from either rail the output device has about 0.28 V across it, close to its saturation edge, and its current falls while the opposite device runs with 0.8 V. We measured 7% to 11% mismatch at vcp = 0.3 V and up to -7% at vdd - 0.3 V over the corners with L = 2 um mirrors, and L = 4 um with twice the width improved this by less than one point. A cascode does not fit in 0.3 V.

We fixed it with a replica loop. A branch at one tenth of the output current (source, an always-on switch, sink) has its midpoint compared with vcp by a second copy of the rail-to-rail amplifier, which trims the pmos gate (gate_up) until source and sink agree at the present vcp. A 2 pF MIM capacitor on the replica midpoint is the dominant pole of that loop. The pmos bias diode stays on gate_up so the amplifier only supplies a correction current and gate_up remains a low-impedance node. With the units widened to 8/2 um (nmos) and 24/2 um (pmos) the DC mismatch is within 1.5% over the window at every corner run.

## Amplifier output range

A plain pair of five-transistor OTAs with tied outputs could not drive gate_up, because with vcp near vdd - 0.3 V the nmos pair sits at the same voltage as gate_up and falls out of saturation. The amplifier therefore folds both pairs through mirrors into one output branch, so its output range does not depend on the input common mode. The same cell is used as the dummy buffer.

## Dummy node not tracking vcp

In the closed loop the dummy node drifted away from vcp by up to 0.1 V and followed every up and dn pulse. The block testbench had not shown it, because it held vcp with a source and measured only currents and static offset. We reproduced it with benches/pump_dummy_tb.sp, where the PFD, the pump and the real loop filter (preset low, 0.3 pF varactor estimate) run from 200 MHz clocks with ref leading fb by -700, -100, 0, 100 and 700 ps, and vcp starting at 0.3 V, 0.66 V and vdd - 0.3 V.

The old buffer had two causes of error:

- While up and dn differ, the idle side puts its full 200 uA on dummy. The follower could return only about 20 uA and dummy held 1 pF, so a 100 ps lone pulse left 40 to 60 mV that decayed over the cycle.
- It has a systematic offset of +8 mV at vcp = 0.3 V and -13 mV at 0.9 V, and any UP/DN mismatch current in the idle state adds I/gm on top.

The buffer is now its own cell (charge_pump_buffer). It keeps the rail-to-rail structure of charge_pump_amp, with 20 uA tails and 1:6 output mirrors, so it carries about 120 uA each way with both pairs active. Its output moves by about 0.5 mV per uA of load at mid-window. The dummy capacitor went from 1 pF to 5 pF and is the dominant pole of the follower. The device count is unchanged and the pump draws about 145 uA more at typical. The replica loop and the switches are untouched, so the current and matching figures are the same as before.

Results from benches/pump_tb.sp, before and after:

| corner | Icp at 0.3 V, vdd/2, vdd-0.3 V (uA) | mismatch max (%) | offset at low, mid, high (ps) | current (uA) |
|---|---|---|---|---|
| typical, before | 189.9, 200.5, 202.8 | 0.90 | 3.1, 10.9, 17.7 | 445 |
| typical, after | 189.9, 200.5, 202.8 | 0.90 | 3.0, 9.6, 15.5 | 592 |
| slow, before | 185.3, 194.9, 196.2 | 1.50 | 4.5, 14.1, 27.4 | 426 |
| slow, after | 185.3, 194.9, 196.2 | 1.50 | 3.0, 12.2, 25.5 | 562 |
| fast, before | 192.0, 207.9, 210.8 | 0.68 | 1.4, 8.1, 13.2 | 470 |
| fast, after | 192.0, 207.9, 210.8 | 0.68 | 1.8, 7.2, 11.8 | 631 |

The largest |dummy - vcp| from benches/pump_dummy_tb.sp is taken in a quiet window of each cycle, from 1.3 ns after ref until 50 ps before the next edge. Values are in mV for starts at 0.3 V, 0.66 V and vdd - 0.3 V:

| corner | 0 ps | 100 ps (worst sign) | 700 ps (worst sign) |
|---|---|---|---|
| typical, before | 8.3, 17.9, 16.8 | 40.3, 61.6, 45.1 | 225, 277, 262 |
| typical, after | 7.6, 6.1, 14.9 | 21.1, 16.9, 27.9 | 96, 102, 117 |
| slow, before | 3.5, 22.1, 14.0 | 34.7, 53.2, 41.4 | 219, 314, 252 |
| slow, after | 5.9, 8.0, 14.1 | 21.2, 22.1, 27.3 | 103, 116, 112 |
| fast, before | 11.1, 12.0, 18.4 | 51.1, 68.3, 45.5 | 329, 294, 264 |
| fast, after | 8.6, 4.2, 15.2 | 18.9, 15.1, 26.4 | 80, 84, 115 |

The settled level of com_up and com_dn moves by at most 1.4 mV (fast) to 3.0 mV (slow) across a group of edges at 0 ps. At 100 ps it moves by 6 to 14 mV over the corners.

The fix falls short of the goals in three places:

- Near vdd - 0.3 V only the nmos pair works, and the systematic offset of the follower stays at about -15 mV. Longer mirrors (L of 2 um) reduced it by 4 mV at most, so a second gain stage is needed.
- With 100 ps or more between ref and fb, vcp itself moves by tens of mV within a nanosecond as C2 charges through R1. A single-stage follower cannot hold 10 mV at that rate.
- Every switch edge still makes a glitch of about 150 ps, as before. At 0 ps com_dn swings by 60 to 200 mV peak to peak and com_up by 25 to 65 mV. The settled levels on both sides of the edges agree within 3 mV, so we take the glitch to come from the switch drivers, which were not changed.

At 700 ps, vcp leaves the window within six cycles. Two figures got worse. The fast corner offset at the low point grew from 1.4 ps to 1.8 ps, and at the slow corner with 0 ps and a 0.3 V start the quiet-window error rose from 3.5 mV to 5.9 mV.

## Wider buffer not used in the chip

The wider buffer above was tried in the closed loop on transistors at typical (loop bench, 200 MHz, 40 ps step). The loop settled with fb 77 ps ahead of ref, so lock_typical missed its 50 ps limit. With the first buffer the same run settled 75 ps ahead, so the buffer is not the cause of that offset, which is still open (`doc/notes/loop.md`). The chip keeps the first buffer (1:1 output mirrors, 1 pF on dummy) for now, because the whole chip's operating point converged without a guess at the pump's nodes with it and not with the wider one, and because every closed-loop figure was taken with it. The dummy tracking stays open. benches/pump_dummy_tb.sp measures the pump in the chip as it is now.

## Limit cycle after a large phase error

The settle bench (`doc/notes/oscillator_model.md`) closes the transistor PFD, pump and filter around the fitted oscillator model and starts with fb 1 ns behind ref. At typical the loop never settles. After the first overshoot it holds a limit cycle of about ±300 ps at the PFD and ±0.12 V on vctrl, with a period of about 180 ns at 200 MHz, to the end of the 1.5 us run. The same happens at 193.75 MHz with rate set.

A 300 ns rerun of the typical deck at 200 MHz with the pump's nodes saved shows the cycle means of these nodes:

| node | lowest | highest |
|---|---|---|
| vcp | 0.46 V | 0.83 V |
| dummy | 0.07 V | 1.03 V |
| replica | 0.40 V | 0.84 V |
| gate_up | 0.59 V | 0.76 V |
| com_up | 0.63 V | 1.09 V |
| com_dn | 0.08 V | 0.44 V |

The dummy node runs from rail to rail, far from vcp, because the first buffer returns only about 20 uA while the idle side puts the difference of the two currents on it. Each switch edge then shares charge between vcp and com_up or com_dn, which sit hundreds of millivolts away. The replica midpoint lags vcp by up to 0.24 V, so gate_up and with it the UP current move by a large share over each swing, a second path from vctrl to the pump current with the replica loop's slow pole in it. Both grow with the swing, so a small start settles (4 ps start: within 50 ps after 0.25 us) while a 1 ns start does not. With the behavioural pump in place of the transistor pump, the same deck acquired from 1 ns within 0.2 us.

The pump is not changed yet. A fix must hold dummy within a few tens of millivolts of vcp while one side is idle for a nanosecond (a buffer that returns the full 200 uA, or a clamp of dummy to vcp), and keep the replica loop from swinging gate_up during acquisition. The settle bench's lock_settled row is the check.
