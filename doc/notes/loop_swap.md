# Closing the loop one block at a time

The loop was first closed with every block as a bench model (`benches/behavioural/`, XSPICE flip-flops and B-source sources with the cells' own ports), and then each block was swapped for its transistor cell in turn. Each step ran `benches/loop.py` at typical, 200 MHz, from the predicted lock point with the 40 ps reference step. The runs were made by hand with the behavioural files concatenated in place of the signoff netlist, and were not repeated in CI.

| step | transistor blocks | band | initial error | largest error, cycles 30 to 39 | count error | correction sign | CPU |
|---|---|---|---|---|---|---|---|
| 1 | none | 9 | 41.8 ps | 7.1 ps | 0 | 1 | 0.4 min |
| 2 | bias, loop_filter | 9 | 41.8 ps | 6.6 ps | 0 | 1 | 1.7 min |
| 3 | and cml_div2, cml2cmos | 9 | 41.6 ps | 7.3 ps | 0 | 1 | 3.2 min |
| 4 | and pfd, charge_pump | 9 | 39.0 ps | 15.3 ps | 0 | 1 | 6.5 min |
| 5 | and tspc_div16, tspc_div4 | 9 | 40.0 ps | 10.2 ps | 0 | 1 | 10.5 min |

The behavioural oscillator was placed at 5.8 GHz for band 0 with 1.1 % steps and 480 MHz/V, so the band here is not the transistor oscillator's.

## Failures met

- The first reference alignment counted the reference driver's delay twice, and the loop started 20 ps from the intended step. The pre-run now takes the crossing time of the driven reference pin itself.
- The behavioural oscillator's phase integrator charged to f times 1e12 in the operating point through its leak resistor. Its current source is now off at time zero.
