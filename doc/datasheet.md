# Chivel datasheet

Chivel is an integer-N charge-pump PLL with a complementary LC oscillator on IHP SG13G2. It is the clock and strobe source of a DDR PHY. From a 200 MHz reference and a fixed ratio of 32 it locks the oscillator at 6.4 GHz, and a CML divide-by-2 delivers four CMOS phases at 3.2 GHz for 6400 MT/s. From 193.75 MHz the same ratio gives 6.2 GHz and 6200 MT/s, with CTRL.rate set.

The macro has two parts. The analog macro (`cells/chivel.sp`) holds the bias, PFD, phase monitor, charge pump, loop filter, oscillator with its 4-bit band bank, the CML divide-by-2, the cml2cmos buffers and the TSPC dividers. The logic (`rtl/chivel_logic.sv`) runs on ref/4 and holds the start-up sequencer, the band search, lock and loss-of-lock detection and an APB3 register block.

The charge pump's sources never switch off. Its switches steer them between the control node and a dummy node, and a class AB buffer holds the dummy node at the control voltage, so no charge is shared when a switch closes. The PFD's reset width and the phase monitor's threshold are set by copies of the pump reference charging MIM capacitors, so they follow R·C rather than gate speed.

```
 ref 200M ─►┌─────┐ up/upb ┌────┐  ┌────────┐ vctrl ┌───────────────┐ 6.4G ┌────────┐ I,Q 3.2G ┌──────────┐ clk0/90/180/270
            │ PFD │───────►│ CP │─►│ filter │──────►│ LC VCO, band  │─────►│CML div2│─────────►│ cml2cmos │──────► PHY
 fb 200M ──►└─────┘ dn/dnb └────┘  └───┬────┘       └───────▲───────┘      └────────┘          └────┬─────┘
    ▲          │ up, dn     ▲ icp_ref  │ preset             │ band[3:0]                            │ clk_fb 3.2G
    │    ┌─────▼─────┐   ┌──┴───┐      │                    │                                      ▼
    │    │  phase    │   │ bias │      │              ┌─────┴──────┐ ref/4  ┌──────────┐       ┌───────────┐
    │    │  monitor  │   └──────┘      └──────────────│   logic    │◄───────│ div4 ref │       │ TSPC div16│
    │    └─────┬─────┘                                │  50 MHz    │◄───────│ div4 fb  │◄──┐   └─────┬─────┘
    │          └────────── wide ─────────────────────►└────────────┘ fb/2   └──────────┘   │         │
    └──────────────────────────────────────────────────────────────────────────────────────┴─────────┘ fb 200M
```

## Ports

Analog macro (`chivel`):

| port | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V | one supply for every block |
| ref | in | CMOS, 200 or 193.75 MHz | reference clock |
| en_bias, en_vco, en_pump | in | logic | enable the bias, the oscillator and the pump's switches |
| preset | in | logic | holds the filter's C1 at 0.42 vdd during the band search |
| band3 to band0 | in | logic | oscillator band, binary |
| rate | in | logic | raises Icp by 5 % for 6.2 GHz |
| clk0, clk90, clk180, clk270 | out | CMOS, 3.2 GHz | quadrature clocks, 50 fF each |
| ref4 | out | CMOS, 50 MHz | ref/4, the logic clock |
| fb2, fb4 | out | CMOS, 100 and 50 MHz | feedback /2 for the counters, feedback /4 |
| vctrl | out | analog | control voltage, for test only |
| wide | out | CMOS | phase monitor flag |
| clear | in | logic | phase monitor reset |

Logic (`chivel_logic`):

