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

## Training logic

tx_logic and rx_logic (`rtl/`) are synthesisable SystemVerilog for a group of 16 bits. tx_logic runs on
tx_clk1g6 and sends each bit's 16-bit word as two cycles of 8 bits, w[7:0] first and w[0] first on the
wire, and it sends the forwarded clock from the release of its reset. rx_logic's lanes run on the 1.6 GHz
receive strobe clock, two steps a word; its sequencer, time-outs and registers run on ctl_clk, the
receiving die's own 200 MHz clock. rx_logic commands the transmitter through a sideband of 81 bits: an
update toggle and, for each bit, a 3-bit pattern and a 2-bit steering position. The sideband's path
between the dies (16 word clocks in the benches) is not part of the slice.

| Port | Width | Clock | Use |
|---|---|---|---|
| tx_logic `data_i` | 16 x 16 | clk_i | user words, taken when `word_ready_o` is high |
| tx_logic `wake_i` | 1 | clk_i | warm wake at the transmitting slice |
| tx_logic `sideband_i` | 81 | clk_i | commands from rx_logic after the sideband path |
| tx_logic `tx_bits_o`, `tx_en_o` | 16 x 8, 16 x 6 | clk_i | b0..b7 of the next cycle on tx_slice de0 do0 de1 do1 de2 do2 de3 do3 (b0 first on the wire), and the segment enables |
| tx_logic `fwd_en_o` | 1 | clk_i | forwarded clock on |
| rx_logic `rx_q_i` | 16 x 8 | clk_i | deser4 outputs, qe0 qo0 qe1 qo1 ... |
| rx_logic `settle_o` | 1 | clk_i | settle of rx_amp |
| rx_logic `clk_settle_o` | 1 | clk_i | settle of clk_rx, with the first WAKE after reset only: the forwarded clock runs from reset |
| rx_logic `vref_even_o`, `vref_odd_o` | 16 x 7 | clk_i | ref_dac codes |
| rx_logic `deskew_even_o`, `deskew_odd_o`, `strobe_sel_o` | 16 x 6, 16 x 1 | clk_i | deskew codes and strobe phase |
| rx_logic `data_o`, `data_valid_o` | 16 x 16, 1 | clk_i | descrambled words, valid one cycle a word |
| rx_logic `reg_*`, `irq_o` | | ctl_clk_i | register port and the done or failed interrupt |

| Pattern | Sent |
|---|---|
| 0 idle | every segment off |
| 1 hold | 0, the plate held still |
| 2 wake | 0x5555 (1010) |
| 3 level | 0x00FF |
| 4 PRBS7 | x^7 + x^6 + 1, each bit 8 steps on from the one before |
| 5 marker | 0xF43A |
| 6 sync | one 0xCCCC, then the marker |
| 7 data | two marker words, then data scrambled by x^15 + x^14 + 1 from a reset scrambler |

### Registers

Byte addresses on ctl_clk; k is the bit, 0 to 15.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | control | [0] train, [1] idle, [2] wake: write 1, read 0; [3] override | 0 |
| 0x04 | status, read only | [3:0] state, [4] busy, [5] done, [6] failed, [7] verified, [8] timed_out, [9] no_clock, [31:16] in service, a bit each | 0 |
| 0x08 | interrupt | [0] done, [1] failed, [2] a bit missed a wake and left service; write 1 to clear; `irq_o` is their OR | 0 |
| 0x0C | clock_count, read only | [6:0] forwarded-clock tap edges in the last 64 ctl_clk cycles; 16 expected, under 8 sets no_clock | 0 |
| 0x10 to 0x28 | time-outs of wake, steer, park, deskew, align, verify, active | [15:0] ctl_clk cycles | 256, 8192, 256, 2048, 256, 256, 256 |
| 0x2C | search | [7:0] words of wait after each step, [15:8] words measured (at most 31) | 16, 12 |
| 0x30 | deskew | [7:0] words of wait after each code, [15:8] words measured | 3, 8 |
| 0x34 | no_signal_min | [6:0] codes | 8 |
| 0x38 | out_of_range_ratio | [7:0] ratio x 256 | 196 |
| 0x40 + 4k | bit k codes | [6:0] vref_even, [14:8] vref_odd, [21:16] deskew_even, [29:24] deskew_odd | 64, 64, 32, 32 |
| 0x80 + 4k | bit k state | [1:0] steer, [2] strobe_sel, [3] word_delay, [7:4] slip; read only: [13:8] flags no_signal, out_of_range, no_eye, align_fail, verify_fail, wake_fail, [31:16] error count | steer 1, others 0 |
| 0xC0 + 4k | bit k separations, read only | [7:0], [15:8], [23:16] level separation at steering positions 0, 1, 2, both slicers summed, in codes | 0 |

