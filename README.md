# Chivel

Chivel is a 6.4 GHz integer-N charge-pump PLL with a complementary LC oscillator, designed at transistor level on IHP SG13G2 as the clock source of a DDR PHY. It locks the oscillator to a 200 MHz reference with a fixed ratio of 32 (6.2 GHz from 193.75 MHz), and a CML divide-by-2 makes the 3.2 GHz quadrature clocks that time DQ and DQS at 6400 MT/s. Supply is 1.2 V ±5% over -40 to 125 °C.

The charge pump steers currents that never switch off between the control node and a dummy node, and a rail-to-rail class AB buffer holds the dummy node at the control voltage, so no charge is shared when a switch closes. The PFD's reset width and the phase monitor's threshold are set by copies of the pump reference charging MIM capacitors, so they follow R·C rather than gate speed.

```
 ref 200M ─►┌─────┐ up/upb ┌────┐  ┌────────┐ vctrl ┌───────────────┐ 6.4G ┌────────┐ I,Q 3.2G ┌──────────┐ clk0/90/180/270
            │ PFD │───────►│ CP │─►│ filter │──────►│ LC VCO, band  │─────►│CML div2│─────────►│ cml2cmos │──────► PHY
 fb 200M ──►└─────┘ dn/dnb └────┘  └───┬────┘       └───────▲───────┘      └────────┘          └────┬─────┘
    ▲                       ▲ icp_ref  │ preset             │ band[3:0]                            │ clk_fb 3.2G
    │                    ┌──┴───┐      │                    │                                      ▼
    │                    │ bias │      │              ┌─────┴──────┐ ref/4  ┌──────────┐       ┌───────────┐
    │                    └──────┘      └──────────────│   logic    │◄───────│ div4 ref │       │ TSPC div16│
    │                                                 │  50 MHz    │◄───────│ div4 fb  │◄──┐   └─────┬─────┘
    │                                                 └────────────┘ fb/2   └──────────┘   │         │
    └──────────────────────────────────────────────────────────────────────────────────────┴─────────┘ fb 200M
```

## Results

