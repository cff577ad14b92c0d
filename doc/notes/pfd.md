# PFD design notes

The PFD (`cells/pfd.sp`) is two resettable flip-flops at transistor level with complementary outputs for the pump's steering switches. Both flip-flops are cleared together by rst, and the time from the later flip-flop setting to rst rising sets the overlap of up and dn. That delay comes from a current copied from the pump reference charging a node that carries a MIM capacitor.

| port | direction | function |
|---|---|---|
| ref, fb | in | reference and divided feedback clocks, rising edges compared |
| up, upb, dn, dnb | out | pump switch drives, each pair aligned within 10 ps |
| iref | in | 20 uA copy of the pump reference from the bias cell (ipfd), sunk into the diode xmnref |

## Reset delay from the pump reference

The nmos diode on iref is copied 1:1 into a pmos diode and then 12 times into a pmos source (240 uA), which feeds node ramp through a cascode with its gate on ground. Two 5 um nmos clears, one on each flip-flop's b node, hold ramp near ground while either flip-flop is idle. When the later b falls, ramp charges until an inverter with a strong nmos (4/1 um) trips, and one more inverter drives rst. The source never switches, and the clears carry its current at idle, so neither its gate nor the cascode node swings and no charge is shared with ramp when it starts. At typical ramp rises at a constant 6 mV/ps up to about 0.55 V. Above that the cascode leaves saturation and the current falls, and the trip inverter switches with ramp near 0.77 V, so about the last third of the ramp time depends on the pmos threshold and the supply as well as on the current.

We took b rather than q as the start because b falls about 50 ps before q rises. Most of the q stage delay then appears at both ends of the overlap and drops out. rst stays high until b has risen again and ramp is cleared, so a flip-flop is always fully cleared before rst falls. With aligned inputs rst falls 0.65 ns after the input edges at typical and 0.84 ns at ss, 1.14 V, -40 C, where b rises slowly through its 1.5 um pmos. The stage is therefore ready again well inside the 5 ns reference period, and an input edge inside that time is missed, as in any PFD with a reset delay. The overlap never falls to zero, so the stage adds no dead zone.

The current is vdd/4 over 15 kohm of rppd, so the charging time tracks the rppd and the MIM. The MIM (2.6 x 2.6 um, 10.6 fF) is only about a quarter of the capacitance on ramp. The rest is the cascode and clear drains and the trip inverter's gate, and the ramp has to reach a trip level near the nmos threshold. The width moves by 2.7 ps/fF of MIM at typical and 3.6 ps/fF at slow (same stage with 3 um clears, aligned inputs), so the MIM itself carries about 29 of the 150 ps at typical and 42 of the 165 ps at slow. The parts that follow threshold and gate speed make the cold slow crossing, not the hot slow corner, the long end.

The source and its mirror draw 260 uA from the supply at all times (about 0.31 mW at 1.2 V).

The XSPICE model in `benches/behavioural/pfd.sp` keeps the same ports, sinks iref in 20 kohm (0.4 V, near the diode), and gives a 150 ps overlap with aligned inputs.

Widths from `benches/pfd_tb.sp`, schematic, run by hand at each condition with the kit's corner libraries (ngspice -b on a copy of the deck with the .lib, vdd and .temp lines changed). The testbench now feeds iref and the pump reference from the bias cell, so the current follows its own corner. The offset column is the later output's pulse with the inputs 300 ps apart, and the aligned column is the overlap with both inputs from one source, as in lock.

| process, supply, temperature | res and cap | before, offset up / dn (ps) | before, aligned (ps) | after, offset up / dn (ps) | after, aligned (ps) | after, largest skew (ps) |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | typ | 142.1 / 141.4 | 156.1 | 140.6 / 139.9 | 150.5 | 5.8 |
| ss, 1.14 V, 125 C | wcs | 191.2 / 190.3 | 211.3 | 152.6 / 151.8 | 165.2 | 6.6 |
| ff, 1.26 V, -40 C | bcs | 108.9 / 108.3 | 118.4 | 122.3 / 121.8 | 130.9 | 3.7 |
| ss, 1.14 V, -40 C | wcs | 189.4 / 188.5 | 207.7 | 174.1 / 173.2 | 186.4 | 5.6 |
| ff, 1.14 V, 125 C | bcs | 129.9 / 129.2 | 143.7 | 118.1 / 117.5 | 128.5 | 4.4 |
| ss, 1.14 V, 125 C | bcs | 185.4 / 184.5 | 205.7 | 105.7 / 104.2 | 120.1 | 6.6 |
| ff, 1.26 V, -40 C | wcs | 114.0 / 113.5 | 123.3 | 152.1 / 151.6 | 162.1 | 3.7 |

