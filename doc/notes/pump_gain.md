# Near-lock gain of the PFD and pump

Near the zero-charge offset the PFD and pump put more charge into vcp per unit of offset than their static current. The model bench therefore measures that gain at every lock point it judges and takes it as the loop's small-signal Icp (bandwidth, phase margin, the pump's share of the jitter). The acquisition model of the logic bench and the loop bench's 120 ps step keep the static current, because they run at offsets where the transistors follow it. R1 was lowered from 5.9 to 4.81 kohm to hold the bandwidth row with the measured gain.

## Measurement

`near_lock` in `model/pump.py` runs the bias cell, the PFD with the monitor's input copies on its four outputs, and the pump with vcp held by a source, with ref and fb from 200 MHz sources through two-inverter drivers. One aligned cycle finds the zero-charge offset through a first guess of 250 uA. A second run holds fb 10 ps below that offset for four cycles and then 10 ps above it for four, and the gain is the difference of the charges per cycle over the difference of the offsets, both read at the PFD inputs over the last two cycles of each hold. The first cycle after a move sits up to 0.1 fC from the next, and at tt, 1.14 V, -40 C, 193.75 MHz with vcp at 0.452 V the second still rang 0.05 fC from the third (hand run of that point's deck held for six cycles), so neither is read. With three cycles a hold, that point failed the spread check in `make bandwidth-corners` on caa7ff4. The bench fails when a hold's two read charges differ by more than 1 % of the difference between the holds, when the zero-charge offset lies outside the holds, or when the charge falls as fb lags. The held decks run at reltol 1e-5, which keeps the gain within 0.7 % of a 1e-6 run, where 1e-4 read it 2.6 % low.

The settle bench checks the model near lock on a loop with the PFD, pump, filter and bias on transistors and the fitted oscillator and divider models. After its judged cycles the reference moves 20 ps earlier, and the loop-gain ratio of the phase-domain model, built on that bench's own fitted values and the near-lock gain at its settled vcp, is fitted to the next 16 cycles (row near_lock_gain_ratio, 0.85 to 1.15). On the same runs with the static current the fit gives 1.294 at slow and 1.178 at typical.

## What sets the excess

