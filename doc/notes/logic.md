# Logic design notes

The logic runs on ref/4 (50 MHz at a 200 MHz reference) and brings the loop up from reset without a register write. Reset is asserted asynchronously and released through a two-flop synchroniser, one for the logic clock and one for the fb/2 domain. The RTL is in `rtl/`, one module a file, and reads in both Icarus 13 and Yosys with read_slang.

| module | role |
|---|---|
| chivel_logic | top: ports, reset synchroniser, wide synchroniser, clear |
| sequencer | bias, oscillator with preset, band search, settle, tracking |
| feedback_counter | two free-running Gray counters on fb/2 (one on each edge) and their synchronised samples |
| band_search | binary search, MSB first, with the fifth window on band 0 |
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
| clear | out | phase_monitor reset, high while clk is high |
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
| band search | 4 or 5 windows of 5 + 64 | band under test, preset held |
| settle | 5 | final band, preset held, cal_done at the end |
| track | until relock | preset released, en_pump, lock detect running |

With CTRL.manual set, the band value replaces the search.

## Feedback counters

Each counter keeps its binary value and registers the Gray code of the next value, so only Gray registers cross into the logic clock domain. The two-flop synchronisers run every cycle, and a window boundary takes a sample of both synchronised values. A window's count is the sum of the two differences from the previous sample, which is the number of fb/2 half-cycles between the two samples. The counters are never stopped or reset after start-up, so counts over contiguous windows add up to the difference of the first and last samples and read errors never accumulate.

The Gray bits must reach their first synchroniser flops with less than half an fb/2 period (5 ns) of skew between them. The flow must constrain those paths, because without it a sample taken while a counter steps can be torn.

## Band search

Every trial sets one bit, waits 5 cycles with the preset held and counts for 64 cycles (256 reference cycles, target 256 half-cycles). A count below 256 keeps the bit. The module keeps the count of the last kept trial and of the last rejected trial, which are always the two neighbours r and r + 1 of the result r. The final band is the one whose count lies nearer to 256, and a tie takes the lower band. When every trial was fast, band 0 was never measured, so a fifth window is spent on it and the choice is made between bands 0 and 1. When every trial was slow, band 15 is taken.

## Lock detect

After the preset is released the detector closes a count window every 16 logic cycles (64 reference cycles, target 64). The synchronised wide flag is tracked as a run of quiet cycles and a run of busy cycles.

- locked rises once the flag has been quiet for 16 consecutive logic cycles and the last window count is within one of 64.
- cal_fail is set when locked has not risen by the close of the tenth window. The detector then stays quiet until a relock.
- After locked rises, the count error of every window is added to the slip. Loss of lock (lol) is set, and locked falls, when the slip reaches ±2 or the flag is set in 16 consecutive logic cycles. lol holds until a relock or a disable.

The monitor is cleared while clk is high, just after each sample, so it collects over the two reference cycles in the low half. The phase_monitor cell must clear its flag while clear is high and hold it otherwise. A loop that is not locked stands apart by more than the threshold over many consecutive reference cycles, so seeing half of them is enough for both the quiet and the busy rules.

## Acquisition model

`model/acquisition.py` is the time-domain phase model that the bench closes the logic around. It has no cocotb import, so other benches can reuse it.

- The tri-state PFD is event driven, with the sign convention of the loop bench (feedback edge time minus reference edge time).
- The pump gives Icp (200 uA, 220 uA with rate) while the PFD is up or down, and stops within 0.1 V of a rail.
- The filter (R1 5.5 kohm, C1 36 pF, C2 1.5 pF, R3 8 kohm, C3 0.2 pF, 0.3 pF of varactor on vctrl) is solved exactly between events in its modal form.
- The preset drives the C1 top plate to vdd/2 through 600 ohm, which charges the filter in about 110 ns.
- The oscillator frequency is interpolated from a band table and held flat beyond its end points. Its phase is integrated to find each feedback edge, and each feedback edge toggles fb2.
- The monitor reports the spans in which up and dn stand apart by more than the threshold (100 ps nominal).

The band table is `tests/cases/band_table_typical.csv`, made by `model/band_table.py` from the vco bench's tuning.csv at the typical corner. The harness in `benches/logic_bench/harness.py` lets the model own the reference and drives clk 100 ps after every fourth reference edge, with the delay and the divider start state as parameters.

## Bench

