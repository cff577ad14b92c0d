# CML divide-by-2 layout

We drew the divider of `cells/cml_div2.sp` with the PDK's PCells (nmos, rppd, cmim, ptap1 and via_stack). `layout/cml_div2.py` writes `build/layout/cml_div2.gds` (`make layout`), and `layout/plot.py` renders it to `doc/plots/cml_div2_layout.png`. The block is 72.5 µm wide and 34 µm high inside a p+ guard ring.

## Floorplan

The latch is drawn once, as the cell `cml_div2_latch`. The master is placed as drawn, left of the axis, and the slave is its mirror image, so I (ip and in, from the master) and Q (qp and qn, from the slave) see the same devices and wires. In each latch the track pair sits next to the axis and the hold pair outside it. From the bottom up come the clock pair, the clock tracks, the data pairs, the output tracks, the two loads side by side and the vdd rail.

- Each coupling cap's bottom plate rises on Metal5 next to the axis and feeds its clock net at one point. ckp runs on the upper Metal3 track on the left (master track pair) and on the lower track on the right (slave hold pair), and ckn does the reverse. The two nets are mirror images and cross once at the axis, ckp on Metal4 and ckn on Metal2.
- The 10 kΩ bias resistors run straight below the vss strip, with their clock ends under the feeds.
- Each half has four Metal3 output tracks, 0.5 µm wide. The latch's own qp and qn take the upper two (T1, T2) and its inputs from the other latch the lower two (T3, T4). Q keeps its order across the axis on Metal2 jogs. I carries the ring's one inversion (ip from T1 to T4, in from T2 to T3), so ip and in cross each other on Metal4 and Metal5.
- The bias diode and the 20 × 20 µm decoupling MIM are placed at the far left behind a ptap wall, away from the clock and output wires. The rbn end reaches them on a Metal2 line along the bottom edge.
- inp and inn leave the coupling caps' top plates on TopMetal1 and run straight down to the bottom edge.
- vss is the only substrate net. It ties the ring, the wall, a ptap strip under the clock pairs (whose sources drop straight onto it) and a tap next to the diode.

Every port is a text on its metal's label layer (datatype 25) in the top cell, over a pin shape.

| port | metal |
|---|---|
| vdd, vss | Metal1 |
| ibias | Metal2 |
| ip, in, qp, qn | Metal3 |
| inp, inn | TopMetal1 |

## Results

`signoff run signoff/div2.toml --only drc,lvs,pex` passes. DRC finds no violation in the main and maximal KLayout decks of the PDK. LVS (Magic and netgen) reports that 22 devices and 9 ports match, and pex extracts capacitance only.

| figure | value | from |
|---|---|---|
| cml_div2.area_um2 | 2460.7 | lvs, extracted |
| cml_div2.wiring_fF | 105.0 | pex, extracted |

Per-net capacitance in `build/extracted/cml_div2.spice` (`signoff extract signoff/div2.toml cml_div2`), extracted. The total includes coupling to other nets.

| net | total (fF) | to vss (fF) |
|---|---|---|
| ckp | 9.65 | 4.62 |
| ckn | 9.82 | 4.76 |
| ip | 15.50 | 4.07 |
| in | 15.25 | 3.90 |
| qp | 15.56 | 4.21 |
| qn | 15.09 | 3.81 |
| master st, sh | 8.35, 6.70 | 2.32, 2.31 |
| slave st, sh | 8.35, 6.67 | 2.32, 2.29 |
| inp, inn | 2.05, 2.05 | 0.87, 0.87 |

Each output couples about 4.8 fF to its partner, 2.3 fF to its latch's st and 1.9 fF to sh, and 0.83 to 0.95 fF to each net of the other pair. ckp and ckn couple 2.46 fF to each other. This is well above the schematic's estimated wire loads (6 fF an output, 4 fF a clock node). The benches simulate this extraction with each device's fingers joined again (`make extracted`), and the divider bench's figures on it are in `doc/notes/cml_div2.md`.

The rppd bodies come out of Magic as nodes tied to nothing, and signoff ties them off with 1e15 Ω. Nothing is lost, because the PDK's rppd model carries the body capacitance itself.

The drawn junctions match the schematic. Summed over the fingers, Magic's as and ad are 3.64p and 3.04p for tp and tn (ps and pd 23.64u and 19.04u), 2.88p and 2.28p for the ng = 6 devices, and 0.68p and 0.38p for mbias. We left the schematic's values as they were.

## Failures met

- via_stack stops with `TypeError: '>' not supported between instances of 'str' and 'int'` when its counts are given as strings. We pass vn_columns and vn_rows as numbers and every other PCell parameter as a string.
- A via stack on its own failed M1.d to M4.d, because its pads on the metals in between are 0.29 × 0.2 µm. `via()` adds a 0.44 µm pad (0.7 µm for two columns) on each of those metals.
- A 1.64 µm TopMetal1 via pad that stuck out past the end of a 2 µm strip gave TM1.a and TM1.b. The strip from the decoupling MIM now covers the whole pad.
- The first drawing ran both output pairs straight across the axis. netgen found the slave's track pair wired differently ("xslave/xtp on qn ip xslave/st, xslave/xtn on qp in xslave/st"), with ip and in swapped on the gates. With a mirrored latch the ring's one inversion has to fall in one pair, so I now crosses itself at the axis.
- With the four tracks at an even 0.9 µm pitch, in ran beside a Q track in both halves and ip in neither. in had 3.0 fF to Q against 1.75 fF for ip (16.05 against 15.19 fF in all). No track order cures this with a mirrored latch, so we moved T3 and T4 to 1.8 µm below T2. The couplings to the other pair are now within 0.12 fF of each other.
- The first drawing widened the PCell's 0.16 µm S/D strips to enclose Via1. The via_stack's own 0.21 µm Metal1 pad already gives that enclosure, and the narrow strips take 1.4 fF off each output and 2 fF off st.

We also checked the known PCell traps. The rppd PCell draws EXTBlock (111/0), no resistor is bent, and no finger is under 0.3 µm. The block has no NWell, so it needs no ntap. Density and antenna rules were not run, because signoff leaves both out for this block.

## Planted fault

`tests/faults/cml_div2_missing_clock_via.patch` leaves out the Via2 that joins ckn's feed to its Metal2 crossover, which leaves the master's hold clock pair with its gates on a separate net. In a patched copy of the tree, `make layout` and `signoff run signoff/div2.toml --only drc,lvs` give a DRC pass and an LVS failure with 16 nets in the layout against 15 in the schematic. The loose net is the master's hold gate at (-18.96, 2.48).