The "before" widths were rerun with the same testbench, so they differ from the older tables below by the bias cell feeding iref. Every width is now inside 100 to 200 ps, and the aligned overlap at slow is 165.2 ps against the 155 to 170 ps aim. The shortest case is ss with bcs passives and offset inputs (104.2 ps), where the current is highest with slow gates. The longest is ss at -40 C with aligned inputs (186.4 ps). With its nodesets removed, the operating point of the testbench lands with b high, q low and ramp within 22 mV of ground at all seven conditions.

The pump bench (`signoff sim signoff/chivel.toml pump --corner CORNER`, schematic, ten mismatch samples, real drivers, aligned inputs held at zero charge) gives, before and after this change:

| corner | reset_width_ps, before | reset_width_ps, after | static_phase_error (3 sigma), before | after | cpu_minutes, before | after |
|---|---|---|---|---|---|---|
| typical | 150.6 to 160.5 | 141.2 to 155.6 | 47.9 ps | 43.8 ps | 0.233 to 0.260 | 0.249 to 0.300 |
| slow | 203.5 to 217.2 | 155.0 to 169.9 | 65.7 ps (missed) | 41.4 ps | 0.234 to 0.266 | 0.241 to 0.258 |
| fast | 114.7 to 121.7 | 124.2 to 135.7 | 35.6 ps | 42.4 ps | 0.274 to 0.393 | 0.267 to 0.282 |

The shorter overlap at slow brought static_phase_error back inside 50 ps there. At fast the overlap grew by about 12 ps and the error by 6.8 ps. The cpu_minutes figures above moved by up to 30% between repeated runs of the same cell, because the runs shared the machine with other simulations. The number of time points is a steadier measure. Summed over the three holds of the ten samples, the same pump bench run back to back with the old and the new cell gives:

| corner | time points, RC stage | time points, current stage | change |
|---|---|---|---|
| typical | 39253 | 42071 | +7.2% |
| slow | 37518 | 39771 | +6.0% |
| fast | 40142 | 43197 | +7.6% |

The pump bench therefore costs about 7% more CPU time with this PFD at every corner. The cost was not paid back inside the bench.

The phase_monitor bench (`signoff sim signoff/chivel.toml phase_monitor --corner typical`, schematic) with this PFD reads threshold_ps 111.9 (109.7 with the RC stage, in the table further down) and reset_width_ps 137.5, so the monitor still reads. It was not rerun at slow or fast.

## Monitor load and complement dummies

In the chip, up and dn also drive the phase monitor, whose first stage on each is a small input buffer (0.5/1 um, then 2/4 um), while upb and dnb drive only the pump. The extra gate on up and dn delays them against upb and dnb, so we balance the complements with `phase_monitor_dummy` (in `cells/phase_monitor.sp`) on upb and dnb. The dummy contains the monitor's buffer and the same gates that the buffer drives in the monitor. It is placed in `cells/chivel.sp`, in `benches/pfd_tb.sp` and in the pump bench (`model/pump.py`). In both benches the monitor is fed from the bias cell's imon, and clear is held low as in the loop bench, because the latch that clear resets does not load up or dn.

The skews below are from `benches/pfd_tb.sp` (schematic, run with `ngspice -b` on a copy of the deck with the `.lib`, vdd and `.temp` lines changed for each condition). The bench prints four skews, positive when the complement is late. The table gives the one of largest magnitude, which at every condition is the falling edge of up (upb rises before up falls). "Unloaded" is the deck of dfa6b70, "monitor only" is the present deck with the two dummies removed, and "balanced" is the present deck (6ba72f5).

