# Loop filter design notes

The filter is R1 (5.5 kohm rppd, 2u wide) in series with C1 (six 6 pF cap_cmim units) from vcp to vss, C2 (1.5 pF) at vcp, and R3 (8 kohm, 1u wide) to vctrl with C3 at vctrl. C3 is drawn at 0.19 pF so that the node, with its wire estimate and the R3 parasitic, holds 0.20 pF ahead of the varactor.

The preset divider (two 1.2 kohm rppd halves) has its tap on the C1 top plate (node c1top). Preset closes a two-device switch stack at each rail. While preset is low, the middle node of each stack is clamped to the opposite rail, so the device next to the divider has a reverse gate bias and the divider draws only leakage.

## Failures met

**Charging C1 through R1.** R1·C1 alone is 198 ns, and 245 ns at the slow corner, so a switch on vcp cannot settle C1 in 200 ns. The divider therefore charges the C1 top plate directly, and vcp follows through R1 with R1·C2 of about 8 ns.

**Mid-rail transmission gate.** A transmission gate from a vdd/2 tap to C1 has almost no gate drive at 1.14 V. At ss and -40 C a 10u+10u gate at L=0.13u measured 2.4 kohm (L=0.3u measured 640 ohm, because the short device has the higher threshold). The gate that met the charging time (24u+48u at L=0.3u) leaked 4.3 nA into C1 at the slow corner and 11.6 nA at ff, 1.14 V, 125 C. Moving the switches to the rails gives full gate drive. With the clamped stacks the leakage is 1.9 nA at the slow corner and 2.4 nA at ff, 125 C. A single switch at each rail had leaked 42 nA at ff, 125 C.

**Preset level offset.** With 16u PMOS and 8u NMOS rail switches, the preset level was 22 mV below vdd/2, which spends half of the 50 mV drift margin of the control window. Widening the PMOS devices to 24u brings it within -5 to +12 mV over the corners.

## Results

From benches/loop_filter_tb.sp. R and C values are solved from the AC response of the block (1 A into vcp, 0.3 pF varactor estimate on vctrl). Leakage is measured with vcp held at 0.3 V and at vdd-0.3 V with preset low. The preset time runs from the preset edge until vcp is within 10 mV of its final value.

| corner | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (pF) | zero (kHz) | poles (MHz) | preset (ns) | leakage (nA) |
|---|---|---|---|---|---|---|---|---|---|
| plan | 5.5 | 36 | 1.5 | 8 | 0.2 | 804 | 13.6, 59.5 | | |
| typical | 5.50 | 36.1 | 1.53 | 7.98 | 0.200 | 801 | 13.5, 59.2 | 126 | 0.01 |
| slow | 6.17 | 39.7 | 1.68 | 8.94 | 0.219 | 650 | 11.2, 49.8 | 157 | 1.9 |
| fast | 4.91 | 32.5 | 1.38 | 7.13 | 0.181 | 997 | 16.3, 70.8 | 101 | 0.03 |
| ss, 1.14 V, -40 C | 5.99 | 39.7 | 1.68 | 8.69 | 0.218 | 669 | 11.5, 51.2 | 149 | 0.002 |
| ff, 1.14 V, 125 C | 5.05 | 32.5 | 1.38 | 7.32 | 0.182 | 968 | 15.8, 68.9 | 106 | 2.4 |

The divider draws 0.44 mA at typical while preset is high, and vcp steps by 1.5 to 1.9 mV when preset falls.
