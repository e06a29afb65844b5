Design review
=============

The architecture was reviewed against the specification by reading and arithmetic before any circuit was
drawn, and reviewed again after the first transistor lane. The tables keep each failing case found, the fix
taken and the test or run that covers it. The last column names the test as it stands in the tree and says
what it checks, or which later part brings it; results are in the README. A row is named with its bench
(``lane.prbs_corners``); the rows are those of signoff/domcap.toml and the limits file it includes. Logic
bench cases are those of ``cases()`` in benches/logic.py, run by tb/train_tb.sv on the model. Every trained
case must end with the expected steering and flags, then run 64 words of data error-free, go idle, wake warm
within 32 words with no sideband update in the path, and take codes written with override.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The odd slicer already samples one UI after the even one. Deskewing it to half a UI after the even
       code lands between two windows, so a few ps of skew picks the window one UI off. Both per-slicer
       PRBS7 checkers still pass and ALIGN then fails on an open eye.
     - blocking
     - DESKEW takes the longest run of codes where both slicers pass and centres each slicer on its own
       window around that run, and VERIFY checks the rebuilt serial stream with one checker.
     - Logic bench cases odd_skew-20ps, odd_skew-5ps, odd_skew+5ps and odd_skew+20ps: the odd slicer of
       bits 1 to 15 sits that far from its even one, and each case must train and run error-free
       (``logic.logic_bench``). tests/test_logic_bench.py checks how the skewed files are made.
   * - R2
     - With rx_amp gain of 1.5 to 2.5 the trained levels sit near the rails, where the slicer input pair
       has no drive and its offset moves far more than budgeted.
     - blocking
     - rx_amp gain 0.8 to 1.3 and within 10% of linear over 200 mV either side of its trip point. The
       slicer has nmos and pmos input pairs. The model takes rx_amp's measured DC transfer curve.
     - ``lane.rx_amp_gain_min``, ``lane.rx_amp_gain_max`` and ``lane.rx_amp_linearity`` (deck
       benches/char_rx_amp.sp); ``lane.slicer_resolve_low`` and ``lane.slicer_resolve_high`` (deck
       benches/char_slicer.sp: 20 mV either way about the level of a ref_dac that drives the reference,
       worst of codes 0 to 63 and of codes 64 to 127, swept in steps of 16 and at 127);
       ``slicer.threshold_error``.
   * - R3
     - The plate starts half a swing away from its balanced mean and decays with a 5.5 to 10 ns time
       constant, so the first PRBS bits are sliced off centre.
     - blocking
     - While settle is high, rx_amp shunts its R_f with about 8 kohm and clk_rx ties its plate to a
       replica biased at the trip point. WAKE and the lane preamble send 1010 with settle high.
     - ``lane.baseline_drift``: the drift of the plate's mid level over the 127 compared bits, the worse
       of the two front-end decks in benches/lane.py; ``lane.prbs_tt`` and
       ``lane.prbs_corners``.
   * - R4
     - Each deser4 retimed the shared strobe with its own clock, so over half the code range the odd
       group framed the wrong pair of bits and no word slip could find the marker.
     - blocking
     - The even deser4 retimes the strobe on the phase that strobe_sel selects, and the odd deser4 takes
       the even one's retimed strobe half a cycle later.
     - ``framing.deser4_framing``: wrong frames over eight strobe phases across a clock period with both
       strobe_sel values, odd clock leading and lagging by 40 ps (benches/deser4_framing.sp). Every
       trained logic bench case sweeps the codes with both strobe phases.
   * - R5
     - A 1.6 ps step at ff with an ss/ff delay ratio of 2.5 gives a 4.0 ps mean step at ss, and ideal load
       capacitors add the passive spread on top.
     - blocking
     - Loads of fin gate capacitance, thermometer-coded upper bits, and the ss/ff ratio measured at the
       four extreme corners before the sizes were fixed.
     - ``deskew.deskew_step``, ``deskew.deskew_range`` and ``deskew.deskew_monotonic`` at every corner
       (benches/deskew.sp, 64 codes in one transient). The fault tests/faults/deskew_swapped_bit.patch must
       fail ``deskew_monotonic``.
   * - R6
     - With the forwarded clock missing, a sequencer running on it stops and the group hangs unflagged.
     - blocking
     - Sequencer, time-outs and registers run on ctl_clk; rx_logic counts a forwarded-clock tap on ctl_clk
       and flags no_clock under 8 of the 16 expected edges in 320 ns. tx_logic sends the forwarded clock
       from its reset release.
     - Logic bench case no_clock: the forwarded clock never reaches the receiver; training must fail,
       no_clock must be set within the WAKE time-out, and the registers must read back afterwards. The
       fault tests/faults/stage_timeout.patch must fail ``logic.logic_bench`` through this case.
   * - R7
     - An out_of_range ratio of 0.71 flags only beyond 26 um, and neighbours sending the level pattern in
       phase push the flag out to about 40 um.
     - major
     - STEER runs two passes with alternate plates held still. The ratio register resets to 196/256
       (0.766), above 0.75 by more than the searches' spread, so bits flag from about 17 um (see the
       design note on the 20 um offset).
     - Logic bench cases offset20um, offset30um and offset45um: steering 2 and out_of_range on every bit,
       ending trained or failed but never hung; case binding at 8.75 um: steering 1 and no flag. The 45 um
       plate is measured at its mirror, -45 um (tb/logic_params.py).
   * - R8
     - A binary search gives 0 to 1 step below each level and rounding adds half a step, so with a
       full-supply DAC the threshold error reached 13.6 mV.
     - blocking
     - ref_dac spans part of the supply (0.2 to 0.8 of vdd, since widened to 0.1 to 0.9 by V4), and each
       level is taken half a step above its flip code, so quantisation is one step.
     - ``slicer.threshold_error`` over 20 seeds of 10 mV a device, trained with the logic's rule
       (measure/level_search.py) on four level pairs: low end, high end, mid span and the 1 um gap.
       tests/test_level_search.py.
   * - R9
     - The timing budget took one-sided errors once from a two-sided eye.
     - major
     - Budget per side of the eye centre, with the eye-closing terms named.
     - ``lane.eye_width_slow`` at ss_cold and ss_hot; ``lane.centring_error``. The model's eye breakdown
       comes with the link budget and the datasheet.
   * - R10
     - PARK left no time for the 16-word sideband, so the first deskew codes were measured at the old
       steering position.
     - major
     - 32 words after every steering change and after PARK.
     - Every trained logic bench case fails if the first DESKEW measurement comes before PARK's sideband
       update is applied at the transmitter, or if the transmitter's steering then differs from the
       parked codes (tb/train_tb.sv).
   * - R11
     - The warm wake estimate left out the sideband.
     - minor
     - Warm wake is counted from the wake command at the transmitting slice; the receiver leaves IDLE on
       the marker.
     - ``model.warm_wake`` at every corner. Every trained logic bench case fails if a sideband update
       reaches the transmitter between the wake and the first error-free word, or the wake takes more than
       32 words.
   * - R12
     - An inverted ref_dac MSB changes no stage's word count, so cold_training would not move.
     - major
     - cold_training counts to the end of VERIFY and has no value when a bit ends flagged.
     - The fault tests/faults/ref_dac_msb_inverted.patch must fail ``model.cold_training``.

