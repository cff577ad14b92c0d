# Power by block

The analog part of Chivel draws from a single supply, and the loop bench prints only its total (power_mw). To split it by block, `make power` runs the whole chip in lock at typical with every block instance of `chivel` fed through its own 0 V source. It then prints each block's mean supply power, their sum and the total from the main supply, and reads the logic's power from the flow's report. The target runs outside CI.

## Method

The metered copy of the chip is written into the run folder (`chivel_metered.sp`) from the text of `cells/chivel.sp` on every run, so it always matches the product netlist, which is never changed. Every instance whose subcircuit has a vdd port gets its own node `vdd_<instance>` there, with the source `vmeter_<instance>` from vdd to it. The copy is refused when an instance has another net on its vdd pin, ties vdd to any other port, or belongs to a subcircuit that is not in the simulated netlist, and when any other element inside `chivel` touches vdd. Current drawn in any of those ways would reach no meter. The coil has no vdd port and is passed through unchanged.

The lock point and the start state come from the loop bench's own functions (`lock_point` in `benches/loop.py`). These are the tuning curve, the held operating point and one pre-run with the pump off, which gives the same lock band, the same corrected vctrl and the same reference timing as the loop bench. The pump is then enabled with no phase step, and the reference driver of the testbench is fed through its own source (`vdriver`), so that the chip's draw can be told from the main supply's.

The average is taken over 4 whole reference cycles, from the third rising reference edge after the pump is enabled, which falls 12.5 ns after the enable and 46.3 ns into the transient. The supply repeats every four reference cycles, the period of the two divide-by-4 counters. The per-cycle means of the same run swing between 17.23 and 17.33 mW, so a window must hold a whole multiple of four cycles. The pump's draw settles within the cycle after the enable, and the largest phase error in the window is 1.18 ps, so the chip is in lock there.

## Results

All analog figures come from one run of `make power FLOW_REPORT=<6_finish.rpt of the clean-clone CI run on aabb14c>` on commit aabb14c, beside that CI run. It used schematic netlists with the extracted divider (`build/extracted/cml_div2.merged.spice`) at typical (tt, 1.2 V, 27 °C, 200 MHz reference), one ngspice thread and seed 1. The feedback clock has its own buffer (`cml2cmos_feedback`) and Q an input-load dummy (`cml2cmos_dummy`), and the PFD's complements carry the monitor's input copies.

| block | instance | mW | share |
|---|---|---|---|
| bias | xbias | 0.4753 | 3.22 % |
| PFD | xpfd | 0.4665 | 3.16 % |
| phase monitor | xmonitor | 0.1633 | 1.10 % |
| PFD complement dummies | xdummyupb, xdummydnb | 0.0212 | 0.14 % |
| charge pump | xpump | 0.5847 | 3.96 % |
| loop filter | xfilter | 0.0000 | 0.00 % |
| oscillator | xvco | 3.3765 | 22.85 % |
| CML divide-by-2 | xdiv2 | 3.5752 | 24.19 % |
| cml2cmos, clk0 and clk180 | xclk0 | 2.2948 | 15.53 % |
| cml2cmos, clk90 and clk270 | xclk90 | 2.2944 | 15.52 % |
| feedback clock buffer | xclkfb | 1.0739 | 7.27 % |
| Q input-load dummy | xdummy | 0.2959 | 2.00 % |
| TSPC divide-by-16 | xdiv16 | 0.1174 | 0.79 % |
| TSPC divide-by-4, reference | xdiv4ref | 0.0200 | 0.14 % |
| TSPC divide-by-4, feedback | xdiv4fb | 0.0200 | 0.14 % |
| sum of the blocks | | 14.7793 | 100 % |
| chip, main supply less the driver | | 14.7793 | |
| reference driver (testbench) | | 0.0132 | |
| main supply | | 14.792 | |

The sum of the blocks matches the chip's draw on the main supply to better than 0.0001 % (the bench fails above 0.1 %). The average runs over 4 reference cycles from 12.5 ns after the pump is enabled, with at most 2.51 ps of phase error in the window. The run took 8.82 CPU minutes (tuning curve 1.04, operating point 0.10, pre-run 2.34, metered closed loop 5.35) on a host shared with the CI run.

The first run of this bench (commit faafa78, four full cml2cmos copies) gave 17.2702 mW for the blocks, with 1.9492 mW for the feedback copy and 1.9400 mW for the Q dummy copy. The two smaller cells take 1.37 mW in all, so the chip draws 2.49 mW less.

Grouped as in the architecture's power budget:

| group | measured, mW | budget, mW |
|---|---|---|
| oscillator | 3.38 | 3.6 |
| CML divide-by-2 | 3.58 | 3.5 |
| cml2cmos, two phase buffers, the feedback buffer and the Q dummy | 5.96 | 8.5 |
| TSPC dividers | 0.16 | 1.7 |
| PFD and pump | 1.05 | 1.0 |
| bias | 0.48 | 0.5 |
| phase monitor and its complement dummies | 0.18 | none |

The divider is 2 % over its line and the PFD and pump 5 % over theirs, while the TSPC dividers use a tenth of their budget. The analog total of 14.8 mW stays well inside the 36 mW limit.

## Logic

The logic is not in `chivel`. Its figure comes from the flow, whose final report (`6_finish.rpt`, from the stock `report_metrics` step) holds an OpenROAD `report_power` at each of the flow's two corners. No VCD, SAIF or `set_power_activity` is given to the flow, so OpenSTA's default activity applies. The SDC clocks toggle at their periods (clk 20 ns, fb2 10 ns), and every other input has 0.1 transitions per period of the fastest clock (10 ns), propagated through the cells. The figure is therefore an estimate from assumed activity and not a measurement.

| corner of the flow | Liberty | logic, mW |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.190 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.810 |

The report used is the one written by the flow bench of the clean-clone CI run on aabb14c, from the routed layout. The flow has no typical corner, so there is no logic figure at typical, and none is given here. Without FLOW_REPORT, `make power` runs `flow/run.sh` to make the report in `build/flow` when it is missing.

## Not run

- The slow and fast corners were not run.
- The blocks other than the divider were not run from extracted layout.
- The loop bench was not run again after `lock_point` was taken out of its `main`. The refactor moves code without changing it, and `tests/test_loop.py` passes.