| process, passives, supply, temperature | unloaded (ps) | monitor only (ps) | balanced (ps) |
|---|---|---|---|
| tt, typ, 1.20 V, 27 C | -5.82 | -7.93 | -5.44 |
| ss, wcs, 1.14 V, 125 C | -6.60 | -9.51 | -6.15 |
| ff, bcs, 1.26 V, -40 C | -3.72 | -5.32 | -3.42 |
| ss, bcs, 1.14 V, 125 C | -6.63 | -9.54 | -6.17 |
| ss, wcs, 1.14 V, -40 C | -5.64 | | -5.27 |
| ff, bcs, 1.14 V, 125 C | -4.43 | | -4.10 |
| ss, bcs, 1.26 V, 125 C | -6.62 | | -6.26 |
| ff, wcs, 1.14 V, -40 C | -3.67 | | -3.35 |

The monitor alone delays up and dn by 2 to 3 ps against their complements and leaves 0.5 ps of the 10 ps budget at ss and 125 C. With the dummies the skews are about 0.4 ps smaller than with no load at all, and the largest is 6.26 ps.

The pump bench carries the same loads. We ran `signoff sim -j 1 signoff/chivel.toml pump --corner CORNER` (schematic, ten mismatch samples) on 6ba72f5 with the configuration changes listed below, against the clean-clone CI run of d6826d1. Each cell gives the range over the ten samples, and the static_phase_error row is mean and 3 sigma as the row takes it.

| print | typical, before | typical, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| static_phase_error row, 3 sigma (ps) | -16.81 to 25.96 | -16.32 to 26.13 | -24.28 to 32.12 | -21.40 to 30.59 | -17.95 to 21.15 | -15.35 to 20.78 |
| static_phase_error_ps | -7.70 to 11.24 | -7.11 to 11.25 | -7.96 to 14.96 | -7.73 to 14.86 | -8.92 to 8.79 | -8.45 to 9.06 |
| offset_low_ps | -7.70 to 6.56 | -7.11 to 7.51 | -7.96 to 5.47 | -7.73 to 5.85 | -8.92 to 6.62 | -8.45 to 6.90 |
| offset_mid_ps | -2.04 to 10.55 | -1.69 to 10.72 | -1.27 to 12.36 | -1.37 to 12.83 | -4.40 to 8.79 | -4.14 to 9.06 |
| offset_high_ps | -2.94 to 11.24 | -3.01 to 11.25 | 0.54 to 14.96 | 0.15 to 14.86 | -4.63 to 7.31 | -4.75 to 7.68 |
| reset_width_ps | 142.0 to 155.7 | 140.9 to 154.9 | 155.7 to 170.6 | 155.1 to 169.4 | 124.6 to 135.4 | 123.8 to 135.3 |
| dummy_error_mv | 2.83 to 8.18 | 2.84 to 8.34 | 3.13 to 8.77 | 3.15 to 8.80 | 1.20 to 5.31 | 1.25 to 5.31 |
| settle_ps | 0.104 to 1.042 | 0.088 to 1.004 | 0.086 to 0.573 | 0.119 to 0.540 | 0.175 to 1.983 | 0.235 to 1.312 |
| cpu_hold_low_minutes | 0.069 to 0.077 | 0.104 to 0.143 | 0.067 to 0.076 | 0.094 to 0.117 | 0.076 to 0.087 | 0.099 to 0.120 |
| cpu_hold_mid_minutes | 0.071 to 0.080 | 0.103 to 0.141 | 0.073 to 0.079 | 0.096 to 0.126 | 0.078 to 0.093 | 0.103 to 0.127 |
| cpu_hold_high_minutes | 0.068 to 0.077 | 0.100 to 0.156 | 0.067 to 0.092 | 0.092 to 0.124 | 0.075 to 0.087 | 0.098 to 0.123 |
| cpu_minutes | 0.211 to 0.229 | 0.311 to 0.411 | 0.207 to 0.235 | 0.294 to 0.346 | 0.233 to 0.254 | 0.302 to 0.356 |
| cpu_minutes, sum of ten | 2.20 | 3.61 | 2.21 | 3.11 | 2.45 | 3.25 |

