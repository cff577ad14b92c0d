# Logic flow

The logic goes from `rtl/` to GDS through the stock OpenROAD-flow-scripts flow for ihp-sg13g2. `flow/run.sh` empties `build/flow` (or the folder in FLOW_WORK) and runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=$(nproc)` there. It stops with a message when FLOW_HOME is unset or make, yosys, openroad or klayout is missing. Besides `config.mk` and the SDC, the flow reads three short Tcl files from `flow/`: the routing tracks, the global router's layer adjustment and a final report.

The flow bench (`benches/flow.py`, registered with no_corners) runs the script in its own folder and prints the figures that the rows flow_setup, flow_hold and flow_route judge, with the monitor loop's margin, the cell count, the core area and the CPU time of the flow.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as the logic bench reads it |
| CORNERS | slow fast | repair and timing at both ends, with the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty |
| set_timing_derate (SDC) | 0.95 early, 1.05 late | 5% on cells and nets, data and clock |
| CORE_UTILIZATION | 40% | |
| MAKE_TRACKS | pitch 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| PLACE_PINS_ARGS | pins on the top and bottom edges only | see the failures below |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| OR_SEED | 1 | the flow's only seed |
| POST_FINAL_REPORT_TCL | `flow/final.tcl` | worst slack at each corner, and the two halves of the monitor loop at the fast corner as OpenSTA JSON path reports |

The script also sets TMPDIR=/tmp, because ABC hangs under a long one, and OMP_WAIT_POLICY=passive (see below). SYNTH_ARGS keeps the flow's default, because -noabc did not help here.

## Constraints

`flow/chivel_logic.sdc` names ports and leaf pins only. clk (ref/4) is 20 ns and fb2 (fb/2) 10 ns, each on its port. The two clocks are asynchronous, but set_clock_groups would not serve, because OpenSTA then drops every path between them and the Gray bus's set_max_delay with it (checked in sta on a four-flop netlist). The SDC therefore cuts clk to fb2 entirely and fb2 to clk for hold only, and bounds the fb2 to clk setup paths at 5 ns with set_max_delay -ignore_clock_latency into the D pins of the first rise_sync and fall_sync flops. Those 20 pins are the only fb2 to clk endpoints in the routed design. The bound starts from the clock fb2 and not from the Gray registers, because synthesis merges the top Gray bit with the top binary bit, so bit 9 leaves `counter.rise_binary[9]` and `counter.fall_binary[9]`.

The APB and control ports (rst_n among them) have input and output delays of 4 ns, a fifth of the clk period, with a sg13g2_buf_4 driving every input and 10 fF on every output.

clear and wide form a loop through the monitor's latch, which the SDC splits at the latch with the latch taken as zero delay. wide has an input delay of zero, so the flow must cover the synchroniser flop's hold and clock latency on the wide route alone, and clear's own delay is kept as margin. Its max delay of zero only keeps the route timed, because wide sets at any reference edge and the synchroniser takes care of that. clear keeps the 4 ns max output delay of the other outputs and a min of zero.

## Results

All figures come from `signoff sim signoff/chivel.toml flow` on commit 141cbec, with the bench entry added to `signoff/chivel.toml`, on the routed layout with the flow's OpenRCX parasitics. An earlier run of the same flow files gave the same figures.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 3.717 ns | 4.498 ns | 3.717 ns |
| hold slack | 0.262 ns | 0.107 ns | 0.107 ns |

| figure | value |
|---|---|
| cells after synthesis (Yosys statistics) | 1,780 |
| standard cells after routing, fill and taps aside | 1,805 (55 clock buffers, 38 clock inverters, 180 timing-repair buffers) |
| detailed-routing violations | 0 (531, 148, 125, 0 over the four iterations) |
| max slew, capacitance and fanout violations | 0, 0, 0 |
| core area | 65,037 um² (die 85,530 um²) |

The worst setup path is the recovery check of the fb2 reset synchroniser's output into the falling-edge counter flops, a half period of fb2. The Gray bus meets its 5 ns bound with 4.44 ns to spare.

## Clear and wide margin

The margin is clear's delay from the clock pin of `clear_rise` to the clear port, plus the route from the wide port to the D pin of `wide_sync.stage`, less that flop's hold time and the skew between the two flops. It is read at the fast corner from the two path reports of `flow/final.tcl`, with the 5% derate early on the clear side and late on the synchroniser's clock.

| part | value |
|---|---|
| clear flop's clock latency | 0.220 ns |
| clock-to-Q, XOR, output buffer and route to clear | 0.228 ns |
| wide to the synchroniser's D, with two hold buffers the flow added | 0.513 ns |
| synchroniser flop's hold time | -0.023 ns |
| synchroniser flop's clock latency | 0.244 ns |
| skew, synchroniser less clear flop | 0.023 ns |
| margin | 0.741 ns |

The two delay cells that hold repair put on wide give 0.47 ns of the margin. Without them the loop would keep about 0.27 ns.

## Run time

The bench's run took 5.47 minutes of wall time and 5.49 CPU minutes (user and system of the flow's child processes) on 8 cores that other sessions' simulations shared (load average 6 to 8). The stages' own logs add up to 5.0 CPU minutes, of which detailed routing took 3.9 and global routing 0.5. Bare runs of `flow/run.sh` with the same settings took 4.0 minutes of wall time and 5.2 CPU minutes. The flow was not run on 2 cores.

## Failures met

- Global placement took 55 s of wall time and 150 CPU seconds on 8 threads, against 0.4 s on one (a hand run of global_placement on the floorplan). The flow's OpenMP threads spin while they wait, which a loaded machine punishes. With OMP_WAIT_POLICY=passive the same run took 0.8 s, so the script sets it.
- With pins on all four edges, one Metal3 spacing fault between the fb2 pin's wire and a VDD via stack under the power ring (the rails' connection to TopMetal1) held the detailed router from iteration 3 to iteration 16 (17 iterations in all, in two runs). The side edges cross those via stacks at every row, so the pins are placed on the top and bottom edges only. Routing has since ended clean after 4 or 5 iterations in every run.
- set_clock_groups -asynchronous removed the Gray bus's max delay (above), so the clocks are cut with false paths.
- In this OpenSTA, report_worst_slack has no corner option, so `final.tcl` asks sta::worst_slack_scene for each corner. A path end from find_timing_paths is freed by the next search, and reading it afterwards crashed openroad with signal 11, so the loop is written as two JSON path reports and the bench adds them up.

## Tried and not kept

- SYNTH_ARGS = -noabc gave 1,871 cells (27,797 um²) against 1,780 (26,512 um²) and the same slack to within 0.01 ns. The worst paths are a reset recovery and the Gray bus, with no adder on them.
- CORE_UTILIZATION of 55% cut the core to 47,160 um² but not the routing's CPU time (219 against 213 CPU seconds in bare runs).

## Not run

KLayout's DRC and LVS of the GDS were not run (`make lvs` fails as installed), and no gate-level simulation of the routed netlist was run. signoff does not time the logic itself, because the project is of kind analog, so the slack above is the flow's own.