| port | direction | domain | function |
|---|---|---|---|
| clk | in | ref/4 | logic clock |
| rst_n | in | asynchronous | reset, asserted asynchronously and released synchronously |
| fb2 | in | fb/2 | feedback counters' clock |
| wide | in | asynchronous | phase monitor flag, synchronised |
| clear | out | clk | phase monitor reset, from a clock-to-Q after the rising edge to the falling edge |
| en_bias, en_vco, en_pump, preset, band[3:0], rate | out | clk | analog controls, each from a flop |
| locked | out | clk | lock indicator; the PHY must qualify the clocks with it |
| psel, penable, pwrite, paddr[3:0], pwdata[31:0] | in | clk | APB3 slave |
| prdata[31:0], pready, pslverr | out | clk | APB3 slave; pready is always high and pslverr always low |

## Registers

Word addresses on paddr[3:2].

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0x0 | CTRL | 0 enable | 1 | runs the sequencer; low turns the PLL off |
| | | 1 manual | 0 | takes manual_band and skips the search |
| | | 7:4 manual_band | 0 | band used when manual is set |
| | | 8 relock | 0 | write 1 to restart from oscillator start-up and search; reads 0 |
| | | 9 rate | 0 | set for 193.75 MHz and 6.2 GHz |
| 0x4 | STATUS | 0 locked | 0 | lock detected |
| | | 1 lol | 0 | loss of lock, sticky until relock or reset |
| | | 2 cal_done | 0 | band chosen, pump enabled |
| | | 3 cal_fail | 0 | no lock within ten windows of 64 reference cycles after the release |
| | | 7:4 band | 0 | band in use |
| 0x8 | COUNT | 9:0 | 0 | half-cycles of fb/2 in the last 64-cycle window (target 64) |
| 0xC | SLIP | 7:0, sign-extended | 0 | count error accumulated over contiguous windows |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| supply vdd | 1.14 V | 1.2 V | 1.26 V |
| temperature | -40 °C | 27 °C | 125 °C |
| reference | | 200 MHz or 193.75 MHz | |
| reference edges | | 50 ps, through 100 ohm | |
| output load | | 50 fF a phase | |

The corners run in CI are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, worst-case passives) and fast (ff, 1.26 V, -40 °C, best-case passives). The crossings of process, supply and temperature are in `doc/crossings.md`.

## Power-up and calibration

After reset is released with CTRL.enable set (its reset value), the sequencer steps through these states on the 50 MHz logic clock:

| state | logic cycles | time | what happens |
|---|---|---|---|
| BIAS | 16 | 0.32 µs | bias on; it starts within 0.3 µs at every corner |
| START | 4 | 0.08 µs | oscillator on in band 8, preset holds vctrl at 0.42 vdd |
| SEARCH | 4 windows of 64, plus 5 a window | 5.5 µs | binary band search, MSB first, counting fb/2 half-cycles over 256 reference cycles a band |
| SETTLE | 5 | 0.1 µs | final band applied with the preset still on |
| TRACK | | | preset released, pump enabled, lock detect running |

The search never measures band 0 directly. When band 1 still counts fast, band 0's count is estimated from the stored counts and band 0 is taken when band 1's count exceeds the target by more than half a mean step. The landing error is at most about 1 % of frequency.

In TRACK, locked rises once the phase monitor has stayed quiet for 16 logic cycles and the last 64-cycle count is within ±1 of its target. The phase monitor flags a reference cycle in which up and dn rise more than its threshold apart (70 to 140 ps). Its clear is high for half of each logic cycle, and the flag cannot set while it is, so the monitor watches one to two of the four reference edges in each logic cycle: the quiet rule watches 16 to 32 of 64 reference cycles. If locked has not risen within ten windows (3.2 µs) of the release, cal_fail is set. Loss of lock is flagged when the accumulated count error reaches ±2 or the monitor is set in 16 consecutive logic cycles. A band is never changed while locked. The loop follows supply and temperature with the band held (the drift row).

Lock from reset release takes 7.2 to 8.1 µs over the corners and both references (model with the logic in Icarus, CI run on 001e638), against 10 µs.

## Performance

