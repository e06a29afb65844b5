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

Every figure below is from the schematic (pre-layout) in ngspice 45 with the ASAP7 models, made by the
command named in its row. The lane figures come from one transistor run of 64 preamble bits and 127
PRBS7 bits at the binding geometry (1.5 um gap, 8.75 um lateral offset, both neighbours switching).

RESULTS_TABLE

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