Every figure below comes from one CI run of `.ci/run` on a clean clone of commit d6826d1 (`signoff run signoff/div2.toml` and `signoff run signoff/chivel.toml`). The CML divide-by-2 is drawn, and every bench simulates its extracted layout (capacitance only, each device's fingers joined again, `doc/notes/cml_div2.md`). Every other block is a schematic netlist with junction areas and estimated wire loads. Rows marked model come from the phase-domain model fitted to block runs at the corner, and the jitter is an estimate from simulated sensitivities and device noise. Cells with two figures are at the 200 and 193.75 MHz references.

| row | limit | typical | slow | fast | bench, source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 6.15 GHz | 6.010 GHz | 6.028 GHz | 5.949 GHz | vco, schematic and extracted divider |
| range_high, highest frequency of band 15 | at least 6.45 GHz | 7.090 GHz | 7.225 GHz | 6.902 GHz | vco, schematic and extracted divider |
| band_overlap, smallest of adjacent bands | at least 1 MHz | 193 MHz | 178 MHz | 206 MHz | vco, schematic and extracted divider |
| drift, window left after the measured landing error, supply and temperature moves | at least 0 mV | 81 mV | 120 mV | 91 mV | vco, schematic and extracted divider |
| top_frequency, highest input divided correctly | at least 7.3 GHz | 16.1 GHz | 13.7 GHz | 17.4 GHz | divider, extracted |
| bandwidth, closed-loop -3 dB, at the worst lock point of the landing range | 3.0 to 5.5 MHz | 3.20 / 3.18 MHz | 3.03 / 3.08 MHz | 3.51 / 3.47 MHz | model |
| phase_margin, at the worst lock point of the landing range | at least 50 deg | 55.7 / 55.6 deg | 56.1 / 55.9 deg | 54.2 / 54.2 deg | model |
| lock_time, reset release to lock | at most 10 us | 7.51 / 7.51 us | 7.43 / 7.81 us | 7.63 / 7.57 us | model, logic in Icarus |
| jitter, 3.2 GHz clock, 10 kHz to 100 MHz | at most 1.5 ps (stretch 1.2) | | 0.88 / 0.91 ps | | model, estimate |
| spur | at most -40 dBc (stretch -45) | -90.1 dBc | -91.3 dBc | -88.5 dBc | spur, schematic and extracted divider |
| static_phase_error, 3 sigma of 10 mismatch samples | within ±50 ps | -16.8 to 26.0 ps | -24.3 to 32.1 ps | -18.0 to 21.1 ps | pump, schematic |
| duty_cycle, 3 sigma of 10 mismatch samples | 47 to 53 % | 48.5 to 51.1 % | 48.4 to 49.7 % | 50.1 to 51.3 % | clock, schematic and extracted divider |
| power of the whole loop in lock | at most 36 mW | 17.3 mW | 14.2 mW | 21.0 mW | loop, schematic and extracted divider |
| lock_typical, largest PFD error over cycles 31 to 40 after a 120 ps step | at most 50 ps | 18.29 ps | | | loop, schematic and extracted divider |
| lock_count, oscillator cycles a reference cycle off 32 | 0 | 0 | 0 | 0 | loop, schematic and extracted divider |
| lock_correction, sign of the pump's correction | 1 | 1 | 1 | 1 | loop, schematic and extracted divider |
| model_agreement, model against transistors on the step (40 cycles at typical, 10 at slow and fast) | at most 20 % | 4.1 % | 1.7 % | 4.3 % | loop, transistors and model |
| loop_gain_ratio, factor on the model's Ko that best fits the step (project's row) | 0.85 to 1.15 | 1.032 | 0.966 | 0.890 | loop, transistors and model |
| lock_settled, from the worst landing and a 1 ns phase error, run until static | at most 50 ps | 7.03 / 6.34 ps | 5.96 / 5.39 ps | 3.94 / 3.83 ps | settle, model oscillator and dividers |
| settle_offset, settled error less the bench's own zero-charge offset (project's row) | within ±2 ps | -0.14 / 0.47 ps | -1.25 / -0.94 ps | -0.58 / -0.23 ps | settle, model oscillator and dividers |
| acquisition_agreement, acquisition time on transistors over the acquisition model's (project's row) | 0.8 to 1.2 | 0.990 / 0.989 | 0.890 / 0.849 | 1.000 / 1.013 | settle and acquisition model |
| monitor_threshold, phase monitor | 70 to 140 ps | 100.9 ps | 125.0 ps | 85.6 ps | phase_monitor, schematic |
| logic_bench, logic_cases, logic_reset | 0, at least 4, 0 | 0, 49, 0 | | | logic, RTL in Icarus |
| logic_crossing, fb/2-domain bit paths into the logic clock that are not Gray registers into a first synchroniser flop (project's row) | 0 | 0 of 20 | | | logic, RTL in Yosys |
| flow_setup, flow_hold, flow_route, worst slack over the flow's slow and fast corners with a 5 % derate, and detailed-routing violations | at least 0 ns, at least 0 ns, 0 | 3.717 ns, 0.107 ns, 0 | | | flow, routed logic with the flow's parasitics |

The same run prints the figures behind the margins, each at typical, slow and fast:

| figure | typical | slow | fast | bench |
|---|---|---|---|---|
| Ko over the landing range at 6.4 GHz (window 370 to 575 MHz/V) | 374.9 to 515.7 MHz/V | 383.2 to 535.1 MHz/V | 377.7 to 498.0 MHz/V | vco |
| Ko over the landing range at 6.2 GHz (window 336 to 523 MHz/V) | 339.7 to 487.3 MHz/V | 354.9 to 512.0 MHz/V | 339.2 to 465.9 MHz/V | vco |
| supply pushing with the band held | -0.437 GHz/V | -0.405 GHz/V | -0.481 GHz/V | vco |
| PFD reset width, ten samples | 142.0 to 155.7 ps | 155.7 to 170.6 ps | 124.6 to 135.4 ps | pump |
| dummy node from vcp in lock, ten samples | 2.8 to 8.2 mV | 3.1 to 8.8 mV | 1.2 to 5.3 mV | pump |
| gate-bias term of the jitter | | 0.83 / 0.86 ps | | model, estimate |
| landing error of the 6.4 GHz lock band, used by the drift row | 0.800 % | 0.846 % | 0.754 % | vco |
| varactor load at the settle run's own lock point | 0.315 / 0.325 pF | 0.503 / 0.403 pF | 0.306 / 0.295 pF | settle |
| lock point behind the bandwidth figure (band, Ko) | 5, 373.6 / 1, 338.5 MHz/V | 4, 381.4 / 1, 354.2 MHz/V | 7, 375.2 / 2, 337.4 MHz/V | model |
| loop-gain ratio with the model's Ko x 0.7 and x 1.3 (must fall outside 0.85 to 1.15) | 1.475, 0.794 | 1.380, 0.743 | 1.271, 0.684 | loop |

The drawn divider passes the kit's KLayout DRC deck with no error and matches its schematic in netgen. Its area is 2460.7 µm² (`cml_div2.area_um2`, extracted) and its wiring capacitance 105.0 fF (`cml_div2.wiring_fF`, extracted), from the same run. Its I/Q phase at 6.4 GHz is 89.86 / 89.83 / 89.90° on the extraction.

lock_typical is a row at typical alone, where the whole transistor loop runs 40 reference cycles after a 120 ps step. At slow and fast the loop runs the specification's two-run form: ten cycles on transistors after the step, which show the count, the correction's sign, the model's agreement and the loop-gain ratio, and the settle bench as the settling run. The ten-cycle fit still tells a 30 % Ko error (the scaled-Ko prints above), and the bench exits if it ever stops doing so. The loop at 193.75 MHz with rate set is `make loop-rate`, outside CI; its run on commit d6826d1 gave lock_typical 19.55 ps, model_agreement 4.18 %, loop_gain_ratio 1.034 and 17.17 mW (listed in `signoff/pending` as outside CI).

The logic goes through the stock OpenROAD flow for ihp-sg13g2 (`flow/`, `doc/notes/flow.md`): 1,780 cells after synthesis, a core of 65,037 µm², no routing violation, and 0.741 ns of margin at the fast corner on the loop from the clear flop through the monitor's latch back into the wide synchroniser, all from the flow's reports in the same run.

Eleven planted faults were each caught in the same run. Eight are in the logic (a lock window one count wide, a lock window that refuses 63 and one that refuses 65, a one-sided band search, a busy counter one bit short, four quiet logic cycles in place of 16 and a slip limit of four, caught by logic_bench, and a binary counter across the fb/2 crossing, caught by logic_crossing), three in the circuits (a narrow R1 that the model's phase margin catches at all six corners and references, 39.3 to 45.0 deg, the monitor's timing capacitor on the tail node, and the cml2cmos duty loop opened) and one in the layout (a missing via on the divider's clock that LVS catches). Both configurations ended SIGNOFF PASS, with 28 of 28 items of the PLL's specification met. Open items of the design stay in `signoff/pending`; only SIGNOFF PASS is signed off.

The CI run took 32.7 minutes on 8 cores and 121.6 CPU minutes (user and system), while `make loop-rate` ran beside it for 16 minutes. CI's budget is read against its own typical closed loop (11.02 CPU minutes here, 24.1 on the slowest machine seen), which scales the run to 266 CPU minutes against 200, and the wall time misses the 30-minute aim, so both are listed in `signoff/pending` (`doc/notes/ci_budget.md`). The lock transient at typical is in `doc/plots/lock_typical.png`, the tuning curves in `doc/plots/tuning_curves.png`, the phase noise by source at the slow corner in `doc/plots/phase_noise_slow.png` (model) and jitter against power in `doc/plots/jitter_power.png` (model estimate), each drawn from that run's tables by `make plots` and `make trade`. The layout is in `doc/plots/cml_div2_layout.png`, drawn from the GDS that `make layout` writes.

## Getting started

On a machine with the tools below, two commands do all the set-up (a Python virtual environment in `.venv`, from `requirements.txt`):

```
make loop    # the closed loop on transistors at typical, and doc/plots/lock_typical.png (written even when a row misses)
make test    # the tests: the Verilog-A models compiled, the divider drawn, pytest, then signoff run on signoff/div2.toml and signoff/chivel.toml
```

`.ci/run` installs what is missing and runs `make test`. Other targets are `make vco` (tuning curves of every band at the three corners, and `doc/plots/tuning_curves.png`), `make model` (the model bench at slow and `doc/plots/phase_noise_slow.png`), `make loop-rate` (the whole transistor loop at typical with the 193.75 MHz reference, outside CI), `make trade` (jitter against power from the model bench's slow run, `doc/plots/jitter_power.png`), `make plots RUN=... NAME=...` (the README's plots from one named signoff run), `make osdi` (the Verilog-A models), `make layout` (the divider's GDS in `build/layout`), `make layout-plot` (`doc/plots/cml_div2_layout.png`) `make swap BEHAVIOURAL=vco,pfd` (the loop with the named blocks as bench models from `benches/behavioural/`), `make crossings` (each block's shortest bench at the four crossings, into `doc/crossings.md`), `make power` (power of every block in lock at typical) and `make area DRAWN_AREA=...` (area estimate of every block).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at the corners of `signoff/chivel.limits.toml` and `signoff/div2.limits.toml`, checks the drawn divider (DRC, LVS, extraction), and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK in `$PDK_ROOT` | sg13_lv MOS, rppd and cap_cmim models, the SG13_dev PCells, and the KLayout DRC deck |
| KLayout 0.30 | draws the divider from `layout/cml_div2.py` with the kit's PCells, runs DRC, and renders the layout plot |
| Magic 8.3 and netgen 1.5 | extraction (capacitance only) and LVS of the drawn divider, run by `signoff` |
| OpenVAF | compiles `models/*.va` into `build/osdi` for ngspice, for a generic CPU |
| Icarus Verilog 13 | the logic's cocotb bench and reset test |
| Yosys with its built-in `read_slang`, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | the logic's crossing check, and the stock ihp-sg13g2 flow that places, routes and times the logic (`flow/`) |
| Python 3.11 | measurement code, model and benches (`numpy`, `scipy`, `matplotlib`, `pytest`, `spicelib` for raw files, `cocotb` 2.1 for the logic bench) |

## Contents

| path | what |
|---|---|
| `layout/` | the klayout.db script that draws the CML divide-by-2, and the generator of its plot |
| `cells/` | one SPICE subcircuit a block; `chivel.sp` is the top, included by decks and never listed as a cell; `coil.sp` is the pi model of the coil, the one ideal part, outside every drawable cell |
| `rtl/` | the logic in SystemVerilog, one module a file: sequencer, feedback counters, band search, lock detect, APB3 registers |
| `flow/` | the logic's stock OpenROAD flow: `config.mk`, the SDC, the run script `run.sh` and the short Tcl that the flow reads (tracks, routing layers, the final slack and clear/wide reports) |
| `models/` | Verilog-A oscillator and divider models for the settle bench |
| `benches/` | the signoff command benches (`vco`, `loop`, `model`, `settle`, `pump`, `spur`, `clock`, `phase_monitor`, `logic`, `flow`, and `divider` for the drawn divider alone); `logic_bench/` holds the cocotb bench; `*_tb.sp` are the block testbenches run by hand; `crossings.py` (`make crossings`) runs each block's shortest bench at the four crossings into `doc/crossings.md`, and `power.py` (`make power`) meters every block in lock at typical; `behavioural/` holds the bench models used to close the loop first |
| `model/` | measurement code (raw files, edges, period, phase error, counts, Ko, spur, duty, jitter), the phase-domain loop and noise model, the acquisition model for the logic bench, and plots |
| `tests/` | pytest tests on synthetic inputs; `cases/` holds the project's test inputs and `faults/` the planted faults |
| `signoff/` | the configurations (`chivel.toml` for the PLL, `div2.toml` for the drawn divider alone), the locked limits and the pending list |
| `doc/` | the datasheet, the crossings, the design review, design notes of each failure met, and plots; `results.py` writes the results table of this README and the datasheet from a run's values, `layout/area.py` (`make area`) estimates each block's area from the kit's PCells |
