# Charge pump design notes

## UP/DN mismatch at the window edges

With plain mirrors the UP and DN currents drifted apart towards the ends of the control window. At 0.3 V from either rail the output device has about 0.28 V across it, close to its saturation edge, and its current falls while the opposite device runs with 0.8 V. We measured 7% to 11% mismatch at vcp = 0.3 V and up to -7% at vdd - 0.3 V over the corners with L = 2 um mirrors, and L = 4 um with twice the width improved this by less than one point. A cascode does not fit in 0.3 V.

We fixed it with a replica loop. A branch at one tenth of the output current (source, an always-on switch, sink) has its midpoint compared with vcp by a second copy of the rail-to-rail amplifier, which trims the pmos gate (gate_up) until source and sink agree at the present vcp. A 2 pF MIM capacitor on the replica midpoint, with 6 kohm in series since the section on the replica loop's phase margin, is the dominant pole of that loop. The pmos bias diode stays on gate_up so the amplifier only supplies a correction current and gate_up remains a low-impedance node. With the units widened to 8/2 um (nmos) and 24/2 um (pmos) the DC mismatch is within 1.5% over the window at every corner run.

## Amplifier output range

A plain pair of five-transistor OTAs with tied outputs could not drive gate_up, because with vcp near vdd - 0.3 V the nmos pair sits at the same voltage as gate_up and falls out of saturation. The amplifier therefore folds both pairs through mirrors into one output branch, so its output range does not depend on the input common mode. The first dummy buffer was the same cell. The class AB buffer that replaced it keeps its input stage (see the last sections).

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

## Replica capacitor returned to vcp

The limit cycle came from the replica loop, and the railing dummy followed from it. The replica midpoint integrates the difference of its source and sink currents on its 2 pF capacitor, so it can only follow vcp by running a mismatch of C·dvcp/dt. During acquisition vcp moves by about 4 mV/ns, which asks for about 8 uA in the 20 uA replica branch. The amplifier gets that mismatch by moving gate_up, and every UP device moves with it, so the output side sees about ten times the current, some 80 uA. The UP current grows while vcp rises and shrinks while it falls, which acts as negative damping in the loop. In the idle part of each cycle the same mismatch is steered onto dummy, far beyond what the buffer returns, so dummy rails.

We moved the bottom plate of the replica capacitor from ground to vcp. The midpoint now follows vcp through the capacitor, and the loop only corrects the static difference. No DC path was added, so the operating point is unchanged, and the dominant pole of the replica loop stays on the same capacitor.

Two hand testbenches show the mechanism and the fix:

- `benches/pump_acquire_tb.sp` runs the PFD, pump and filter from 0.6 V for 20 cycles with ref leading fb by 1 ns, and a second loop with fb leading. It integrates the pump current into the filter over each cycle (200 fC nominal).
- The settle bench's deck, rerun by hand with the pump's nodes saved and the reference source starting at 0 s (see the next section).

Results of `benches/pump_acquire_tb.sp` at typical on the schematic, cycles 1 to 19 (0.8 CPU minutes a run):

| pump | charge a cycle, ref leading | charge a cycle, fb leading | gate_up | replica minus vcp | dummy minus vcp |
|---|---|---|---|---|---|
| capacitor to ground | 196 to 292 fC | -186 to -251 fC | 0.599 to 0.742 V | -0.20 to 0.17 V | -0.29 to 0.25 V |
| capacitor to vcp | 168 to 180 fC | -160 to -181 fC | 0.652 to 0.660 V | 8 to 19 mV | -0.49 to 0.48 V |

With the fix the charge no longer grows along the pulse train. It stays within 20% below nominal, and the loss comes from dummy. A 1 ns pulse every cycle steers 40 uA on average onto dummy, twice what the buffer returns, so dummy still drifts about 0.45 V from vcp, without reaching the rail. Before the fix the swing of gate_up happened to offset part of that drift. A 5 pF dummy capacitor (58 by 58 um) cut the first-cycle error from 0.30 V to 0.18 V but not the drift (-0.45 to 0.42 V by cycle 19), so it was not kept.

On `benches/pump_dummy_tb.sp` at typical (present PFD, 6.4 CPU minutes) the quiet-window error of dummy with the fix is 8.8, 11.1 and 12.3 mV at 0 ps, 54.2, 54.5 and 54.7 mV at 100 ps and 291, 383 and 317 mV at 700 ps (worst sign, starts at 0.3 V, 0.66 V and vdd - 0.3 V). The 700 ps figures are larger than those of the first buffer in the table above, which were taken with the PFD of that time, for the reason just given. The dummy tracking under long pulses stays open and needs a buffer that returns the full 200 uA.

Results of the settle deck at 200 MHz and 193.75 MHz (rate set) from a 1 ns start, run by hand on the schematic with the models fitted by the signoff run at the same corner:

| corner | fref | pump | run length | largest error after 100 ns | phase_error_ps | settling_us | CPU |
|---|---|---|---|---|---|---|---|
| typical | 200 MHz | capacitor to ground | 0.7 us | 275 ps | limit cycle of ±230 ps, 160 ns period | none | 1.2 min |
| typical | 200 MHz | capacitor to vcp | 1.5 us | 175 ps | 2.34 | 0.303 | 2.2 min |
| slow | 200 MHz | capacitor to vcp | 1.5 us | 201 ps | 6.19 | 0.358 | 2.2 min |
| fast | 200 MHz | capacitor to vcp | 1.5 us | 219 ps | 3.40 | 0.348 | 2.3 min |
| typical | 193.75 MHz | capacitor to vcp | 1.5 us | 115 ps | 3.63 | 0.318 | 2.0 min |

With the fix gate_up holds within 3 mV at every corner run, and the lowest cycle mean of dummy at typical is 0.35 V, on the first cycles only. The capacitor to ground run at typical repeats the cycle means of the 300 ns run above (dummy 0.07 to 1.02 V, replica up to 0.21 V from vcp, gate_up 0.60 to 0.75 V).

Results of `signoff sim signoff/chivel.toml pump --corner typical --samples 10`, both with the present PFD:

| pump | static_phase_error mean, sigma | mean + 3 sigma | range | dummy error in lock | CPU, ten runs |
|---|---|---|---|---|---|
| capacitor to ground | 10.95, 11.51 ps | 45.47 ps | -7.96 to 29.38 ps | 12.1 to 46.0 mV | 3.39 min |
| capacitor to vcp | 10.41, 11.02 ps | 43.48 ps | -7.74 to 27.99 ps | 11.5 to 43.9 mV | 2.74 min |

The static offset in lock does not change beyond its sample spread.

The loop bench at typical (`signoff sim signoff/chivel.toml loop --corner typical`, schematic, 22.7 CPU minutes) converged on the held operating point as before and gives lock_typical 2.61 ps and power 14.59 mW with the fix.

## First comparison of the settle bench

The settle bench puts fb 1 ns behind ref, but its reference source first rises one period after the start, while the divider model's first edge comes at about 1.07 ns. The PFD pairs that fb edge with the reference edge one period later, so its first output is a dn pulse of about 4.2 ns and the loop starts 4 ns the wrong way. The oscillator slows, the error passes half a period after about 50 ns, and `phase_errors` refuses the run ("a reference edge has no feedback edge within half a period"). It happened in the signoff run at typical and 200 MHz with the grounded capacitor, and with the fix at typical, slow and fast at 200 MHz and at typical at 193.75 MHz. With the fix each of these runs re-acquires after the slipped cycle and ends within about 10 ps, but the bench still fails. The hand runs above start the reference source at 0 s, so the PFD sees fb 1 ns late at its first comparison. `benches/settle.py` needs the same start before lock_settled can be judged.

## Static offset in lock

The pump bench (`benches/pump.py`, signoff bench `pump`) runs the bias block, the PFD, the pump and the loop filter with a 0.3 pF varactor estimate on vctrl. Both clocks come from 200 MHz sources through two inverters. The filter is charged to one of three points (0.30 V, vdd/2 and vdd - 0.30 V) and holds vcp there, as it does in the loop. After every reference cycle the feedback source is moved by the offset that cancels that cycle's charge into vcp, taking the nominal 200 uA as the slope (ngspice stop, alter and resume), so within three or four cycles the run sits where a locked loop would. The zero-charge offset is fb minus ref at the PFD inputs, less the remaining charge over 200 uA, averaged over the last three of eight cycles. A spread of more than 3 ps over those three fails the run. The three decks of one sample differ only in their initial conditions and the servo, so ngspice draws the same mismatch for each (v(icp_ref) agrees within 0.1 uV).

A fixed sweep of the fb delay did not fit the budget of 0.3 CPU minutes a sample. After every change of offset the dummy node and the replica loop take 8 to 10 cycles to settle, and the charge per cycle follows them. A 100 ps step cap with reltol 1e-4 keeps the charge per cycle within 0.05 fC of a run with a 2 ps cap, while the default reltol with a 20 ps cap was 0.5 fC off (a 40 fC pulse pair nets a few fC).

Results of `signoff sim signoff/chivel.toml pump -j 1 --samples 10` on the schematic, ten mismatch samples a corner. The static offset is fb minus ref in ps, positive when fb lags.

