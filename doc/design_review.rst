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
     - Each unit's load is split over taps of both edges, now on a line of 15 stages (doc/design_notes.rst,
       "Deskew with doubled wire loads" and "Codes held across the temperature range").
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
     - Open. With doubled loads the lane bench stops at ss_cold and ss_hot in its characterisation, where the even deskew line loses pulses with the 54 % high phase that the spine leaves it.
     - ``lane.prbs_corners`` at wire_scale 2 (doc/wire2.rst); signoff/pending (wire2).
   * - W5
     - tx_mux4's second-stage latch X2b closes as c1b falls, and its master X2a changes d2_b 3.1 to 10 ps
       after c1 rises (3.1 ps at ff_cold, wire_scale 1), a thin hold margin on the inverter delay between
       the two phases.
     - minor
     - Open: the transmit deck of benches/crossed.py sends 0 errors in 64 bits at the five corners at both
       scales.
     - signoff/pending (tx_mux4_hold).

Review of the logic, model, corners and plate geometry
------------------------------------------------------

The lane was read as a designer would (every netlist, the RTL and the model), and its ss_hot lane was rerun
with 26 more probes at both wire scales. The logic was driven through command sequences in its own bench,
tx_logic was taken through the stock flow, and the lane and model were run at geometries and neighbour
patterns that CI does not run. The logic bench cases of G1 to G4 were first run on the RTL as it stood before
the repair, and each failed there as its row describes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The slicer takes 48.8 ps to resolve 20 mV at tt, 68.3 ps at ss_hot and 75.4 ps at ss_hot with doubled
       loads. Its preamplifier gives the latch only 1.2 to 2 times the input, because each fall node carries a
       14-fin fold drain, a 5-fin reset, a 6-fin injector gate and a 0.5 fF kick against 4 fins of input.
     - major
     - A faster front end. Three trials reached 54.7 to 64.8 ps at ss_hot for 20 mV and none met 40 ps, and a
       NAND SR latch gave the gain back. If 40 ps stays out of reach, the decision memory that a slow decision
       leaves is measured with doubled loads and carried in the threshold budget, so that it cannot bias the
       level search further.
     - ``lane.slicer_resolve_low`` and ``lane.slicer_resolve_high`` at single wire loads, both missed and
       pending (signoff/pending, slicer_resolve_low and slicer_resolve_high), and ``slicer.threshold_error``.
       The rows at both wire scales come with the margins with doubled wire loads (signoff/pending, wire2),
       where the slicer bench stops today (W3).
   * - C2
     - With doubled loads a 2 mV decision sets q 80 to 90 ps after the clock, later than the deser4's first
       latch closes (about 77 ps). This is the decision memory that stops the slicer bench and the ss_cold
       training (W3).
     - blocking at wire_scale 2
     - The first latch closes after the slowest decision and still before the next one.
     - Not built yet. The framing rows and a set-up row against a 2 mV decision at both wire scales come with
       the margins with doubled wire loads (signoff/pending, wire2). ``framing.deser4_setup_margin`` times the
       latch only against slicers driven 100 mV from their threshold.
   * - C3
     - At ss with doubled loads the receive spine's clk_buf drives about 155 fF from 80:64 fins behind a 10:8
       stage, a fan-out of 8. The far-end edges are a 0.05 to 0.44 V triangle, rx_clkb's high phase is 49.2
       instead of 78.1 ps and the odd deskew line loses 66 of 81 pulses. The transmit spine has the same
       triangle, hidden by tx_mux2's local buffers.
     - blocking at wire_scale 2
     - Both spines at a fan-out of 5 a stage (in a trial, 40:32 into 200:160 restored full swing and 30 ps
       edges for 58 % more vdd_crx energy a cycle). The duty is mended at clk_rx, whose output is already 5 ps
       short.
     - Not built yet. The lane bench at ss with doubled loads and a duty and edge figure at the far end of
       each spine come with the margins with doubled wire loads (signoff/pending, wire2). Today
       ``lane.prbs_corners`` at wire_scale 2 stops at ss_hot (W4).
   * - C4
     - The deskew lines take 0.071 of the receive side's 0.108 pJ/bit, three quarters of it for insertion
       delay (346 to 535 ps at ss_hot with doubled loads). The delay moves about 1 % for each 1 % of supply,
       so 10 mV on vdd_crx moves the sampling instant by 5 to 8 ps against the 10 ps centring row, and the
       line multiplies input duty error by up to 1.66.
     - major
     - Shorter and lighter stages behind sharper input edges, with an insertion delay under 250 ps (bounded at
       code 0 instead, see A2).
     - Not built yet. The deskew rows at both wire scales, the energy and a supply-step figure on the deskew
       bench come with the margins with doubled wire loads (signoff/pending, deskew_duty and wire2). Today the
       three deskew rows run at both scales (doc/wire2.rst), and ``lane.energy`` with single loads.
   * - C5
     - tx_mux4's X2b closes one loaded inverter delay after c1b opens X2a, which leaves 3.1 ps of hold at
       ff_cold that no row holds (W5).
     - major
     - Stronger c1 and c1b inverters, and a delay between the master and the slave of each pair.
     - Not built yet. A hold-margin row on the transmit path at ff_cold comes with the margins with doubled
       wire loads (signoff/pending, tx_mux4_hold).
   * - C6
     - ``slicer.threshold_error`` passes by 0.27 mV on the worst of 20 seeds (11.73 mV at ss_hot) and has no
       value with doubled loads.
     - major
     - An eighth ref_dac bit (a step of about 2.1 mV) with the search and registers to match, or a smaller
       common-mode dependence of the offset. With seven bits the threshold budget comes to 10.6 to 11.2 mV,
       above the 10.5 mV that a 1.5 mV margin allows, so the eighth bit is needed.
     - Not built yet. The row over 20 seeds in CI and over 50 seeds at the worst corner outside CI, at both
       wire scales, comes with the 8-bit reference. Today ``slicer.threshold_error`` runs 20 seeds with single
       loads and stops at ss_cold and ss_hot with doubled loads (W3).
   * - C7
     - At ss_hot the receive clocks' duty at the far end is 51.5 and 49.0 % (51.0 and 49.4 % already at
       clk_rx). With a -12 um data offset at ss_hot the path deck gives rx_clk and rx_clkb high phases of 87.4
       and 69.5 ps.
     - major
     - Duty within 50 +- 1.5 % at every corner and offset, with a duty figure on the path deck.
     - Not built yet. The path deck's duty figure at every corner comes with the margins with doubled wire
       loads (signoff/pending, deskew_duty), and the duty over offsets with the offset sweep (P2).
   * - C8
     - Codes trained at one end of 0 to 105 C sampled on the transitions at the other: 7 errors at ss_hot.
     - blocking
     - A 15-stage deskew line with half the drift.
     - ``lane.held_codes_errors``, ``lane.held_codes_bits`` and ``lane.held_codes_margin`` at the four extreme
       corners.
   * - G1
     - A train written while WAKE runs (2, 5 or 10 ctl_clk cycles after the first) completes the repeated
       request at once, so the sequencer reaches STEER within 30 ns and settle stays high into ACTIVE. A stop
       after a time-out also completes early.
     - major
     - Each request carries a 3-bit gray tag, which crosses between ctl_clk and the forwarded clock through
       synchronisers, and completes only when the engine returns that tag. Settle is registered from the
       engine's state, and a train written while busy is ignored.
     - Logic bench cases train_again2, train_again5 and train_again10 (a second train 2, 5 and 10 ctl_clk
       cycles after the first, and in train_again5 a search register write that must not be taken) and
       steer_timeout (a STEER time-out of 400 ctl_clk cycles). tb/train_tb.sv fails a case when settle or
       clk_settle is high outside WAKE and the stop after it, or when a request completes before the engine
       has answered it (``logic.logic_bench``).
   * - G2
     - When the first user word scrambles to the marker (0x8BC5 on bit 0), the descrambler starts a word late
       and wrong data arrives with data_valid high and status ACTIVE.
     - major
     - Each lane counts exactly the wake's two marker words and descrambles the next word whatever its value.
       The first data word after every wake also came out with data_valid low, so a lane now counts as running
       from the word before it.
     - Logic bench case first_word_marker, whose first user word after the markers scrambles to the marker,
       and every first word must arrive. Every case checks that each bit's first word after a wake is the
       first one sent (``logic.logic_bench``).
   * - G3
     - When one bit misses a warm wake the group stays in IDLE with no flag (for 6.1 us in the run), and a
       later data word equal to the marker wakes that bit at the wrong scrambler phase, so it delivers garbage
       with data_valid high. A miss at the cold entry fails the group with no bit flagged.
     - major
     - Once the first bit sees the wake's marker pair the others have eight words, and a bit in service that
       has not seen it by then is flagged wake_fail (bit 13 of the bit state register), taken out of service
       and reported by interrupt bit 2. A lone marker no longer arms the detector.
     - Logic bench cases warm_wake_miss (bit 5's input held for 100 words from a warm wake, the other bits
       waking within 48 words, bit 5 ending flagged and out of service) and cold_entry_miss (the same from the
       cold entry into ACTIVE, where training must end with bit 5 flagged).
   * - G4
     - After a DESKEW time-out the sweep's stale code overwrites codes written with override (21 and 17 read
       back as 31 and 31), so a failed training cannot be recovered by hand.
     - major
     - A stop clears the deskew sweep, and so does a code load.
     - Logic bench case deskew_timeout_override: a DESKEW time-out of 60 ctl_clk cycles, after which codes
       written with override must read back and reach the outputs.
   * - G5
     - Synthesis merges the per-lane copies of reset and command, so one inverter drives 10,915 reset pins and
       the word-step flip-flop 2,500 loads. After CTS the worst path in tx_logic crosses four buffers (336 ps)
       and leaves +3.9 ps, and rx_logic has twelve times the load.
     - major for the flow
     - One copy a lane is kept through synthesis.
     - Not built yet. The flow rows and a fan-out figure from synthesis come with the lean receive lane and
       the stock-flow run of the logic (signoff/pending, flow).
   * - G6
     - No RTL file held an assertion, and the Icarus reset test held both resets for the whole run, so it saw
       neither the release nor a wrong reset value.
     - major
     - SystemVerilog assertions beside the logic, each group shown to fire on a planted fault, and a reset
       test that releases the resets and checks the outputs again.
     - The assertions (settings_held, stage_held, settle_in_wake, clock_settle_within_settle and
       sideband_spacing in rx_engine, stage_left_by_event in rx_sequencer, flagged_out_of_service and
       running_in_service in rx_lane) run in every logic bench case under Verilator's --assert, and one that
       fires fails its case. tb/reset_tb.sv releases the transmit reset and then the control reset and counts
       unknown outputs during reset and after 1,000 cycles of each clock (``logic.logic_reset`` sums the
       three). ``make assertions`` (benches/assertions.py, outside CI) applies one planted patch a group from
       tests/faults/assertions/ to a copy and checks that its assertion fires.
   * - G7
     - Settings, per-bit reads and sideband fields cross between ctl_clk and the 1.6 GHz clocks with neither
       synchronisers nor constraints. They are safe only while the engine is idle, which G1 breaks.
     - minor
     - Each crossing is held stable by its protocol, checked by an assertion, and given set_max_delay
       -datapath_only in the SDC.
     - The assertions request_tag_step, done_tag_step, stage_held_with_request, results_stable_at_completion,
       lane_results_held, load_held and, at tx_logic, sideband_fields_held, in every logic bench case
       (``logic.logic_bench``). The README lists every crossing with its clocks and protocol. The SDC comes
       with the flow, which is not built yet (signoff/pending, flow).
   * - G8
     - rx_logic maps to 60,619 cells and 11,297 flip-flops (706 a lane), and the stock flow took 24 minutes on
       one thread for tx_logic's 5,223 cells, so a flat rx_logic would not finish within CI's 120 minutes. Run
       hierarchically, rx_lane routed clean in 24 CPU minutes but missed 625 ps by about 194 ps on
       level_search's nine-bit ripple sum, every lane was bound to lane 0's parameters without a warning, and
       about 500 ps of the lanes' clock insertion landed on every lane port (-775 ps). The flow's repair step
       grew the top to 18,771 instances, its detailed routing took 147 CPU minutes in 17.9 GB and the flow
       about 214 CPU minutes in all.
     - blocking for the flow
     - A lean lane under 400 flip-flops with a pipelined sum, per-lane differences on ports, lane port budgets
       that include the clock insertion, a compact floorplan, and the flow's netlist checked equal to the RTL.
       The flow is budgeted at about 60 CPU minutes.
     - Not built yet. ``flow.flow_setup``, ``flow.flow_hold``, ``flow.flow_route`` and the flow bench's CPU
       and wall minutes in CI come with the lean receive lane and the stock-flow run of the logic
       (signoff/pending, flow).
   * - M1
     - The model reads dac_settle_ps and never uses it (a value of 1e9 ps passes the model's own checks), and
       its ref_dac is one pole fitted to one MSB step.
     - major
     - The model's ref_dac settles as characterised, so that a search wait shorter than the settling moves the
       trained codes.
     - Not built yet. It comes with the model repairs and the link budget (signoff/pending, link_budget), with
       a case of model/model_check_tb.sv on a slow ref_dac beside the fault
       tests/faults/ref_dac_msb_inverted.patch, which already must fail ``model.cold_training`` (R12).
   * - M2
     - The model slicer decides at a fixed clock-to-q with no memory, while the transistor slicer takes up to
       68 ps for 20 mV, and the sampling lag (0.5 ps), the aperture's 10-90 scaling and the guard voltage are
       typed in. On the transistors at ss_hot both slicers sample about 7 ps late (centring error 8.9 ps
       against 10).
     - major
     - The sampling instant, the decision time against overdrive and the decision memory are measured on the
       transistor slicer at the run's corner.
     - Not built yet. It comes with the model repairs (signoff/pending, link_budget), which hold
       ``lane.centring_error`` under the timing budget's 5 ps rather than the row's present 10 ps.
   * - M3
     - The model's deskew gives the falling edge the rising edge's delay and changes code cleanly, so training
       cannot see a duty-dependent delay or a pulse lost on a code change.
     - minor
     - Both edges are taken from the characterisation.
     - Not built yet. It comes with the model repairs (signoff/pending, link_budget), checked on the odd
       slicer's margins, which the lane bench prints today without a row.
   * - M4
     - The eye width is counted over phases in [0, UI) of the bit frame. At ss_hot the eye opens 4.5 ps before
       the frame, so 0.8125 UI is printed for 0.867 UI.
     - minor
     - The phases are folded on a frame centred on the eye.
     - Not built yet. It comes with the model repairs (signoff/pending, link_budget), with a unit test on a
       known eye that straddles the frame edge.
   * - P1
     - At a 1.2 um gap every bench stops, because the coupling table holds only 1.0 and 1.5 um, and the one
       real cause is buried among nine "No such file" errors from decks that never started.
     - major
     - The table covers gaps of 0.8 to 2.0 um with interpolation, and a value outside it stops with one clear
       message.
     - Not built yet. A bench run at a gap between table points and a unit test of the message come with the
       gap range.
   * - P2
     - At ss_hot and -12 um one model bit ends with align_fail and verify_fail (strobe_sel 1, slip 15), so
       ``model.cold_training`` has no value there, while the lane bench, which reports bit 0 only, passes. At
       +12 um, at +-15 um at tt and at 8.75 um every bit trains.
     - major
     - Every bit trains at every offset within one segment at every corner, and the benches report the flags
       of all 16 bits.
     - Not built yet. It comes with the offset sweep on the model at every corner. Today the logic bench cases
       binding, offset20um, offset30um and offset45um run at tt only.
   * - P3
     - With both neighbours sending the victim's data in anti-phase, the front-end decks read a baseline drift
       of 7.1 mV at tt and 7.9 mV at ss_cold (5.7 mV in phase at ss_cold) against 5 mV. Those decks switch the
       neighbours 34 to 45 ps ahead of the victim's edge at the plate, and with the edges aligned the drift
       reads 4.2 to 4.8 mV. Every bit was still received.
     - major
     - The neighbour sources are timed at the plate as in the lane deck, and the drift stays under 5 mV with
       neighbour data correlated with the victim's.
     - Not built yet. ``lane.baseline_drift`` with correlated neighbours, in and out of phase, comes with the
       offset sweep.

Review of the architecture revised after the second lane
--------------------------------------------------------

The architecture as revised for the findings above (margins with doubled wire loads, the gap range, the
training rules, the logic implementation and the CPU budget) was read against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The revised margins let a 2 mV decision settle as late as 10 ps before the deser4 latch closes. The
       slicer evaluates only while its clock is high (75.8 ps at 48.5 % duty at ss) and its SR latch keeps the
       last decision after reset, so with a latch closing at 100 ps a 2 mV input near the end of a level
       search read the previous decision.
     - blocking
     - A 2 mV input is resolved within 65 ps at ss with doubled loads, and the deser4's first latch closes on
       the falling clock edge or later.
     - Not built yet. The slicer_resolve rows with a 2 mV figure at both wire scales, and a framing set-up row
       against a 2 mV decision, come with the margins with doubled wire loads (signoff/pending,
       slicer_resolve_low, slicer_resolve_high and wire2). Today ``lane.slicer_resolve_low`` and
       ``lane.slicer_resolve_high`` measure 20 mV with single loads.
   * - A2
     - An insertion delay under 250 ps, 80 ps of range and steps of at most 4 ps cannot all hold at ss, where
       the line's range is 180 to 214 ps. A bound at code 63 leaves 36 to 70 ps at code 0, which a short line
       reaches only with RC edges longer than a high phase at 45 % duty, and the supply clause left out clk_rx
       and the spine on the same vdd_crx.
     - major
     - The delay at code 0 is bounded (150 ps at ss), and the supply sensitivity of the whole receive clock
       path at code 63 is measured and carried in the timing budget.
     - Not built yet. The deskew rows at both wire scales and a supply-step figure on the path come with the
       margins with doubled wire loads (signoff/pending, deskew_duty and wire2).
   * - A3
     - The flow's share of 15 CPU minutes cannot hold. tx_logic alone took 24 CPU minutes and rx_lane adds
       about 17 before the top level, so the run comes to about 210 CPU minutes, over 120 minutes of wall time
       on 2 cores.
     - major
     - The flow is budgeted at about 45 CPU minutes, each planted fault is aimed by its own command at one
       corner of a short bench, the shares are rebalanced to 180, and a run on 2 cores is timed.
     - Not built yet. The CPU and wall minutes of every bench come with the CPU budget (signoff/pending,
       cpu_budget). Today each bench prints its own CPU minutes or seconds (L11).
   * - A4
     - Beyond one segment the inner-to-end ratio falls only about 0.004 per um, so one search step of error on
       each separation moves the reading by about 0.03. At 20 um and ss a true 0.741 can read 0.772 and leave
       the bit unflagged, and the flag blurs out to about 25.7 um.
     - major
     - The ratio register resets to about 0.80, which flags every offset beyond one segment with that error.
       Bits flagged from about 14 um still train and stay in service.
     - Not built yet. It comes with the offset sweep on the model at every corner. Today logic bench cases
       offset20um, offset30um and offset45um check the flag at tt with the present reset of 196/256 (R7).
   * - A5
     - A time-out on IDLE would fire on any stay in IDLE longer than it, flag every bit and lose the warm
       wake.
     - major
     - IDLE's wait for a wake has no time-out, since no_clock covers a stopped transmitter. The wake time-out
       of G3 starts when the first bit sees the marker pair.
     - Logic bench case long_idle: every time-out register at 200 ctl_clk cycles, 400 cycles in IDLE, then a
       warm wake within 32 words. The RTL before the repair had no IDLE time-out either, and the case failed
       there only on the first word lost at each wake (G2). It keeps the wake time-out from becoming an IDLE
       one. A missed wake is held by warm_wake_miss and cold_entry_miss (G3).

The same reading puts cold training with eight ref_dac bits at about 3,500 words (4.4 us) against 20 us, and
the energy after the spine and deskew changes at about 0.12 pJ/bit against 0.6.