No offset of any sample moved by more than 1.34 ps, and the row holds at every corner with a little more room than before. The printed static_phase_error_ps changes sign in sample 5 at slow (-4.34 to 4.12 ps) and samples 4 and 5 at fast, because their low and high offsets are nearly equal and opposite, and the larger one is taken. The cost is the monitor's devices rather than the time step. The transistors of the cells in the deck grow from 190 to 258 (the monitor and two dummies), while the time points of samples 1 and 2 at typical grow by 1% (6306 to 6369 over the three holds). The same two samples of the d6826d1 bench, run on the same machine in the same session, took 0.249 and 0.233 CPU minutes against 0.323 and 0.331 after, so the pump bench costs about 35% more. The CI figures were taken on an idle machine, and the runs after shared the machine with other simulations, which accounts for the rest of the difference.

For signoff, phase_monitor_dummy must be a cell of the configuration, because signoff netlists a cell as its own subckt and the subckts under it and drops any other subckt in the same file. The runs above used a copy of `signoff/chivel.toml` with the dummy added to `[library] cells`, a `[[cell]]` entry giving its schematic as `cells/phase_monitor.sp`, and the dummy added to the cell lists of the pump and loop benches. The spur bench holds the same front end (`pump.hold`), so its cell list needs phase_monitor and phase_monitor_dummy as well. With them, `signoff sim -j 1 ... spur --corner typical` (schematic, same copy) gives:

| print | before (d6826d1 CI) | after |
|---|---|---|
| ripple_low_uv / mid / high | 25.732 / 22.468 / 31.280 | 24.940 / 22.621 / 31.874 |
| spur_low_dbc / mid / high | -90.13 / -91.17 / -97.09 | -90.40 / -91.11 / -96.92 |
| spur_dbc | -90.13 | -90.40 |
| cpu_curve_minutes | 0.964 | 1.059 |
| cpu_hold_minutes | 0.231 | 0.333 |
| cpu_minutes | 1.195 | 1.391 |

The loop bench was not run with the dummies, and the spur bench was not run at slow or fast.

## Reset width over corners and crossings

Same runs as above. The offset columns are the later output's pulse with the inputs 300 ps apart, and the aligned column is the overlap with both inputs from one source.

| process, passives, supply, temperature | unloaded, offset up / dn (ps) | unloaded, aligned (ps) | balanced, offset up / dn (ps) | balanced, aligned (ps) |
|---|---|---|---|---|
| tt, typ, 1.20 V, 27 C | 140.6 / 139.9 | 150.5 | 140.0 / 139.4 | 150.1 |
| ss, wcs, 1.14 V, 125 C | 152.6 / 151.8 | 165.2 | 151.6 / 150.7 | 164.5 |
| ff, bcs, 1.26 V, -40 C | 122.3 / 121.8 | 130.9 | 122.0 / 121.5 | 130.7 |
| ss, bcs, 1.14 V, 125 C | 105.7 / 104.2 | 120.1 | 104.1 / 102.3 | 118.6 |
| ss, wcs, 1.14 V, -40 C | 174.1 / 173.3 | 186.4 | 173.4 / 172.7 | 185.9 |
| ff, bcs, 1.14 V, 125 C | 118.1 / 117.5 | 128.5 | 117.6 / 117.1 | 128.2 |
| ss, bcs, 1.26 V, 125 C | 115.0 / 114.2 | 125.6 | 113.9 / 113.0 | 124.9 |
| ff, wcs, 1.14 V, -40 C | 161.2 / 160.6 | 172.0 | 160.9 / 160.3 | 171.8 |

Every width is inside 100 to 200 ps, and the aligned overlap at slow is 164.5 ps, so the reset delay was left as it is. The monitor shortens the widths by 0.3 to 1.9 ps, with or without the dummies. The shortest case is still ss with bcs passives at 1.14 V and 125 C (102.3 ps), not the same corner at 1.26 V.

The ramp current is vdd over rppd, so 1.26 V was expected to be the shorter case (about 97 ps from 104.2 ps at 1.14 V). The waveforms of the lagging pair (balanced deck, later flip-flop) show why it is not:

| from the later b falling | 1.14 V | 1.26 V |
|---|---|---|
| trip inverter switches | 144.7 ps (at 0.79 V) | 136.2 ps (at 0.82 V) |
| rst rises | 206.2 ps | 189.8 ps |
| the later output rises | 223.9 ps | 185.6 ps |
| rst rising to the output falling | 121.8 ps | 109.7 ps |

The trip level rises with the supply, so the ramp reaches it only 8.5 ps sooner at 1.26 V. The q stage and the output inverters are 38 ps faster, and at 1.14 V the later output rises 18 ps after rst. At that condition the width is set by the output path racing rst as much as by the ramp. A slower output path shortens the pulse, so this condition has only 2.3 ps of margin. The pump bench spreads the overlap over about 14 ps across its ten mismatch samples at slow, so a sample here could fall under 100 ps. Mismatch was not run at this condition.

## Failed attempts on the current-defined delay

- Current-starved NAND. The q-gated pull-down stacks of the old NAND ended in a 4:1 copy of iref, and ramp drove the rst inverter directly. The foot drain sat at ground while idle, so the stack shared charge with ramp at each start, and the foot's gate (iref) rose by 58 mV through the foot's triode capacitance. The rst inverter's 12 um of gate and its Miller capacitance loaded ramp, and the width was 182 ps at typical with a 1.2 um MIM, mostly gate delay.
- pmos switches gated by b between a steered pmos source and ramp. A pmos cannot pass a node near ground, so ramp stayed at 0 V until the source node passed the pmos threshold, and the width went past 600 ps.
- nmos sink with nmos switches gated by an inverted b. A pmos dump held the sink at 1.1 V, which turned the switches off. With nmos followers as the dump the switches conducted, but the gate edges bootstrapped ramp to 1.4 V, and the width was 345 ps at typical.
- pmos source straight onto ramp. Its gate rose 57 mV during each ramp through the drain capacitance, so the current fell as ramp rose, and ramp carried about 20 fF besides the MIM. A 10 x 10 um MIM on the gate did not help enough (216 / 243 / 183 ps at typical / slow / fast and 291 ps at ss, 1.14 V, -40 C). The cascode fixed both.
- Clears of 1.5 um. With the inputs apart, one clear holds ramp alone with the whole current (about 250 uA at ss with bcs passives) and ramp idled at 0.22 V against 0.09 V on both clears, so the offset width fell to 55 ps there. 3 um still gave 93 ps. With 5 um clears ramp idles at 0.045 V on one clear in the same case. The clears are 5 um and the MIM was cut from 4 x 4 um to 2.6 x 2.6 um to hold the widths.
- A trip inverter of 2/1 um switched with ramp near 0.84 V at typical, well past the cascode's range. With 1 um clears and a 3 x 3 um MIM it gave 179 ps at typical against 155 ps with 4/1 um. A cascode of 24 um instead of 12 um moved the current's fall-off up but added more capacitance than it saved (176 ps at typical and 222 ps at ss, 1.14 V, -40 C, against 150 and 186 ps).

## Earlier versions

### Reset pulse too long

The first version had a delay cell in the reset path (inverter, rppd and MIM capacitor, two inverters). With the switch drivers of the pump as load, the overlap of up and dn came out at 637 ps at typical. The flip-flop gates were slower than estimated, at 40 to 60 ps a stage, because each node fans out to three gates. We removed the delay cell and widened the flip-flop devices. The five gates of the reset loop now give about 190 ps at typical.

The overlap is set by gate delay alone, so it follows process, supply and temperature. It spreads from about 138 ps (ff, 1.26 V, -40 C) to about 267 ps (ss, 1.14 V, 125 C), against a target of 150 to 250 ps, so both ends miss by 12 to 17 ps. An RC delay does not help, because rppd and MIM move to their slow ends in the same corner. The pump sources never switch off, so the short end is not a dead zone, but the long end adds pump noise and the short end leaves less settling time for the switches.

### Complementary output skew

