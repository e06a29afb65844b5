Design review
=============

The plan was reviewed against the specification by reading and arithmetic before any circuit was drawn.
The table keeps each failing case found, the fix taken into the plan and the test or run that covers it.
The last column says whether that test runs now or which later part brings it.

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
     - The odd window is the one whose centre delay is nearest the even code's delay, the even window is
       chosen so that such a partner exists, and VERIFY checks the rebuilt serial stream.
     - Logic bench cases at -20, -5, +5 and +20 ps of even-to-odd skew (comes with the logic). The lane
       bench applies the same rule to its first-cut codes now.
   * - R2
     - With rx_amp gain of 1.5 to 2.5 the trained levels sit near the rails, where the slicer input pair
       has no drive and its offset moves far more than budgeted.
     - blocking
     - rx_amp gain 0.8 to 1.3 and within 10% of linear over 200 mV either side of its trip point. The
       slicer has complementary input pairs and resolves 20 mV in 40 ps from 0.2 to 0.8 of vdd.
     - Lane bench rows rx_amp_gain_min, rx_amp_gain_max, rx_amp_linearity, slicer_resolve_low and
       slicer_resolve_high (now).
       threshold_error comes with the slicer bench.
   * - R3
     - The plate starts half a swing away from its balanced mean and decays with a 5.5 to 10 ns time
       constant, so the first PRBS bits are sliced off centre.
     - blocking
     - rx_amp and clk_rx shunt their feedback resistor while settle is high. The lane preamble and WAKE
       send the level pattern with settle high for 32 bits.
     - Lane bench row baseline_drift (under 5 mV over the compared bits) and the PRBS rows (now). The
       drift is 1.2 mV at tt but 6.0 to 8.0 mV at ss_cold, ss_hot and ff_cold, so that row is pending.
   * - R4
     - Each deser4 retimed the shared strobe with its own clock, so over half the code range the odd
       group framed the wrong pair of bits and no word slip could find the marker.
     - blocking
     - The even deser4 retimes the strobe on the phase that strobe_sel selects, and the odd deser4 takes
       the even one's retimed strobe half a cycle later.
     - Framing bench row deser4_framing (now). Logic bench cases with both strobe phases come with the
       logic.
   * - R5
     - A 1.6 ps step at ff with an ss/ff delay ratio of 2.5 gives a 4.0 ps mean step at ss, and ideal load
       capacitors add the passive spread on top.
     - blocking
     - Loads of fin gate capacitance, thermometer-coded upper bits, and the ss/ff ratio measured at the
       four extreme corners before the sizes were fixed.
     - deskew_step, deskew_range and deskew_monotonic on the deskew bench (now, at every corner).
   * - R6
     - With the forwarded clock missing, a sequencer running on it stops and the group hangs unflagged.
     - blocking
     - Sequencer, time-outs and registers run on ctl_clk and flag no_clock from a count of forwarded
       edges.
     - Logic bench case with the forwarded clock absent (comes with the logic).
   * - R7
     - An out_of_range ratio of 0.71 flags only beyond 26 um, and neighbours sending the level pattern in
       phase push the flag out to about 40 um.
     - major
     - Ratio 0.75, and STEER runs two passes with alternate plates held still.
     - Logic bench cases at 20, 30 and 45 um with the 8.75 um case unflagged (comes with the logic).
   * - R8
     - A binary search gives 0 to 1 step below each level and rounding adds half a step, so with a
       full-supply DAC the threshold error reached 13.6 mV.
     - blocking
     - ref_dac spans 0.2 to 0.8 of vdd, and each level is taken half a step above its flip code.
     - threshold_error over 20 seeds (comes with the slicer bench).
   * - R9
     - The timing budget took one-sided errors once from a two-sided eye.
     - major
     - Budget per side of the eye centre, with the eye-closing terms named.
     - eye_width_slow on the lane bench (now, 0.69 UI at ss_cold and 0.70 UI at ss_hot).
   * - R10
     - PARK left no time for the 16-word sideband, so the first deskew codes were measured at the old
       steering position.
     - major
     - 32 words after every steering change and after PARK.
     - Logic bench check on the first DESKEW measurement (comes with the logic).
   * - R11
     - The warm wake estimate left out the sideband.
     - minor
     - Warm wake is counted from the wake command at the transmitting slice.
     - warm_wake on the model (comes with the model).
   * - R12
     - An inverted ref_dac MSB changes no stage's word count, so cold_training would not move.
     - major
     - cold_training counts to the last bit passing VERIFY and has no value when a bit ends flagged.
     - Fault entry for the inverted ref_dac MSB (comes with the model).

Second review
-------------

A second reading of the plan found four more cases. None of them is shown by a row at the binding
geometry, so each is kept with the part that will show it. The first was also simulated on the blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At the nominal 1 um gap, ff and no offset the plate swings about 400 mV, so with a gain of 1.3 the
       levels pass the DAC's 0.2 to 0.8 span and both level searches clip. The slicer offset then stays
       in the threshold.
     - major
     - Gain and DAC span are to be sized for the 1 um gap at ff plus slicer offset.
     - Shown on the schematic at ff_cold with a 1 um gap and no offset: the plate swings 402 mV at
       position 1, rx_amp has a gain of 1.06 about a trip point of 0.351 V, so the low level lies near
       0.139 V, below the DAC's lowest code (0.147 V) before any slicer offset. Open. A 1 um training case
       with seeded offsets comes with the model and the slicer bench.
   * - S2
     - The safe strobe_sel phase depends on the code's delay, which the logic does not know, and the
       delay of one code differs by about half a clock period between ss and ff.
     - major
     - DESKEW sweeps the codes with each strobe_sel, finds where the frame jumps by a clock cycle and
       keeps the phase whose jump is absent or farthest from the trained code.
     - Logic bench with jitter at ss and ff (comes with the logic). The framing bench shows that a safe
       phase exists at each swept delay.
   * - S3
     - A bit whose deskew window is cut off at code 0 takes the next window and can find the marker at a
       slip one word away from the other bits, while VERIFY still passes bit by bit.
     - major
     - After the slip is found, one distinct word on all bits places the early bits a word later.
     - Logic bench over all 16 divider phases with unequal skews (comes with the logic).
   * - S4
     - The receiver enters IDLE before the transmitter has seen the idle command, so scrambled data can
       imitate the wake marker.
     - major
     - The marker detector arms only after several consecutive level-pattern words.
     - Logic bench case with the marker's value sent as scrambled data after the idle command (comes
       with the logic).