`benches/logic.py` is the signoff command bench (`signoff sim signoff/chivel.toml logic`). It builds the RTL with the cocotb runner on Icarus, runs `benches/logic_bench/test_chivel_logic.py`, runs the Icarus reset test `benches/logic_bench/reset_tb.sv`, and prints failures, cases, reset_unknowns, the two bring-up lock times and cpu_minutes. The reset test checks every output for x or z from reset assertion on, through the release, a read of every register and a second asynchronous assertion.

| cases | checks |
|---|---|
| reset | outputs during reset, and the oscillator step 0.3 to 0.5 us after release |
| bring-up at 200 MHz, and at 193.75 MHz with rate set | locked within 10 us, no cal_fail or lol, vctrl inside 0.3 to vdd - 0.3 V, counts within one |
| target beyond band 15 and below band 0 | cal_fail ten windows after the preset release, no lock, end band 15 or 0 |
| dead pump | lock-window counts within one of 64, locked never rises, cal_fail set |
| 11 targets across the band table | lock, landed vctrl inside the window, every search count within one of the band's count at the preset |
| 6 searches ending at band 0, sampling phase swept | bands 8, 4, 2, 1 and 0 searched, band 0 chosen, lock |
| reference switched from 200 to 193.75 MHz while locked | lol without locked, then a relock with rate set lands on band 1 |
| loop pinned at the top of the window (band table moved down 4%) | lol without locked, vcp at the rail |
| pinned with a monitor that never flags | lol from the slip alone, SLIP at ±2 |
| 8 divider start states (ref/4 state, fb/2 level, phase) | no lol, every lock-window count within one; half of them put fb/2 edges on clk edges |
| registers, manual band and relock | reset values, read-back, read-only registers, disable, COUNT and STATUS in lock, a manual band without search, relock |

The planted fault `tests/faults/lock_window_off_by_one.patch` closes the lock window one cycle late, and 35 of the 36 cases then fail (all but the reset case).

## Lock time

Lock time is counted from the release of rst_n to the later of two events: locked rising, and the first PFD cycle after the last one whose error exceeded ±50 ps. The run goes on for 2 us after locked so that the phase error is seen to stay inside.

`benches/logic_bench/run.py` gives the same figure for other model parameters:

```
from benches.logic_bench.run import lock_time
lock_time({"table": "tuning.csv", "ko": 450e6, "icp": 200e-6, "threshold": 100e-12,
           "fref": 193.75e6, "rate": True}, folder)
```

Every key is optional, and an unknown key is refused. Without ko the table is used as it is. With ko every band becomes a line of that slope through its own frequency at vdd/2. The filter values r1, c1, c2, r3, c3 and cvar, vdd, rate_gain (the pump's gain with rate set), start_delay (oscillator swing after en_vco) and limit (the longest run after reset release) can be given too. phases lists feedback divider starts as fractions of a feedback period, and the run is repeated from each. It returns locked_us, settled_us, lock_time_us, phase, band, vctrl and cal_fail of the slowest start, with every start's figures under runs, and raises an error when the run fails. `python benches/logic_bench/run.py '{"fref": 193.75e6}'` prints the same as JSON.

These figures come from `signoff sim signoff/chivel.toml logic` on the typical band table and the nominal filter (model, not a corner of the lock_time row).

| case | locked (us) | phase inside ±50 ps (us) | lock time (us) |
|---|---|---|---|
| 200 MHz, band 6 | 6.97 | 6.69 | 6.97 |
| 193.75 MHz with rate, band 1 | 7.63 | 7.32 | 7.63 |
| targets across the table, four windows | 6.36 to 7.41 | 6.14 to 7.09 | 6.36 to 7.41 |
| searches ending at band 0, five windows | 8.53 to 9.25 | 8.31 to 8.93 | 8.53 to 9.25 |

The band-0 cases run at references of 189 to 192 MHz, where each window is longer, and their lock time reaches 9.25 us against the 8.8 us of the budget. The bench holds every case to 10 us.

## Failures met

**Reset test saw unknown outputs.** The test first set rst_n to 0 in its declaration, so no flop saw a falling edge, and seven outputs stayed unknown until the first clock. The test now drives rst_n from unknown to 0, as at power-up.

**Logic clock at ref/3 with no divider delay.** With a zero ref/4 delay the harness asked the model to stop exactly on a reference edge, which it found as a sum of periods. The two sums differed in the last bit, the edge slipped into the next step, and each logic cycle lasted three reference cycles (counts of 48). The model now gives the harness its own reference edge times, and the sweep keeps the zero-delay cases.