Second review
-------------

A second reading of the architecture found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At the nominal 1 um gap, ff and no offset the plate swings about 400 mV, so the low level lies
       below the lowest reference code, both level searches clip and the slicer offset stays in the
       threshold. On the schematic at ff_cold the plate swung 402 mV and the low level lay near 0.139 V,
       below the first ref_dac's lowest code (0.147 V).
     - blocking
     - ref_dac spans 0.1 to 0.9 of vdd, and rx_amp's gain of 1.02 to 1.08 stays under the 1.12 that this
       span allows with three sigma of slicer offset (V4).
     - Slicer bench case gap_1um (levels at 0.14 and 0.56 of 0.735 V, part of
       ``slicer.threshold_error``); ``model.gap1um_training``: bits flagged after training at 1 um and no
       offset; logic bench case gap1um.
   * - S2
     - The safe strobe_sel phase depends on the code's delay, which the logic does not know, and the
       delay of one code differs by about half a clock period between ss and ff.
     - major
     - DESKEW sweeps the codes with each strobe_sel; a frame jump ends a pass window, and the phase with
       the longer best window is kept.
     - Logic bench cases jitter_ss_cold and jitter_ff_hot: parameters from ss_cold and ff_hot with 10 ps
       peak to peak on every forwarded-clock and strobe edge; ``framing.deser4_framing``.
   * - S3
     - A bit whose deskew window is cut off at code 0 takes the next window and can find the marker at a
       slip one word away from the other bits, while VERIFY still passes bit by bit.
     - major
     - After the slip is found, one sync word goes out on all bits at once, and bits that see it a word
       early wait a word.
     - The 16 trained logic bench cases together cover all 16 start states of the transmit and receive
       dividers, with the per-bit skews of the parameter files; tests/test_logic_bench.py checks that they
       do.
   * - S4
     - The receiver enters IDLE before the transmitter has seen the idle command, so scrambled data can
       imitate the wake marker.
     - major
     - The marker detector arms only after 4 consecutive level-pattern words.
     - Logic bench case marker_data: the data sent after the idle command scrambles to the marker's value;
       the case fails if the receiver leaves IDLE or shows valid data there.

