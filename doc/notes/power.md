# Power by block

The analog part of Chivel draws from a single supply, and the loop bench prints only its total (power_mw). To split it by block, `make power` runs the whole chip in lock at typical with every block instance of `chivel` fed through its own 0 V source. It then prints each block's mean supply power, their sum and the total from the main supply, and reads the logic's power from the flow's report. The target runs outside CI.

## Method

The metered copy of the chip is written into the run folder (`chivel_metered.sp`) from the text of `cells/chivel.sp` on every run, so it always matches the product netlist, which is never changed. Every instance whose subcircuit has a vdd port gets its own node `vdd_<instance>` there, with the source `vmeter_<instance>` from vdd to it. The copy is refused when an instance has another net on its vdd pin, ties vdd to any other port, or belongs to a subcircuit that is not in the simulated netlist, and when any other element inside `chivel` touches vdd. Current drawn in any of those ways would reach no meter. The coil has no vdd port and is passed through unchanged.

The lock point and the start state come from the loop bench's own functions (`lock_point` in `benches/loop.py`). These are the tuning curve, the held operating point and one pre-run with the pump off, which gives the same lock band, the same corrected vctrl and the same reference timing as the loop bench. The pump is then enabled with no phase step, and the reference driver of the testbench is fed through its own source (`vdriver`), so that the chip's draw can be told from the main supply's.

The average is taken over 4 whole reference cycles, from the third rising reference edge after the pump is enabled, which falls 12.5 ns after the enable and 46.3 ns into the transient. The supply repeats every four reference cycles, the period of the two divide-by-4 counters. The per-cycle means of the same run swing between 17.23 and 17.33 mW, so a window must hold a whole multiple of four cycles. The pump's draw settles within the cycle after the enable, and the largest phase error in the window is 1.18 ps, so the chip is in lock there.

## Results

All analog figures come from one run of `make power FLOW_REPORT=<the d6826d1 CI run's 6_finish.rpt>` on commit faafa78. It used schematic netlists with the extracted divider (`build/extracted/cml_div2.merged.spice`) at typical (tt, 1.2 V, 27 °C, 200 MHz reference), one ngspice thread and seed 1.

| block | instance | mW | share |
|---|---|---|---|
| bias | xbias | 0.4753 | 2.75 % |
| PFD | xpfd | 0.4650 | 2.69 % |
| phase monitor | xmonitor | 0.1633 | 0.95 % |
| charge pump | xpump | 0.5843 | 3.38 % |
| loop filter | xfilter | 0.0000 | 0.00 % |
| oscillator | xvco | 3.3760 | 19.55 % |
| CML divide-by-2 | xdiv2 | 3.5711 | 20.68 % |
| cml2cmos, clk0 and clk180 | xclk0 | 2.2940 | 13.28 % |
| cml2cmos, clk90 and clk270 | xclk90 | 2.2938 | 13.28 % |
| cml2cmos, feedback clock | xclkfb | 1.9492 | 11.29 % |
| cml2cmos, Q dummy | xdummy | 1.9400 | 11.23 % |
| TSPC divide-by-16 | xdiv16 | 0.1183 | 0.68 % |
| TSPC divide-by-4, reference | xdiv4ref | 0.0200 | 0.12 % |
| TSPC divide-by-4, feedback | xdiv4fb | 0.0200 | 0.12 % |
| sum of the blocks | | 17.2702 | 100 % |
| chip, main supply less the driver | | 17.2702 | |
| reference driver (testbench) | | 0.0132 | |
| main supply | | 17.283 | |

The sum of the blocks matches the chip's draw on the main supply to better than 0.0001 % (the bench fails above 0.1 %). The main supply reads 17.283 mW against the loop bench's 17.289 mW at typical in the CI run on d6826d1, which is 0.035 % lower. Both include the reference driver. The difference comes from the windows. The loop bench averages the last 10 of its 40 cycles after a 120 ps step, and ten cycles are not a whole multiple of the four-cycle pattern described above.

The run took 6.45 CPU minutes (tuning curve 1.00, operating point 0.09, pre-run 2.09, metered closed loop 3.27).

Grouped as in the architecture's power budget:

| group | measured, mW | budget, mW |
|---|---|---|
| oscillator | 3.38 | 3.6 |
| CML divide-by-2 | 3.57 | 3.5 |
| four cml2cmos with loads | 8.48 | 8.5 |
| TSPC dividers | 0.16 | 1.7 |
| PFD and pump | 1.05 | 1.0 |
| bias | 0.48 | 0.5 |
| phase monitor | 0.16 | none |

The divider is 2 % over its line and the PFD and pump 5 % over theirs, while the TSPC dividers use a tenth of their budget. The phase monitor has no line of its own. The analog total of 17.3 mW stays well inside the 36 mW limit.

## Logic

The logic is not in `chivel`. Its figure comes from the flow, whose final report (`6_finish.rpt`, from the stock `report_metrics` step) holds an OpenROAD `report_power` at each of the flow's two corners. No VCD, SAIF or `set_power_activity` is given to the flow, so OpenSTA's default activity applies. The SDC clocks toggle at their periods (clk 20 ns, fb2 10 ns), and every other input has 0.1 transitions per period of the fastest clock (10 ns), propagated through the cells. The figure is therefore an estimate from assumed activity and not a measurement.

| corner of the flow | Liberty | logic, mW |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.190 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.810 |

The report used is the one written by the flow bench of the clean-clone CI run on d6826d1, from the routed layout. `rtl/` and `flow/` are the same at d6826d1 and faafa78. The flow has no typical corner, so there is no logic figure at typical, and none is given here. Without FLOW_REPORT, `make power` runs `flow/run.sh` to make the report in `build/flow` when it is missing.

## Not run

- The slow and fast corners were not run.
- The blocks other than the divider were not run from extracted layout.
- The loop bench was not run again after `lock_point` was taken out of its `main`. The refactor moves code without changing it, and `tests/test_loop.py` passes.
