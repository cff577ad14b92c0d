# Logic design notes

The logic runs on ref/4 (50 MHz at a 200 MHz reference) and brings the loop up from reset without a register write. Reset is asserted asynchronously and released through a two-flop synchroniser, one for the logic clock and one for the fb/2 domain. The RTL is in `rtl/`, one module a file, and reads in both Icarus 13 and Yosys with read_slang.

| module | role |
|---|---|
| chivel_logic | top: ports, reset synchroniser, wide synchroniser, clear |
| sequencer | bias, oscillator with preset, band search, settle, tracking |
| feedback_counter | two free-running Gray counters on fb/2 (one on each edge) and their synchronised samples |
| band_search | binary search, MSB first, in four windows with band 0 estimated from bands 1 and 8 |
| lock_detect | locked, lol, cal_fail and the slip |
| apb_registers | APB3 slave with CTRL, STATUS, COUNT and SLIP |
| reset_sync, synchronizer | reset release and two-flop synchronisers |

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | ref/4 from the reference tspc_div4 |
| rst_n | in | active-low reset, asynchronous assertion |
| fb2 | in | half output of the feedback tspc_div4 (100 MHz in lock) |
| wide | in | phase_monitor flag |
| clear | out | phase_monitor reset, from a clock-to-Q after the rising edge of clk to its falling edge |
| en_bias, en_vco, preset, en_pump | out | analog enables, each from a flop |
| band[3:0] | out | oscillator band |
| rate | out | CTRL.rate to the pump (Icp +10%) |
| locked | out | lock indication for the PHY |
| psel, penable, pwrite, paddr[3:0], pwdata[31:0] | in | APB3 |
| prdata[31:0], pready, pslverr | out | APB3, no wait states and no errors |

## Registers

| offset | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 manual band, 7:4 band value, 8 relock (write 1, reads 0), 9 rate | 0x1 |
| 0x4 | STATUS | 0 locked, 1 lol, 2 cal_done, 3 cal_fail, 7:4 band | 0x80 |
| 0x8 | COUNT | 9:0 count of the last closed window | 0x0 |
| 0xC | SLIP | signed slip, sign-extended, saturating at ±127 | 0x0 |

Clearing CTRL.enable turns everything off, and setting it again starts from the bias. A relock restarts from the oscillator step with the bias held on, and clears locked, lol, cal_done and cal_fail.

## Sequence

| step | logic cycles | outputs |
|---|---|---|
| bias | 16 | en_bias |
| oscillator start | 4 | en_vco, preset |
| band search | 4 windows of 5 + 64 | band under test, preset held |
| settle | 5 | final band, preset held, cal_done at the end |
| track | until relock | preset released, en_pump, lock detect running |

With CTRL.manual set, the band value replaces the search.

## Feedback counters

Each counter keeps its binary value and registers the Gray code of the next value, so only Gray registers cross into the logic clock domain. The two-flop synchronisers run every cycle, and a window boundary takes a sample of both synchronised values. A window's count is the sum of the two differences from the previous sample, which is the number of fb/2 half-cycles between the two samples. The counters are never stopped or reset after start-up, so counts over contiguous windows add up to the difference of the first and last samples and read errors never accumulate.

The Gray bits must reach their first synchroniser flops with less than half an fb/2 period (5 ns) of skew between them. The flow must constrain those paths, because without it a sample taken while a counter steps can be torn.

## Band search

Every trial sets one bit, waits 5 cycles with the preset held and counts for 64 cycles (256 reference cycles, target 256 half-cycles). A count below 256 keeps the bit. The module keeps the count of the last kept trial and of the last rejected trial, which are always the two neighbours r and r + 1 of the result r. The final band is the one whose count lies nearer to 256, and a tie takes the lower band. When every trial was slow, band 15 is taken.

When every trial was fast, bands 8, 4, 2 and 1 were measured and band 0 was not. We do not spend a fifth window on it (1.4 us at 193.75 MHz). Band 0's count is estimated as c1 less the mean step (c8 - c1)/7, and band 0 is taken when c1 exceeds 256 by more than half that step, which the RTL tests in whole numbers as 14 (c1 - 256) > c8 - c1. The count of band 8 is kept from the first window for this. `model/band_table.py` (search and lock_band) applies the same rule, and the vco bench chooses its lock band with it.

