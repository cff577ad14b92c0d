# Chivel

Chivel is a 6.4 GHz integer-N charge-pump PLL with a complementary LC oscillator, designed at transistor level on IHP SG13G2 as the clock source of a DDR PHY. It locks the oscillator to a 200 MHz reference with a fixed ratio of 32 (6.2 GHz from 193.75 MHz), and a CML divide-by-2 makes the 3.2 GHz quadrature clocks that time DQ and DQS at 6400 MT/s. Supply is 1.2 V ±5% over -40 to 125 °C.

The charge pump steers currents that never switch off between the control node and a dummy node, and a rail-to-rail unity-gain buffer holds the dummy node at the control voltage, so no charge is shared when a switch closes.

```
 ref 200M ─►┌─────┐ up/upb ┌────┐  ┌────────┐ vctrl ┌───────────────┐ 6.4G ┌────────┐ I,Q 3.2G ┌──────────┐ clk0/90/180/270
            │ PFD │───────►│ CP │─►│ filter │──────►│ LC VCO, band  │─────►│CML div2│─────────►│ cml2cmos │──────► PHY
 fb 200M ──►└─────┘ dn/dnb └────┘  └───┬────┘       └───────▲───────┘      └────────┘          └────┬─────┘
    ▲                       ▲ icp_ref  │ preset             │ band[3:0]                            │ clk_fb 3.2G
    │                    ┌──┴───┐      │                    │                                      ▼
    │                    │ bias │      │              ┌─────┴──────┐ ref/4  ┌──────────┐       ┌───────────┐
    │                    └──────┘      └──────────────│   logic    │◄───────│ div4 ref │       │ TSPC div16│
    │                                                 │  50 MHz    │◄───────│ div4 fb  │◄──┐   └─────┬─────┘
    │                                                 └────────────┘ fb/4   └──────────┘   │         │
    └──────────────────────────────────────────────────────────────────────────────────────┴─────────┘ fb 200M
```

## Results

The rows below were run with `signoff sim signoff/chivel.toml vco` and `signoff sim signoff/chivel.toml loop` (the same benches that `signoff run` uses in CI), on schematic netlists.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 | at most 6.15 GHz | 5.983 GHz | 5.956 GHz | 5.969 GHz | vco |
| range_high, highest frequency of band 15 | at least 6.45 GHz | 7.100 GHz | 7.133 GHz | 6.979 GHz | vco |
| band_overlap, smallest of adjacent bands | at least 1 MHz | 223 MHz | 188 MHz | 237 MHz | vco |
| Ko at 6.4 GHz, lower and upper half window | 370 to 575 MHz/V at the lock point (plan) | 541, 447 MHz/V | 506, 476 MHz/V | 555, 350 MHz/V | vco |
| lock_typical, largest PFD error over cycles 31 to 40 | at most 50 ps | 6.2 ps | 26.2 ps | no figure | loop |
| phase-error slope over cycles 31 to 40 (printed, not a row) | | -0.44 ps a cycle | -0.003 ps a cycle | no figure | loop |
| lock_count, oscillator cycles a reference cycle off 32 | 0 | 0 | 0 | no figure | loop |
| lock_correction, sign of the pump's correction | 1 | 1 | 1 | no figure | loop |
| power of the whole loop in lock | at most 36 mW | 14.5 mW | 11.7 mW | no figure | loop |

The loop runs 40 reference cycles on transistors after a 40 ps reference phase step, from a lock point found on the oscillator bench and corrected on the whole chip. At typical the error falls from 40 ps to about 6 ps within 17 cycles and ends at 2.1 ps. lock_typical is held at typical alone. At slow the loop is slower and still swinging at cycle 40 (19 ps at cycle 20, 26 ps at cycle 35), so its figure is not a settled offset. At the fast corner the transient's operating point fails, so that run gives no figure and lock_count and lock_correction are open there in `signoff/pending`. The lock transient at typical is in `doc/plots/lock_typical.png` and the tuning curves in `doc/plots/tuning_curves.png`.

Every figure above is from the schematic (no block is drawn yet), with junction areas on every device and estimated wire loads. Rows of the specification that have no bench yet, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

On a machine with the tools below, two commands do all the set-up (a Python virtual environment in `.venv`, from `requirements.txt`):

```
make loop    # the closed loop on transistors at typical, and doc/plots/lock_typical.png (written even when a row misses)
make test    # the tests: pytest, then signoff run on signoff/chivel.toml
```

`.ci/run` installs what is missing and runs `make test`. Other targets are `make vco` (tuning curves of every band at the three corners, and `doc/plots/tuning_curves.png`) and `make swap BEHAVIOURAL=vco,pfd` (the loop with the named blocks as bench models from `benches/behavioural/`).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at the corners of `signoff/chivel.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK in `$PDK_ROOT` | sg13_lv MOS, rppd and cap_cmim models |
| Python 3.11 | measurement code and benches (`numpy`, `scipy`, `matplotlib`, `pytest`, `spicelib` for raw files) |

## Contents

| path | what |
|---|---|
| `cells/` | one SPICE subcircuit a block; `chivel.sp` is the top, included by decks and never listed as a cell; `coil.sp` is the pi model of the coil, the one ideal part, outside every drawable cell |
| `benches/` | `loop.py` and `vco.py` are the signoff command benches; `*_tb.sp` are the block testbenches run by hand; `behavioural/` holds the bench models used to close the loop first |
| `model/` | measurement code (raw files, edges, period, phase error, edge counts, Ko) and plots |
| `tests/` | pytest tests of the measurement code on synthetic waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes of each failure met, and plots |
