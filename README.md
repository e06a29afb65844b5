# Domcap

Domcap is the transceiver slice for one data bit of a wide-I/O DRAM stacked face to face on a processor.
Data crosses the die interface at 12.8 Gb/s NRZ through a pair of facing plates by capacitive proximity
communication, with a forwarded 6.4 GHz clock for each group of 16 bits. Each transmit plate is an array
of six 17.5 um segments, and steering drives four contiguous ones, so the transmitter can move its plate
by one segment either way and win back lateral misalignment without moving the dies. The slice is
transistor-level on the ASAP7 low-threshold devices at 0.7 V, pre-layout.

```
 transmit die                                                 | gap |  receive die
 d 8 x 1.6 Gb/s -> tx_mux4 x2 -> tx_mux2 -> tx_driver seg0..5 ==plate_pair==> rx_amp -+-> slicer even -> deser4 even -> q 4 x 1.6 Gb/s
                      ^            ^ 6.4 GHz   ^ steering en0..5              ^ neighbours  +-> slicer odd  -> deser4 odd  -> q 4 x 1.6 Gb/s
                      clk_div2 chain            |                                            ^ ref_dac each, ^ deskew each
 6.4 GHz -> clk_buf -> tx_mux2 (1/0) -> tx_driver (all on) ==plate_pair==> clk_rx -> clk_buf spine -> deskew even, odd
                                                                                    -> clk_div2 chain (1.6 GHz strobe)
```

## Results

Every figure below is from the schematic (pre-layout) in ngspice 45 with the ASAP7 models. The lane
figures come from one transistor run a corner of 64 preamble bits and 127 PRBS7 bits at the binding
geometry (1.5 um gap, 8.75 um lateral offset, both neighbours switching). A run this short shows no low
error rate, and ngspice's devices add no noise in transient.

The lane figures are from `signoff run signoff/domcap.toml` (bench `lane`), the deskew figures from its
bench `deskew` (64 codes) and the framing figure from its bench `framing` (12 swept delays, three odd
skews each). The steering, reference and deskew codes are first-cut codes that the lane bench derives
from its own characterisation and a short pre-run at the same corner, not yet the training logic's.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 bit errors over 127 bits | 0 | 0 | 12 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | 70 at ss | 205 | 181 | 171 | 228 | 216 |
| eye width at the slicer input (UI) | 0.5 at ss | 0.89 | 0.69 | 0.70 | 0.89 | 0.78 |
| energy, transmit and receive, clock over 16 bits (pJ/bit) | 0.6 at tt | 0.047 | 0.045 | 0.045 | 0.061 | 0.061 |
| plate baseline drift over the compared bits (mV) | 5 | 1.2 | 8.0 | 6.8 | 6.0 | 0.9 |
| rx_amp gain | 0.8 to 1.3 | 1.06 | 1.08 | 1.05 | 1.06 | 1.02 |
| rx_amp linearity over 200 mV either side (%) | 10 | 3.0 | 2.3 | 5.7 | 2.4 | 4.9 |
| slicer decision for 20 mV at 0.2 / 0.8 of vdd (ps) | 40 | 22 / 17 | 28 / 22 | 30 / 24 | 17 / 13 | 19 / 14 |
| deskew largest step (ps) | 4 | 2.46 | 3.13 | 3.52 | 1.91 | 2.13 |
| deskew smallest step (ps) | above 0 | 0.89 | 1.43 | 1.33 | 0.52 | 0.48 |
| deskew range over 64 codes (ps) | 80 | 118 | 151 | 165 | 91 | 100 |
| deser4 framing errors over the swept delays | 0 | 0 | 0 | 0 | 0 | 0 |

The largest slow step (3.52 ps at ss_hot) is 2.45 times the mean step at ff_cold (1.44 ps), within the
ratio of 3.15 that the step and range limits allow together. At tt the transmit side takes 0.013 pJ/bit,
the receive side 0.025 pJ/bit and one sixteenth of the clock path 0.009 pJ/bit. The lane holds 1,740
transistors, and the bench adds 38 more as the receive logic's inputs and the other 15 bits' clock loads.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with their
reasons. `make test` prints that list at its end.

## Set-up

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the machine's
sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `.ci/run` installs the
Python packages that the benches and tests use (numpy, pytest, matplotlib) in `build/venv`.

| Command | What it does |
|---|---|
| `make lane` | runs the lane bench at tt, prints its figures and writes `doc/eye_tt.png` |
| `make test` | runs the unit tests, then `signoff run signoff/domcap.toml`, and prints `signoff/pending` |

## Layout

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit for each leaf block, and the levels above (tx_slice, rx_slice, clk_group, lane) |
| `benches/` | ngspice decks and the lane bench script |
| `measure/` | the measurements that the lane bench uses (eye, PRBS compare, energy, code choice) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests of the measurements, with their own inputs in `tests/cases/` |