The landing error is at most half a band step plus one count. At band 0 the difference between band 0's own step and the mean step adds to it, which is 0.14 counts on the typical table.

## Lock detect

After the preset is released the detector closes a count window every 16 logic cycles (64 reference cycles, target 64). The synchronised wide flag is tracked as a run of quiet cycles and a run of busy cycles.

- locked rises once the flag has been quiet for 16 consecutive logic cycles and the last window count is within one of 64.
- cal_fail is set when locked has not risen by the close of the tenth window. The detector then stays quiet until a relock.
- After locked rises, the count error of every window is added to the slip. Loss of lock (lol) is set, and locked falls, when the slip reaches ±2 or the flag is set in 16 consecutive logic cycles. lol holds until a relock or a disable.

The monitor is cleared in the high half of clk, just after each sample, so it collects over the two reference cycles in the low half. clear is the exclusive-or of two flops, one toggled on every rising edge and one copying it on the falling edge, so it rises a clock-to-Q after the sampling edge and falls a clock-to-Q after the falling edge. It is never a gate on clk itself, because a clear that rises with the clock can empty the flag before the synchroniser's clock arrives through the tree, and every flag is then lost. The flow must still hold the path from the clear flops through the monitor's latch to the first wide flop longer than the clock skew between them plus hold. The phase_monitor cell must clear its flag while clear is high and hold it otherwise. A loop that is not locked stands apart by more than the threshold over many consecutive reference cycles, so seeing half of them is enough for both the quiet and the busy rules.

## Acquisition model

`model/acquisition.py` is the time-domain phase model that the bench closes the logic around. It has no cocotb import, so other benches can reuse it.

- The tri-state PFD is event driven, with the sign convention of the loop bench (feedback edge time minus reference edge time).
- The pump gives Icp (200 uA, 210 uA with rate) while the PFD is up or down, and stops within 0.1 V of a rail.
- The filter (R1 4.81 kohm, C1 36 pF, C2 1.5 pF, R3 8 kohm, C3 0.2 pF, 0.465 pF of varactor on vctrl) is solved exactly between events in its modal form.
- The preset drives the C1 top plate to 0.42 vdd through 580 ohm, which charges the filter in about 110 ns.
- The oscillator frequency is interpolated from a band table and held flat beyond its end points. Its phase is integrated to find each feedback edge, and each feedback edge toggles fb2.
- The monitor reports the spans in which up and dn stand apart by more than the threshold (100 ps nominal).
- A steady leakage current into vcp can be given (zero by default). In lock it holds a static phase error of leakage / Icp of a reference period, which the bench uses to hold the phase off with no frequency error.

The band table is `tests/cases/band_table_typical.csv`, made by `model/band_table.py` from the vco bench's tuning.csv at the typical corner. The harness in `benches/logic_bench/harness.py` lets the model own the reference and drives clk 100 ps after every fourth reference edge, with the delay and the divider start state as parameters.

## Bench

`benches/logic.py` is the signoff command bench (`signoff sim signoff/chivel.toml logic`). It builds the RTL with the cocotb runner on Icarus, runs `benches/logic_bench/test_chivel_logic.py`, runs the Icarus reset test `benches/logic_bench/reset_tb.sv` and the structural check `benches/logic_bench/crossing.py`, and prints failures, cases, reset_unknowns, crossing_paths, crossing_faults, the two bring-up lock times and cpu_minutes. The reset test checks every output for x or z from reset assertion on, through the release, a read of every register and a second asynchronous assertion.