The states in status are 0 off, 1 wake, 2 steer, 3 park, 4 deskew, 5 align, 6 verify, 7 entering active,
8 active, 9 entering idle, 10 idle, 11 load, 12 stop and 13 failed. Settings at 0x2C to 0x38 are taken when
training starts. Per-bit registers read 0 while the sequencer is busy; they can be written only with
override set and the sequencer not busy, and a write puts the bit in service with those codes.

### Sequencer

A train command runs the stages below on all 16 bits in parallel. It is taken only while the sequencer is
not busy (off, active, idle or failed); a train written during training is ignored, and so are settings
written after it. Every stage has a time-out; a stage that times out sets its flag on every bit, a stop
takes every bit out of service and training fails, so the sequence never hangs.

Each stage is a request from the sequencer on ctl_clk to the training engine on the forwarded clock. A
request carries a tag, and the sequencer moves on only when the engine returns that tag as done, so a stage
completes only when the engine has carried out that very request, stops included. settle and clk_settle are
driven from the engine's own WAKE state, so no outcome of a stage can leave them high.

| Stage | What it does |
|---|---|
| WAKE | Every bit sends 1010 with settle high for 34 words from the command, which covers the sideband, then the level pattern. The forwarded clock is counted on ctl_clk throughout. |
| STEER | For each of the three steering positions, two passes in which the even, then the odd bits send the level pattern while their neighbours hold still. After 32 words for the sideband each lane finds the pattern's runs at code 64, once more on the other strobe phase if its frame flickers, then runs a 7-step binary search of each slicer's ref_dac code for the high level and then the low level, waiting the search wait after each step. A level counts as high where at most an eighth of the high samples read 0. |
| PARK | Per bit, the position with the largest separation wins; positions within 12 codes of it (six steps a slicer) tie, and a tie goes to the centre position, then to position 0. Each reference goes to the midpoint of its two levels, each taken half a step above its flip code. no_signal is set when the best separation is under twice no_signal_min, out_of_range when an end position wins and the centre's separation is under out_of_range_ratio / 256 of it. The positions go out with 32 words for the sideband. |
| DESKEW | PRBS7 on every bit. All 64 codes with strobe_sel 0, then with 1; a frame jump ends a pass window. The longest run of codes where both slicers pass wins, each slicer is centred on its own window around that run, and the strobe phase with the longer best window is kept. no_eye is set when no code passes on both slicers. |
| ALIGN | The marker, repeated; the slip (0 to 15) steps until the marker shows in two words in a row. Then one sync word goes out on all bits at once, and bits that see it a word early wait a word. align_fail is set when no slip gives the marker or the sync word is not seen. |
| VERIFY | PRBS7 for 128 words, checked on each bit's rebuilt serial stream. The error count is the number of words with an error. A bit goes into service when it has no error, saw ones and zeros and did not fail ALIGN. |
| ACTIVE | Bits in service send two marker words and then data. Each receive lane counts exactly those two markers and descrambles the next word whatever its value, and done raises `irq_o`. Once the first bit has seen the marker pair the others get eight words; a bit in service that has not seen it by then is flagged wake_fail, taken out of service and raises interrupt [2]. The wait for the first bit ends by the active time-out. |
| IDLE | The level pattern, with every code kept. The receiver arms its marker detector after 4 level words in a row, and only the marker pair wakes it. A warm wake at tx_logic (`wake_i`) sends the marker pair and data on every bit that sends the level pattern, with no sideband in its path, and enters ACTIVE as above; a write of control[2] wakes through the sideband. IDLE's wait for a wake has no time-out, because the memory may stay in self-refresh for any time; no_clock covers a transmitter that has stopped. |

