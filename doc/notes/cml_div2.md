# CML divide-by-2

The divider is two CML latches in a ring with rppd loads. The clock devices are also the latch tails: their gates are AC-coupled from the tank through cap_cmim and biased through 10 kΩ rppd from the diode that takes `ibias`, so each clock device mirrors 6 × 100 µA at rest and more under a large swing. I comes from the master, Q from the slave, and Q lags I by 90°.

## Failures met

- **Triple stack did not fit.** Tail, clock pair and data pair stacked at 1.14 V left under 0.2 V of output swing at the slow corner, because sg13_lv_nmos needs about 0.65 V of Vgs at 40 µA/µm there. We dropped the tail device and let the clock pair set the current through its gate bias.
- **No division at the slow corner.** The first sizing (1 mA a latch, 400 Ω loads, 8 µm pairs) had a track-pair gm·R near 0.8, and the outputs sat balanced. We raised the latch current to about 1.3 mA, widened the track pair to 16 µm and the hold pair to 12 µm, and raised the loads to about 500 Ω.
- **Balanced start in simulation.** The circuit is exactly symmetric, so the transient stays at the metastable point unless it is kicked. The testbench sets `.ic` on ip, in, qp and qn. In the loop deck the same initial condition, or any small asymmetry, will do.

## Results

Schematic with the estimated wire loads it had before it was drawn (`benches/cml_div2_tb.sp`), six cml2cmos copies as loads, tank source of 150 Ω a side. The tank swing is 0.6 and 1.2 V peak differential at 5.5, 6.4 and 7.3 GHz.

| corner | output | I/Q phase | output swing (V pk diff) | input C per side | supply current |
|---|---|---|---|---|---|
| typical | divides at every point | 89.96° | 0.50 to 0.71 | 25.0 to 25.3 fF | 2.71 to 3.34 mA |
| slow | divides at every point | 89.94 to 89.97° | 0.43 to 0.61 | 25.4 to 25.7 fF | 2.35 to 2.72 mA |
| fast | divides at every point | 89.97 to 89.98° | 0.51 to 0.76 | 24.6 to 24.7 fF | 2.94 to 3.80 mA |
| ss, 1.14 V, -40 °C | divides at every point | 89.94 to 89.96° | 0.48 to 0.67 | 25.9 to 26.5 fF | 2.43 to 2.93 mA |
| ff, 1.14 V, 125 °C | divides at every point | 89.97 to 89.98° | 0.39 to 0.58 | 24.1 to 24.3 fF | 2.64 to 3.12 mA |

## Drawn and extracted

The divider is drawn (`doc/notes/cml_div2_layout.md`), and its schematic has lost its estimated wire loads. Every Chivel bench now simulates the netlist that Magic extracts from the layout (capacitance only) with each device's fingers joined again (`layout/merge_fingers.py`, below), and `signoff/div2.toml` holds that netlist to the top_frequency row on its own.

The divider bench (`benches/divider.py`) feeds the divider from the tank's swing behind 150 Ω a side, through its own coupling capacitors, with the bias cell and the cml2cmos copies and their loads as in the chip (six copies until the clock buffers drove their complements, four since). It starts at 6.4 GHz and steps the input up by 1 GHz from 7.3 GHz until a step fails, bisects that gap to 0.1 GHz, and steps down to 5.5, 4.75 and 4.0 GHz. A step counts as divided when every one of eight output cycles lasts two input periods within 5 %, I and Q swing beyond ±0.15 V differential, and Q lags I by 45 to 135°. The top figure is the last step of an unbroken run upwards from 6.4 GHz. At the top the output swing has fallen to 0.16 to 0.22 V, so the limit is swing rather than a miscount.

| corner | top frequency, extracted (GHz) | extracted, finger by finger | schematic, no wire load | schematic, estimated loads | I/Q phase at 6.4 GHz, extracted | I swing at 6.4 GHz, extracted (V pk diff) | divider power, extracted (mW) |
|---|---|---|---|---|---|---|---|
| typical | 14.7 | 11.8 | 15.1 | 14.0 | 89.86° | 0.62 | 3.49 |
| slow | 12.6 | 10.2 | 13.05 | 12.05 | 89.84° | 0.56 | 2.95 |
| fast | 16.2 | 12.9 | 16.1 | 14.9 | 89.89° | 0.65 | 4.01 |

Every corner still divides at 4.0 GHz, the lowest step. The extracted figures come from `signoff run signoff/div2.toml`, the finger-by-finger ones from the same run before the fingers were joined, and the schematic ones from `signoff sim signoff/div2.toml divider --schematic` before and after the wire loads were removed. The extraction adds about 15 fF to each output against the 6 fF estimate.

## Failures met in extraction

- **Magic splits every multi-finger device.** Magic extracts each gate finger as a device of its own, so the divider became 84 PSP instances instead of 14. The top frequency fell to 11.8 / 10.2 / 12.9 GHz, and CI took 175 CPU minutes against 117 before the divider was drawn (its own configuration adds about 5 of them), because every bench with the oscillator carries the divider. The vco bench at typical took 9.48 CPU minutes against 7.65 on the schematic, and 7.33 with the fingers joined. The kit's model card sets the outer fringe capacitance per device divided by ng (`cfrw = 2e-16 / ng`), so eight 2 µm devices have 10.0 fF of gate-drain capacitance where one 16 µm device with ng = 8 has 7.0 fF (tt, Vgs 0.7 V, Vds 0.8 V, both with the drawn junctions). The drawn device is the kit's multi-finger PCell, which the model card describes with ng. `layout/merge_fingers.py` joins fingers on the same nets into one device with ng set to their count and the junctions summed on each net, and keeps every extracted capacitance. The joined netlist gives back the schematic's sizes and junction areas exactly, signoff checks it against the schematic (`extracted` in both configurations), and it holds all of Magic's capacitance. The finger-by-finger figures above are kept as the pessimistic bound, and they meet the row too.