| cases | checks |
|---|---|
| reset | outputs during reset, and the oscillator step 0.3 to 0.5 us after release |
| bring-up at 200 MHz, and at 193.75 MHz with rate set | locked within 10 us, no cal_fail or lol, vctrl inside 0.3 to vdd - 0.3 V, counts within one |
| clear_pulse | clear low 1 ps before every rising edge, high after it and low after the falling edge, and a flag set 50 ps before an edge reaches the synchroniser while the bench empties the flag whenever clear is high |
| clear_from_flops (Yosys) | no input reaches clear without passing a flop |
| target beyond band 15 and below band 0 | cal_fail ten windows after the preset release, no lock, end band 15 or 0 |
| lock_at_floor and lock_at_ceiling: band 6 by hand, landing 0.3% fast and 0.3% slow | the window count in hand at the lock decision reads 63 and 65, locked rises within 2 logic cycles of the sixteenth quiet cycle of the synchronised flag, lock within 10 us, counts within one after lock |
| 8 dead-pump landings from +0.03% to -0.3% on a manual band 6 | lock-window counts within one of 64; at 0.1% off or more locked never rises and cal_fail is set; a landing that locks loses lock within the bound below |
| 11 targets across the band table | lock, landed vctrl inside the window, every search count within one of the band's count at the preset, the search rule below |
| 6 searches ending at band 0, sampling phase swept | bands 8, 4, 2 and 1 searched, band 0 chosen, the search rule below, lock |
| reference switched from 200 to 193.75 MHz while locked | lol without locked, then a relock with rate set lands on band 1 |
| loop pinned at the top of the window (band table moved down 4%) | lol without locked, vcp at the rail |
| pinned with a monitor that never flags | lol from the slip alone, the slip rule below |
| slip_rule: blind monitor, pump stopped and the reference 0.5% fast after lock | SLIP reads exactly -2 at lol |
| monitor_busy_rule: a 6 uA leak after lock holds the phase 150 ps off | lol without locked within 21 logic cycles of the phase error leaving the threshold for good, SLIP under 2 in size |
| 8 divider start states (ref/4 state, fb/2 level, phase) | no lol, every lock-window count within one; half of them put fb/2 edges on clk edges |
| registers, manual band and relock | reset values, read-back, read-only registers, disable, COUNT and STATUS in lock, a manual band without search, relock |

The rules are checked as follows.