A flagged bit that passes VERIFY stays in service; a bit flagged align_fail, verify_fail or wake_fail never
is. Training fails when no bit is in service after VERIFY or after the entry into ACTIVE, and failed raises
`irq_o`. A write of per-bit codes with override puts that bit in service and clears its align_fail,
verify_fail and wake_fail; a write of control[2] from off or failed then brings the bits in service up
through the sideband.

### Clock crossings

Every signal that crosses between ctl_clk and the 1.6 GHz clocks is either a gray-coded tag through a
two-flop synchroniser or a field that the protocol holds still while the other side reads it. An assertion
beside the logic checks each protocol. The held fields are to be constrained with set_max_delay
-datapath_only in the flow's SDC, which is not built yet.

| Signal | From, to | Protocol | Assertion |
|---|---|---|---|
| request tag | ctl_clk, rx_clk | gray, synchronised; moves one step an issue, at least three ctl_clk cycles apart | request_tag_step |
| stage | ctl_clk, rx_clk | held from one request tag to the next | stage_held_with_request, stage_held |
| settings (search, deskew, no_signal_min, out_of_range_ratio) | ctl_clk, rx_clk | taken into the snapshot when WAKE is issued, which happens only while the engine is idle | settings_held |
| done tag | rx_clk, ctl_clk | gray, synchronised; the engine returns a tag when it finishes or abandons that request | done_tag_step |
| lost, in_service (for the sequencer) | rx_clk, ctl_clk | set before the done tag moves | results_stable_at_completion |
| codes, flags, error counts, separations | rx_clk, ctl_clk | still while the sequencer is not busy; per-bit reads return 0 while it is | lane_results_held |
| in_service (status) | rx_clk, ctl_clk | synchronised, 16 bits that move only while the sequencer is busy | |
| load lane, state and data | ctl_clk, rx_clk | written only while the sequencer is not busy, read by the engine during the load stage | load_held |
| wake seen (a bit running) | rx_clk, ctl_clk | one bit, synchronised | |
| forwarded-clock tap | rx_clk, ctl_clk | one bit, synchronised, counted by the clock monitor | |
| sideband (pattern, steering, update) | rx_clk, tx_clk | fields move with the update toggle, which the transmitter synchronises; updates at least four words apart | sideband_spacing, sideband_fields_held |
| ctl_rst_ni | ctl_clk, rx_clk | asserted asynchronously, released through a synchroniser and one stage a lane | |

### Model

The model (`model/`) is a real-number SystemVerilog model of every block and the channel for 16 bits,
group_model, with the ports that the logic drives and reads. transmit_model stands for tx_mux4, tx_mux2 and
tx_driver; channel_model for the plate coupling with the neighbours, settle and the restore paths;
rx_amp_model for rx_amp's measured DC transfer curve and two poles; ref_dac_model for the measured table
and a first-order step; slicer_model for the offset, the sampling delay and the aperture, sampled at a
real-valued instant between the model's steps; deskew_model for the measured table; deser4_model,
clock_model and outer_neighbour_model for the deser4, the clocks and the outer bits. The model steps a
few times a UI (`+steps_per_ui`, 8 unless given).

Its parameters come from a file (`+params=FILE`) that benches/characterise.py writes from block simulations
at the run's corner. The model stops with an error on a missing, unknown, repeated or out-of-range value.
Bit 0 carries the characterised blocks, and bits 1 to 15 add skews and slicer offsets drawn from a named
seed. `make model` builds three Verilator binaries in `build/model/`: `train` (tx_logic, group_model and
rx_logic with the sideband path and register accesses, tb/train_tb.sv), `replay` (group_model alone, bit
0 driven from a stream file with fixed codes, model/replay_tb.sv) and `check` (the model's own checks,
model/model_check_tb.sv).

## Results