We held fb at fixed offsets for several cycles at ss, 1.14 V, 125 C with vcp at vdd/2 (hand decks built like the bench's, schematic). The static current there is 167.8 uA and the slope near zero charge is 224 to 232 uA, 1.35 times as much. Two parts multiply:

- The up minus dn width at the PFD outputs grows 1.12 times as fast as the offset. The early output's fall after the reset is later the longer it has been high, by 8.5 ps once settled, because the late q and t nodes are still settling when the reset reaches them (q at 1.113 against 1.140 V, t at 0.064 against 0.035 V, when rst crosses mid-rail). With the PFD driving fixed capacitors in place of the pump the slope is the same, 1.12.
- The pump puts more than its static current into vcp per ps of that width. Fed with ideal complementary pulses in the PFD's timing (starts the offset apart, both ending 166 ps after the later start, 60 ps edges) it gives 1.126 times its static current, because the switches' common nodes have not settled within the pulse.

At ss, 125 C the fanout-of-four delay of a 1/2 um inverter is about 107 ps, and the reset width is 166 ps, so the late pulse is still settling when it is reset. The excess falls with the reset width close to 0.355 exp(-(O - 166 ps) / 67 ps): 1.196 at 199 ps, 1.096 at 245 ps and 1.054 at 299 ps with a larger ramp capacitor. The plan holds the width to 100 to 200 ps at every corner and crossing, and ss, 1.14 V, -40 C already reaches 186 ps.

Over the twelve supply and temperature ends of the three process corners (vcp at vdd/2, 200 MHz, hand decks) the gain is 1.085 to 1.355 times the static current, highest hot and at 1.14 V:

| MOS | 1.14 V, -40 C | 1.14 V, 125 C | 1.26 V, -40 C | 1.26 V, 125 C |
|---|---|---|---|---|
| ss | 1.195 | 1.355 | 1.094 | 1.216 |
| tt | 1.134 | 1.287 | 1.085 | 1.197 |
| ff | 1.135 | 1.244 | 1.101 | 1.179 |

## Attempts on the circuit

Each was run with the PFD and pump together at ss, 1.14 V, 125 C, with the ramp capacitor retuned where the change moved the reset width O. None was kept, because at equal width none moved the excess by more than a few percent, or it broke the up/upb alignment.

| attempt | gain over static | O (ps) |
|---|---|---|
| chip as built | 1.355 | 166 |
| switch drivers three times as wide | 1.61 | 165 |
| the same, PFD outputs twice as wide, ramp retuned | 1.386 | 166 |
| drivers twice, PFD outputs 1.5 times, ramp retuned | 1.406 / 1.225 | 158 / 183 |
| drivers three times behind input inverters in the pump, PFD load unchanged | 1.353 | 163 |
| outputs gated directly by a sharpened reset (NOR and NAND, aligned reset pair) | 1.268, alignment 10 to 14 ps | 171 |
| the same with larger output gates | 1.239, alignment 15 to 32 ps | 189 |
| ramp started after the flops, no ramp capacitor | 1.017 | 286 |
| the same with twice the ramp current | 2.84 | 116 |
| a copy of each flop's b node for the ramp clears | 1.340 | 164 |
| q stage pmos twice as wide | 1.184 | 220 |
| weaker b keeper; no t/s latch; a half latch on q | 1.333; 1.302; 1.357 | 169; 176; 169 |
| trip inverter weighted to the pmos (width rises with temperature) | 1.154, ss cold at 228 ps | 215 |

The pump alone gains from faster drivers (1.02 with ideal pulses ending together, 1.07 to 1.11 in the PFD's timing), but the PFD's own history then dominates. Lowering the excess everywhere alike does not narrow the bandwidth's span over the corners, because both ends of that span sit at 125 C (most at ss, 1.14 V, least at ff, 1.26 V). The excess stays, and `signoff/pending` lists it.

## Loop gain

The model bench with the measured gain and R1 at 5.9 kohm gave 3.56 to 6.39 MHz over the twenty points of a corner sweep that reached their lock points (on commit 5d5b333), above 5.5 MHz hot at every process corner. Scaling R1 by k in the model on those points keeps the whole span inside 3.0 to 5.5 MHz for k from 0.79 to 0.843, with a least phase margin of 51.6 to 52.9 degrees over that range. R1 is 4.81 kohm (k = 0.815).

`make bandwidth-corners` runs the model bench at every process corner with its own passives, at 1.14 and 1.26 V, at -40 and 125 C and at both references, and writes `doc/bandwidth_corners.md`. Over the landing range of a band chosen at each point, its run on 001e638 (R1 at 4.81 kohm, preset at 0.42 vdd, Ko read held, rate leg at half a unit) gives 4.079 MHz at the least (ss, 1.26 V, -40 C, 193.75 MHz) to 5.365 MHz at the most (ss, 1.14 V, 125 C, 193.75 MHz), 36 % and 2.5 % inside the row, and a least phase margin of 53.87 degrees (ff, 1.14 V, -40 C, 193.75 MHz). At five slow points the bench stopped after its lock points, in the jitter budget's gate-bias step, whose run had not settled before the step (the gate bias's settling is open as `vco-bias-settle`), and at ss, 1.26 V, -40 C with 193.75 MHz the two near-lock gain decks at 0.4129 V ran on Sparse after their operating point failed on KLU. On af6c383, with Ko from the ramps and the rate leg a full unit, it gave 4.026 to 5.309 MHz and 53.58 degrees. The top of the span still sits at ss and 125 C, where the gain's excess is largest, so the margin there cannot grow by R1 alone (`doc/notes/held_ko.md`). The jitter is judged at the slow corner alone.

## The loop bench's step

With the near-lock gain the loop bench's fits fell to 0.831, 0.727 and 0.848 at typical, slow and fast, against 0.967, 0.983 and 0.938 with the static current (R1 at 5.9 kohm). Its 120 ps step spends its ten judged cycles at slow between 120 and 70 ps, where the transistor loop follows the static-current model. A model with the charge per cycle held at offsets of -160 to 160 ps in place of a gain fits those runs at 0.882, 0.832 and 0.896 (offline refit of the same cycles). At 120 ps the held curve reads 8 % above the static current, where the closed loop does not, and we did not trace the difference. The loop bench's model keeps the static current, and the settle bench judges the near-lock gain.