| corner | static_phase_error mean, sigma | mean + 3 sigma | worst sample | offset low, mid, high (mean) | high - low (mean, range) | reset width | dummy error in lock | CPU a run |
|---|---|---|---|---|---|---|---|---|
| typical | 16.1, 19.8 ps | 75.4 ps | 40.7 ps | 1.9, 11.1, 18.1 ps | 16.2 ps (5.8 to 21.2) | 199 to 216 ps | 11.0 to 37.1 mV | 0.21 to 0.32 min |
| slow | 23.5, 25.2 ps | 99.2 ps | 55.4 ps | 3.0, 15.7, 27.6 ps | 24.6 ps (18.7 to 30.1) | 275 to 300 ps | 12.5 to 37.6 mV | 0.19 to 0.38 min |
| fast | 9.1, 15.9 ps | 56.8 ps | 29.9 ps | 0.3, 6.8, 11.5 ps | 11.2 ps (0.8 to 16.8) | 148 to 160 ps | 12.7 to 39.4 mV | 0.21 to 0.27 min |

The thirty runs take 7.4 CPU minutes. The row static_phase_error misses at every corner, and the window-dependent part misses its 12 ps budget at typical and slow. These figures are with the PFD whose reset is set by gate delays alone.

## Mismatch comes mostly from the PFD

Each sample moves all three points by about the same amount, and the spread grows with the reset width (sigma at vdd/2 of 9.3, 12.8 and 16.5 ps at fast, typical and slow). To find the source, we ran the bench's hold at vdd/2 and typical with mismatch left on one group of devices only (mm_ok=0 on all others, rppd and cap_cmim included), five seeds each. Because a device with mm_ok=0 draws no random number, each group sees its own draws, so only the spreads compare.

| mismatch on | offset sigma at vdd/2 |
|---|---|
| PFD | 9.7 ps |
| pump source and sink mirrors, replica | 3.5 ps |
| pump switches and their drivers | 1.8 ps |
| replica amplifier and dummy buffer | 0.8 ps |
| bias | 0.2 ps |
| none (run to run) | 0.4 ps |

The PFD's flip-flops and output paths are built from 1 to 2 um wide devices at 0.13 um, with 4 to 9 mV of threshold sigma, and any skew between the up and dn edges is a static offset on its own. The plan's budget gives the PFD and input path 10 ps at 3 sigma, and the PFD alone takes about 29 ps. The pump's own terms (about 4 ps sigma) are inside their 25 ps at 3 sigma. Larger PFD devices or a PFD with fewer stages between clock and output are needed before this row can be met.

## Static offset with the reset-stage PFD and sharper edges

We reran the pump bench (`signoff sim signoff/chivel.toml pump --corner CORNER --samples 10 -j 1`, schematic) twice. The first run has the PFD with its own RC reset stage and NOR reset on q. The second adds the sharper flip-flop and output edges (`doc/notes/pfd.md`). The pump is unchanged in both. Offsets are fb minus ref in ps, ten samples a corner.

| corner, PFD | static_phase_error mean, sigma | mean + 3 sigma | worst sample | offset sigma at vdd/2 | offset low, mid, high (mean) | high - low (mean, range) | overlap in lock | CPU, ten runs |
|---|---|---|---|---|---|---|---|---|
| typical, reset stage | 11.0, 11.5 | 45.5 | 29.4 | 7.8 | 0.2, 6.4, 12.9 | 12.8 (7.5 to 17.9) | 149 to 173 | 2.96 min |
| slow, reset stage | 16.9, 13.1 | 56.3 | 42.9 | 10.6 | 1.7, 9.4, 18.2 | 16.5 (12.6 to 21.5) | 191 to 227 | 2.41 min |
| fast, reset stage | 6.7, 9.8 | 36.2 | 19.0 | 5.7 | -1.2, 4.3, 9.2 | 10.4 (4.9 to 16.6) | 119 to 135 | 3.48 min |
| typical, sharper edges | 18.0, 6.2 | 36.5 | 28.5 | 5.0 | -0.4, 8.7, 18.0 | 18.3 (12.8 to 25.8) | 147 to 160 | 2.76 min |
| slow, sharper edges | 25.4, 6.3 | 44.2 | 34.3 | 6.3 | -1.0, 12.4, 25.4 | 26.3 (20.9 to 30.6) | 199 to 216 | 2.64 min |
| fast, sharper edges | 11.0, 7.3 | 32.8 | 21.7 | 3.8 | -0.6, 5.9, 11.9 | 12.4 (6.8 to 20.3) | 111 to 120 | 2.83 min |

The row static_phase_error is now met at every corner, with 5.8 ps to spare at slow. The spread fell by about 40% at every corner. The pump's own terms at vdd/2 (about 4 ps sigma at typical) were not changed, so the PFD's share is now near 3 ps. The sign of the largest offset is now the same in every sample, always at vdd - 0.30 V, so the mean rather than the spread sets the margin.

The window-dependent part grew. High minus low went from 16.5 to 26.3 ps at slow and from 12.8 to 18.3 ps at typical, against its 12 ps budget, while the overlap in lock stayed about the same. An intermediate PFD with a 0.9 um gate nmos (upb rising about 3 ps later at the end of the pulse) gave 48.6 ps at slow, and one with a wider t inverter (1.8/3.6 um), a 1.1 um gate nmos and a 209 ps reset width at slow gave 54.4 ps at slow, with means 4 and 10 ps higher than the final one. So the offset at the top of the window follows the up/upb and dn/dnb timing at the switches, and the sharper edges may add charge there. This was not traced further. The pump mirrors were not resized, because the random part is now inside its budget and the systematic part is what remains.

## Dummy error and the window-dependent offset