Every figure below is from the schematic (pre-layout) in ngspice 45 with the ASAP7 models, at the binding
geometry (1.5 um gap, 8.75 um lateral offset, both neighbours switching) on the channel of the coupling
table (layout/coupling.txt), all from one `signoff run` of this tree in CI (`.ci/run` on a clean clone): the lane and model figures from benches `lane` and `model`,
the deskew figures from `deskew` (64 codes), the framing figure from `framing`, the threshold error from
`slicer` (20 seeds) and the logic figures from `logic` (parameter files from tt, ss_cold and ff_hot
characterisations). The lane bench
characterises the blocks at its corner, trains 16 bits on the model with the logic, and runs the transistor
lane on bit 0's trained codes: 48 preamble bits (40 of 1010 with settle for the first 32, then 8 of the level
pattern) and 127 PRBS7 bits, with a 3 ps maximum step; the plate's baseline drift is read on two
front-end decks (driver, plate and rx_amp) at a 1 ps step, one from each idle state. A run this short shows no low error rate, and
ngspice's devices add no noise in transient. At ss_cold, ss_hot, ff_cold and ff_hot the bench also
characterises and trains at the other end of 0 to 105 C, with that end's header, and runs the transistor lane
again on the codes found there, because trained codes are kept through IDLE for any length of time. The
held run's bits are placed where the corner's own run puts them, and its margins are taken from the slicer's
clock edge plus its characterised sampling delay. A sampling instant that moved by a whole bit would show
as a change of latency, which the bench prints (held_latency_bits); none did.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trained codes of bit 0: steer, vref even/odd, deskew even/odd, strobe_sel | | 1, 61/61, 21/21, 0 | 1, 62/62, 33/31, 1 | 1, 62/62, 25/23, 1 | 1, 62/62, 43/43, 0 | 1, 62/61, 39/39, 0 |
| PRBS7 bit errors over 127 bits, transistors | 0 | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bit errors over 127 bits on the codes trained at the other end of 0 to 105 C, transistors | 0 | | 0 | 0 | 0 | 0 |
| least early or late sampling margin on those codes, either slicer (UI) | 0.1 | | 0.310 | 0.146 | 0.304 | 0.389 |
| eye height at the slicer input (mV) | 70 at ss | 251 | 217 | 205 | 284 | 271 |
| eye width at the slicer input (UI) | 0.5 at ss | 0.89 | 0.80 | 0.81 | 0.84 | 0.94 |
| model eye height against transistors (%) | 20 | 0.1 | 1.3 | 0.0 | 4.8 | 5.3 |
| sampling margin, even / odd (mV) | | 124 / 123 | 105 / 106 | 97 / 101 | 130 / 129 | 126 / 130 |
| centring error (ps) | 10 | 8.6 | 5.3 | 6.1 | 7.9 | 1.2 |
| energy, transmit and receive, clock over 16 bits (pJ/bit) | 0.6 at tt | 0.126 | 0.115 | 0.113 | 0.170 | 0.172 |
| plate baseline drift, idle low / idle high (mV) | 5 | 0.93 / 0.92 | 2.57 / 2.52 | 1.64 / 1.66 | 1.49 / 1.60 | 2.01 / 2.01 |
| rx_amp gain | 0.8 to 1.3 | 1.06 | 1.08 | 1.05 | 1.06 | 1.02 |
| rx_amp linearity over 200 mV either side (%) | 10 | 3.0 | 2.3 | 5.7 | 2.4 | 4.9 |
| slicer decision for 20 mV with ref_dac driving the reference, worst of the lower / upper half of its span (ps) | 40 | **48.8 / 46.9** | **63.7 / 61.9** | **68.3 / 63.8** | 36.8 / 35.8 | **40.2** / 37.3 |
| cold training of 16 bits on the model (us) | 20 | 6.09 | 6.09 | 6.09 | 6.09 | 6.09 |
| warm wake on the model (words) | 32 | 9 | 9 | 9 | 10 | 10 |
| nominal 1 um gap, no offset: bits flagged after training | 0 | 0 | 0 | 0 | 0 | 0 |
| ref_dac settling margin against the search's wait (ns) | 0 | 8.1 | 2.9 | 2.9 | 12.4 | 12.4 |
| slicer threshold error after the level search, worst of 20 seeds and 4 cases (mV) | 12 | 10.45 | 7.67 | 11.73 | 10.75 | 9.88 |
| slicer raw offset sigma (mV) | | 15.7 | 16.6 | 17.9 | 14.0 | 15.5 |
| deskew largest step (ps) | 4 | 2.10 | 2.51 | 2.46 | 2.13 | 2.16 |
| deskew smallest step (ps) | above 0 | 0.92 | 1.05 | 0.61 | 0.80 | 0.77 |
| deskew range over 64 codes (ps) | 80 | 100 | 118 | 123 | 83 | 90 |
| deskew delay at code 0 (ps) | | 118 | 153 | 164 | 90 | 98 |
| deser4 framing errors, 8 strobe phases, both strobe_sel, odd skew -40 and +40 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| deser4 first shift latch, least set-up / hold against the slicer driving it (ps) | 10 / 10 | 53.6 / 100.6 | 43.8 / 109.5 | 43.8 / 109.7 | 59.8 / 94.7 | 59.0 / 95.5 |