Every figure in this section comes from the clean-clone CI run on commit 001e638 (`.ci/run`, which runs `signoff run` on `signoff/div2.toml` and `signoff/chivel.toml`), the same run that the README quotes. Rows marked model come from the phase-domain model fitted to block runs at that corner. The CML divide-by-2 is drawn and every bench simulates its extracted layout; every other block is a schematic with junction areas and estimated wire loads. Cells with two figures are at 200 and 193.75 MHz.

<!-- results begin: generated by doc/results.py from the values of the CI run on 001e638 -->
| row | limit | typical | slow | fast | bench, source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 6.15 GHz | 6.016 GHz | 6.035 GHz | 5.955 GHz | vco, schematic and extracted divider |
| range_high, highest frequency of band 15 | at least 6.45 GHz | 7.101 GHz | 7.236 GHz | 6.912 GHz | vco, schematic and extracted divider |
| band_overlap, smallest overlap of adjacent bands | at least 1 MHz | 194 MHz | 178 MHz | 206 MHz | vco, schematic and extracted divider |
| drift, window left after the measured landing error, supply and temperature moves (project's row) | at least 0 mV | 39 mV | 39 mV | 34 mV | vco, schematic and extracted divider |
| drift_bandwidth, closed-loop -3 dB at the worst lock point of a band held through supply and temperature moves (project's row) | 3 to 5.5 MHz | 5.07 MHz | 5.28 MHz | 4.98 MHz | vco, model |
| drift_phase_margin, at the worst lock point of a band held through supply and temperature moves (project's row) | at least 50 deg | 53.8 deg | 55.2 deg | 51.8 deg | vco, model |
| top_frequency, highest input divided correctly | at least 7.3 GHz | 16.4 GHz | 13.9 GHz | 17.8 GHz | divider, extracted |
| bandwidth, closed-loop -3 dB, at the worst lock point of the landing range | 3 to 5.5 MHz | 4.76 / 4.72 MHz | 5.34 / 5.37 MHz | 4.70 / 4.68 MHz | model |
| phase_margin, at the worst lock point of the landing range | at least 50 deg | 55.6 / 55.6 deg | 55.5 / 55.5 deg | 54.1 / 54.1 deg | model |
| lock_time, reset release to lock | at most 10 us | 7.51 / 7.77 us | 7.69 / 8.12 us | 7.23 / 7.94 us | model, logic in Icarus |
| jitter, 3.2 GHz clock, 10 kHz to 100 MHz (stretch 1.2 ps) | at most 1.5 ps |  | 0.87 / 0.87 ps |  | model, estimate |
| spur, reference spur (stretch -45 dBc) | at most -40 dBc | -90.0 dBc | -90.7 dBc | -89.1 dBc | spur, schematic and extracted divider |
| static_phase_error, 3 sigma of 10 mismatch samples | within ±50 ps | -15.2 to 26.4 ps | -19.1 to 30.3 ps | -15.7 to 21.0 ps | pump, schematic |
| duty_cycle, 3 sigma of 10 mismatch samples | 47 to 53 % | 48.5 to 51.1 % | 48.4 to 49.7 % | 50.1 to 51.3 % | clock, schematic and extracted divider |
| power, whole loop in lock | at most 36 mW | 14.8 mW |  |  | loop, schematic and extracted divider |
| lock_typical, largest PFD error over cycles 31 to 40 after a 120 ps step | at most 50 ps | 17.72 ps |  |  | loop, schematic and extracted divider |
| lock_count, oscillator cycles a reference cycle off 32 | 0 | 0 cycles | 0 cycles | 0 cycles | loop, schematic and extracted divider |
| lock_correction, sign of the pump's correction | at least 1 | 1 | 1 | 1 | loop, schematic and extracted divider |
| model_agreement, model against transistors on the step (40 cycles at typical, 10 at slow and fast) | at most 20 % | 6.9 % | 1.5 % | 1.8 % | loop, transistors and model |
| loop_gain_ratio, factor on the model's Ko that best fits the step (project's row) | 0.85 to 1.15 | 0.997 | 1.012 | 0.951 | loop, transistors and model |
| lock_settled, from the worst landing and a 1 ns phase error, run until static | at most 50 ps | 5.01 / 4.25 ps | 8.54 / 8.12 ps | 3.06 / 3.84 ps | settle, model oscillator and dividers |
| settle_offset, settled error less the bench's own zero-charge offset (project's row) | within ±2 ps | -0.41 / -1.08 ps | 0.78 / 0.74 ps | 0.08 / 0.39 ps | settle, model oscillator and dividers |
| acquisition_agreement, acquisition time on transistors over the acquisition model's (project's row) | 0.8 to 1.2 | 0.989 / 1.000 | 0.942 / 0.942 | 0.987 / 1.000 | settle and acquisition model |
| near_lock_gain_ratio, factor on the model's Ko that best fits a 20 ps step near lock, the model on the pump's near-lock gain (project's row) | 0.85 to 1.15 | 0.966 / 0.982 | 0.979 / 0.976 | 0.954 / 0.948 | settle, model oscillator and dividers |
| monitor_threshold, phase monitor (project's row) | 70 to 140 ps | 100.9 ps | 125.0 ps | 85.6 ps | phase_monitor, schematic |
| logic_bench, failed cases of the logic bench | 0 | 0 |  |  | logic, RTL in Icarus |
| logic_cases, cases of the logic bench | at least 4 | 49 |  |  | logic, RTL in Icarus |
| logic_reset, unknown outputs in the reset test | 0 | 0 |  |  | logic, RTL in Icarus |
| logic_crossing, fb/2-domain bit paths into the logic clock that are not Gray registers into a first synchroniser flop (project's row) | 0 | 0 |  |  | logic, RTL in Yosys |
| flow_setup, worst setup slack, slow and fast with a 5 % derate | at least 0 ns | 3.717 ns |  |  | flow, routed logic |
| flow_hold, worst hold slack, slow and fast with a 5 % derate | at least 0 ns | 0.107 ns |  |  | flow, routed logic |
| flow_route, detailed-routing violations | 0 | 0 |  |  | flow, routed logic |
<!-- results end -->

Both configurations ended SIGNOFF PASS in that run, with 31 of 31 items of the specification met, and eleven planted faults in the logic, the circuits and the layout were each caught. Only SIGNOFF PASS is signed off; the items still open are in `signoff/pending`.

The whole transistor loop at 193.75 MHz with rate set runs outside CI (`make loop-rate`). Its run on 85129b9 gave lock_typical 18.44 ps, model_agreement 7.22 %, loop_gain_ratio 1.006 and 14.70 mW (schematic, extracted divider).

The bandwidth and phase margin use the PFD and pump's gain near lock, measured at each judged lock point, which is 1.173 / 1.172 times the static pump current at typical, 1.353 / 1.345 at slow and 1.111 / 1.110 at fast (model bench, same run), and Ko read off a staircase of vctrl held on a source (`doc/notes/held_ko.md`). CTRL.rate raises Icp by 5 % for 6.2 GHz. Over the landing range of a band chosen at each process corner, supply end, temperature end and reference the model gives 4.079 to 5.365 MHz and at least 53.87 deg (`make bandwidth-corners` on 001e638, `doc/bandwidth_corners.md`, model, the same circuit as this run). With the band held through supply and temperature moves it gives 3.650 to 5.284 MHz and at least 51.77 deg (drift_bandwidth and drift_phase_margin rows, vco bench, model, same run), with the preset at 0.42 vdd (`doc/notes/drift_bandwidth.md`).

## Jitter

Jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model sums sources from `.noise` runs at the lock bias, the oscillator's impulse sensitivity function and the varactor gate bias's measured gain, each through its transfer in the fitted loop. The figures are the slow corner, integrated from 10 kHz to 100 MHz on the 3.2 GHz clock (model bench, CI run on 001e638). `doc/plots/phase_noise_slow.png` shows the phase noise by source at 200 MHz from the same run.

| source | kind | 200 MHz, fs | 193.75 MHz, fs |
|---|---|---|---|
| reference | PM | 134.1 | 138.7 |
| PFD and pump | PM | 119.0 | 118.9 |
| dividers and gates | PM | 57.6 | 57.7 |
| oscillator | FM | 89.0 | 95.0 |
| varactor gate bias | FM | 827.5 | 825.9 |
| loop filter resistors | FM | 186.0 | 186.0 |
| cml2cmos, outside the loop | PM | 24.2 | 24.2 |
| total, root sum of squares | | 874 | 874 |

The varactor gate bias sets the jitter. At slow the search chooses band 5 at 200 MHz and band 2 at 193.75 MHz, which lock at 0.518 and 0.452 V, where its gain against the gates' common mode is -497.2 / -479.3 MHz/V. Three rounds of a filter for it were built and not kept (`vgate-noise` in `signoff/pending`). Without it the other sources sum to about 280 fs at 200 MHz.

## Power

Power of the analog macro by block in lock at typical (`make power` on aabb14c, with R1 at 5.9 kohm, which carries no DC current, schematic with the extracted divider, four reference cycles from 12.5 ns after the pump is enabled). Each block is fed through its own meter in a copy of the top cell, and the blocks sum to the chip's draw within 0.0001 %.

| block | mW |
|---|---|
| oscillator | 3.38 |
| CML divide-by-2 | 3.58 |
| cml2cmos, two phase buffers (clk0/clk180, clk90/clk270) | 4.59 |
| feedback clock buffer and its Q input-load dummy | 1.37 |
| TSPC dividers | 0.16 |
| charge pump | 0.58 |
| PFD | 0.47 |
| bias | 0.48 |
| phase monitor and the PFD's complement dummies | 0.18 |
| loop filter | 0.00 |
| analog macro | 14.78 |

The loop bench reads 14.8 mW for the whole loop at typical in the CI run. The logic's power comes from the flow's `report_power` with OpenSTA's default activity (the clocks at their periods, 0.1 transitions an input a 10 ns period): 1.19 mW at the flow's slow corner and 1.81 mW at its fast corner. The flow has no typical corner.

## Crossings

Each block's shortest bench was run once, outside CI, at four crossings of process, passives, supply and temperature (`make crossings JOBS=6`, commit 4d29e42, schematic except the extracted divider). `doc/crossings.md` is generated by that run and holds every figure. The crossings are ss with wcs passives at 1.14 V and -40 °C (ss_cold), ff with bcs at 1.14 V and 125 °C (ff_hot_low), ss with bcs at 1.26 V and 125 °C (ss_bcs_hot_high) and ff with wcs at 1.14 V and -40 °C (ff_wcs_cold_low).

| figure | limit | ss_cold | ff_hot_low | ss_bcs_hot_high | ff_wcs_cold_low |
|---|---|---|---|---|---|
| bias start-up from en | at most 300 ns | 134.4 ns | 65.5 ns | 75.3 ns | 96.6 ns |
| PFD reset width, shortest | 100 to 200 ps | 172.7 ps | 117.1 ps | 113.0 ps | 160.3 ps |
| up/upb and dn/dnb alignment | at most 10 ps | 5.3 ps | 4.1 ps | 6.3 ps | 3.4 ps |
| static phase error, 3 sigma of 10 samples | within ±50 ps | -12.8 to 36.5 ps | -16.2 to 23.9 ps | -16.7 to 17.9 ps | -22.7 to 31.2 ps |
| dummy node from vcp in lock | at most 10 mV | 8.0 mV | 7.4 mV | 8.0 mV | 5.5 mV |
| phase monitor threshold | 70 to 140 ps | 131.6 ps | 87.8 ps | 94.4 ps | 114.1 ps |
| band 0 at vcp = 0.3 V | at most 6.15 GHz | 6.020 GHz | 5.972 GHz | 6.103 GHz | 5.865 GHz |
| band 15 at vcp = vdd - 0.3 V | at least 6.45 GHz | 7.222 GHz | 6.893 GHz | 7.099 GHz | 7.003 GHz |
| oscillator swing, smallest | at least 0.6 V | 0.787 V | 0.748 V | 0.929 V | 0.696 V |
| oscillator start-up gm margin, band 0 | at least 2 | **1.69** | 2.62 | 2.61 | 2.83 |
| divider top input | at least 7.3 GHz | 14.8 GHz | 16.1 GHz | 16.3 GHz | 15.3 GHz |
| cml2cmos duty, 3 sigma of 10 samples | 47 to 53 % | 48.7 to 50.0 % | 50.2 to 51.8 % | 48.6 to 50.5 % | 49.9 to 51.3 % |
| TSPC divide-by-16 top input | at least 4 GHz | 5 GHz | 8 GHz | 6 GHz | 8 GHz |

The one miss is the oscillator's small-signal start-up margin at ss_cold, taken with an ideal 100 µA tail reference. From en with the bias cell the oscillator reaches 0.787 V within 16 ns there, so it starts. The PFD's shortest reset width over all runs is 102.3 ps at ss with bcs passives, 1.14 V and 125 °C (hand run without mismatch, `doc/notes/pfd.md`), close to its 100 ps floor.

## Area

The CML divide-by-2 is drawn: 2460.7 µm² (extracted, CI run on 001e638). The logic is 65,037 µm² of core from the flow (1,780 cells after synthesis, same run). Every other block is an estimate from `make area DRAWN_AREA=2460.7` (`layout/area.py`): each device is drawn as the kit's PCell and its bounding box is scaled by 1.2 for MIM capacitors, 1.5 for rppd resistors and 4 for MOS devices, for spacing, wells and wiring. The same rule gives 1,227 µm² for the drawn divider against its measured 2,461 µm², so small, wiring-heavy blocks may be twice their estimate. The coil is taken as a 200 µm square.

| block | estimate, µm² |
|---|---|
| loop filter (36 pF of MIM) | 32,035 |
| charge pump | 12,238 |
| oscillator, without the coil | 11,903 |
| bias | 5,491 |
| cml2cmos, feedback buffer and Q dummy | 1,878 |
| PFD, phase monitor and complement dummies | 2,536 |
| TSPC dividers | 630 |
| CML divide-by-2 (drawn, measured) | 2,461 |
| coil | 40,000 |
| analog macro | 109,172 |
| logic (flow core) | 65,037 |
| total | about 174,000 |

## What was not run

- No periodic noise analysis exists in ngspice, so jitter and phase noise are estimates, and no transient carries device noise.
- Only the divider is drawn and extracted. Every other block is a schematic with estimated wire loads, and its area is estimated.
- The whole transistor loop runs 40 cycles at typical only. Slow and fast run ten cycles on transistors with the settle bench (model oscillator and dividers) as the settling run. The 193.75 MHz transistor loop is outside CI.
- Mismatch runs only on the pump and clock benches (ten samples). The PFD's reset width and alignment and the other crossings run without mismatch.
- Power by block was run at typical only, and the logic's power only at the flow's two corners with default activity.
- Ko for the model's lock points and the drift rows' extreme points is read held. The vco bench's printed Ko, its other drift points and the loop and settle benches' fits still read Ko from ramps (`vco-ko-settling` in `signoff/pending`).
- Supply noise other than static pushing, substrate coupling, ESD, ageing and the package were not simulated.
- The lock-margin monitor and the fractional-N variant are not built.