Review of the first lane
------------------------

The first transistor lane was read as a designer would, and its tt and ss_cold runs were repeated, replayed
and rerun under other solver settings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane bench set its own codes. The reference came from 24 PRBS bits of a pre-run before the
       plate settled, 40 mV below the eye centre at tt and 7 to 14 mV at ss_cold. At ss_cold the clock sat
       at the late end of a flat eye and the slicer samples about 11.5 ps after its edge: 12 errors, 11 on
       the odd slicer, each a 0 read as 1.
     - blocking
     - The lane bench trains 16 bits on the model at its own corner and runs the transistor lane on bit
       0's codes; levels are searched on the level pattern after settle.
     - ``lane.prbs_tt`` and ``lane.prbs_corners`` on the logic's codes; the lane prints each slicer's
       sampling margins (``even_margin_mv``, ``even_early_ui``, ``even_late_ui`` and the odd ones) and
       ``lane.centring_error``.
   * - L2
     - Settle did not converge: about 2 ns through 25 kohm and a 1-fin switch at ss, so 32 bits were 1.3
       time constants, and the plate was released 31 mV off its mean at ss_cold (drift 8.0 mV) and 14 mV
       off at tt. The transmitter's undefined idle state set the sign.
     - blocking
     - About 8 kohm through a 4-fin transmission gate, 1010 during settle, a release ramped over about
       1 ns, and the transmitter idles with every segment low.
     - ``lane.baseline_drift``: one front-end deck starts from idle low and releases at a bit boundary
       as the lane deck does, the other starts from idle high and releases mid-bit, both at a 1 ps step,
       and the row takes the worse.
       benches/crossed.py runs the front end at the crossed corners, outside CI.
   * - L3
     - No device had junction areas; the kit's cards leave asej, adej, psej and pdej at zero, so a 10-fin
       drain showed 0.11 fF instead of about 0.75 fF.
     - blocking
     - Every device carries its junction geometry from one rule per fin (end diffusion 54 nm, shared
       34 nm).
     - tests/test_netlists.py: every device line in netlist/ and benches/ has all four, sized by its fins
       and by end or shared diffusion; tests/test_characterise_decks.py for the generated decks.
   * - L4
     - The deskew bench drove the line with a 6 to 10 ps edge and 20 fins of load, against 27 to 45 ps
       and 36 fins in the lane. With the lane's drive the code 7 to 8 step was 3.7 ps at tt and 6.1 ps at
       ss_hot, while the bench reported 1.3 and 2.1 ps.
     - blocking
     - The bench drives through clk_buf and a spine segment and loads with a slicer and the deser4 clock
       input; the line was retrimmed.
     - ``deskew.deskew_step``, ``deskew.deskew_range`` and ``deskew.deskew_monotonic`` at every corner.
   * - L5
     - The eye rows ignore the reference and the sampling instants: at ss_cold they passed (181 mV,
       0.69 UI) while 12 bits failed.
     - major
     - Per-slicer sampling margins and centring error (measure/margins.py).
     - ``lane.centring_error``; the margins are printed figures without a row of their own.
       tests/test_margins.py.
   * - L6
     - The deser4's first shift latch closed on ckb2 about 14 ps after the clock pin, while the slicer on
       the same edge changes its output at 10 to 13 ps; at ff_cold the latch's node came within 0.1 V of
       its trip. The framing bench drove d 35 ps late and swept only 20 ps of odd skew, where the codes
       allow 39.
     - major
     - The shift register takes d on the falling edge, half a cycle after the slicer decides. The framing
       bench drives every deser4 from a transistor slicer on its own clock, with the odd clock 40 ps early
       and 40 ps late, and times master0's close (its internal ck falling through vdd/2) against the
       slicer output on d.
     - ``framing.deser4_setup_margin`` and ``framing.deser4_hold_margin``: the least set-up and hold over
       136 closings in four deser4s, at least 10 ps each (benches/framing_margins.py, measure/latch.py,
       tests/test_latch_margins.py); ``framing.deser4_framing``. On the schematic the least set-up was
       43.7 ps (ss_hot) and the least hold 94.7 ps (ff_cold) with 0 framing errors at all five corners
       (framing bench). The slicers see 100 mV either side of their threshold; at 20 mV the least set-up
       was 36.4 ps at ss_hot (framing bench with swing 0.02, ss_cold and ss_hot only).
   * - L7
     - Slicer resolution was measured only at 0.2 and 0.8 of vdd with a 200 ohm reference, not at the
       lane's common mode with ref_dac driving the reference; with doubled wire loads it took 41.5 ps at
       mid-span at ss_cold.
     - major
     - Resolution swept over the span, reference from ref_dac.
     - ``lane.slicer_resolve_low`` and ``lane.slicer_resolve_high`` over the code sweep of
       benches/char_slicer.sp with ref_dac driving the reference (measure/resolution.py,
       tests/test_resolution.py); the lane bench also prints the worst code and the mid-span figure. Both
       rows miss at tt, ss_cold and ss_hot, the lower half at ff_hot too, and are pending; the worst code
       is 0 at every corner. With doubled wire loads (doc/wire2.rst) the lower half took 52.8 ps at tt and 42.5 ps
       at ff_hot.
   * - L8
     - The transmit clocks carried 0.15 fF of wire each while the receive spine carries 128 fF a net, so
       the transmit distribution, about 0.005 pJ/bit, and the far bit's timing were missing.
     - major
     - Each transmit clock reaches the bits over a spine like the receive one: a root clk_buf, a 128 ohm
       ladder with 32 fF at each end to the near tap, a repeater clk_buf and a second ladder to the far
       end, where the lane's bit sits. The dividers and the forwarded clock's tx_mux2 stay on the clock-site
       buffers. The benches put 12 of the other bits on the near taps and 3 at the far end, on their own
       supply. tx_clk and tx_clkb take their own root buffer behind the dividers' tap, or tx_mux2's
       capture fails at ss_hot (doc/design_notes.rst, "Transmit spine and the tx_mux2 capture").
       ``lane.energy_tx_clock_pj_per_bit`` prints the vdd_ctx share over 16.
     - ``lane.energy`` and the PRBS rows with the spine, run at tt and ss_cold: 0 errors in 127 bits, eyes
       of 249 and 215 mV, 0.89 and 0.80 UI, centring errors 5.5 and 6.4 ps, energy 0.109 and 0.094 pJ/bit
       with the vdd_ctx share 0.011 (lane bench, schematic). ss_hot, ff_cold and ff_hot ran the
       transmit deck of benches/crossed.py only (0 errors in 64 bits). tests/test_netlists.py checks that
       every clock of clk_group runs through a spine, tests/test_characterise_stimulus.py how the other
       bits' loads are split.
   * - L9
     - The lane's operating point was not unique: with the sparse solver 136 nets (latch states) started
       in the other state, the plate sat 200 mV lower and 5 bits differed.
     - major
     - Every latch's storage node is pinned with .ic.
     - benches/lane.py pins the slicer, deser4 and transmit latches, and benches/stimulus.py the dividers
       and the forwarded clock's latch; a run whose log reports an .ic on a missing node fails. The tt transistor lane deck of the lane
       bench, run again with the sparse solver in place of KLU, received the same 192 bits (0 differ) and
       its plate stayed within 0.6 uV of the KLU run (731 CPU seconds).
   * - L10
     - ``make lane`` failed on a fresh clone: signoff sim exited non-zero because model_eye_agreement had
       no value, and the eye plot needed matplotlib, which only .ci/run installed. It took 28 minutes and
       33 CPU minutes at tt.
     - major
     - ``make`` builds its own Python environment and the model before the lane; the lane runs no
       pre-run.
     - ``make lane`` on a fresh clone. ``signoff sim`` exits non-zero while any row at tt is missed,
       pending ones too, so the target goes on to the eye plot, which fails if the bench wrote no eye.
   * - L11
     - The lane cost about 5.3 CPU seconds a bit: about 8 us a BSIM-CMG evaluation over 1,780
       transistors at a 1 ps step, and every larger maximum step aborted. CI took 46 minutes on 8 cores.
       The ref_dac's 456 static transistors took about a quarter of the evaluations.
     - major
     - A CPU budget for every bench (architecture, Verification), no pre-run, a short preamble and
       flush, a ref_dac of 28 transistors, and every bench printing its CPU time.
     - ``cpu_minutes`` printed by the lane, model, slicer and logic benches, and ``cpu_seconds`` at the
       end of the deskew and framing decks, read from ngspice's own process by benches/cpu_seconds.sh
       (ngspice 45's rusage totalcputime prints elapsed time, tests/test_cpu_seconds.py). The lane's
       transistor deck takes 2.3 to 2.7 CPU seconds a bit at the five corners at a 3 ps step; each
       bench's CPU minutes are in the README's Results.
   * - L12
     - lane.py's own measurements had no tests; swapping the per-bit and shared arguments of the energy
       call gave 0.146 pJ/bit, which still passed, and the median clock phase landed half a UI off when
       the edge sat at the fold.
     - minor
     - Moved into measure/ with tests; a circular mean for a phase.
     - tests/test_energy.py (each supply taken its own way), tests/test_lane_measures.py,
       tests/test_eye.py, tests/test_margins.py and tests/test_characterise_edges.py (steady phase).
   * - L13
     - The neighbour plate capacitance did not follow cap_scale while the plate's own did, so crosstalk
       at ss was about 11% low.
     - minor
     - Scaled with cap_scale, and taken from the plate geometry: each neighbour's receive plate couples
       1.24 fF (layout/coupling.txt) times cap_scale, and its segments across the gap as the table gives.
     - ``lane.prbs_corners`` and ``lane.prbs_tt`` on netlist/plate_pair.sp with the table's couplings.
   * - L14
     - The documents put the ss_cold errors on the even slicer (they fall on the odd), said that clk_rx
       shunts its R_f (it ties the plate to a replica), and gave figures with no run behind them.
     - minor
     - Corrected, each figure naming its run.
     - Reading doc/design_notes.rst and README.md.
   * - L15
     - With doubled wire loads at ss_hot the transmit spine swung tx_clk between 0.11 and 0.52 V at the
       far end, tx_mux2 captured 10.7 ps after tx_mux4's output changed and the transmit deck sent 10
       errors in 64 bits; the path deck found no pulse. At ss_cold the path deck ended before rx_clk's
       phase settled.
     - major
     - tx_mux2 buffers each clock phase with two inverters at the bit, and puts 4 fins on each transmit
       clock; the path deck runs to 1622.5 ps (doc/design_notes.rst, "Transmit clocks with doubled wire
       loads").
     - The transmit deck of benches/crossed.py at the five locked corners with wire_scale 1 and 2: 0 errors,
       at least 38.9 ps of set-up and 29.7 ps before the next change at tx_mux2's capture (schematic). The
       path deck within the lane bench at ss_cold and ss_hot with both wire scales; the lane with single
       loads at tt, ss_cold and ss_hot. tests/test_characterise_stimulus.py checks the other bits' loads
       against tx_mux2's clock pins.

Review of the revised architecture
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - STEER gave a search step about 6 words (7.6 ns), while ref_dac took about 24 ns to settle a
       half-scale step at ss_cold. A level is then read up to 14 codes off, the search goes to the wrong
       half and the threshold moves by up to 29 mV. A model with a static DAC table would pass.
     - blocking
     - The search waits a register's count of words after each step (16 words, 20 ns, at reset); ref_dac
       was redrawn with resistor legs; the model's ref_dac follows its measured first-order step.
     - ``model.dac_settling``: the search wait less the characterised half-scale settling time, at every
       corner; ``slicer.threshold_error``.
   * - V2
     - A model stepped three or four times a UI cannot centre a slicer to 5 ps: a slicer read at a step
       treats 6 to 19 codes as one instant. Taking the resolution time as the sampling delay is also wrong.
     - blocking
     - The model slicer samples at a real-valued instant between steps, weighted over the measured
       aperture, delayed by the data-edge time at which the transistor slicer's decision flips.
     - ``lane.centring_error`` (under 10 ps) on the transistor lane with the logic's codes;
       ``lane.model_eye_agreement``.
   * - V3
     - An 8 kohm settle path on 1010 droops about 16 mV within each bit at ff_cold, and an abrupt release
       freezes it, then drifts about 6.5 mV over the compared bits.
     - major
     - The switch gates ramp through 100 kohm and 10 fF and open over about 1 ns.
     - ``lane.baseline_drift`` with a release at a bit boundary (idle-low front-end deck) and mid-bit
       (idle-high front-end deck).
   * - V4
     - At 1 um and ff_cold with a 0.1 to 0.9 span and a gain of 1.2, the low level is 36.5 mV above the
       lowest code, and three sigma of the pmos pair's 14 mV does not fit.
     - major
     - ref_dac spans 0.1 to 0.9 of vdd and rx_amp's gain stays under about 1.12.
     - Slicer bench case gap_1um; ``model.gap1um_training``.
   * - V5
     - At 5.3 CPU seconds a bit, with each corner characterised by both the lane and the model bench, the
       run exceeded 150 CPU minutes before the other benches were counted.
     - major
     - 180 CPU minutes in all with a share for each bench; the characterisation's deskew sweep is one
       transient.
     - ``cpu_minutes`` printed by the command benches and ``cpu_seconds`` at the end of the deck
       benches; the characterisation's deskew sweeps read one edge a code at a 2 ps step; the whole
       ``signoff run`` took about 154 CPU minutes in CI.

Doubled wire loads
------------------

No analog block is drawn on this kit, so every wire load doubled (wire_scale 2) stands in for layout
parasitics above the estimate. ``make wire2`` (benches/wire2.py) runs the lane, deskew, slicer and framing
benches at the five corners with wire_scale 1 and 2 and writes doc/wire2.rst. Its first run found the cases
below; L15 above is the transmit clock's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The deser4 pairs framed 8 of 16 points wrong at ss_cold and 14 at ss_hot: the load pulse reached
       only 0.52 V and the output latches, which held through their loaded q, kept the old word; the odd
       deser4 with its clock 39 ps early missed its frame stage at ss_hot.
     - major
     - Each output latch holds through its own inverter, the load pulse starts from strobe_out through a
       nand, and the frame stage's pmos are 6 fins (doc/design_notes.rst, "deser4 framing with doubled wire
       loads").
     - ``framing.deser4_framing``, ``framing.deser4_setup_margin`` and ``framing.deser4_hold_margin`` at
       both scales (doc/wire2.rst).
   * - W2
     - The deskew line lost pulses at ss_cold and ss_hot: with every unit on, each tap's high phase came out
       shorter than it went in, and the last taps dropped 4 to 12 pulses, so the bench printed no figures.
     - blocking
     - Each unit is spread over four taps with a quarter of its load on each, on 31 stages of 8 fins
       (doc/design_notes.rst, "Deskew with doubled wire loads").
     - ``deskew.deskew_step``, ``deskew.deskew_range`` and ``deskew.deskew_monotonic`` at both scales
       (doc/wire2.rst); the duty sensitivity stays in signoff/pending (deskew_duty).
   * - W3
     - The slicer bench stops at ss_cold (the flip moves 2.13 mV with the previous decision) and at ss_hot
       (a forced decision carries over), because a small input resolves after the clock has fallen.
     - major
     - Not mended: six variants removed the reset residue but not the late decision (doc/design_notes.rst,
       "Slicer decision memory with doubled wire loads"). It is the slicer's resolution shortfall again.
     - ``slicer.threshold_error`` at wire_scale 2 (doc/wire2.rst, failed at ss_cold and ss_hot). The lane
       bench at ss_cold with doubled loads stops in training for the same reason: the model's odd slicer
       decides after its clock has fallen. signoff/pending (wire2).
   * - W4
     - At ss_hot with doubled loads the receive spine is slew-limited as the transmit spine was: rx_clk and
       rx_clkb swing about 0.07 to 0.54 V at the far end and rx_clkb is high for 49 ps of 156 ps.
     - major
     - Open. With doubled loads the lane bench stops at ss_hot in its characterisation, where no source that it can shape gives the odd deskew line a 49.2 ps high phase.
     - ``lane.prbs_corners`` at wire_scale 2 (doc/wire2.rst); signoff/pending (wire2).
   * - W5
     - tx_mux4's second-stage latch X2b closes as c1b falls, and its master X2a changes d2_b 3.1 to 10 ps
       after c1 rises (3.1 ps at ff_cold, wire_scale 1), a thin hold margin on the inverter delay between
       the two phases.
     - minor
     - Open: the transmit deck of benches/crossed.py sends 0 errors in 64 bits at the five corners at both
       scales.
     - signoff/pending (tx_mux4_hold).