Bold figures miss their limit and are listed in `signoff/pending` with their reasons; the slicer decision
time is a project row from the design review, not a row of the specification. Its deck sweeps the reference
code over ref_dac's whole span, and the worst code is 0 at every corner. At tt the transmit side takes 0.018
pJ/bit, the receive side 0.090 pJ/bit and one sixteenth of the clock path 0.018 pJ/bit, of which 0.011 is
drawn from vdd_ctx (the forwarded clock's transmitter and the transmit dividers and spine) and 0.007 from
vdd_crx (clk_rx and the receive dividers and spine). Each deskew line holds 141 transistors. The lane holds
1,398 transistors, and the bench adds 46 as the receive logic's inputs and the other 15 bits' clock loads on both
spines; its deck ran 211 to 212 UI in 277 to 328 CPU seconds in the CI run, 1.3 to 1.6 CPU seconds a bit, and the
held deck in 267 to 295 CPU seconds. The tt deck at a
2 ps step, run with the sparse solver in place of KLU, received the same 192 bits as with KLU (an earlier
tree).

The logic bench runs 30 cases on parameter files from characterisations at tt, ss_cold and ff_hot on this
tree's netlists, with every assertion of the RTL compiled in, and all pass. Nine of them drive command
sequences: a second train written 2, 5 and 10 ctl_clk cycles after the first (train_again2, train_again5,
train_again10, the second also writing the search register), a STEER time-out and its stop (steer_timeout),
a DESKEW time-out followed by codes written with override (deskew_timeout_override), a first user word that
scrambles to the marker (first_word_marker), one bit's input held for 100 words from a warm wake and from
the cold entry into ACTIVE (warm_wake_miss, cold_entry_miss), and an idle stay longer than every time-out
register before a warm wake (long_idle). The testbench also fails a case on settle high outside WAKE, on
a stage completed with no answer from the engine, and on any bit whose first word after a wake is not the
first one sent. Run on the RTL before these repairs, all nine failed, and so did the binding case, whose
first word after each wake was lost. With the missed bit the others wake in 41 words; every other case
wakes in 9 to 11 words (CI run). The Icarus reset test counts unknown outputs with both resets held, after the
transmit reset is released (1,000 tx_clk cycles) and after the control reset is released (1,000 ctl_clk
and 7,983 rx_clk cycles); reset_unknowns is 0 at all three, and both tops synthesise. `make assertions`
applies six planted patches (tests/faults/assertions/), one for each group of assertions, and on this tree
each fired its assertion in its logic bench case (6 of 6, 274 CPU seconds, outside CI).

CI (`.ci/run` on a clean clone beside a copy of shared with an empty HOME, which also builds the model and
runs the unit tests) took 21 minutes on 8 threads and 117 CPU minutes, with nothing else running, so about
an hour on 2 cores. Its `signoff run` took about 111 CPU minutes against the budget of 195: lane 63.6 (7.7
at tt and 13.6 to 14.8 at each extreme corner, where it characterises, trains and runs the lane at both ends
of the temperature range), model 9.4, slicer 9.1, deskew 4.1, framing 3.8, logic 2.5, plates 0.04 and the
four planted faults about 19 (ref_dac 11.8, deskew 4.5, the stage time-out's Verilator build and case, plate
units 0.04). The lane is over its share of 55 by the held runs, about 7 CPU minutes at each extreme corner,
while the whole run stays within the budget. The flow and the lane at 16 Gb/s are not built yet, so the item
stands in `signoff/pending` (cpu_budget).

### Doubled wire loads

`make wire2` ran the lane, deskew, slicer and framing benches at the five corners with every wire load at
wire_scale 1 and 2 (doc/wire2.rst, generated from that run, schematic). With doubled loads deskew and framing
hold every row at every corner, and the lane runs error-free at tt, ff_cold and ff_hot, also on the codes
trained at the other end of the temperature range (0.32 UI of margin at both ff corners). The slicer bench
stops at ss_cold and ss_hot on the slicer's decision memory, and the lane bench stops there in its
characterisation, where the even deskew line loses pulses with the 54 % high phase that the slew-limited
receive spine leaves it (doc/design_review.rst, W3 and W4); these stand in `signoff/pending` (wire2,
deskew_duty).

Plots: `doc/eye_tt.png` (the tt lane's eye at the slicer input) and `doc/margin_ss_cold.png` (each
slicer's margin against its sampling instant over the 127 bits at ss_cold), drawn from the lane bench's runs
on this tree's netlists (signoff sim at tt and ss_cold, whose figures are those above), and `doc/training_trace.png` (references, levels and deskew codes over the cold
training of 16 bits on the model, tt), from a model run on an earlier tree, before the transmit spine and
the four-tap deskew units; each is written by the script beside it in `benches/`.

### Plate geometry

layout/plates.py draws one group of 19 sites on M9 (bits 0 to 7, a guard, the clock, a guard, bits 8 to 15)
at the 115 by 80 um pitch: each transmit array is six segments at a 17.5 um pitch, drawn 16.5 um wide for
the 1 um minimum space, and each receive plate 70 by 70 um. Overlaps come from Region operations on the
drawn shapes, each outline grown by Palmer's edge allowance for the fringe field, and the script writes the
coupling of every segment and of the neighbour plates over -45 to +45 um of offset, at 0, 2 and 5 um
across and at 1.0 and 1.5 um gaps, to `layout/coupling.txt` (`doc/plates.png`, `doc/coupling.png`). At a
1.5 um gap and no offset position 1 couples 34.2 fF, 4.6 % more than the overlap formula of plate_pair.sp;
at the binding 8.75 um positions 1 and 2 couple 30.7 fF each against 28.6 fF. The position boundaries stay at
+-8.75 um, and the centre falls to 196/256 of the best at +-17.43 um. The plates bench (no corners) reads
coupling_error_pct, the table's zero-offset coupling against the same area and fringe computed apart from
the script (0.000135 %, row at most 0.1 %), and checks the committed table against a fresh one. plate_pair
takes its couplings from the table at the run's gap and offset (the benches set them as deck parameters),
and the model's channel follows through the characterisation's plate decks, so the coupling table is the
channel's source for the transistors and the model alike. Each neighbour site's receive plate (1.24 fF,
scaled with cap_scale) and segments across the gap (none at the binding offset, 9.7 fF at 45 um) are lumped
on that neighbour's full-swing aggressor node.

### Crossed corners

`make crossed` (benches/crossed.py, not part of CI) ran each block's shortest check once at six corners
that the specification's ranges allow and the locked set leaves out: ss at 0.735 V and 0 C with R and C
+20% (A), ff at 0.665 V and 105 C with -20% (B), ss at 0.665 V with -20% at 0 and 105 C (C, D), and ff at
0.735 V with +20% at 0 and 105 C (E, F). rx_amp gain and linearity, the ref_dac table, the transmit muxes
and driver with PRBS7, the transmit and divider clocks, the front end's settle from both idle states, the
deskew step, range and monotonicity and deser4 framing held at every crossing. The slicer's 20 mV decision
time missed 40 ps at A, B, C, D and F (at 0.2 of vdd 54.9, 44.5, 59.8, 64.4 and 41.3 ps), as it does at
the locked tt and ss corners. The receive clock's duty at the far end of the spine was 47.3 to 48.0% at A,
C and F, which led to clk_rx's first limiter going from 5:4 to 8:5 fins (48.6 to 49.4% at every crossing)
and clk_buf's output pmos from 76 to 80 fins (49.8 to 50.9% at ss_hot, tt, ff_cold and A on the forwarded
clock path); the crossed table was made before the clk_buf change.