With a transmission gate alone balancing the inverter in the upb path, up and upb were 12 to 17 ps apart and the sign changed with sizing. A weak latch (0.3/0.6 um inverters) across the inputs of the two output inverters pulls them to cross together. The skew is now within about 6 ps over the corners checked.

### Floating state node in DC

Node b of each flip-flop floats while its clock is low, so a DC sweep of the testbench had no defined operating point and failed at the slow-cold crossing. A weak keeper (0.15/1 um inverter from q back to b) turns b and q into a static latch. It costs about 10 ps of reset width, and it also holds the state against junction leakage at 125 C.

### RC reset stage (replaced)

The RC stage below was replaced by the current-defined delay above, because its width was gate delay. Gate delay alone could not hold the overlap inside 100 to 200 ps, so the reset had a stage of its own and fewer gates around it. The NAND of q_ref and q_fb drives an rppd of 2.5 kohm (0.5 x 4.5 um) into a 2 x 2 um MIM capacitor, and one inverter turns the delayed node into rst. The q stage of each flip-flop is a NOR of b and rst, so rst clears q in one gate instead of three. Node a is still discharged by rst, and b follows within the reset pulse, so the flip-flop stays cleared after rst falls.

Each NAND pull-down is split into two stacks with the inputs in both orders. With a single stack the input at the bottom arrived last in one sign only, and the two reset widths differed by 20 ps at the slow corner.

We measured the width with `benches/pfd_tb.sp` (PFD loaded by the pump, ref leading and lagging by 300 ps, third cycle), schematic, run by hand at each condition with the kit's corner libraries.

| process, supply, temperature | res and cap | reset width, up / dn (ps) | largest up/upb or dn/dnb skew (ps) |
|---|---|---|---|
| tt, 1.20 V, 27 C | typ | 139.2 / 138.7 | 5.2 |
| ff, 1.26 V, -40 C | bcs | 114.5 / 113.8 | 3.4 |
| ss, 1.14 V, 125 C | wcs | 171.7 / 171.5 | 5.1 |
| ss, 1.14 V, -40 C | wcs | 186.0 / 185.5 | 2.4 |
| ff, 1.14 V, 125 C | bcs | 116.3 / 116.4 | 4.6 |

The stage still tracks the gates more than the RC alone would, because the delayed node reaches the inverter as a slow ramp. A larger MIM capacitor made the spread worse (132 to 256 ps with 5 x 5 um), so the RC is a high resistance into a small capacitor. The cold slow crossing, not the hot one, sets the long end. The phase_monitor bench prints the same width with lumped pump loads (138.1, 170.5 and 113.6 ps at typical, slow and fast).

### Start-up state of the reset loop

With b low in both flip-flops, q, the NAND, the delayed node and the rst inverter close a three-stage ring through the NOR. The operating point found that ring's mid-supply solution (q at 0.6 V, b at 0.03 V) in spite of a nodeset on q, and the PFD oscillated until the first edges cleared it. We made the keeper pmos the stronger side (0.6/0.3 um against an nmos of 0.15/1.5 um). The operating point now lands with b high and q low at every corner and at both crossings, without any nodeset, and the reset widths moved by less than 1 ps.

### Mismatch in the output edges

With the reset stage above, the pump bench (`signoff sim signoff/chivel.toml pump --samples 10`, schematic) still missed static_phase_error at slow, with mean + 3 sigma of 56.3 ps. The PFD carried most of the spread. The edges inside the flip-flops were slow ramps. At typical, b took 60 ps to fall, q rose over about 100 ps through the two series pmos, and t only fell after the latch had flipped, so up rose 277 ps after ref. On such ramps a few mV of threshold mismatch in the gate that reads the node moves the edge by picoseconds.

We ranked the devices by hand. The pump bench's deck was run at vcp = vdd/2 (held by a source, ideal 20 uA reference, tt), with one PFD device at a time shifted in threshold, in length and in mobility. Each shift was scaled by the kit's mismatch sigma for that device (3.9 and 2.2 mV um for nmos and pmos threshold, 2 nm of length, 0.5% and 0.33% um of mobility). Note that the 2 nm of length does not shrink with area. At L = 0.13 um it changes a pmos current by 2.2%, against 0.9% at 0.2 um and 0.3% for an nmos. The offset is the change of the charge per cycle over 200 uA. The largest terms, one flip-flop's share in ps at 1 sigma:

