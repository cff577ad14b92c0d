# Phase monitor design notes

The phase monitor sits beside the PFD on up and dn and sets a sticky flag (wide) in any reference cycle where one of them rises more than about 100 ps before the other. The logic reads wide through a synchroniser and pulses clear once a logic cycle.

| port | direction | function |
|---|---|---|
| up, dn | in | PFD outputs, each loaded by one small buffer (0.5/1 um) |
| clear | in | active high, empties the flag |
| wide | out | set when the difference of up and dn was wider than the threshold since the last clear |
| iref | in | 20 uA copy of the pump reference (bias output imon), sunk into the diode xmnref |

## Operation

The threshold is a charge. A 1:6 mirror from the iref diode sinks 120 uA (xmnsink) that is never switched off. While exactly one of up and dn is high it is steered out of the timing node, and otherwise it is taken from vdd. The timing node idles at vdd and falls at I/C while the inputs differ. It holds through the overlap of up and dn, and two pmos stacks refill it once both are low again. An inverter with its threshold near 0.6 V (vdd/2) turns the held level into set_b for the NAND latch, and the latch has the whole overlap to settle.

The pump reference is a fraction of vdd forced over rppd, so I = k·vdd/R. The detector threshold is also a fraction of vdd, so the threshold time is C·ΔV/I, which follows R·C and not the supply. The timing node holds about 16 fF, of which 8.3 fF is the 2.3 x 2.3 um MIM capacitor (7.9 fF of plate area and 0.4 fF of perimeter in the kit's typical model, checked with an AC run of the capacitor alone) and the rest is switch drains, refill drains and detector gates. The threshold therefore follows rppd fully and the MIM corner by about half. Scaling the typical 100.9 ps by that R·C gives 118.6 ps at slow and 85.2 ps at fast, against 125.0 and 85.6 ps measured. At ss_cold the same estimate gives 115.3 ps against 131.6 ps, so gate delay, the input buffers' edges included, adds 6 to 16 ps on slow devices and little on fast ones.

Each steering path is a pair of series switches. The path out of the timing node for up leading is up in series with dn_b, and the vdd paths are up_b with dn_b and up with dn. At the first edge the rising input turns the timing path on one inverter delay before the falling inverted input turns the idle path off. At the second edge the rising input turns the overlap path on one inverter delay before dn_b turns the timing path off. The current is shared during both overlaps, so the input inverter delay cancels over the pulse. The two vdd paths come in both input orders, and the two timing paths are mirror images, so the two signs of offset agree within the bisection step.

The input devices sit next to the timing node in the timing paths. The opposite order parks the middle node at a threshold below the gate, and that node had to be discharged before any current left the timing node (see below).

The vdd paths draw the 120 uA whenever the inputs agree, and the mirror adds 20 uA, so the monitor costs about 0.17 mW. With the bias off (en low) iref carries no current and the monitor cannot set.

## Input buffers

Each input reaches the steering through two inverters of its own (0.5/1 um, then 2/4 um). Driven straight from up and dn, the steering, the input inverter and the refill pmos load each PFD output with about 8 um of gate, where the RC cell had about 2.7 um. The PFD edges that drive the pump's switches slowed, and the closed loop at typical answered its step differently. `signoff sim signoff/chivel.toml loop --corner typical` (schematic, old varactor count) gave:

| monitor inputs | lock_typical (ps) | model_agreement (%) |
|---|---|---|
| RC cell | 3.52 | 5.7 |
| unbuffered steering | 13.75 | 21.2 (row missed) |
| unbuffered steering, rppd and cap_cmim on the sink's gate | 13.75 | 21.2 |
| buffered steering | 0.60 | 10.5 |

The filtered sink gate ruled out the mirror's kick on the bias as the cause. The buffers add the same delay to both inputs, so the threshold moves only through their edge rates.

Each of up and dn now sees only the first inverter of its buffer (1.5 um of gate), while upb and dnb drive nothing else in the chip. To keep the complements aligned, `phase_monitor_dummy` (in the same file) is placed on upb and dnb in `cells/chivel.sp`. It contains the same two inverters and, after them, the same gates that upi carries in the monitor (input inverter, three nmos switches and two refill pmos), with the switches' other terminals on the rails. `tests/test_monitor_dummy.py` compares its devices with the monitor's, so a resized buffer fails the tests until the dummy follows. The effect on the PFD's alignment is in `doc/notes/pfd.md`.

## Measured threshold

The bench is `signoff sim signoff/chivel.toml phase_monitor --corner CORNER`, schematic. It drives a PFD and a monitor from 200 MHz sources through two inverters each, with a bias cell beside each pair for ipfd and imon and the pump's switch drivers as 5 fF estimates. A first run checks that the monitor stays quiet at 20 ps and sets at 300 ps for both signs, and that clear empties the set flags again. The bench then bisects the offset of ref and fb for each sign over 20 to 300 ps in seven halvings (2.2 ps). The row monitor_threshold takes, of the two signs, the one farther from 105 ps.

| corner | threshold before (ps) | threshold after (ps) | reset width after (ps) | cpu_minutes before | cpu_minutes after |
|---|---|---|---|---|---|
| typical | 109.7 | 100.9 | 136.9 | 0.91 | 0.74 |
| slow | 138.1 | 125.0 | 148.4 | 1.00 | 0.77 |
| fast | 90.0 | 85.6 | 120.0 | 0.90 | 0.85 |

"Before" is the RC cell (a pmos charging the timing node through 10.5 kohm of rppd) on the previous bench with the old PFD, "after" is this cell with its input buffers and the current-defined PFD reset. Without the buffers the cell read 100.9, 116.2 and 85.6 ps. Both signs gave the same figure at every corner. Both columns of CPU minutes were run on the same machine in one session, and CI reported 1.19 minutes at typical for the RC cell. The runs were then cut from 5 ns to 3.6 ns, with the flag read at 2.4 ns and the second clear at 2.5 ns. This paid for the larger cell and left the bench 17 to 22% below its old CPU time. The bench has been made cheaper again since (see Bench cost).

## Crossings

The crossings were run by hand, outside CI, with `.venv/bin/python benches/phase_monitor_crossings.py NAME` (all of them without NAME). The script writes the models, supply and temperature of each crossing into a header and runs `benches/phase_monitor.py` on it, so the bench is exactly the one above. For the RC cell we ran the same script with `--cells DIR` pointing at a folder holding that cell with the present bias and PFD. The two crossings that keep the passives of their MOS corner can also be run through signoff. `signoff sim signoff/chivel.toml phase_monitor --corner slow --at temp=-40` gave 125.0 ps, as the script did for ss_cold before the input buffers. The column after is with the buffers and the current-defined PFD reset.

| crossing | process | res and cap | vdd (V) | temperature (C) | threshold before (ps) | threshold after (ps) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 | -40 | 151.2 | 131.6 |
| ff_hot_low | ff | bcs | 1.14 | 125 | 94.4 | 87.8 |
| ss_bcs_low | ss | bcs | 1.14 | 125 | 114.1 | 83.4 |
| ss_bcs_high | ss | bcs | 1.26 | 125 | 98.8 | 94.4 |
| ss_bcs_cold | ss | bcs | 1.14 | -40 | 122.8 | 85.6 |
| ff_wcs_low | ff | wcs | 1.14 | -40 | 127.2 | 114.1 |
| ff_wcs_high | ff | wcs | 1.26 | -40 | 120.6 | 111.9 |
| ff_wcs_hot | ff | wcs | 1.14 | 125 | 120.6 | 116.2 |

Over the corners and crossings the threshold now spans 83.4 to 131.6 ps, with the signs equal everywhere. The RC cell missed the row at ss_cold. A hand deck of three reference cycles built from the bench's pairs (not kept in the project) was run at typical with offsets of 90 and 110 ps and at ss_cold with 115 and 135 ps. It showed the timing node back at vdd before every reference edge and no flag built up over cycles below the threshold.

## Attempts that did not work

- **Single steering pair after the XNOR.** The first current-mode version kept the XNOR gate (same), added two inverters for a steering pair and put a threshold detector after the timing node. same fell 55 ps after the first input and rose 95 ps after the second, and the current kept flowing until after the PFD reset had started to refill the node. The threshold was 216.9 ps at typical. Steering from the inputs themselves removed the XNOR from the path.
- **Inverted inputs next to the timing node.** With dn_b and up_b as the upper switches the middle node of each path sat at the gate voltage less a threshold. That node had to be emptied through the sink before the timing node moved, which delayed the start by about 75 ps at typical. The input devices were moved to the top.
- **Small detector.** A 0.5/1 um detector loaded by a 1/1 um inverter needed about 0.1 V of overdrive to set the latch within the overlap, and more when cold, so the threshold followed gate speed (118.4 ps at typical and 155.6 ps at ss_cold, 1.31 of typical). A 0.3/0.6 um detector was worse (166.6 ps at typical where 0.5/1 um gave 155.6 ps with the same capacitor). The detector is now 1/2 um with a 0.5/0.5 um second stage. With it, a 1.2 x 1.2 um capacitor and the pull-down described below, the threshold was 111.9 ps at typical and 140.3 ps at ss_cold (1.25).
- **Coupling compensation.** The PFD reset pulled the held node down by up to 0.18 V through the gate overlap of the input switches, before up_b and dn_b rose again. Shorted nmos devices on up_b and dn_b were added to return that charge. Their channels formed once the node fell, which added capacitance right at the threshold. Removing them took the threshold to 105.3 ps at typical and 127.2 ps at ss_cold (1.21), so the reset dip is left in and is part of the measured threshold.
- **Too little current.** At 80 uA the MIM capacitor had to shrink to 1.2 x 1.2 um to bring the threshold near 105 ps, and the timing node was mostly device capacitance. The sink now carries 120 uA into a 2.3 x 2.3 um capacitor.
- **Regenerative pull-down.** A 0.3 um nmos from the timing node, driven by the detector output, first held the node low against the refill, so the flag stayed set after clear. Enabled only while up or dn was high it worked but moved nothing (100.9 ps at typical and 127.2 ps at ss_cold with it, 100.9 and 125.0 ps without), so it was removed.

## Earlier RC version

The threshold used to be a pmos switch charging the timing node through 10.5 kohm of rppd into a 2 x 2 um MIM capacitor. It followed gate speed, and at ss, 1.14 V and -40 C it set only at 151.2 ps. The design review (finding 20) found that trimming the resistor would have left 136 to 142 ps cold and 76 to 82 ps fast. Two lessons from that cell carry over to this one:

- The first RC version emptied the timing node as soon as same rose, so the latch had to capture within one gate after the difference pulse. Holding the node through the overlap took the latch out of the threshold.
- With the stacks in one order the two signs differed by 9 to 17 ps, because the middle node of the stack was charged with the timing node for one sign only. Stacks in both orders made the signs agree.

## Planted fault

`tests/faults/monitor_cap_on_tail.patch` places the MIM capacitor on the tail node, on the sink side of the steering switches, instead of on the timing node. The timing node keeps only its device capacitance, and the threshold falls to 57.2 ps at typical, 61.6 ps at slow and 50.6 ps at fast, so monitor_threshold fails at every corner (`signoff sim signoff/chivel.toml phase_monitor --corner CORNER` with the patch applied, schematic).

## Bench cost

Two changes took about 40% out of the bench without moving its threshold:

- Each search run stops 50 ps after its flags are read at 2.4 ns. Only the first run goes on to 3.6 ns through the second clear, because its flagged pairs at 300 ps are the ones that show clear emptying the latch. Up to the read a search run is the same as before (search0 at typical, rerun by hand with the earlier stop, agreed on every saved node within 1 nV).
- The time step is capped at 5 ps instead of 3 ps. Between edges the 3 ps cap had set almost every step.

We ran the bench before and after at each corner, the two runs side by side (`signoff sim -j 1 signoff/chivel.toml phase_monitor --corner CORNER`, schematic, before on commit 8183664, after on d51eaa2):

| corner | threshold_ps before, after | reset_width_ps before, after | time points before, after | cpu_minutes before, after |
|---|---|---|---|---|
| typical | 100.9, 100.9 | 136.9, 137.0 | 10016, 4451 | 0.75, 0.45 |
| slow | 125.0, 125.0 | 148.4, 148.4 | 10012, 4451 | 0.82, 0.46 |
| fast | 85.6, 85.6 | 120.0, 120.1 | 10030, 4451 | 0.85, 0.55 |

Both signs gave the same threshold in every run. The time points are summed over the eight runs. The first run takes 0.12 to 0.16 CPU minutes of the total (cpu_bracket_minutes). With the earlier stop alone the bench took 0.63 CPU minutes at typical against 0.80 in a side-by-side run. The 5 ps cap also leaves the crossings ss_cold and ff_hot_low at 131.6 and 87.8 ps, as in the table of crossings (`benches/phase_monitor_crossings.py` on d51eaa2). With the planted fault applied to d51eaa2 the bench reads 57.2 ps at typical, as before, and monitor_threshold fails. The slow and fast corners of the fault were not rerun.

Moving the first search trial (160 ps) into the first run in place of 300 ps would save one more search run, but it moves the reset width by 0.2 ps and leaves no figure for a threshold above 160 ps, so it was not done. Running the whole bisection inside one ngspice session would save a netlist parse (about 0.6 s) per search run. It was not tried.

## In the chip

The monitor is placed on the PFD's up and dn in `cells/chivel.sp`, with wide and clear as top ports and iref from the bias output imon, and a `phase_monitor_dummy` is placed on each of upb and dnb. The loop bench holds clear low through a source and loads wide with 50 fF. The pump bench (`model/pump.py`) and `benches/pfd_tb.sp` carry the monitor and the two dummies in the same way, with clear held low.

The inputs are buffered (see Input buffers), so each of up and dn carries 1.5 um of gate. Before the buffers were added, each input carried about 8 um of gate (one inverter, three steering switches and two refill pmos) against 2.7 um in the RC cell, and in the phase_monitor bench the PFD reset width moved by less than 2 ps. The comparison below was run with those unbuffered inputs. We ran `signoff sim signoff/chivel.toml loop --corner typical` (schematic) with each cell:

| figure | RC cell | unbuffered current-mode cell |
|---|---|---|
| lock_typical (ps) | 1.02 | 11.84 |
| model_agreement (%) | 9.44 | 15.32 |
| step_frequency_ppm | -103.8 | -13.5 |
| power (mW) | 18.117 | 18.26 |
| cpu_minutes | 14.26 | 15.03 |

Both runs meet their rows. The loop does not settle within its 40 cycles (see the loop notes), and the two runs reach the step from different states (step_frequency_ppm), so the move in lock_typical and model_agreement was not traced to the monitor's load on up and dn. The slow and fast corners of the loop bench were not run.