Each common node carries about 130 fF, mostly the drain of the large source or sink and the two switches. A difference between dummy and vcp is charged onto it at every switch edge, so each mV of dummy error moves the static offset by about 0.66 ps. Without mismatch (the bench's hold run by hand with mm_ok=0 on every device) the bench gives at typical -0.5, 8.3 and 15.9 ps at the three points with dummy errors of 8.6, 10.7 and 16.8 mV, and most of the spread across the window is that term.

The first buffer's error is a gain error more than an offset. Swept alone in DC as a follower, from an ideal 20 uA reference, it gives +7.6, -2.4 and -13.3 mV at 0.3 V, 0.6 V and 0.9 V (typical), because its 1 um mirrors see vdd - vout and vout at the output while their diodes see one gate voltage. In lock the UP/DN mismatch current that the idle side steers onto dummy adds to it, and with mismatch the error in the quiet part of the cycle reaches 37 to 39 mV.

We tried a separate follower (charge_pump_buffer) with 40 uA tails and 2 um mirrors. Alone in DC it gives +4.2, -2.0 and -9.7 mV at typical, but -13.0 mV at 0.84 V at slow, where only the nmos pair works and its mirror runs out of headroom. On the pump bench it brought the dummy error in lock to 7.4 to 19.6 mV over all samples and corners and the mean window-dependent offset to 12.6 ps (typical), 22.5 ps (slow) and 8.1 ps (fast). A 4 um mirror cut the DC error by another 2 mV but took over ten cycles to recover from a lone pulse. An nmos pair three times as wide made the error at the top of the window at slow worse, and doubling its tail current as well made it worse again.

The chip does not use that follower. With it the whole chip's operating point in the loop bench failed at typical (`signoff sim signoff/chivel.toml loop --corner typical`): gmin and source stepping failed on the held operating point, and the first pre-run stopped with timestep too small at xchip.xbias.enb, as at the fast corner. On that held operating point alone, without the transient fallback, source stepping finished in 14 s with the first buffer and was still running after 3.5 minutes with the follower. So `cells/charge_pump.sp` keeps the first buffer, and every figure above is with it.

Without mismatch at slow the offsets are 0.4, 12.7 and 25.0 ps with the first buffer and 1.1, 10.6 and 24.1 ps with the follower, whose dummy error was 3.4 mV at 0.30 V and 14.3 mV at 0.84 V. The DC sweep of `benches/pump_tb.sp` at slow gives an UP/DN mismatch of -0.2% at 0.30 V and -1.5% at vdd - 0.30 V, which is worth about 4 ps over the 285 ps overlap. With about 12 ps from the dummy, some 8 ps of the window-dependent offset at slow are not traced yet. The steering edges of the pmos switches near vdd - 0.30 V at 1.14 V are the next thing to look at.

## Reference spur

The spur bench (`benches/spur.py`, signoff bench `spur`) holds the same PFD, pump and filter in lock at the three points with the pump bench's servo, and takes the fref component of vctrl over the last two cycles after removing the drift between their ends. Ko at each point is the slope over +/- 50 mV of a tuning curve of band 6 (the lock band at every corner on the vco bench), run on the oscillator bench's deck. The spur is 20 log10(Ko V / (2 fref)), narrow-band FM at the oscillator. Results of `signoff sim signoff/chivel.toml spur -j 1` on the schematic, without mismatch:

| corner | fref ripple on vctrl, low, mid, high | Ko, low, mid, high | spur, low, mid, high | spur_dbc | CPU |
|---|---|---|---|---|---|
| typical | 37.7, 36.9, 49.5 uV | 445, 575, 235 MHz/V | -87.5, -85.5, -90.7 dBc | -85.5 dBc | 0.88 min |
| slow | 33.3, 36.7, 50.8 uV | 413, 562, 389 MHz/V | -89.3, -85.8, -86.1 dBc | -85.8 dBc | 0.89 min |
| fast | 35.3, 36.8, 50.3 uV | 474, 589, 104 MHz/V | -87.6, -85.3, -97.7 dBc | -85.3 dBc | 0.96 min |

The spur is 40 dB inside its limit, so the dummy error that the pump leaves does not matter to it. The oscillator's own 12.8 GHz current on vctrl is not in this bench.


## Class AB dummy buffer

The dummy node is now held by charge_pump_buffer, a two-stage follower with a class AB output. The replica loop keeps charge_pump_amp, whose output only has to trim gate_up.

The input stage keeps the complementary pairs of charge_pump_amp, with 30 uA tails mirrored from icp_ref and pbias. Its four mirror outputs are split. The two that source current go to gate_p and the two that sink go to gate_n, and each pair's signal moves both nodes the same way. A floating pair between the two gates (xmfn, xmfp) is biased from two stacks of 10 uA, each a replica of one output device over one floating device. At rest each output gate then sits one replica Vgs from its rail, so the output devices idle at about three times the stack current and scale with icp_ref. A large error pulls one gate towards its rail and the floating pair drags the other along, so one output device turns off while the other carries what the dummy node needs. The output devices (48/0.5 um pmos, 16/0.5 um nmos) source or sink 260 uA at 0.30 V from either rail. Miller capacitors of 0.5 pF go from the output to each gate, each with 6 kohm of rppd in series, which moves the right half plane zero into the left half plane and adds about 30 degrees of phase margin. The dummy capacitor stays at 1 pF.

The buffer's mirrors gain about 10% of current over 0.4 V of drain voltage at 5 uA, even at L = 4 um, so a plain fold left 4 to 5 mV of systematic offset. A second diode in the nmos-pair fold (xmn7b) holds the fold device's drain near the voltage that its own diode sees. The pmos-pair fold first had the same (xmp15b in its own well) and now has a cascode instead (see the cold crossing below). The output gates idle close to the diode voltages of the direct mirrors.

The chip's held operating point converged with the new buffer on the first try, with the nodesets that `benches/loop.py` already puts on dummy and replica at vlock. The loop bench at typical (`signoff sim signoff/chivel.toml loop --corner typical`, schematic, 15.1 CPU minutes, run with a 2 pF dummy capacitor and 0.5 pF Miller capacitors without other changes) gave lock_typical 3.75 ps, power 18.27 mW and model_agreement 5.5%. The settle bench with the final buffer (`signoff sim signoff/chivel.toml settle --corner typical`, schematic, 6.6 CPU minutes for both references) acquired from a 1 ns start and ended at 1.52 ps (200 MHz) and 2.35 ps (193.75 MHz, rate set), settling in 0.353 and 0.364 us. Its deck and the pump bench's, which force vcp with `.ic`, converge without a nodeset on dummy.

### Buffer alone

The buffer was run by hand as a follower on the schematic from an ideal reference scaled as icp_ref is (20 uA, 16.9 uA at slow, 23.6 uA at fast), with 1.05 pF on its output for the dummy capacitor, the switch drains and wiring. The loop gain was taken with the feedback input driven apart through 1 kH and 1 F.

| corner | offset at 0.30 V, vdd/2, vdd - 0.30 V | output idle current | buffer supply | largest error with 260 uA sunk or sourced | crossover | phase margin |
|---|---|---|---|---|---|---|
| typical | 4.8, 1.0, -0.3 mV | 39 to 59 uA | 148 to 170 uA | 12.2 mV | 35 to 58 MHz | 66 to 81 deg |
| slow | 5.2, 0.5, -1.5 mV | 33 to 47 uA | 124 to 139 uA | 16.5 mV | 21 to 32 MHz | 71 to 80 deg |
| fast | 2.2, 0.2, 0.4 mV | 47 to 76 uA | 184 to 217 uA | 7.7 mV | 60 to 102 MHz | 52 to 77 deg |
| ss, 1.14 V, -40 C | 19.3, 2.9, -1.9 mV | 30 to 41 uA | 114 to 134 uA | 25.7 mV | 29 to 62 MHz | 65 to 81 deg |
| ff, 1.14 V, 125 C | -1.6, -3.3, -3.4 mV | 44 to 61 uA | 165 to 186 uA | 9.0 mV | 32 to 44 MHz | 66 to 76 deg |

The crossings are run with typical passives and the 20 uA reference. At ss, 1.14 V and -40 C the stacked diode xmp15b leaves the fold device xmn14 with too little drain voltage, so the offset at 0.30 V grows to 19 mV, where only the pmos pair works.

### Pump bench

Results of `signoff sim signoff/chivel.toml pump --corner CORNER --samples 10 -j 1` on the schematic, ten mismatch samples a corner, with the PFD of this branch. Offsets are fb minus ref in ps. The row figure is the mean plus three sigma of the signed largest offset of each sample.

| corner | static_phase_error mean, sigma | row figure | offset low, mid, high (mean) | high - low (mean, range) | dummy_error_mv | reset_width_ps | cpu_minutes, ten runs |
|---|---|---|---|---|---|---|---|
| typical, before | 10.3, 12.5 | 47.9 | -1.7, 7.0, 12.2 | 13.8 (4.1 to 22.4) | 13.7 to 29.3 | 150.6 to 160.5 | 2.40 (0.23 to 0.25) |
| typical, after | 4.8, 6.3 | 23.7 | -0.1, 5.3, 5.8 | 5.9 (3.3 to 9.6) | 1.7 to 8.9 | 150.8 to 160.2 | 2.01 (0.19 to 0.21) |
| slow, before | 14.3, 17.2 | 65.7 | -2.7, 10.0, 18.8 | 21.5 (14.4 to 27.4) | 10.8 to 27.3 | 203.5 to 217.2 | 2.70 (0.24 to 0.31) |
| slow, after | 9.1, 9.6 | 38.1 | -2.2, 7.4, 11.5 | 13.7 (10.9 to 17.3) | 2.7 to 9.6 | 203.1 to 217.2 | 2.43 (0.20 to 0.33) |
| fast, before | 6.7, 9.7 | 35.6 | -1.8, 4.6, 7.6 | 9.5 (1.0 to 17.2) | 14.3 to 29.9 | 114.7 to 121.7 | 2.79 (0.24 to 0.41) |
| fast, after | 3.5, 4.3 | 16.4 | 0.4, 3.8, 3.1 | 2.7 (0.6 to 6.3) | 2.7 to 6.3 | 114.6 to 121.7 | 2.38 (0.21 to 0.31) |

The dummy node now stays within 10 mV of vcp in lock in every sample at every corner. On this branch the slow corner had missed the row static_phase_error before the change (65.7 ps), because the sign of the largest offset changed from sample to sample.

With the new buffer the bench was first run with its eight held cycles, and the ten runs at typical took 3.62 CPU minutes against 2.40 before. The hold was cut to six cycles (`CYCLES` in `model/pump.py`). In that comparison the offsets of the six-cycle run agreed with those of the eight-cycle run within 0.3 ps in every sample, and settle_ps stayed below 0.9 ps against the bench's 3 ps limit.

### Acquisition

`benches/pump_acquire_tb.sp` now gives each loop its own bias cell, so Icp follows the corner, and takes a rate parameter. It prints the largest cycle mean of dummy minus vcp over cycles 1 to 19 (dummy_mean_mv) and the largest excursion with the pulses included (dummy_peak_mv). We ran it by hand on the schematic, with the corner's model sections, supply and temperature written into a copy of the deck, at 200 MHz in every case. The first buffer was run on the same deck for the figures before.

| corner | buffer | largest cycle mean of dummy - vcp | from the second cycle | largest excursion | charge a cycle, up, dn |
|---|---|---|---|---|---|
| typical | first | 470 mV | 470 mV | 608 mV | 163 to 174, -157 to -177 fC |
| typical | class AB | 44 mV | 32 mV | 197 mV | 184 to 203, -188 to -192 fC |
| slow | first | 468 mV | 468 mV | 572 mV | 129 to 146, -132 to -152 fC |
| slow | class AB | 58 mV | 46 mV | 170 mV | 153 to 162, -160 to -164 fC |
| fast, rate set | first | 471 mV | 471 mV | 672 mV | 212 to 227, -199 to -216 fC |
| fast, rate set | class AB | 47 mV | 35 mV | 311 mV | 239 to 271, -233 to -245 fC |

The target of 50 mV is met at typical and at fast with rate, and missed at slow by 8 mV in the first measured cycle. Most of the remaining error is set by vcp itself. A 1 ns pulse lifts vcp by 100 to 130 mV through R1 and C2 within the pulse, and the follower slews back at the rate that the first stage's current gives the Miller capacitors. The first measured cycle, the second pulse after enable, is the worst.

On `benches/pump_dummy_tb.sp` at typical (by hand, schematic, 7.9 CPU minutes) the quiet-window error of dummy is now 5.3, 1.6 and 1.1 mV at 0 ps, 18.5, 14.9 and 14.5 mV at 100 ps and 107, 115 and 107 mV at 700 ps (worst sign, starts at 0.3 V, 0.66 V and vdd - 0.3 V). With the first buffer it was 8.8, 11.1 and 12.3 mV, 54.2, 54.5 and 54.7 mV, and 291, 383 and 317 mV.

### Attempts that did not work

- 10 uA tails with 1.5 pF Miller capacitors and no series resistor. The loop crossed at 8 MHz and the follower slewed at about 7 mV/ns, so under the acquisition pulses the cycle mean of dummy minus vcp reached -163 mV at typical. With 0.5 pF and no resistor the phase margin was 44 degrees.
- 20 uA tails, 0.5 pF and 6 kohm. The cycle mean reached 57 mV at typical with 1 pF or 2 pF on dummy.
- 30 uA tails, 0.5 pF and 2 pF on dummy. This met the acquisition at typical (37 mV) and fast with rate (41 mV), but the phase margin at fast in mid-window was 43 degrees, and a 3 pF dummy capacitor raised the error at slow from 71 to 82 mV. Its pump bench figures agree with the final ones within 0.2 ps and 0.3 mV in the means.
- 0.6 pF Miller capacitors with 1 pF on dummy gave at least 61 degrees everywhere, but the acquisition error rose to 51 mV at typical and 53 mV at fast with rate.
- 0.3 pF Miller capacitors with 10 or 14 kohm. The crossover rose to 80 to 150 MHz and the phase margin fell to 24 degrees, and below zero at fast.
- Without the second fold diodes the buffer alone had -4 to -5 mV of systematic offset over most of the window.

## Window-dependent offset after the buffer change

Better tracking took the mean high-minus-low offset from 13.8 to 5.9 ps at typical and from 9.5 to 2.7 ps at fast, inside the 12 ps budget. At slow it went from 21.5 to 13.7 ps and still misses by 1.7 ps.

To see where the charge goes at slow, we reran the bench's three hold decks of sample 1 by hand without mismatch (models without the mismatch sections), with zero-volt sources in series with the two switches on vcp and the switch drives, common nodes and dummy saved. The servo left offsets of -1.0, 8.5 and 12.8 ps at 0.30 V, 0.57 V and 0.84 V, so the window dependence is systematic. The table takes the last held cycle, in which the net charge is below 0.1 fC.

| vcp | fb - ref at zero charge | up, dn width | UP, DN charge | UP, DN charge per ps of width | dummy - vcp | com_dn at rest, lowest |
|---|---|---|---|---|---|---|
| 0.30 V | -1.2 ps | 214.0, 214.2 ps | 33.7, 33.8 fC | 0.158, 0.158 fC/ps | 4.9 mV | 0.23, 0.17 V |
| 0.57 V | 8.6 ps | 219.4, 209.3 ps | 35.8, 35.9 fC | 0.163, 0.171 fC/ps | 0.1 mV | 0.36, 0.23 V |
| 0.84 V | 12.9 ps | 222.1, 207.6 ps | 36.1, 36.2 fC | 0.163, 0.174 fC/ps | -2.0 mV | 0.39, 0.25 V |

The dummy error is now a few mV, worth at most about 4 ps at the 0.66 ps per mV found above, and it falls from the bottom of the window to the top. The charge that the DN switch passes for each ps of dn width grows by 10% from the bottom to the top of the window, while the UP switch's grows by 3%. The DC mismatch of the sources (-0.2% at 0.30 V and -1.5% at vdd - 0.30 V on `benches/pump_tb.sp` at slow) accounts for about 3 ps. The rest comes with the DN switch. At 0.30 V the nmos switch on vcp runs in triode with com_dn at 0.23 V, near the sink's own saturation edge. At 0.84 V it runs saturated, com_dn idles at 0.39 V and dips to 0.25 V at each edge. The dip discharges about 130 fF, and the sink current that recharges it afterwards is drawn through whichever switch is on. The gate edges also couple 20 to 60 uA through each switch's gate-drain capacitance for a few tens of ps, seen as a reversed switch current at the start of every pulse. The saved waveforms therefore point to edge charge of the nmos steering pair, which depends on its operating region, and not to the dummy. We did not separate the dip from the gate coupling. A smaller com_dn excursion (a slower dn_off fall, or a wider sink with more headroom) is the next thing to try. It was not changed here.

## Bench cost of the pump and spur benches

The pump bench now prints the CPU minutes of each hold (cpu_hold_low_minutes and so on), and the spur bench those of its tuning curve and of its three holds (cpu_curve_minutes, cpu_hold_minutes). Every hold costs about the same, 0.06 to 0.10 CPU minutes.

Within one hold, most of the time goes to the transient. We ran the mid-window hold of sample 1 at typical by hand (deck of the pump bench on commit 8183664, schematic). It spent about 0.5 s reading the netlist and 0.4 s on the operating point (418 Newton iterations, 317 of them in gmin stepping). The 30 ns transient took about 3.5 s, with 1045 accepted and 223 rejected time points and 4172 iterations. Of the roughly 190 points in each reference cycle, about 90 fall in the nanosecond around the rising clock edges and the pump pulses, about 55 around the falling clock edges, and the rest at the 100 ps cap. The spur bench spends about 80% of its time on the band 6 curve (0.79 to 0.82 of 1.0 CPU minutes at each corner). That curve is the oscillator bench's whole-window run in `model/oscillator.py`, which the vco, model, loop and settle benches share, so it was not changed here.

Neither bench was made cheaper. Their figures before and after this work are equal at every corner (`signoff sim -j 2 signoff/chivel.toml pump --corner CORNER`, ten samples, and `signoff sim -j 1 signoff/chivel.toml spur --corner CORNER`, schematic, on commits 8183664 and d51eaa2):

| corner | static_phase_error (3 sigma) | spur_dbc | pump cpu_minutes, ten runs, two sessions | spur cpu_minutes, two sessions |
|---|---|---|---|---|
| typical | -16.81 to 25.96 ps | -90.13 | 2.24, 2.14 | 1.02, 1.00 |
| slow | -24.28 to 32.12 ps | -91.29 | 2.35, 2.08 | 1.03, 1.00 |
| fast | -17.95 to 21.15 ps | -88.51 | 2.38, 2.21 | 1.04, 1.03 |

The same code gave up to 12% less CPU in its second session, so the CPU minutes of one run say little about a change below that size. The time points and Newton iterations are the steadier measure.

Two changes were tried and not kept:

- **Five held cycles in place of six.** This cuts the time points of the thirty holds by 17% (31647 to 26360 at typical) and the Newton iterations of the sample deck above by 15%. It moves the figures, though. The row figure moved by up to 0.17, 0.16 and 0.52 ps in a sample and a point's offset by up to 0.34, 0.16 and 0.80 ps (typical, slow, fast). The 3 sigma bounds became -16.81 to 25.95, -24.17 to 31.91 and -17.95 to 21.23 ps. The largest settle_ps at fast rose from 1.98 to 2.34 ps against the 3 ps gate. At fast the zero-charge offset of some holds alternates by about 2 ps from cycle to cycle (sample 10 at vdd - 0.30 V: -6.35, -4.01, -5.93 and -3.95 ps in cycles 2 to 5 of the six-cycle run), so the mean over three cycles depends on which three are read. These runs (`signoff sim -j 2 signoff/chivel.toml pump --corner CORNER`, schematic) called `hold` with five cycles, on top of commit c209774.
- **Skipping ngspice's plain Newton attempt on the operating point** (`.option noopiter`). Plain Newton fails on every hold's operating point at every corner, and ngspice then starts gmin stepping from the same guess, so the waveforms came out the same to the bit. It saves 100 of about 4600 iterations in a hold, and the side-by-side run at typical took 2.29 against 2.24 CPU minutes, so it was not worth a line of the deck.

The spur's holds would move by 0.04 dB with five cycles (typical, read from the six-cycle waveforms), but the spur bench was not run that way.

## DN switch drivers

The DN steering pair is nmos, so its drivers set whether the pair makes or breaks first. We measured each driver's pull-down and pull-up current with its output held at vdd/2 and the inputs at the rails (DC, typical). The UP drivers give a pull-down to pull-up ratio of 2.43 (NAND, up_off) and 2.07 (NOR, up_on), so the pmos pair makes before it breaks. The DN drivers gave 1.23 (NAND, dn_off) and 1.05 (NOR, dn_on), so both DN gates crossed near mid-swing, below com_dn + Vth at the top of the window. At slow with vcp at 0.84 V, com_dn rests at 0.385 V and dipped by 130 mV at the start of every dn pulse and by 109 mV at its end.

We first gave DN the mirror of UP's ratio (pull-up 2.2 times the pull-down), so that the nmos pair makes before it breaks. That halved the dip, but it nearly doubled the window-dependent offset. Ratios in the other direction flattened it. Commit f8ca3c6 made the DN drivers pull down about 1.5 times harder than they pull up (1.63 for dn_off, 1.39 for dn_on), so that the nmos pair breaks before it makes:

| driver | nmos | pmos |
|---|---|---|
| dn_off (NAND of dn and en) | 2 um, two in series | 1.5 um each, was 2 um |
| dn_on (NOR of dnb and en_b) | 1 um each | 3 um, two in series, was 4 um |

That change was taken back in commit a81be7f, and the chip keeps the old drivers. It lowered the window-dependent offset and static_phase_error at every corner, but on the loop bench at typical it raised loop_gain_ratio from 1.032 to 1.132, against a window of 0.85 to 1.15 (see the table at the end of this section).

The charge that DN takes from vcp is Icp times the time from the moment dn_off opens to the moment dn_on opens. While both switches are open the sink discharges com_dn, and the switch that closes next puts that charge back, so the charge drawn in the first gap comes from vcp and that drawn in the second from dummy. Both instants are falling gates crossing com_dn + Vth. When com_dn moves across the window both instants move by nearly the same amount, and the DN charge stays put. With make before break the current divides between the two switches during each overlap, and the split depends on whether the switch on vcp is in triode (0.30 V) or saturated (0.84 V). With those sizes the load on dn fell from 4 to 3.5 um of gate and the load on dnb from 5 to 4 um.

Each driver variant was run on the pump bench without mismatch (`signoff sim signoff/chivel.toml pump --corner CORNER --samples 0`, schematic, the cell of commit f8ca3c6 with only the four DN driver sizes changed, and the replica resistor where the table says so). Offsets are fb minus ref at 0.30 V, vdd/2 and vdd - 0.30 V, and the window term is high minus low, in ps.

| DN drivers (NAND n/p, NOR n/p, um) | pull-down / pull-up | typical | slow | fast | window typical, slow, fast |
|---|---|---|---|---|---|
| 2/2, 1/4 (commit d6826d1, kept) | 1.23, 1.05 | 1.1, 6.6, 6.9 | 1.8, 7.7, 9.8 | 0.3, 4.2, 4.0 | 5.8, 8.0, 3.7 |
| 1/3, 0.5/4.5 (mirror of UP) | 0.39, 0.44 | 1.5, 10.7, 12.5 | 6.7, 14.9, 18.1 | -1.3, 5.9, 6.9 | 11.1, 11.4, 8.2 |
| 1.5/2.5, 0.75/4.25 | 0.72, 0.72 | 2.5, 9.0, 9.6 | 5.6, 12.2, 14.4 | -0.2, 5.3, 5.4 | 7.1, 8.8, 5.6 |
| 2/1.75, 1/3.5 (with the replica resistor) | 1.41, 1.20 | 0.3, 4.6, 4.5 | -1.5, 4.4, 5.7 | -0.9, 2.8, 2.6 | 4.2, 7.2, 3.5 |
| 2/1.5, 1/3 (f8ca3c6) | 1.63, 1.39 | -1.4, 1.8, 1.7 | -6.3, -0.6, 0.6 | -1.5, 1.1, 0.6 | 3.1, 6.9, 2.1 |
| 2/1.25, 1/2.5 | 1.95, 1.66 | -4.1, -1.3, -2.9 | -14.4, -8.3, -7.5 | -2.6, -0.9, -2.0 | 1.2, 6.9, 0.6 |
| 2/1, 1/2 (UP's own ratio) | 2.43, 2.07 | -8.8, -8.6, -10.2 | -26.6, -20.9, -19.9 | -4.4, -4.4, -6.6 | -1.4, 6.7, -2.2 |

Stronger pull-downs flatten the window term but shift every offset negative, by 27 ps at slow and 0.30 V with UP's ratio. The sizes of f8ca3c6 put the slow offsets on both sides of zero. The 1.41/1.20 variant centres slow a little better but gives back about 1 ps of window at every corner.

com_dn at slow, read from the hold decks of the same runs rerun by hand with the pump's nodes written:

| DN drivers | vcp | com_dn at rest | lowest at dn rising | lowest at dn falling |
|---|---|---|---|---|
| d6826d1 | 0.84 V | 0.385 V | -130 mV | -109 mV |
| mirror of UP | 0.84 V | 0.385 V | -71 mV (and +58 mV while both switches are on) | -66 mV |
| f8ca3c6 | 0.84 V | 0.385 V | -153 mV | -152 mV |
| d6826d1 | 0.30 V | 0.233 V | -57 mV | -51 mV |
| mirror of UP | 0.30 V | 0.233 V | -26 mV | -24 mV |
| f8ca3c6 | 0.30 V | 0.233 V | -68 mV | -68 mV |

The dip is larger with the drivers of f8ca3c6 and the window term is smaller, so the dip by itself does not set the window-dependent offset.

Under the long pulses of `benches/pump_acquire_tb.sp` (by hand, schematic, corner copies of the deck), the largest cycle mean of dummy - vcp moved from 44.3 to 44.7 mV at typical and from 58.4 to 59.2 mV at slow with the cell of 42f98f8 against that of d6826d1, and the ends of the charge per cycle moved by at most 3 fC. With the final cell it reads 44.3 and 58.3 mV. That row stays open as before.

### Pump bench

Results of `signoff sim signoff/chivel.toml pump --corner CORNER` on the schematic, ten mismatch samples a corner, one corner at a time. "Before" is the CI run on d6826d1 (/work/ci-d6826d1/pump). "DN drivers" is commit f8ca3c6, "DN and resistor" adds the replica resistor (commit 42f98f8), and "final" is the chip as kept, with the old DN drivers and the resistor (commit a81be7f). The window term is the mean over the ten samples of offset_high_ps minus offset_low_ps, each sample's pair taken from its own command.log. Offsets are in ps.

| corner | run | static_phase_error, 3 sigma bounds | offset low, mid, high (mean) | window term, mean (range) | reset_width_ps | dummy_error_mv | settle_ps, largest | cpu_minutes, ten runs |
|---|---|---|---|---|---|---|---|---|
| typical | before | -16.81 to 25.96 | -0.02, 5.26, 5.46 | 5.48 (2.47 to 8.21) | 142.0 to 155.7 | 2.83 to 8.18 | 1.04 | 2.20 |
| typical | DN drivers | -20.55 to 18.26 | -3.09, 0.37, 0.03 | 3.12 (0.61 to 5.25) | 141.9 to 157.7 | 3.01 to 8.27 | 0.79 | 2.62 |
| typical | DN and resistor | -20.74 to 19.20 | -3.18, 0.32, 0.56 | 3.74 (0.12 to 6.42) | 142.0 to 157.2 | 2.50 to 8.54 | 1.33 | 2.68 |
| typical | final | -18.13 to 27.71 | 0.02, 5.28, 5.96 | 5.94 (2.52 to 9.36) | 141.7 to 155.5 | 2.43 to 8.54 | 1.42 | 2.25 |
| slow | before | -24.28 to 32.12 | -0.28, 5.80, 7.35 | 7.63 (4.70 to 10.64) | 155.7 to 170.6 | 3.13 to 8.77 | 0.57 | 2.21 |
| slow | DN drivers | -30.06 to 16.22 | -8.63, -2.82, -1.88 | 6.76 (4.72 to 9.04) | 154.5 to 174.2 | 3.30 to 9.13 | 0.26 | 2.32 |
| slow | DN and resistor | -30.68 to 17.39 | -8.56, -2.84, -1.36 | 7.20 (4.62 to 11.12) | 155.3 to 174.5 | 3.74 to 9.36 | 0.44 | 2.88 |
| slow | final | -20.45 to 32.49 | -0.19, 5.84, 7.92 | 8.11 (4.82 to 12.54) | 156.2 to 170.3 | 3.36 to 9.00 | 0.58 | 2.19 |
| fast | before | -17.95 to 21.15 | -0.75, 3.23, 3.03 | 3.78 (0.45 to 6.56) | 124.6 to 135.4 | 1.20 to 5.31 | 1.98 | 2.45 |
| fast | DN drivers | -19.20 to 15.83 | -2.42, 0.38, -0.66 | 1.76 (-1.59 to 4.53) | 123.6 to 137.2 | 1.26 to 5.59 | 1.68 | 2.91 |
| fast | DN and resistor | -18.02 to 14.77 | -2.40, 0.27, -0.44 | 1.96 (-1.80 to 5.71) | 124.8 to 136.5 | 1.30 to 6.00 | 1.82 | 2.57 |
| fast | final | -16.30 to 21.41 | -0.81, 3.20, 3.40 | 4.22 (0.45 to 7.60) | 124.3 to 135.2 | 1.67 to 5.66 | 2.73 | 2.63 |

With the drivers of f8ca3c6 the window term fell at every corner and the largest bound of static_phase_error fell from 25.96, 32.12 and 21.15 ps to 20.74, 30.68 and 18.02 ps. As kept, the window term is 5.94, 8.11 and 4.22 ps, within its 12 ps budget at every corner, and the largest bounds are 27.71, 32.49 and 21.41 ps. Against d6826d1 the resistor moved the mean offsets by at most 0.6 ps and the typical bound by 1.75 ps. One slow sample reads 12.54 ps of window term, above the budget, while the mean is what the budget is judged on. settle_ps in fast sample 10 rose from 1.98 to 2.73 ps against the bench's 3 ps gate. That hold alternates by about 2.5 ps from cycle to cycle at vdd - 0.30 V (-1.25, -3.98 and -1.47 ps over its last three cycles), as it did before. Note that the window terms before were already inside 12 ps on d6826d1 (the 13.7 ps at slow came from the PFD with the old reset). The CPU minutes were taken while other simulations shared the machine, and a session-to-session spread of 12% was seen before on the same code.

### Closed loop

The loop bench at typical (`signoff sim signoff/chivel.toml loop --corner typical`, schematic with the extracted divider, 40 cycles) was run with the drivers of f8ca3c6 and the resistor (commit 42f98f8), and with the resistor alone (the netlist of commit a81be7f, run before its comments were written):

| figure | d6826d1 (CI) | DN drivers and resistor | resistor alone (final) |
|---|---|---|---|
| lock_typical (phase_error_ps) | 18.29 | 24.46 | 18.55 |
| step_error_pct | 4.08 | 9.23 | 3.87 |
| loop_gain_ratio | 1.032 | 1.132 | 1.032 |
| loop_gain_ratio_ko70, ko130 | 1.475, 0.794 | 1.617, 0.871 | 1.475, 0.794 |
| frequency error at the step | -88.6 ppm | -43.1 ppm | -90.9 ppm |
| power_mw | 17.289 | 17.287 | 17.289 |
| cpu_minutes | 13.98 | 15.01 | 14.47 |

With the drivers of f8ca3c6 the transistor loop came down from the 120 ps step faster than the model fitted from the same blocks (1.9 against 12.2 ps at cycle 18) and overshot further (-24.5 against -21.7 ps), so loop_gain_ratio rose by 10% to within 0.02 of its bound. The model bench's Icp and Td did not move, so the model did not see it. We took the drivers back rather than risk the slow corner, whose 40-cycle fit read 1.094 before. The cause was not traced. The charge per cycle at fixed offsets of -50 to +30 ps (the pump bench's deck at typical without the servo, five cycles) gave an average slope of 229 uA with the cell of d6826d1 and 228 uA with that of 42f98f8, and those runs had not settled well enough to show a 10% difference within a smaller span.

## Replica loop phase margin

gate_up carries the gates of every pmos mirror, about 5 pF, on one 20 uA diode, which puts a pole at 5 to 7 MHz. The loop's dominant pole is the 2 pF replica capacitor, and with it alone the loop crossed at 5 to 11 MHz, right on top of that pole.

`benches/pump_replica_tb.sp` measures the loop gain. The bias cell feeds the pump, the switches rest on dummy, and vcp is a source at 0.30 V, vdd/2 and vdd - 0.30 V in turn. The testbench reads a copy of the cell in which the amplifier takes the replica midpoint through a zero-volt source (vrepsense, inserted by `make replica-probe`, so that the cell itself carries no test source), and gives that source an AC value of 1 V. Since the amplifier input is a gate, this voltage injection reads the loop gain within a few percent, and the DC point is untouched. The loop gain is -v(replica)/v(replica_sense). The figures are from commit 42f98f8 and from the same cell without the resistor. Its DN drivers do not enter here, because the switches rest. The testbench was run by hand on the schematic from the worktree root, with a copy of the deck for each corner that had its model sections, supply and temperature changed (a few seconds a corner).

| corner | vcp | replica - vcp at DC | DC loop gain | 2 pF alone: unity gain, margin | with 6 kohm: unity gain, margin, gain margin |
|---|---|---|---|---|---|
| typical | 0.30 V | 21.2 mV | 26.9 dB | 6.70 MHz, 39.2 deg | 7.09 MHz, 65.0 deg, 27.1 dB |
| typical | 0.60 V | 12.2 mV | 40.0 dB | 7.62 MHz, 32.9 deg | 8.38 MHz, 61.9 deg, 24.5 dB |
| typical | 0.90 V | 12.9 mV | 20.6 dB | 4.93 MHz, 52.2 deg | 5.00 MHz, 71.6 deg, 30.6 dB |
| slow | 0.30 V | 22.1 mV | 23.1 dB | 4.68 MHz, 45.6 deg | 4.84 MHz, 68.2 deg, 29.0 dB |
| slow | 0.57 V | 13.2 mV | 38.5 dB | 5.10 MHz, 38.7 deg | 5.46 MHz, 63.3 deg, 27.0 dB |
| slow | 0.84 V | 7.9 mV | 13.9 dB | 3.11 MHz, 65.4 deg | 3.04 MHz, 80.9 deg, 33.0 dB |
| fast | 0.30 V | 22.7 mV | 27.5 dB | 9.45 MHz, 33.8 deg | 10.15 MHz, 62.5 deg, 25.2 dB |
| fast | 0.63 V | 12.7 mV | 39.4 dB | 10.87 MHz, 27.5 deg | 12.22 MHz, 60.0 deg, 22.4 dB |
| fast | 0.96 V | 15.3 mV | 24.9 dB | 7.30 MHz, 43.7 deg | 7.58 MHz, 66.4 deg, 28.2 dB |

Mid-window is the worst point at every corner, because the amplifier's gain is highest there. We tried two ways to reach 45 degrees, each at every corner and point:

- A larger replica capacitor. At 4 pF (51.6 um square) the worst margin was 41.1 degrees (fast, mid-window). At 6 pF (63.2 um square) it was 49.9 degrees, for 4000 um2 of MIM.
- A resistor in series with the 2 pF, which puts a zero under the crossing. 2, 4, 6 and 10 kohm of rppd gave worst margins of 39.9, 50.6, 60.0 and 72.8 degrees, while the crossing at fast rose from 11.0 to 14.9 MHz.

The chip keeps 6 kohm (rppd, 1 by 23.2 um, as in the dummy buffer's zero), which gives at least 60.0 degrees with a zero near 13 MHz.

A lower-impedance diode on gate_up was not tried, because it would cost 20 uA and lower the DC loop gain, which already leaves the replica midpoint up to 23 mV from vcp at the window ends.

As a check on the AC method, a 1 mV step was put on vrepsense in a transient at fast and 0.63 V. The replica midpoint overshot its final value by 46% with the 2 pF alone and by 13% with the resistor, which is what 28 and 60 degrees of margin predict.

The resistor does not move the DC point, and it moved the mean offsets on the pump bench above by at most 0.6 ps. Without mismatch (`--samples 0`) the pump bench's offsets with no resistor, 4 kohm, 6 kohm and the 6 pF capacitor alone agree within 0.45 ps at every corner and point.

## Current tail after a lone UP pulse

The model bench takes the sampling delay Td from a 5 ns timing run (`pump_timing` in `benches/model.py`). A 1 ns UP pulse from the bias cell, PFD and pump is put into vcp held by a source, and Td is the centroid of the current after the midpoint of the two input edges. The current keeps a tail of a few uA after the pulse, so Td depends on where the run stops.

We reran that deck by hand at typical (from the model bench run below, schematic) to 12 ns, with zero-volt meters in series with every pump terminal on vcp: the UP and DN switches, the replica capacitor, the amplifier input and the dummy buffer input. Currents are into vcp, in uA, less their level before the pulse:

| meter | 2.6 ns | 3.0 ns | 3.5 ns | 4.0 ns | 5.0 ns | 6.0 ns | 7.0 ns | 8.0 ns | 10.0 ns |
|---|---|---|---|---|---|---|---|---|---|
| all of vcp | 4.05 | 3.90 | 4.36 | 3.50 | 0.75 | -0.69 | -1.12 | -0.97 | -0.10 |
| dummy buffer input | 2.68 | 3.60 | 4.24 | 3.54 | 0.96 | -0.50 | -1.01 | -0.94 | -0.14 |
| replica capacitor | -0.04 | 0.24 | 0.12 | 0.00 | -0.16 | -0.17 | -0.11 | -0.04 | 0.03 |
| amplifier input | 0.12 | 0.06 | 0.00 | -0.04 | -0.05 | -0.02 | 0.00 | 0.01 | 0.01 |
| UP switch | 1.30 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| DN switch | -0.01 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

These figures are with the cell of d6826d1, and the final cell gives the same within 0.4 uA. The tail comes through the input of the dummy buffer. During the lone pulse the DN sink pulls its whole current from dummy, which falls 105 mV below vcp. It then swings 60 mV above at 5 ns and settles by about 10 ns. The gates of the buffer's input pairs sit on vcp while their sources follow dummy, so the gate capacitance carries the recovery into vcp. After 3 ns the replica loop and the switches carry at most 0.2 uA, in the old cell or the new one.

The tail carries little net charge, and its first moment pulls Td back once it has died away:

| run read to | 3.5 ns | 4.0 ns | 5.0 ns | 6.0 ns | 8.0 ns | 9.0 ns | 10.0 ns | 10.5 ns |
|---|---|---|---|---|---|---|---|---|
| Td, cell of d6826d1 | 284.1 ps | 303.2 ps | 329.3 ps | 327.2 ps | 274.4 ps | 249.0 ps | 237.4 ps | 237.0 ps |
| Td, final cell | 284.1 ps | 303.3 ps | 329.8 ps | 327.8 ps | 274.2 ps | 248.6 ps | 237.0 ps | 236.8 ps |
| Td, DN drivers of f8ca3c6 and resistor | 287.6 ps | 306.8 ps | 333.2 ps | 331.2 ps | 277.8 ps | 252.2 ps | 240.6 ps | 240.3 ps |

So the pump has no circuit fault here. The tail is the dummy buffer's large-signal recovery, which does not arise in lock, where both pulses last about one reset width. Td settles by 10 ns, before the sources' next edge at 11 ns, and the 5 ns run reads it about 90 ps long. At the model's 2.5 MHz crossing that is under 0.1 degree of phase margin.

The model bench at typical and 200 MHz (`signoff sim signoff/chivel.toml model --corner typical --at fref_mhz=200`, schematic) was run on commit 42f98f8 (1.34 CPU minutes) and with the final netlist of a81be7f (1.12 CPU minutes), against the CI run on d6826d1 (1.11 CPU minutes):

| figure | d6826d1 | DN drivers and resistor | final |
|---|---|---|---|
| delay_ps | 329.3 | 333.2 | 329.9 |
| icp_ua | 200.92 | 200.92 | 200.92 |
| unity_gain_mhz | 2.483 | 2.483 | 2.483 |
| bandwidth_mhz (least, most) | 3.198 (3.198, 4.423) | 3.198 (3.198, 4.424) | 3.198 (3.198, 4.423) |
| phase_margin_deg | 55.67 | 55.66 | 55.67 |
| phase_margin_lock_deg | 58.86 | 58.85 | 58.86 |
| lock_time_us | 7.510 | 7.510 | 7.510 |

Every other figure it prints is unchanged, apart from the CPU lines.

## Bias cell in benches/pump_tb.sp

`benches/pump_tb.sp` fed the pump's and the PFD's references from ideal 20 uA sources, so at slow and fast its Icp and reset width did not follow R and vdd as they do in the chip. Each PFD and pump copy and each of the two DC sweep pumps now has its own bias cell with diode loads on its oscillator and divider outputs, as in `benches/pump_acquire_tb.sp`. The bias cells run from the main supply, so the supply current of the mid-window copy no longer includes the two 20 uA references.

Results of the testbench before and after the change, both with the final pump cell (commit a81be7f), run by hand on the schematic with a copy of the deck for each corner (about 1.7 CPU minutes a run). Currents are in uA, offsets and reset widths in ps. The offsets come from this testbench's fixed clocks with vcp held by a source, not from the pump bench's servo.

| corner | references | UP, DN at 0.30 V | UP, DN at vdd/2 | UP, DN at vdd - 0.30 V | largest mismatch | offset low, mid, high | reset width, up, dn | supply current |
|---|---|---|---|---|---|---|---|---|
| typical | 20 uA sources | 190.1, 189.6 | 199.7, 201.4 | 202.2, 203.4 | 0.90 % | 4.08, 8.36, 9.61 | 140.4, 139.8 | 914 |
| typical | bias cell | 190.2, 189.7 | 199.7, 201.5 | 202.2, 203.4 | 0.90 % | 4.11, 8.39, 9.63 | 140.4, 139.7 | 874 |
| slow | 20 uA sources | 185.1, 185.5 | 193.9, 196.0 | 194.7, 197.7 | 1.50 % | 1.01, 5.98, 8.58 | 120.7, 119.5 | 865 |
| slow | bias cell | 160.3, 160.4 | 167.0, 168.7 | 168.7, 170.2 | 1.07 % | 6.55, 11.30, 13.71 | 151.7, 150.8 | 735 |
| fast | 20 uA sources | 192.6, 191.4 | 207.3, 208.5 | 210.4, 211.3 | 0.68 % | 0.81, 5.12, 6.72 | 141.7, 141.3 | 977 |
| fast | bias cell | 225.1, 223.8 | 240.8, 242.3 | 244.3, 245.3 | 0.69 % | 2.02, 5.30, 6.31 | 122.3, 121.8 | 1059 |

With the bias cell, Icp follows the filter's resistance (0.84 of typical at slow, 1.2 at fast) and the reset width follows R·C, as on the pump bench. The stand-ins had given the slow corner a reset width 31 ps short and offsets about 5 ps lower.

## Dummy buffer at the cold crossing

At ss, 1.14 V and -40 C the gate-source voltages of the two pmos diodes in the old pmos-pair fold (xmp15 and the stacked xmp15b) added up to 1.04 V, so the drain of the fold device xmn14 sat 0.096 V above ground while its own diode (load_p1) sat at 0.41 V. At vcp = 0.30 V only the pmos pair works, and the short fold current left the dummy node about 16 mV above vcp.

The fold now has an nmos cascode (xmn14c, 6/1 um like xmn14) whose gate is on ab_n. That node is already two nmos diodes above ground (the class AB stack), so the cascode holds the drain of xmn14 one nmos Vgs up, at 0.29 to 0.40 V and within 50 mV of load_p1 at every corner, and leaves 0.18 V across the cascode at the cold crossing. The stacked diode xmp15b is gone, and xmp15 is a plain diode again. The device count is unchanged, and no current was added.

### Buffer alone

The dummy error was taken from the DC operating point of the pump with its bias cell, both switches idle and vcp forced, on the schematic without mismatch (scratch deck, not in the repository). Values are dummy - vcp at 0.30 V, vdd/2 and vdd - 0.30 V.

| corner | stacked diode (d6826d1) | drain of xmn14 at 0.30 V | fold cascode (29c0ba4) | drain of xmn14 at 0.30 V |
|---|---|---|---|---|
| typical | 4.8, 1.0, -0.3 mV | 0.25 V | 2.6, 0.0, -0.1 mV | 0.32 V |
| slow | 5.3, 0.5, -1.5 mV | 0.23 V | 3.2, -0.2, -0.9 mV | 0.29 V |
| fast | 2.2, 0.2, 0.4 mV | 0.33 V | 2.4, 0.5, 0.6 mV | 0.32 V |
| ss, 1.14 V, -40 C, wcs passives | 15.8, 3.0, -1.6 mV | 0.096 V | 1.6, -1.3, -1.6 mV | 0.40 V |

### Pump bench at the crossing

The pump bench (`benches/pump.py`) was run at ss, wcs passives, 1.14 V and -40 C from a scratch script built like `benches/phase_monitor_crossings.py`, with the kit's mismatch sections and seeds 1 to 10. The same script at the slow corner reproduced the CI figures of samples 1 and 2 exactly. Offsets are fb minus ref in ps, on the schematic.

| case | static_phase_error mean, sigma | 3 sigma bounds | offset low, mid, high (mean) | high - low (mean, range) | dummy_error_mv | settle_ps | cpu_minutes, ten runs |
|---|---|---|---|---|---|---|---|
| slow corner, stacked diode (CI on d6826d1) | 3.92, 9.40 | -24.28 to 32.12 | -0.28, 5.80, 7.35 | 7.63 (4.70 to 10.64) | 3.13 to 8.77 | 0.09 to 0.57 | 2.21 |
| crossing, stacked diode (d6826d1) | 9.55, 10.29 | -21.32 to 40.43 | -2.58, 8.77, 12.35 | 14.93 (11.31 to 18.76) | 9.01 to 19.94 | 0.25 to 1.77 | 2.52 |
| crossing, fold cascode (29c0ba4) | 11.07, 7.97 | -12.85 to 34.99 | 0.61, 9.41, 12.33 | 11.72 (8.34 to 15.54) | 2.05 to 5.54 | 0.31 to 2.00 | 2.66 |

With the stacked diode the crossing held the row but moved its upper bound by 8.3 ps, and the dummy missed the 10 mV tracking in nine samples of ten, always at 0.30 V (9.0 to 19.9 mV there, against 6.0 mV or less at the other two points). With the cascode the largest dummy error is 5.5 mV and the 3 sigma bounds narrow from 61.8 to 47.8 ps wide. The mean window-dependent offset at the crossing (11.7 ps) is still larger than at the slow corner.

### Pump bench at the corners

Results of `signoff sim signoff/chivel.toml pump --corner CORNER -j 1` (ten samples, schematic). The figures before are the CI run on d6826d1, and those after were run on 29c0ba4, one corner at a time, on a shared machine.

| corner | static_phase_error mean, sigma | 3 sigma bounds | offset low, mid, high (mean) | high - low (mean) | dummy_error_mv | reset_width_ps | settle_ps | cpu_minutes, ten runs |
|---|---|---|---|---|---|---|---|---|
| typical, before | 4.58, 7.13 | -16.81 to 25.96 | -0.02, 5.26, 5.46 | 5.48 | 2.83 to 8.18 | 142.0 to 155.7 | 0.10 to 1.04 | 2.20 |
| typical, after | 4.74, 6.92 | -16.03 to 25.52 | 0.51, 5.49, 5.34 | 4.83 | 1.53 to 5.93 | 141.7 to 155.7 | 0.17 to 0.97 | 2.38 |
| slow, before | 3.92, 9.40 | -24.28 to 32.12 | -0.28, 5.80, 7.35 | 7.63 | 3.13 to 8.77 | 155.7 to 170.6 | 0.09 to 0.57 | 2.21 |
| slow, after | 4.02, 8.92 | -22.74 to 30.78 | 0.24, 5.92, 7.04 | 6.80 | 2.48 to 6.70 | 155.9 to 170.4 | 0.11 to 0.51 | 2.50 |
| fast, before | 1.60, 6.52 | -17.95 to 21.15 | -0.75, 3.23, 3.03 | 3.78 | 1.20 to 5.31 | 124.6 to 135.4 | 0.17 to 1.98 | 2.45 |
| fast, after | 1.51, 6.48 | -17.93 to 20.94 | -0.79, 3.09, 2.89 | 3.68 | 1.19 to 6.00 | 124.3 to 135.5 | 0.18 to 1.33 | 2.77 |

Every bound narrowed a little, and the largest settle_ps at fast fell from 1.98 to 1.33 ps. The CPU minutes of the runs after are 8 to 13% above CI's, which ran on an idle machine. To separate the change from the load, the bench was run at typical from the scratch script with the two cells interleaved sample by sample: 2.19 CPU minutes for the ten samples with the stacked diode and 2.17 with the cascode, each sample within 0.02 minutes of its pair. The three hold decks of sample 1, rerun by hand with `rusage`, took the same work with both cells (4391 to 4624 Newton iterations and 1269 to 1292 time points a hold, within 1.6% of each other). The bench's CPU is unchanged, and the rise against CI is the machine's load.

The spur and settle benches, which carry the same pump, were run once at typical on e34cc34's cell (`signoff sim signoff/chivel.toml spur --corner typical -j 1` and the same for settle, schematic). Both converged without a nodeset change.

| bench, reference | figure | CI on d6826d1 | fold cascode | cpu_minutes, before and after |
|---|---|---|---|---|
| spur | spur_dbc | -90.13 | -90.15 | 1.20, 0.99 |
| settle, 200 MHz | phase_error_ps, offset_difference_ps, acquisition_ratio | 7.03, -0.14, 0.990 | 7.21, -0.36, 1.000 | 3.53, 3.39 |
| settle, 193.75 MHz | phase_error_ps, offset_difference_ps, acquisition_ratio | 6.34, 0.47, 0.989 | 6.44, 0.50, 0.989 | 3.47, 3.31 |

The loop and model benches were not run, nor were spur and settle at slow and fast.

### Attempts that were not kept

- **A wide-swing pmos cascode in place of the stacked diode.** xmp15b took its gate from ab_p, and xmp15 and xmp16 their gates from its drain. That lifts the drain of xmn14 to vdd less one pmos Vgs (0.57 to 0.74 V), far above load_p1, and the buffer alone read -7.2, -6.5, -0.8 mV at typical, -6.8 mV at slow, -8.4 mV at fast and -4.8 mV at the crossing at 0.30 V. It trades one mirror error for another.
- **The nmos cascode at 6/0.5 um.** DC figures within 0.5 mV of the kept 6/1 um device, but the hold at vdd - 0.30 V of seed 6 at the crossing failed its transient operating point (NaN at every node, ngspice naming xbias.enb). With 6/1, 4/0.5 or 12/1 um the same deck converged, and the 6/1 um cell then ran all 30 crossing holds and all 90 holds of the three corners.

Note that ab_p, the node of the pmos stack in the class AB control, sits at 0.087 V at the crossing, which leaves its nmos current source (xmbp) with the same 0.087 V. It was not changed, because it only sets the output idle current and the tracking now holds there. The idle current at the crossing was not measured.

## Acquisition tracking with the fold cascode

`benches/pump_acquire_tb.sp` was run by hand at each corner (the corner's model sections, supply and temperature written into a copy of the deck, schematic, 0.9 to 1.1 CPU minutes a run). R1 is about to rise from 5.5 to about 5.9 kohm, so every case was also run with l of loop_filter_r1 scaled by 5.9/5.5 in the copy. The figure is the largest cycle mean of dummy - vcp over cycles 1 to 19 (dummy_mean_mv), and in parentheses the largest from the second cycle on. The target is 50 mV.

| corner | buffer, varactor load | R1 5.5 kohm | R1 5.9 kohm | largest excursion |
|---|---|---|---|---|
| typical | stacked diode, 0.3 pF | 44.3 (32.2) mV | | 196 mV |
| typical | fold cascode, 0.29 pF | 44.9 (32.6) mV | 46.3 (34.4) mV | 194 mV |
| slow | stacked diode, 0.3 pF | 58.4 (46.7) mV | | 170 mV |
| slow | fold cascode, 0.3 pF | 59.2 (46.9) mV | 60.5 (48.7) mV | 168 mV |
| slow | fold cascode, 0.29 pF | 59.3 (47.0) mV | 60.6 (48.8) mV | 168 mV |
| slow | fold cascode, 0.66 pF | | 58.4 (45.6) mV | 168 mV |
| fast, rate set | stacked diode, 0.3 pF | 47.3 (35.3) mV | | 309 mV |
| fast, rate set | fold cascode, 0.29 pF | 46.1 (34.0) mV | 47.5 (35.7) mV | 313 mV |

The fold cascode leaves the acquisition figures where they were (within 1.3 mV), as expected of a change to the static path. The target is met at typical and at fast with rate and missed at slow, by 9.3 mV with R1 at 5.5 kohm and by 10.6 mV at 5.9 kohm, in the first measured cycle. From the second cycle on it holds with 1.2 mV to spare at 5.9 kohm.

The smallest varactor load of the landing ranges (0.29 pF) is the worst case for the tracking, 2.2 mV above the largest (0.66 pF) at slow. The waveforms of the two loads were not compared. With less capacitance behind R3 less of each pulse's charge leaves vcp during the pulse, which would explain the direction. Both hand testbenches now put 0.29 pF on vctrl.

### What sets the cycle mean

The waveforms of the up loop at typical (fold cascode) show the mechanism. During each 1 ns lone UP pulse the DN sink is steered onto dummy and pulls 200 uA from it, while vcp rises by about 100 mV. gate_p falls at only about 50 mV/ns, the rate that the first stage's 30 uA gives its 0.5 pF Miller capacitor and the 48 um output gate, so dummy - vcp reaches -220 mV at the end of the pulse. The buffer then recovers at about 110 mV/ns and overshoots to +40 to +57 mV before the next pulse. Because the output current follows the integral of the error, a linear follower would give a cycle mean of zero in a repeating pattern. The negative lobe is made while the first stage slews, so it is far larger than the positive one, and the mean is set by the slew rate of the output gates and not by the offset or the loop gain.

### Attempts under acquisition pulses

These come on top of the five variants of the class AB work and did not repeat them. Each was a copy of the cell at the fold cascode, on the schematic, with R1 at 5.5 kohm unless noted.

| attempt | typical | slow | fast, rate set | why not kept |
|---|---|---|---|---|
| 1 pF from inp to out (feedforward) | 46.6 mV | | | peak error halved to 103 mV, mean unchanged |
| 0.5 pF from inp to out | 42.8 mV | 65.9 mV | | slow 6.6 mV worse |
| tails of 45 uA (from 30 uA) | 41.7 mV | 50.5 mV | | still misses at slow |
| tails of 60 uA, R1 5.9 kohm | | 49.8 mV | 28.2 mV | overshoot to a 10 mV input step at fast mid-window rises from 17 to 31% |

The feedforward capacitor lets vcp carry dummy through the pulse, which halves the peak, but the buffer must still return the same 200 fC afterwards, so the mean does not move. Larger tails raise the slew rate, but the slow corner gains only 0.7 mV from 45 to 60 uA while the fast corner loses damping. For a two-pole loop a 31% overshoot is about 38 degrees of phase margin (17% is about 51 degrees), below the 43 degrees that ruled out the 30 uA tails with 2 pF above, and the output excursion at fast grew from 313 to 360 mV. The tails of 60 uA were not run on the pump bench or at typical. The step figures come from a scratch deck that forces vcp with a 10 mV step (pump idle, bias cell, no mismatch).

The remaining gap needs the output gates to slew faster without more first-stage gain, for example a slew boost that adds current to gate_p and gate_n only when |dummy - vcp| exceeds about 50 mV.

## Hand testbenches on the bias cell

`benches/pump_dummy_tb.sp` now gives each of its fifteen loops its own bias cell with the vco and cml loads, as `benches/pump_acquire_tb.sp` does, in place of the ideal 20 uA sources on icp_ref and ipfd, so Icp and the PFD's reset follow the corner. Run by hand at typical on the schematic (fold cascode, 0.29 pF on vctrl, 10.0 CPU minutes against 7.9 with the ideal sources), the quiet-window error of dummy is:

| phase step | start at 0.3 V | start at 0.66 V | start at vdd - 0.3 V |
|---|---|---|---|
| 0 ps | 3.3 mV | 1.2 mV | 0.9 mV |
| 100 ps, worst sign | 15.9 mV | 13.9 mV | 14.0 mV |
| 700 ps, worst sign | 108 mV | 115 mV | 107 mV |

These agree within 2.6 mV with the class AB figures above, which were taken with the ideal sources, the stacked diode and 0.3 pF. The deck was not run at slow or fast.