| device | role | before | after |
|---|---|---|---|
| xmnref6 | t inverter nmos, fights the latch while t falls | 5.3 | 1.2 |
| xmpref4, xmpref12 | series pmos of the q stage (length term) | 3.6, 2.9 | 1.9, 1.5 |
| xmnref9 | latch nmos holding s low | 2.5 | 0.8 |
| xmnref12 | rst pull-down of q | 1.7 | 0.7 |
| xmpref6 | t inverter pmos | 1.4 | 0.8 |
| xmnref2 | b pull-down, clock input | 1.3 | 0.6 |
| all 19 devices of both output paths, both flip-flops | | 11.5 | 4.7 |

Devices in the reset path before rst (NAND, RC and rst inverter) are common to both outputs and gave at most 0.3 ps each.

We sharpened the edges rather than only enlarging the devices, because a larger gate on a slow node only slows the node further. The changes, on both flip-flops:

- b pull-down stack from 1.5 to 3 um, which moves no reset width because it acts before q rises.
- q stage pmos from 4 to 8 um, q pull-downs from 1.5 and 2 um to 3 and 6 um.
- t inverter from 0.6/1.2 to 1.2/2.4 um, transmission gate from 0.55/1.1 to 1/2.2 um. The nmos of the gate sets the falling skew, and 1 um keeps upb rising a few ps before up falls, as before.
- rst inverter from 2/4 to 4/8 um for the larger load on rst, and the RC cut to 0.9 kohm (0.5 x 1.5 um) into a 1.4 x 1.4 um MIM, to hold the widths.

The reset width is now set mostly by the rst inverter and the q stage, and the RC has little room left. With the 2 x 2 um MIM and a 1.65 um gate nmos the slow corner reached 233 ps, and a three-inverter taper after the RC added about 115 ps in lock at slow. A version with the t inverter and gate three times wider and the q stage pmos at 10/0.16 um reached 4.1 ps of mismatch but gave 240 ps at slow.

Widths and skews from `benches/pfd_tb.sp`, schematic, run by hand as before:

| process, supply, temperature | res and cap | reset width, up / dn (ps) | largest up/upb or dn/dnb skew (ps) |
|---|---|---|---|
| tt, 1.20 V, 27 C | typ | 142.1 / 141.4 | 5.8 |
| ff, 1.26 V, -40 C | bcs | 108.9 / 108.3 | 3.7 |
| ss, 1.14 V, 125 C | wcs | 191.2 / 190.3 | 6.6 |
| ss, 1.14 V, -40 C | wcs | 189.4 / 188.5 | 5.6 |
| ff, 1.14 V, 125 C | bcs | 129.9 / 129.2 | 4.4 |

The operating point of the same testbench, with its nodesets removed, lands with b high and q low in both flip-flops at all five conditions. The reference input now carries 3 um of nmos and 1.5 um of pmos gate.

The phase_monitor bench (`signoff sim signoff/chivel.toml phase_monitor`, schematic) gives:

| corner | monitor threshold, before / after (ps) | reset width, before / after (ps) |
|---|---|---|
| typical | 100.9 / 109.7 | 138.1 / 141.6 |
| slow | 129.4 / 138.1 | 170.5 / 190.8 |
| fast | 81.2 / 90.0 | 113.6 / 108.4 |

The threshold moved up by 8.8 ps at every corner and holds its 70 to 140 ps row, with 1.9 ps to spare at slow. The difference of the up and dn rising edges at a 100 ps input offset is about the same at slow (107.1 ps after, 108.5 ps before), so the shift comes from the monitor's response to the sharper edges, which was not traced further.

The closed loop at typical (`signoff sim signoff/chivel.toml loop --corner typical`, schematic, 23.0 CPU minutes) gives lock_typical 3.25 ps and power 14.63 mW with this PFD, against 6.2 ps and 14.5 mW before. The loop was not run at slow or fast. The pump bench results with this PFD are in `doc/notes/charge_pump.md`.