- Search rule. The band must be the one that `model/band_table.py` search gives on the counts that the logic measured. It must also be the nearer of the two bands that bracket the target by their counts at the preset level, unless the middle of the two counts lies within one count of 256 (at bands 0 and 1, 16/14 counts plus half the estimate's error, using the estimated c0). The landing error must be at most half the step plus one count, plus the estimate's error at band 0, for targets inside the bank.
- Slip rule. At lol SLIP holds the sum of the window errors since lock, at least 2 in size, and less than 2 in size before the last window. A lol from the monitor leaves SLIP under 2 in size.
- Lock decision. The bench counts the logic cycles in which the pump runs and the synchronised flag is low. At the sixteenth in a row, the last window count that the detector has received is the count in hand, and locked must rise one or two logic cycles later (two in the RTL).
- Dead pump. With the pump dead and a landing δ off, a lock lasts at most as long as the phase error takes to drift across the threshold, so lol must follow locked within 2 × 100 ps / (|δ| Tref) / 4 + 21 logic cycles. The start phase of these cases is chosen so that the drifting phase error passes zero inside the ten windows.

### Counts one off at the lock decision

In lock a window holds exactly 64 feedback edges, because the loop has no frequency error. A count of 63 or 65 only appears when the phase error moves a feedback edge across a sampling edge of clk inside the window. An edge that moves from before a sampling edge to after it leaves its window one short (63), and one that moves the other way adds one (65). The sum over contiguous windows is unchanged, so a 63 is paid back by a later 65 or by a 64 after the phase has settled.

The two edge cases place clk so that this crossing falls inside the window that lock detect holds at its decision.

| case | landing | clk | phase error in the window in hand | count in hand | locked after the sixteenth quiet cycle |
|---|---|---|---|---|---|
| lock_at_floor | 0.3% fast, divider phase 0.5 | 50 ps ahead of a reference edge | rises through -50 ps (second window) | 63 | 2 cycles |
| lock_at_ceiling | 0.3% slow, divider phase 0 | 50 ps after a reference edge | falls from about +580 ps through +50 ps (first window) | 65 | 2 cycles |

Each case fails when the count in hand is not the one it was built for, so a change in the model that moves the crossing out of that window cannot leave the case passing without testing the edge. The placements were chosen with a scratch sweep of divider phases and clk placements at both landings, which is not kept in the repository. In nearly every start the phase error came inside ±100 ps for good from below, also with the slow landing, because acquisition first carries it well past zero. The ceiling case therefore uses the fall from the start value in the first window, which is the window in hand only when the flag goes quiet early.

Before these cases, a detector that refuses 63 and one that refuses 65 both passed all 47 cases (commit 335c603). The 200 MHz bring-up already holds a 65 at its decision, and the detector that refuses 65 locks there 0.06 us later (lock_time_200_us 7.03 against 6.97), which its 10 us limit does not catch.

`benches/logic_bench/crossing.py` flattens the RTL with Yosys (read_slang, proc, flatten) and walks every bit path between flops of the clk and fb2 domains. A path is good when it runs from a fb2 flop straight into the D pin of a clk flop whose output feeds only the D pin of one more clk flop, and when the source bits that reach one synchroniser change one at a time. The last rule is checked on a Yosys sim run of 1100 fb/2 cycles, which takes each 10-bit counter through all of its values. The bench fails when Yosys is missing, its netlist or waves cannot be read, or no crossing is found. The RTL has 20 crossing paths (the two 10-bit Gray counters) and none is bad. The row logic_crossing holds crossing_faults at 0.

Eight planted faults run on this bench, each a patch in `tests/faults/`.

| patch | slip | row | figure with the fault | cases that fail |
|---|---|---|---|---|
| lock_window_off_by_one | lock window 17 cycles long | logic_bench | failures 46 | all but reset, clear_pulse and clear_from_flops |
| lock_window_one_sided | lock window accepts 64 and 65, refuses 63 | logic_bench | failures 1 | lock_at_floor (locked 13 cycles after the sixteenth quiet cycle) |
| lock_window_one_sided_ceiling | lock window accepts 63 and 64, refuses 65 | logic_bench | failures 1 | lock_at_ceiling (locked 14 cycles after) |
| search_one_sided | always keeps the slower neighbour | logic_bench | failures 4 | targets 6.542, 6.640, 6.739 and 6.935 GHz |
| busy_counter_short | busy counter [3:0], never reaches 16 | logic_bench | failures 2 | monitor_busy_rule, dead pump +0.03% |
| quiet_cycles_four | 4 quiet cycles for lock | logic_bench | failures 6 | dead pump -0.10, +0.15, +0.20 and +0.25%, lock_at_floor, lock_at_ceiling |
| slip_limit_four | slip limit 4 | logic_bench | failures 2 | slip_rule, pinned with a blind monitor |
| binary_crossing | binary counters into the synchronisers | logic_crossing | crossing_faults 20 | none of the cocotb cases |

Each was checked on a clone of this branch with the patch applied (`signoff sim signoff/chivel.toml logic`, figures from commit e16cb63 with 49 cases). Two clear variants were tried the same way by hand: clear as clk and rst_sync_n fails clear_from_flops, and clear as the rising-edge flop alone fails clear_pulse.

## Lock time

Lock time is counted from the release of rst_n to the later of two events: locked rising, and the first PFD cycle after the last one whose error exceeded ±50 ps. The run goes on for 2 us after locked so that the phase error is seen to stay inside.

`benches/logic_bench/run.py` gives the same figure for other model parameters:

```
from benches.logic_bench.run import lock_time
lock_time({"table": "tuning.csv", "ko": 450e6, "icp": 200e-6, "threshold": 100e-12,
           "fref": 193.75e6, "rate": True}, folder)
```

Every key is optional, and an unknown key is refused. Without ko the table is used as it is. With ko every band becomes a line of that slope through its own frequency at the preset level. The filter values r1, c1, c2, r3, c3 and cvar, vdd, rate_gain (the pump's gain with rate set), start_delay (oscillator swing after en_vco) and limit (the longest run after reset release) can be given too. phases lists feedback divider starts as fractions of a feedback period, and the run is repeated from each. It returns locked_us, settled_us, lock_time_us, phase, band, vctrl and cal_fail of the slowest start, with every start's figures under runs, and raises an error when the run fails. `python benches/logic_bench/run.py '{"fref": 193.75e6}'` prints the same as JSON.

These figures come from `signoff sim signoff/chivel.toml logic` on the typical band table and the nominal filter (model and RTL, not a corner of the lock_time row). "Before" is the logic with the fifth window, "after" the band-0 estimate.

| case | lock time before (us) | lock time after (us) | phase inside ±50 ps after (us) |
|---|---|---|---|
| 200 MHz, band 6 | 6.97 | 6.97 | 6.69 |
| 193.75 MHz with rate, band 1 | 7.63 | 7.63 | 7.32 |
| targets across the table | 6.36 to 9.25 | 6.36 to 7.92 | 6.14 to 7.61 |
| searches ending at band 0 | 8.53 to 9.25 | 7.11 to 7.69 | 6.73 to 7.38 |
| divider start states | 6.81 to 7.47 | 6.81 to 7.47 | 6.47 to 7.19 |

Before, the two lowest targets of the sweep and the band-0 cases spent a fifth window and took 8.5 to 9.25 us. The band-0 cases now run at 191.1 MHz (before 191.6 MHz, band 0's own frequency at vdd/2, which lies inside the tie zone). With the table moved up so that 193.75 MHz lands on band 0, `python benches/logic_bench/run.py` with fref 193.75e6, rate set, phases 0 and 0.5 and the typical table scaled by 1.012 gives 7.57 us on band 0 (1.02 gives 7.71 us).

The bench cost 0.19 CPU minutes a run before and 0.21 to 0.23 after, for 47 cases against 36. With the two lock-edge cases the bench takes 0.20 to 0.21 CPU minutes for 49 cases (commits 39f6472 and e16cb63).

## Failures met

**Reset test saw unknown outputs.** The test first set rst_n to 0 in its declaration, so no flop saw a falling edge, and seven outputs stayed unknown until the first clock. The test now drives rst_n from unknown to 0, as at power-up.

**Logic clock at ref/3 with no divider delay.** With a zero ref/4 delay the harness asked the model to stop exactly on a reference edge, which it found as a sum of periods. The two sums differed in the last bit, the edge slipped into the next step, and each logic cycle lasted three reference cycles (counts of 48). The model now gives the harness its own reference edge times, and the sweep keeps the zero-delay cases.

**Band-0 target inside the tie zone.** The band-0 cases first kept their target at band 0's frequency at the preset level, then vdd/2. Band 1 then counts 257.95 and band 8 272.6, and a sample that reads c1 as 257 and c8 as 273 gives 14 < 16, so band 1 is taken with a landing error of 1.95 counts. That is within the landing bound, but the case could not assert band 0. The target now lies 1.5 counts beyond the middle of band 1 and the estimated band 0, where every sampling phase takes band 0.

**Quiet-cycle fault not caught by the dead pump.** The first dead-pump sweep ran through the search, and one landing (+0.25%) took band 5 at -0.52% through the tie rule. We moved the sweep to a manual band 6 to fix the landings and skip the search. With the divider started at phase 0 the fault with 4 quiet cycles then passed every landing. We saved the model's PFD errors in a second run of the bench. At +0.15% the error began at -194 ps, drifted away from zero, and came back inside ±100 ps only 3.27 us after the preset release, as cal_fail rose at 3.275 us. At -0.10% it never came inside. Started at phase 0.5 the same landings pass zero at 1.50 us (27 PFD cycles inside ±100 ps) and 2.17 us (19 cycles), well inside the ten windows. The cases now start at phase 0.5, except the +0.03% landing, which starts at phase 0 and locks. Four landings then lock under the fault.

**Reference edge deferred at a feedback edge.** With the preset moved to 0.42 vdd, the divider_start_1_1 case (fb/2 edges on the logic clock's edges) locked in band 7 at 0.478 V and then flagged loss of lock on a second count of 63. The model's PFD error had settled to zero within 1e-20 s, so a feedback edge now and then fell exactly at the end of a run. `Loop.advance` then stopped with the reference edge due at that same time still pending, the harness took it as the first of the next four edges, and that logic cycle lasted three reference periods (the window sample came 5 ns early). `advance` now also takes a reference edge due at its end, and `tests/test_acquisition.py` pins it with a feedback edge forced onto the end of a run.