## Set-up

The project needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT/asap7`, Verilator (with g++), Icarus
Verilog, Yosys with read_slang, Python 3, and `signoff`, the machine's sign-off command. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `make` builds `build/venv` with the
Python packages of requirements.txt (numpy, pytest, matplotlib) before any target that needs them.
`.ci/run` checks that the tools are present and runs `make test`.

| Command | What it does |
|---|---|
| `make model` | builds the model's Verilator binaries `train`, `replay` and `check` in `build/model/` |
| `make lane` | builds the model, runs the lane bench at tt (characterise, train 16 bits on the model, run the transistor lane on bit 0's codes, compare with the model) and writes `doc/eye_tt.png` |
| `make test` | runs the unit tests, builds the model, runs `signoff run signoff/domcap.toml` and prints `signoff/pending` |
| `make plates` | draws the plate and array geometry of the group on M9 (GDS in `build/plates/`), and rewrites the coupling table `layout/coupling.txt`, `doc/plates.png` and `doc/coupling.png` |
| `make wire2` | runs the lane, deskew, slicer and framing benches at the five corners with every wire load at wire_scale 1 and 2 (signoff sim), and writes `doc/wire2.rst` from what they printed; not part of CI, and it exits non-zero while a run prints no figures |
| `make crossed` | runs the leaf-block benches (rx_amp, ref_dac, transmit and clocks, front end, slicer, deskew, deser4) at the six corners that the specification's ranges allow and the locked set leaves out, such as ss at 0.735 V and ff with resistors and capacitors at +20%, and writes `build/crossed/results.md`; not part of CI |
| `make assertions` | applies each planted bug in `tests/faults/assertions/` to its own copy of the sources under `build/assertions/`, builds the train binary there at -O0 and runs the logic bench case that the patch names, which must stop on the assertion that the patch names. There is one bug for each of settings_held, settle_in_wake, sideband_spacing, stage_left_by_event, flagged_out_of_service and request_tag_step. It exits non-zero unless every bug fires, and it is not part of CI |

`make unit` and `make signoff` run the two halves of `make test` alone. The logic bench runs on parameter
files in `tests/cases/logic/`, which `tb/logic_params.py` writes from characterisations at tt, ss_cold and
ff_hot; run it again after a netlist change.

## Layout

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit for each leaf block, and the levels above (tx_slice, rx_slice, clk_group, lane) |
| `rtl/` | tx_logic and rx_logic and their modules; domcap_pkg holds the sideband, the patterns and the PRBS7 and scrambler functions |
| `model/` | the real-number model (group_model and a module for each block), its parameter reader (model_pkg), and the replay and check benches |
| `tb/` | the logic's benches: train_tb around the model, standin_group (a stand-in channel for quick runs), reset_tb (Icarus reset test), synth.sh (Yosys), logic_params.py |
| `benches/` | ngspice decks and the bench scripts: lane, model, slicer, logic, plates, characterisation, crossed corners and plots |
| `layout/` | the plate and array geometry script (klayout.db) and the coupling table that it generates |
| `measure/` | the measurements that the benches use (eye, PRBS compare, energy, sampling margins, edges, level search, flip search, parameter files, code tables, waveforms) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests of the measurements and benches, with their own inputs in `tests/cases/` |
| `tests/faults/` | planted faults, a patch each, that signoff applies to a copy: a swapped deskew code bit, an inverted ref_dac MSB, a WAKE time-out that never expires and a units slip in the plate geometry script; `assertions/` holds the planted bugs of `make assertions` |
