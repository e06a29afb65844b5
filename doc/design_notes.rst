Design notes
============

Each entry records a design failure met while building the slice, its cause and the fix taken. Figures of
circuits are from schematic simulations in ngspice 45 with the ASAP7 models, at the corner and on the bench
named. Figures of the logic and the model come from the Verilator and Yosys runs named.

rx_amp linearity with a diode-connected load
--------------------------------------------

An inverter loaded by a diode-connected inverter was the first rx_amp. Over many fin ratios and with drain
resistors its large-signal gain departed from the small-signal gain by 18 to 30% within 200 mV of the trip
point, against the 10% that the level search needs. rx_amp is now an inverter used as the core of an
inverting amplifier, with R1 from the plate to its input and R2 from its output back to its input, and C1
and C2 across them so the gain holds above 1 GHz. Its gain is 1.02 to 1.08 and its linearity error 2.3 to
5.7% over the five corners (lane bench, deck benches/char_rx_amp.sp). R1 is a second restore path for the
plate beside R_f; the plate's time constant with settle low is 19.5 to 36.4 ns over the five corners
(characterisation, plate_tau_ps), against the 5.5 ns minimum.

Settle released at the end of a run
-----------------------------------

With settle shunting R_f through a strong switch, the plate followed each run of the level pattern and was
frozen half a swing away from its balanced mean when settle fell at a run boundary (-104 mV at tt). A
transmission gate in series with 25 kohm averaged the pattern but did not converge: about 2 ns at ss, so the
32 settle bits were 1.3 time constants, and the first lane released the plate 31 mV off its mean at ss_cold
(baseline drift 8.0 mV, lane bench). The transmitter's undefined idle state set the sign. The settle path is
now 6 kohm in series with a 4-fin transmission gate (about 8 kohm in all), the pattern during settle is
1010, whose mean is the balanced level at any instant, the switch gates ramp through 100 kohm and 10 fF so
the switch opens over about 1 ns, and the transmitter idles with every segment low. On the front-end deck
(tx_driver, plate, rx_amp and PRBS7 neighbours, the deck that the lane bench now writes as front_end.sp) the drift stayed under 5 mV at all
five corners from both idle states and with the release at a bit boundary or mid-bit, worst 2.05 mV at
ff_hot.

clk_rx settle across the feedback resistor
------------------------------------------

A transmission gate across clk_rx's R_f loaded the amplifier output, so the plate settled 8 to 13 mV from
its running operating point, and the limiting amplifier's low large-signal loop gain left R_f to correct
that over about 130 ns. An abrupt release also froze the clock ripple onto the plate. The settle path now
runs from the plate through a transmission gate and 3 kohm to a replica inverter biased at the trip point,
and the switch gates are slowed to open over about 1 ns. After the release clk_rx's output duty cycle is
48.9 to 51.3% over the five corners, worst at ss_hot, and 44.7 / 55.3% at ss_hot while settle is high (clock
group transient with junctions).

clk3g2 polarity
---------------

tx_mux4 needs clk3g2 in phase with the clock that drives the 1.6 GHz divider. A single inverting clk_buf on
that net left 8 to 25 ps of hold margin in the second stage and moved the slot order by two. clk_buf is a
non-inverting pair of inverters.

deser4 retiming margin
----------------------

The strobe retiming samples on a rising or a falling clock edge half a period (78 ps) apart, so no
strobe_sel rule can keep 40 ps of set-up and hold on every code. An earlier version of this note gave 36.6
ps at ss_cold as the margin kept, with no run behind it. The framing bench now prints the latest settling and
the least hold it sees over its strobe phases (settle_ps_max, hold_ps_min), and the characterisation measures
the deser4's set-up on each phase: -9.0 ps on the rising and 8.2 ps on the falling edge at tt, up to 48.8 ps
on the falling edge at ss_hot (deser4_setup_rise_ps, deser4_setup_fall_ps). The logic chooses strobe_sel
from where the frame jumps over its sweep, so the rule no longer rests on a fixed margin.

Lane simulation time
--------------------

The first transistor lane held 1,780 transistors and cost about 5.3 CPU seconds a bit at tt: about 8 us a
BSIM-CMG evaluation at the 1 ps step that the deck needed, with KLU, which is faster than the sparse solver.
The first ref_dac's 456 static transistors in two DACs took about a quarter of the evaluations, and reltol
2e-3 changed no bit for about 5% less CPU. The lane now has no pre-run, a preamble of 40 bits of 1010 and 8
of the level pattern, stops three words after the last compared bit, and has two ref_dacs of 28
transistors each. Its transistor deck took 17.3 CPU minutes at tt with a 1 ps step on a loaded machine, and
732 CPU seconds (about 3.5 CPU seconds a bit) with the 2 ps step below (lane bench at tt).

A 2 ps time step
----------------

In the first lane a maximum step of 2 ps stopped at 4.7 ns with "timestep too small" on the clock source
node at tt, and every maximum step above 1 ps, with trap or gear, aborted the same way at a source node
(clk_in, agg_a) within a few nanoseconds. With the netlists and sources of this lane the first 5 ns of the
tt deck ran at both 1 ps and 2 ps: the amp moved by at most 1.8 mV and the slicer clock edges by at most
0.6 ps, for 36% less CPU (170 against 265 CPU seconds). The lane runs at 2 ps. The bench fails on any abort
line in the log, so a corner where the step collapses shows as a failed run, not as a pass.

Deskew sweep length
-------------------

The deskew bench first measured each code on the fourth clock edge of a 1.3 ns run, about 9 CPU minutes a
corner. The bench is now one transient over the 64 codes, from 63 down to 0, measuring the last of two clock
edges a code (three where the upper bits change), about 2.1 CPU minutes a corner; it agrees with single-code
runs within 0.012 ps at tt and 0.04 ps at ss_hot (deskew bench). It was still over its share of 1.6 CPU
minutes a corner (119 to 167 CPU seconds on a loaded machine). A 2 ps maximum step moved every step by at
most 0.02 ps and every delay by at most 0.29 ps at ss_hot, in 71 against 118 CPU seconds, and the bench runs
at 2 ps; gear moved delays by 1.15 ps and reltol 2e-3 saved only 3%. The characterisation runs the same deck
with one edge a code, which read at most 1.14 ps off the bench at ss_hot.

Slicer with doubled wire loads
------------------------------

With every wire load doubled the first slicer took 41.5 ps to resolve 20 mV at mid-span at ss_cold, against
the 40 ps that the level search needs. The slicer has been redrawn twice since, and the wire2 run and its
table are not made yet, so this stands open.

Bit errors at ss_cold
---------------------

The first lane made 12 errors in 127 bits at ss_cold with an eye of 181 mV and 0.69 UI at the slicer input,
every one a 0 read as 1 and 11 of them on the odd slicer (lane bench). The bench set its own codes: the
reference from 24 PRBS bits of a pre-run before the plate had settled, 7 to 14 mV below the eye centre at
ss_cold, and the clock at the late end of a flat eye, while the slicer samples about 11.5 ps after its clock
edge, on the closing edge. Replayed with the clocks 6 to 24 ps earlier, no bit failed. The lane bench now
trains 16 bits on the model at its own corner and runs the transistor lane on bit 0's codes, and prints each
slicer's sampling margins and the centring error.

Deskew load nodes at the operating point
----------------------------------------

A switched load that is off is held only by leakage, so every deskew operating point needs gmin stepping,
and one code at ss_hot fell back to source stepping. No run needed the transient fallback. A small pull-down
on each load node would give it a defined bias, but it changes the load weights, so it waits for the next
sizing of the line. The characterisation later found that every operating point of the slice needs gmin
stepping, because the devices' thermal nodes leave the first Newton matrix singular (see Operating points
and the thermal nodes), so the floating load nodes are not the only cause.

Junction capacitance missing
----------------------------

No device of the first lane carried junction areas. The kit's cards leave asej, adej, psej and pdej at zero,
so a 10-fin drain showed 0.11 fF of overlap instead of about 0.75 fF. Every device now carries all four from
one rule per fin (end diffusion 54 nm, shared 34 nm, fin pitch 27 nm), and tests/test_netlists.py checks
every device line.

ref_dac size and settling
-------------------------

The first ref_dac had 228 transistors, static for most of a run, and took about 24 ns to settle a half-scale
step at ss_cold. It is now seven binary resistor legs from 1.536 Mohm to 24 kohm, each switched by an
inverter whose fins follow the leg's conductance, with two resistors setting the span: 28 transistors, 0.101
to 0.892 of vdd, 4.36 mV a step at tt, steps 0.951 to 1.014 of nominal at all five corners, and a half-scale
step settled to half a step in 16.7 ns at ss_cold and 7.6 ns at ff (block simulations).

Slicer too slow with junctions
------------------------------

With junctions added the slicer took 63.6 ps to resolve 20 mV at mid span at ss_cold, 30 ps without them
(slicer resolution deck). The junctions doubled the capacitance on the integrating, output and pmos
injection nodes, and at mid span both input pairs carry only about 3 uA a fin at ss_cold. 13-fin clocked
pull-downs on the integrating nodes brought it to 34.4 ps at mid span at ss_cold with ref_dac driving the
reference, but they amplified mismatch (see below), and the slicer was redrawn.

Slicer decision memory
----------------------

The slicer read 0101 alternately on a steady input at ss_cold, and its flip moved by 3.5 mV either way with
the previous decision at tt (slicer bench). The 1-fin precharge of the integrating nodes did not finish
within the reset and left 40 mV between them. A 2-fin equaliser and a 2-fin precharge fixed it. The
resolution test's alternating 20 mV input had hidden it; the slicer bench now stops when the flip moves by
more than 2 mV after a forced decision (memory_mv).

Slicer decision memory with doubled wire loads
----------------------------------------------

With every wire load doubled the slicer bench stops at ss_cold, where the flip moves by 2.13 mV with the
previous decision, and at ss_hot, where at the low-end probe (0.114 V) every test after a forced 1 reads 1
and every test after a forced 0 reads 0 over the whole 4 mV window. Two effects of opposite sign add up.

The first is a late decision. At ss_hot with wire_scale 2, q crosses vdd/2 70 ps after the clock's mid-rise
for 60 mV and 80 to 90 ps for 3 mV or less, after the clock has fallen. The SR latch still holds the
previous bit when the bench reads q, and the deser4 would read it at about the same time, so the flip moves
towards the previous decision. For 60 mV the clock inverter takes 13 ps, the rise nodes 14 ps, the fall nodes
5 ps, the latch outputs 17 ps and the SR latch 21 ps. At the low end of the span only the pmos pair
amplifies, and 2 mV at the input leaves 2.7 mV between the fall nodes when the injectors open. The latch
then regenerates with a time constant of about 8.5 ps while its outputs sit near 0.3 V, where both SR
latch inputs are half on.

The second is residue of the reset, and it moves the flip the other way. The latch's pmos sources (source1,
source2) float during the reset and decay below threshold, and the side whose latch pmos turned off later
is still about 5 mV higher at the next rising edge, which favours the other decision. At ss_hot with
wire_scale 1 the decision that q holds at the next rising edge moves by about 2 mV against the previous
bit, and the bench's 0.63 mV there is the difference of the two effects. An equaliser on the reset
residue alone would therefore raise the memory at wire_scale 1.

The attempts were run on a deck with one slicer fed through 200 ohm at 0.114 V, a forced decision of 60 mV
of either sign before every test, tests 0.5 mV apart within 3 mV, and the bench's reading of q. "Read" is
the flip's move as the bench reads it, "held" the move of the decision that q holds at the next rising
edge. A negative move is against the previous bit. The deck is not kept in the tree, and neither the
threshold error nor the resolution deck was run on the variants.

=========================================================  ==========  ============  ==============  ============
Variant (each includes the one above it)                   60 mV (ps)  Read ss_hot   Held ss_hot     Read ss_cold
=========================================================  ==========  ============  ==============  ============
Present slicer                                             70          above 3 mV    -1.5 mV         about 2 mV
Latch nmos 5, latch pmos 8, injectors 9 fins               70          -1.5 mV       below -3 mV     0.25 mV
2-fin nmos equaliser on source1 and source2 in reset       67          above 3 mV    1.75 mV         1.5 mV
SR buffers 6/2 fins, set pmos 8, clock nmos 10             61          above 3 mV    above 3 mV      1 mV
2-fin out1/out2 equaliser, 5-fin latch reset               62          above 2.4 mV  within 0.25 mV  1.25 mV
Set pmos back to 5, clear nmos 6, rise kicks 0.9 fF        64          2.25 mV       within 0.25 mV  1 mV
=========================================================  ==========  ============  ==============  ============

The 60 mV column is the clock-to-q at ss_hot with wire_scale 2. The fourth row shows that the larger latch
outputs kept 10 mV of the previous bit through the 3-fin reset, and the fifth row that the two equalisers
and the 5-fin reset remove the residue within the deck's 0.5 mV step. The last variant on the slicer bench
gave a memory of 2.00 mV at ss_hot (low-end probe) and 2.38 mV at ss_cold (mid-span probe), both with
wire_scale 2, against more than 4 mV and 2.13 mV for the present slicer. What remains is the late decision,
the slicer's resolution problem in another form. A 2 mV input must set q within about 77 ps of the clock's
mid-rise at ss_hot with wire_scale 2, and the fastest variant took about 82 ps. The slicer is unchanged, and
the slicer bench with wire_scale 2 fails at ss_cold and ss_hot for this reason.

Slicer mismatch amplified by the clocked pull-downs
---------------------------------------------------

With the 13-fin clocked pull-downs the slicer bench gave threshold errors of 80 to 142 mV, a raw offset
sigma of 47 to 67 mV and 26 to 29 clipped levels. On seed 1003 at tt the pull-down pair alone moved the
offset by +128 mV, and at ss_cold the offset of seed 1001 split into -57 mV from the latch, -69 mV from the
pull-downs and +4 mV from the inputs. The pull-downs amplified their own mismatch. They were removed: the
slicer now has an nmos and a pmos preamplifier, the pmos one folded onto the nmos one's output through
14-fin devices that conduct only after it has integrated, so their offset is divided by its gain, and each
input device is two parallel instances that draw their own offsets.

Slicer offset against common mode
---------------------------------

On the slicer before the pull-downs, seed 1001 had -23 mV of offset at 0.133 V and at 0.533 V, but -10 mV at
0.35 V (slicer bench), a change well over the 4 mV of the threshold budget. Each input pair dominated at its
own end of the span. The pairs of the present slicer are sized so that each carries half the flip near mid
span at tt, ss_cold and ff_cold, and the slicer bench trains level pairs at the low end, the high end, mid
span and the 1 um levels.

ref_dac kickback on the slicer
------------------------------

Driven by ref_dac instead of a 200 ohm source, the slicer's flip moved by -1.9 to +1.8 mV on the slicer
before the pull-downs and by 3 to 5.75 mV with them (slicer bench): the DAC's output resistance passes the
slicer's kickback to its reference. The bench measures the shift at three codes against the 200 ohm source
and corrects each seed by it (ref_dac_kick_mv).

ref_dac table from a code sweep
-------------------------------

A .dc sweep of the code gave a wrong ref_dac table at ff_cold: code 31 equal to code 30, with
singular-matrix warnings. The slicer bench takes the table from one operating point a code.

Deskew stages losing pulses
---------------------------

With the lane's drive, 3-fin deskew stages lost clock pulses at ss_hot: the loaded taps no longer reached
the rails (deskew bench). The stages were made 6 fins, then 8 (see Deskew with doubled wire loads).

Deskew load memory
------------------

Loads switched by transmission gates remember earlier edges about ten times more than plain gate loads, so a
code's delay depends on the edges before it. The deskew bench measures the last of two edges a code, and of
four where the upper bits change (see Deskew with doubled wire loads).

Deskew unit switched on a running clock
---------------------------------------

A unit switched on while the clock runs dumps its charge onto the line and dropped a pulse at ss_hot (deskew
bench). The sweep runs from code 63 down to 0, so units are switched off, not on.

Deskew binary loads on one tap
------------------------------

With all binary loads on one tap the steps grew by 40% and the code 55 to 56 step was -2.9 ps (deskew
bench): on one tap they moved the duty cycle, and the line's memory at ss turned that into delay. The binary
loads are split over two taps, line2 and line3.

Deskew last unit
----------------

The last tap, now line31, also drives the output stage, so the same load gave its unit a short step. Its
load carries 17 fins against 15 on the other unit taps.

Deskew and clock duty cycle
---------------------------

At ss_hot the deskew delay moves with the input clock's duty cycle. For a high phase 5 ps shorter or longer it
moves by 0.36 and 0.64 ps a ps at code 32, 1.08 and 1.90 at code 56 and 1.94 and 2.20 at code 63; at ss_cold
by up to 0.80 ps a ps, and at tt by at most 0.12 (deskew duty decks, ff not run). With a 5 ps shorter high
phase at codes 56 and 63 the line drops the first pulse after start-up; the steady pulses pass. The loaded
taps do not finish their short phase: at code 56 with a 73 ps high phase line16 peaks at 0.586 V of 0.665 V,
and the high phase shrinks from 71 ps at line2 to 52 ps at line16. Splitting each load gate into an nmos and a
pmos did not help. Spreading each unit over four taps then cut these figures to 0.34 ps a ps or
less at single wire loads (Deskew with doubled wire loads). Changing the code from 31 to 32 or back with the
clock running also lost a pulse at 3 of 8 clock phases at ss_hot (output spacing up to 317 ps); changing only
the binary bits or only the upper bits lost none; this has not been run on the lines since. The code change
and the sensitivity with doubled wire loads stay open and are listed in signoff/pending (deskew_duty). A lost
pulse during training costs one word at the deser4, which the training's comparisons over many words absorb;
in the lane's data phase the codes do not change.

Deskew with doubled wire loads
------------------------------

With every wire load doubled, the deskew line lost clock pulses at ss_cold and ss_hot, and the bench gave no
figures (deskew bench, wire_scale 2). At ss_hot the pulses died at the upper units' taps while codes 63 to 55
were set: line16 lost 4 and line17 8, and over codes 63 to 61 the high phase at the even taps fell from 71 to
75 ps at line4 to 12 to 58 ps at line16. With a unit's load on two taps, each tap stayed short of the rail for
the whole half period (line16 peaked at 0.575 V of 0.665 V), so every edge started where the one before had
left the tap, and a phase that arrived short left the tap shorter still. At code 63 the line stretched a
change of the input's high phase about 4.5 times at ss_hot with single wire loads (fixed-code deck, below).

Each unit was then spread over four taps, two of each edge, with a quarter of its load on each: 15-fin gates
behind 6-fin transmission gates, and 17 fins on line31. That line had 31 stages of 8 fins, and the binary
loads were 9 fins an lsb. With 6-fin stages and loads in proportion, the first pulse after start-up, which
reaches line1 about 12 ps short, still died at the last taps at ss_hot with doubled wire loads. For about
the same range, switches of 6 fins with 14-fin gates passed that pulse where 5 fins with 17-fin gates lost
it. The line held 215 transistors against 145.

At code 63 that line took 535 ps from in to out at ss_hot with doubled wire loads, so the bench's code
switching moved. Unit k was switched off 140 + 65k ps after the source edge of the last edge measured, once
that edge has left the unit's taps at ss_hot with doubled wire loads. At ff the next edge can already be on
them, so each first code under a new value of c5..c3 runs two more edges instead of one before it is
measured. With one more edge, the characterisation's sweep (one edge a code) read codes 55, 47 and 39 11.7,
5.8 and 1.7 ps high at ff_cold. The earlier 150 + 44k ps switched unit 7 under the measured edge and read
code 56 5 ps low. The run ends 600 ps after the last edge, because code 0 took 346 ps at ss_hot with
doubled wire loads and the last edge was cut off at 400 ps.

The deskew bench gave for that line, on the schematic (``signoff sim signoff/domcap.toml deskew --corner C --at
wire_scale=1,2 -j 2``), with wire_scale 1 / 2:

=======  =================  ==================  =============  ===========
Corner   Largest step (ps)  Smallest step (ps)  Range (ps)     CPU (s)
=======  =================  ==================  =============  ===========
tt       2.36 / 2.61        0.74 / 0.91         120.9 / 135.2  144 / 144
ss_cold  2.83 / 3.20        0.99 / 1.56         152.9 / 174.8  140 / 130
ss_hot   2.89 / 3.36        1.35 / 1.99         165.8 / 189.3  105 / 110
ff_cold  2.02 / 2.14        0.50 / 0.66         94.2 / 102.3   112 / 109
ff_hot   2.03 / 2.19        0.64 / 0.69         103.1 / 112.3  162 / 158
=======  =================  ==================  =============  ===========

The smallest step is the one where the upper bits change at every corner: a unit is short of eight lsb, by
about 1.0 ps at ff_cold. The operating point at ss_cold still needs source stepping. The characterisation's
sweep with one edge a code reads within 0.10 ps of the bench at ff_cold and 0.16 ps at ss_hot. The CPU
figures are from a busy machine. Run side by side at ss_hot, the bench took 117.1 CPU seconds and the former
bench with the former line 87.4, so the bench costs about 1.34 times as much. CI gave the former bench 5.8
CPU minutes for the five corners, which puts this one near 7.8 against its share of 8.

The duty-cycle figures come from a fixed-code deck that is not kept: the bench's source, clk_buf, spine,
slicer and deser4 clock pin with the code held, ten clock periods, and the delay of the last edge. With the
source's high phase 5 ps shorter or longer, the delay at ss_hot moves by 0.06 and 0.12 ps a ps at code 32,
0.11 and 0.22 at code 56 and 0.16 and 0.34 at code 63, and no pulse is lost; the former line gave 0.42 to 3.22
ps a ps on that deck and lost the first pulse at code 63. With doubled wire loads the new line moves by up to
1.66 ps a ps at code 63, and a 5 ps short high phase still drops the first pulse at codes 56 and 63.

deser4 framing with junctions
-----------------------------

With junctions on the deser4, the framing bench found 8 wrong frames at tt and 16 at ss_cold and ss_hot,
none at ff, over eight strobe phases with both strobe_sel values. The deser4 has been redrawn (154 devices): the
strobe is latched on clk's rising edge, or taken straight from strobe_in when strobe_sel is 1, then sampled
on the falling edge by a slow 1-fin copy of clk, which gives the odd deser4 set-up when its clock is 39 ps
early; the frame stage opens on clk itself; the shift register samples on the falling edge, half a cycle
after the slicer decides, which also removes the race of the first shift latch. The framing bench now drives
two deser4 pairs, each odd one with its own even one as in the lane (one even driving both gave 8 errors at
ss_hot), with the odd skew at -39 and +39 ps: 0 framing errors at all five corners, with outputs settled
within 366 to 427 ps of the strobe and at least 117 ps of hold (framing bench). The deskew bench's stand-in
for the deser4 clock pin loaded the line 0.27 ps away from the new cell at ss_hot and was redrawn to match
within 0.003 ps.

Swapped deskew bit fault
------------------------

The planted deskew fault first swapped code bits c2 and c3; at ss_hot that dropped a clock pulse and the
deskew bench gave no value, which fails for another reason than the fault. The patch swaps c0 and c1, so
code 2 adds less delay than code 1.

Forwarded clock latch at the operating point
--------------------------------------------

The odd retiming latch of the forwarded clock's tx_mux2 is bistable while the clock source is low, and gmin
stepping and source stepping chose opposite states, which flipped the receive dividers' phase
(characterisation). benches/stimulus.py pins that latch to what a running clock leaves in it, beside the
divider states.

Forwarded plate from its operating point
----------------------------------------

From its operating point with settle low, the forwarded plate sat between 0.348 and 0.637 V and never
crossed clk_rx's trip point, so no receive clock came (characterisation path deck). With settle high the
receive clocks took about 2 ns and the dividers came up a source period late. A short settle-high run of the
clock group gives the plate's balanced level, and the decks start the plate there.

Operating points and the thermal nodes
--------------------------------------

Every operating point needed gmin stepping, because the devices' thermal nodes leave the first Newton matrix
singular (characterisation). Source stepping from the start takes a quarter of the iterations, so the
characterisation decks use it and run again with gmin stepping where it fails.

Transmit dividers' start state
------------------------------

With every divider starting at 0, the first transmit word came out late (characterisation). The transmit
dividers start at 1.

Plate step artefacts
--------------------

Equal segments gave plate steps 2% apart, because enable changes fell inside the measuring window
(characterisation plate deck). The enables now change at fixed times outside it.

deser4 set-up read too early
----------------------------

With strobe_sel 1 the frame passes through three one-fin latches in 70 to 90 ps, and the characterisation
read the deser4 outputs before they had settled. It reads them later.

rx_amp feedthrough above 60 GHz
-------------------------------

rx_amp's AC response has a non-inverting feedthrough above 60 GHz that a two-pole fit cannot follow
(characterisation). The fit stops where the gain has fallen to half its DC value.

Slow slicer decisions read too early
------------------------------------

The characterisation read the slicer's output too early and misread slow decisions near the threshold. It
reads later.

Model stepping stalled at a UI boundary
---------------------------------------

The model's stepping stalled at a UI boundary, where a floor of a floating-point quotient gave back the
present step. The next step is now searched over the present and the next UI and must lie a tolerance past
the present time.

Unary minus before a power
--------------------------

In SystemVerilog a unary minus binds tighter than ``**``, so ``-s**4`` is ``(-s)**4`` and lost its sign. The
model holds no such expression now.

Verilator $sscanf on partial matches
------------------------------------

Verilator's $sscanf returns -1 on a partial match, so the parameter reader could not tell a garbled line
from a good one. model_pkg has its own tokeniser.

Model speed
-----------

The model first ran 62 ns of simulated time a CPU second. Chains of combinational real expressions re-ran
about six times a step, and 64 waiting coroutines cost their scheduling. Stepping in two clocked phases a
femtosecond apart with static blocks brought it to 388 ns a CPU second alone and 165 to 300 with the logic,
so a cold training cost about 50 CPU seconds and the logic bench 15.4 CPU minutes against its share of 3.
Verilator's timing scheduler still ran one timed process per block per bit; one process that steps the
analog state of all 16 bits in a loop each model step gave 794 ns a CPU second with the logic (10 CPU
seconds a training at tt), with the same codes, trace and figures at every corner tried and the same
replay waveform to the last digit. Verilator compiles its C++ at -Os by default; -O2 took the training to 8
CPU seconds.

Model step size and rx_amp's curve
----------------------------------

The model's rx_amp output moved by about 1 mV with the step size, from the bends of its DC transfer curve.
The poles are stepped through each corner of the curve; from 8 to 64 steps a UI the waveform now changes by
0.013 mV and stays within 0.02 mV of an exact integration over 9 ns (model_check_tb).

PRBS during settle
------------------

PRBS sent while settle is high leaves the plate about 55 mV off its mean at release (model). WAKE sends 1010
during settle, as the architecture says (architecture, Training and modes).

Forked processes in the model
-----------------------------

Processes forked for each clock edge in the model shared their locals. Their locals are automatic.

Level search reading edges as levels
------------------------------------

The level search counted bit edges and crosstalk as levels and moved bit 0's reference by 2.5 codes (logic
on the model). Each lane now classifies the pattern's runs at code 64 and counts only samples inside each
run; a level is high where at most an eighth of the high samples read 0, and low where more than an eighth
of the low samples read 1. A search step measures 12 words.

Frame flicker during STEER
--------------------------

At STEER's default deskew code a bit's frame can flicker, which wiped out the classification of the runs and
flagged out_of_range falsely (logic on the model). A bit that cannot see the runs retries once on the other
strobe phase.

Spurious deskew window
----------------------

DESKEW picked a pass window one code wide (logic on the model). It takes the longest run of codes where both
slicers pass and centres each slicer on its own window around that run.

Strobe choice across two bad clusters
-------------------------------------

The strobe_sel choice merged two clusters of bad codes into one window (logic on the model). A frame jump
now ends a window in that phase's sweep, and the phase with the longer best window wins.

Logic area
----------

rx_logic first took about 115,000 cells in Yosys. It finds the deskew windows as the codes go by, and the
registers read the lanes directly: about 57,000 cells (tb/synth.sh).

Word-rate logic depth
---------------------

The word-rate logic was 1.4 ns deep against a 1.25 ns word. Each word is now two steps, every lane has its
own copy of the command, counters count down, adders are split and the multiply is registered. A timing
estimate (Yosys to the ASAP7 RVT slow library, OpenROAD repair, no placement) left -0.4 ps on rx_lane, +1 ps
on rx_engine and +82 ps on tx_lane at 625 ps, so rx_lane is open until the flow.

Register reads a cycle late
---------------------------

Under Verilator the bench's register reads returned the previous value. The bench now drives the register
port on falling edges of ctl_clk, and the logic samples on rising edges.

Constructs Icarus rejects
-------------------------

Icarus Verilog rejected ``inside``, packed-array parameters, ternaries on enumerations and a variable index
into an array of packed structures, so the reset test could not compile the logic. They are rewritten.

Register without reset
----------------------

product_q had no reset, which tb/synth.sh reported. It has one.

ctl_clk domain on the raw reset
-------------------------------

The ctl_clk domain was reset by the raw reset input. It goes through a reset synchroniser, and each lane has
its own reset stage.

out_of_range at 20 um
---------------------

At 20 um, bits 11, 12 and 14 ended without out_of_range (logic bench case offset20um). The inner-to-best
separation ratio there is 0.741 by geometry and was measured at 0.740 to 0.754, against a threshold of
exactly 0.75 with the searches' spread of about 0.007 either way. The ratio register resets to 196/256
(0.766), which flags from about 17 um; 15 um (0.815) stays unflagged.

Slicer resolution with the double-tail comparator
-------------------------------------------------

The double-tail slicer that meets the threshold error resolves 20 mV in 48.5 and 42.2 ps at 0.2 and 0.8 of
vdd at tt, 63.2 and 55.0 at ss_cold, 67.6 and 58.0 at ss_hot, against 40 ps; ff meets it (36.5 and 39.5 ps at
0.2 of vdd; lane bench's slicer check, char_slicer.sp). Its four stages are each slowed by junction
capacitance: at ss_hot the clock inverter takes about 12 ps, the preamplifier's fall nodes cross at about
30 ps, since near mid span its near-threshold input devices must swing them about 0.3 V, the latch about
15 ps more and the SR latch 16 to 18 ps. Attempts, each on the slicer resolution deck: resizing the latch,
SR latch and injectors moved it by 2 ps or less; slvt input pairs gained 3 ps at mid span; slvt on every
device gave 48 ps at mid span and 62 at 0.1 of vdd; a complementary StrongARM with folds gave 39 to 49 ps
only while reset left its x nodes partly discharged (decision memory) and 58 to 69 ps with clean resets; the
StrongARM with 13-fin clocked pull-downs met 40 ps but failed the threshold error by a factor of 7 to 12.
The slice keeps the slicer that meets the threshold error, and the two resolution rows stay pending. In the
lane the inputs are far larger than 20 mV (sampling margins above 80 mV) and the deser4 samples half a cycle
after the slicer's clock edge.

Slicer resolution over the reference span
-----------------------------------------

The resolution deck fed the slicer's reference from a 200 ohm source at 0.2 and 0.8 of vdd, while ref_dac
spans 0.10 to 0.89 of vdd and drives the reference through its own legs and decoupling, so the rows covered
neither the lower end of the span nor its middle, nor the lane's reference. benches/char_slicer.sp now drives
the reference with ref_dac, whose code bits come through 200 ohm, and sweeps codes 0 to 112 in steps of 16
and 127. Each code starts from its own operating point, so the DAC has settled, and the data input sits at
the DAC's level with steps of 20 mV either way through 200 ohm. The decision time runs from the clock's
crossing of vdd/2 to q's, and the slower of the two decisions counts. It falls steadily from code 0 to code
127 at every corner, so the lower half is worst at code 0 (0.10 of vdd) and the upper half at mid-span
(code 64):

=======  ===========  ============  =============
Corner   Code 0 (ps)  Code 64 (ps)  Code 127 (ps)
=======  ===========  ============  =============
tt       48.8         46.9          41.7
ss_cold  63.7         61.9          54.2
ss_hot   68.3         63.8          57.4
ff_cold  36.8         35.8          31.5
ff_hot   40.2         37.3          33.8
=======  ===========  ============  =============

These come from the deck at the five corners through benches/crossed.py, which writes the lane bench's
header (schematic), and the lane bench at tt printed the same figures from its own run of the deck (11.7
CPU seconds). At codes 16 and 112, 0.2 and 0.8 of vdd, the sweep reads within 0.2 ps of the 200 ohm deck at
every corner (its tt figures run again on this tree, the others from the results table in README.md). The
slicer's kickback moves the DAC's output by at most 1.9 mV (code 0, ff_hot), so driving the reference from
ref_dac costs little, and what the old deck missed is the lower end of the span. A 1 ps step moved every
decision by 0.06 ps or less against 0.25 ps at tt and ss_hot, for about a third of the CPU (10 to 15 CPU
seconds a corner). The slicer is unchanged, so both rows stay pending with these figures, and the sweep with
doubled wire loads is not run yet.

Slicer latch at ss_hot
----------------------

With a 1-fin latch nmos the double-tail slicer took 122 ps to regenerate 2 mV at ss_hot, so a decision near
the flip point set q 94 to 148 ps after the clock edge, after the clock had fallen, and the slicer bench found
no single flip point (it stopped with "the flip moves beyond 4 mV"). 3 fins bring 2 mV to 79 ps, at a cost of
1.7 ps at 20 mV. 130 to 184 decisions a run within a few mV of the flip still change after the clock falls at
ss_cold and ss_hot (slicer bench, changed_decisions); they are counted and printed.

Slicer bench reading q after the clock fell
-------------------------------------------

The slicer bench read q 92 to 104 ps into the cycle, after the clock had fallen, so a decision that flipped
while the clock fell was counted as a clean one. It now reads q over the high phase and counts separately the
decisions whose side at the next rising edge, which the deser4 takes, differs.

ref_dac settling deck at ss_hot
-------------------------------

With the double-tail slicer as its load, the characterisation's ref_dac step deck stopped at 12.3 ns with
"timestep too small" on a code inverter at ss_hot, at a 200 ps maximum step (lane bench's
characterisation). The slow settling had let the solver take long steps; at 100 and 50 ps it ran, and the
deck uses 50 ps (2.9 CPU seconds).

Plate mid level wandering with PRBS7
------------------------------------

With rx_amp's R1, R2 and Rf at 1, 1.15 and 1 Mohm the plate's mid level moved 6.5 mV at ff_hot and 5.5 mV
at ff_cold over the compared bits against 5 mV, 4.8 mV at tt and 0.7 mV at ss_cold (lane bench). The mid
level in 32-bit windows rose and fell by 3 to 4 mV with the PRBS7 content, the same from both idle states
and in the front-end deck: it was the pattern's low-frequency content through the plate's time constant,
not the settle release, and the -20% resistors at ff shorten that time constant. With all three resistors
doubled (2, 2.3 and 2 Mohm, the gain unchanged) the front-end deck's drift at ff_hot fell to 3.6 mV; tripled
gave 3.4 mV.

ref_dac table check in the model
--------------------------------

The model stopped with a fatal assertion when the characterised ref_dac table was not monotonic, so the
planted inverted-MSB ref_dac crashed the model instead of leaving bits flagged. The check now warns, the level
search runs on the table as characterised, and with a hand-made table whose halves are swapped
(tests/cases/model_params_dac_msb_inverted.txt) training ends failed at 7 us with all 16 bits flagged.

Synthesis time in the logic bench
---------------------------------

Yosys's synth took 99 to 132 CPU seconds of the logic bench's 3 CPU minutes, mostly in its optimisation
loops and abc. The bench maps both tops to generic gates with opt_dff, which keeps the flops' resets and
enables for the flop rule, without those loops: 29 CPU seconds for rx_logic and 2.3 for tx_logic. A scratch
module with a flop without reset, a latch and a synchronous-reset flop was caught all three ways.

Even and odd clocks off the model's spacing at ss
-------------------------------------------------

In the transistor lane at ss_hot the odd slicer clock rose 67.8 ps after the even one, while the model, for
the codes it had trained (17 and 16), put it 80.2 ps after; at ss_cold 68.0 against 75.8 ps and at tt 76.2
against 77.3 (lane bench, clock edges of lane.txt against the characterised tables). The even slicer sampled
9.2 ps late of its eye's centre and the odd one 3.4 ps early at ss_hot, within the 10 ps centring row. The
deskew line's delay moves with its input's high phase, and the even line takes rx_clk and the odd rx_clkb,
whose high phases at ss_hot were 82.8 and 74.3 ps (path deck of the characterisation), so the
characterisation now sweeps the line twice, each on the high phase its input has, and the model keeps a
table for each line (deskew_ps, deskew_odd_ps). With those tables the model's spacing at the trained codes
moved by only 1.4 ps, and the wrong way: at the low codes that training picks the line's duty dependence is
small. The one-edge-a-code sweep also dips by up to 2.3 ps at code 56 at ss_hot (the bench's two edges a
code stay monotonic), so the model now warns on a dip and uses the table as measured.

clk_rx's settle level
---------------------

The lane's rx_clk stayed high 63 to 68 ps of its 156.25 ps period at ss_hot over the whole 9 ns run, against
80 ps with clk_rx's settle held low, and its odd slicer clock rose 67.8 ps after the even one against 81 ps
(the ss_hot lane deck cut to 9 ns, with and without settle on clk_group). clk_rx's settle ties the forwarded
plate to a replica of its amplifier, about 18 mV above the level at which the running clock balances it
(340 against 321 mV), and after release the plate returns through its 2.7 Mohm feedback resistor over far
longer than the run. With the per-line deskew tables and the 80-fin clk_buf the lane's sampling was 12.7 ps
off centre at ss_hot against the 10 ps row (lane bench), and the model, whose clock path is characterised
with settle low, did not see it. The forwarded clock runs from reset, so its receiver needs settle only when
the clock starts: rx_logic now drives clk_rx's settle from its own output, clk_settle_o, high with settle in
the first WAKE after reset only, and the lane bench, which stands for a wake on a running clock, holds it
low. The training bench fails if clk_settle rises twice after one reset or without settle.

Model decisions after the clock's fall
--------------------------------------

With the parameter files characterised on the double-tail slicer (clock-to-q 48.6 ps at tt), 19 of the 21
logic bench cases stopped at the slicer model's assertion that a decision comes before its clock's falling
edge: at 4 model steps a UI a decision is quantised to 19.5 ps. The logic bench now runs every case at 8
steps a UI, as the model and lane benches do.

Steering at the 8.75 um tie
---------------------------

At the binding 8.75 um offset the centre position and position 2 overlap the receive plate equally, and PARK
gave a tie to the centre when the two summed separations were within 4 codes. On the parameter files
characterised on the double-tail slicer, bit 14 measured 120 codes at position 2 against 114 at the centre
(its high levels 96 and 96 against 94 and 92) and steered to position 2 in 13 tt cases of the logic bench.
A level's threshold error may reach 12 mV, about three DAC steps, so two steps a slicer was tighter than
the level search can resolve; the tie is now four steps a slicer (8 codes in the sum).


Jitter at ss_cold and the slicer-to-deser4 margin
-------------------------------------------------

The logic bench's jitter_ss_cold case (10 ps peak to peak on every forwarded-clock and strobe edge, on the
ss_cold parameter file) ended with 8 of 16 bits flagged verify_fail. A sweep dump of the deskew search showed
failing codes scattered through the open eye, not gathered at the frame jumps, and the case passed with the
file's slicer clock-to-q set to 50 ps, or at 32 model steps a UI. Cause: the deser4 takes the slicer's output
on the falling edge of the deskewed clock, one UI (78.1 ps) after the slicer's clock, and the ss_cold
clock-to-q is 63.9 ps; the model showed a decision only on the first step after its clock-to-q, up to 9.8 ps
later at 8 steps a UI, and with the rising and falling edges each moved up to 5 ps the falling edge often
came first, so the deser4 framed the previous decision. Fix: the model's slicer decides a bit at a
deserialiser edge as soon as its clock-to-q has passed, not only at a step (model/slicer_model.sv
decide_bit). The 21 cases then pass (logic bench, this tree), with the jitter-free codes on 14 bits and
strobe_sel 1 on bits 2 and 6. What remains is a thin margin in the design: at ss_cold 14.2 ps between the
slicer's output and the deser4's capture, 4.2 ps under the case's worst edge pair; the slicer resolution rows
are where it would grow.

Baseline drift and the time step
--------------------------------

The plate's baseline drift was read on the lane deck (idle low) at a 2 ps maximum step and on the
front-end deck (idle high) at 1 ps. Rerun from the tt and ff_hot decks of one lane run at 0.5, 1 and 2 ps
(front-end deck alone, same stimulus): idle high read 0.68, 0.72 and 2.22 mV at tt and 3.61, 3.62 and
3.77 mV at ff_hot; idle low, on a front-end deck started from the lane's idle state, read 2.19 and 2.23 mV
at 1 and 2 ps at tt, against 2.97 on the lane deck. So a 2 ps step can move this figure by 1.5 mV of a 5 mV
limit, while 1 ps agrees with 0.5 ps within 0.05 mV. The lane bench now reads the drift on two front-end
decks at ngspice's 1 ps step, one from each idle state (idle low released at a bit boundary as in the lane
deck, idle high mid-bit), and the lane deck, which no longer gives the drift, runs at a 3 ps maximum step.
With its two parked slicers taken out, the tt front-end deck's drift went from 0.72 to 2.18 mV: the figure
follows the amp's load too, and the decks keep the slicers. At ff_cold both idle states stay over the limit
(5.54 and 5.20 mV): a least-squares fit of the same samples with five to eight intersymbol taps and a
linear to cubic baseline, run once outside the bench, gave 5.1 to 6.1 mV, so it is the plate that moves
there and not the measure that reads intersymbol interference as drift.

CPU budget
----------

The whole `signoff run` took about 192 CPU minutes in CI against 180. Five changes brought it to about 154
(CI, this tree): the stage time-out fault builds only the training binary; the characterisation's path deck
runs at a 2 ps maximum step (the tt path delays moved by 0.10 to 0.37 ps); the lane deck runs at 3 ps
(against 2 ps the amp moved by at most 2.6 mV, the clock edges by 0.9 ps and the tt centring error by
0.56 ps, for 30 % less cpu), with the drift moved to two front-end decks at 1 ps; and the parked slicers
that load rx_amp in the front-end, path and rx_amp decks are drawn as their input pairs and tails alone,
which gave the same drift within 0.001 mV and the same amp output within 0.07 mV in 57 % of the cpu.
Running the characterisation's deskew sweeps at 3 or 4 ps saved almost nothing (the line's edges set the
step) and moved the table by up to 0.7 and 1.5 ps, so they stay at 2 ps. The deck benches printed
ngspice's rusage totalcputime, which ngspice 45 reports as elapsed time; with 14 decks sharing 8 cores it
read 7.7 s for 4.3 s of cpu. They now print cpu_seconds from ngspice's own process.

Fringe at the segment slots
---------------------------

The first coupling table added Palmer's fringe term to every edge of each overlap. A two-dimensional field
solution of the cross-section, run once outside the project, put that about 9 % high at the 1 um slots
between segments, and the table stepped (and even fell as the plate moved back toward the centre) where a
plate edge crossed a slot. Each segment's outline is now grown by Palmer's edge allowance but only to the
middle of a slot that it shares with another segment, and the overlap of the grown outlines is the
coupling: no steps, and within about 1 % of that field solution along the steering axis (about 2 % high at
zero across offset, where the next row of sites takes part of the fringe). klayout's Region.sized(dx, dy)
with two arguments reads the second as the corner mode, which cost 0.2 fF a segment until the mode was
passed as a third argument.

Channel from the coupling table
-------------------------------

plate_pair now takes each segment's coupling, and each neighbour site's coupling to the receive plate, from
layout/coupling.txt at the run's gap and offset: the benches read the table and set plate_c0 to plate_c5,
plate_rx_left and right (the neighbour receive plates on the same die, scaled with cap_scale) and
plate_tx_left and right (the neighbours' segments across the gap) as parameters of every deck, and a deck
that instantiates plate_pair without them stops on the undefined parameter. Each neighbour's plate and
segments are lumped on its full-swing aggressor node. Against the overlap formula the table gives 7.3 %
more coupling at the binding 8.75 um, 5.05 fF instead of 4.08 on the idle half segment, and 1.24 fF to
each neighbour instead of a typed-in 3 fF (an upper bound, the coplanar-strip value). The model's channel
follows, since its coupling comes from the characterisation's plate decks.

The tt lane (lane bench on this tree) went from a 199 to a 250 mV eye, 0.88 to 0.89 UI, sampling margins
96 to 121 mV, drift 2.09 and 0.71 to 0.93 and 0.92 mV, centring error 2.7 to 4.2 ps, with 0 errors and the
same trained codes within one or two. The logic bench's parameter files were generated again from tt,
ss_cold and ff_hot characterisations on the table's channel (tb/logic_params.py), with the 100 um gap of
the no-coupling case scaled from the table's 1.5 um couplings as parallel plates. On them bit 0 steered
to position 2 at the 8.75 um tie in 7 of 21 cases: its separations read 122 at position 1 and up to 132
at position 2 with some divider start phases, 10 codes apart against the 8-code tie. A level's threshold
error may reach 12 mV, about three steps, so a separation about five and the sum of both slicers ten; the
tie is now six steps a slicer (12 codes in the sum), and the 21 cases pass. The out_of_range ratio stays
196/256: on the table the centre position falls to 195.7/256 of the best at one segment (17.5 um), so the
flag starts at 17.43 um.

On the table's channel at all five corners (CI's signoff run on this tree, against the run before the
change): eye height 199, 177, 168, 224 and 212 mV went to 250, 217, 207, 287 and 271 mV at tt, ss_cold,
ss_hot, ff_cold and ff_hot; eye width 0.88, 0.77, 0.77, 0.91 and 0.91 UI to 0.89, 0.78, 0.80, 0.92 and
0.94; the model's eye stayed within 0.3 to 5.3 % of the transistors'; centring error 2.7, 2.7, 7.2, 1.0 and
2.9 ps to 4.2, 4.6, 7.4, 1.2 and 4.1; energy moved by under 0.001 pJ/bit; 0 errors at every corner. The
baseline drift fell from 5.54 mV at ff_cold (idle high) to at most 2.58 mV at any corner, so most of what
"Plate mid level wandering with PRBS7" followed was the neighbours' PRBS7 coupled through the typed-in
3 fF at full swing, not the plate's own wander; the row is met and no longer pending.

deser4 framing with doubled wire loads
--------------------------------------

With every wire load doubled (framing bench, wire_scale 2) the deser4 pairs framed 8 of 16 points wrong at
ss_cold and 14 at ss_hot, and none at tt or ff. The deck's fixed strobe_sel rule was not the cause: at every
frame each even deser4 held the right four bits in its shift register when its load pulse ended. Both
causes lay in the deser4's own timing, at the load pulse and at the odd deser4 whose clock leads by 39 ps.

The load pulse ran from strobe_out's rising edge, through frame_b and a nor, to frame_late one latch
after the next rising edge of ck. Each output latch closed its loop through q, which drives the logic input
and its wire, so a write held only if q had turned before load fell. At ss_hot the even deser4's pulses
were 49 to 54 ps wide and reached 0.52 V, and its output latches kept the old word in 6 of 8 frames. The
leading odd deser4 gets strobe_out late in its low phase, which left it pulses of 38 to 44 ps at ss_cold
that peaked at 0.51 V. At ss_hot it also missed its frame stage: the even strobe_out came 44 to 46 ps after
the even clock fell, and pick, the falling-edge stage and the frame stage brought the odd strobe_out to 1
to 5 ps before the odd clock's rising edge or past it, and the odd deser4 loaded every frame a clock late.

The deser4 now has 162 devices, with three changes:

- Each output latch holds through its own 1-fin inverter instead of q.
- load_b is a nand of strobe_out and frame_late_b, inverted to load, so the pulse starts one stage after
  the frame edge and ends one stage after frame_late.
- The frame stage's two pmos have 6 fins instead of 4.

Other combinations were tried at ss_hot with doubled loads. The output latches' inverter with only the
data pmos at 6 fins left 7 wrong points (the leading odd strobe_out 16 to 19 ps before its clock), the
inverter with both pmos at 6 fins left 4, and the inverter and the nand with the clock pmos at 4 fins left
8, with two load pulses in some frames.

The framing bench on this tree (schematic) gives:

======== ========== ================== ==================== ====================
Corner   wire_scale Wrong points of 16 Latest settling (ps) Earliest change (ps)
======== ========== ================== ==================== ====================
tt       1          0                  385                  118
tt       2          0                  404                  133
ss_cold  1          0                  411                  142
ss_cold  2          0                  446                  170
ss_hot   1          0                  418                  150
ss_hot   2          0                  457                  183
ff_cold  1          0                  363                  101
ff_cold  2          0                  375                  110
ff_hot   1          0                  368                  104
ff_hot   2          0                  379                  114
======== ========== ================== ==================== ====================

The bench's deck, run again with the inner nodes saved, shows the margins at ss_hot with doubled loads: the
leading odd strobe_out settles 19 to 22 ps before its clock rises (32 to 33 ps at ss_cold), every load
pulse is at least 103 ps wide at full swing, and the first shift latch changes at least 36 ps after the
output latches close (42 ps at ss_cold, 59 ps at ff_cold with single loads). The latest output settles 457
ps after the strobe, 168 ps before rx_logic's capture. The earliest change fell from 141 to 118 ps at tt
and from 117 to 101 ps at ff_cold (framing bench, wire_scale 1) because the pulse now starts sooner. The
deser4 block of benches/crossed.py gives no wrong point at its six crossed corners (wire_scale 1).

The 6-fin clock pmos adds 2 fins to the clock pin. On a 20 ps rising ramp at tt the pin now draws the
charge of 0.646 fF against 0.552 fF before, 17 % more (the cell alone on an ideal ramp). The deskew bench's
stand-in now carries the 6-fin device: at ss_hot and ff_cold deskew_step stays at 3.338 and 1.823 ps,
deskew_range goes from 161.98 to 162.00 and from 94.63 to 94.64 ps, and the delay at code 0 grows by 0.06
and 0.03 ps. With the whole cell in place of the stand-in the ss_hot figures agree within 0.005 ps. The
characterisation's deser4 set-up trials on the new cell are within 0.02 ps of the logic bench's parameter
files at tt, ss_cold and ff_hot, and the falling-edge set-up at ss_hot moves from -16.9 to -18.4 ps.

Transmit spine and the tx_mux2 capture
--------------------------------------

The first transmit spine drove each ladder straight from the clock-site buffers, which also clock the
dividers and the forwarded clock's tx_mux2. tx_mux2 captures tx_mux4's output on the rising edge of tx_clk,
and at ss_hot that edge now fell 76 to 80 ps after a tx_clk3g2 edge against 98 to 101 ps with the other
bits' loads lumped on the site nets. It came 2.8 ps after the last change of tx_mux4's output, and the
transmit deck of benches/crossed.py at the locked ss_hot corner sent 7 errors in 64 bits (0 before the
spine). tx_clk and tx_clkb now take a root buffer of their own after the dividers' tap, as tx_clk3g2 and
tx_clk1g6 take one after their dividers, and the site buffers drive only the dividers, the forwarded clock's
tx_mux2 and the two root buffers. The capture then falls 122 to 125 ps after a tx_clk3g2 edge at ss_hot, 135
to 136 ps at tt and 141 ps at ff_cold. That leaves 47.7 ps after the output settles at ss_hot and 39.5 ps
before it next changes at ff_cold, where the lumped loads left 29.2 ps of set-up at ss_hot (the transmit
deck with tx_mux4's outputs saved over 4 ns, schematic). The transmit deck now sends its 64 bits without
error at all five locked corners, with tx_clk's duty at the far end between 49.9 and 51.4 %.

The spine also delays the characterisation's path pulse, whose end fell at 1160 ps at ss_hot, past the
path deck's stop at 1150 ps. The deck now runs to 1310 ps.

Transmit clocks with doubled wire loads
---------------------------------------

With every wire load doubled (lane bench, wire_scale 2, schematic) the characterisation's path deck found
no pulse at ss_hot and no steady receive phase at ss_cold. At ss_hot the spine could not swing tx_clk at
6.4 GHz: each ladder end carries 77 fF, each clk_buf stage took 41 to 68 ps, and tx_clk and tx_clkb at the
far end ran as triangles between 0.11 and 0.52 V. tx_mux2 took its latch and select gates straight off
that net. Its capture on tx_clk's rising crossing fell only 10.7 ps after the latest change of tx_mux4's
output, because the data path (divider, tx_clk3g2 spine and tx_mux4's local clocks) grows more with the
wire load than the tx_clk spine does. The transmit deck of benches/crossed.py, run with wire_scale 2 at
ss_hot, sent 10 errors in 64 bits, and in the path deck tx_mux2's even latch never switched. tx_mux4's own
second-stage latches kept at least 53.7 ps of set-up, and the bench's data sources, which change 55 ps
after the source edge, stay at least 127 ps clear of the first stage's capture, so neither was the cause.

tx_mux2 now buffers each clock phase at the bit with two inverters (2 and 4 fins), as tx_mux4 buffers
tx_clk3g2 and tx_clk1g6. The capture moves with tx_mux4's local clocks over corners and wire loads, the
latches and the select see full-swing edges, and each bit puts 4 fins on tx_clk and tx_clkb instead of
18. The same cell serves the forwarded clock, so clock and data still leave with matched delay.

Two spine buffers in parallel at every transmit root and repeater were tried first. tx_clk then swung
from 0.05 to 0.62 V at ss_hot with doubled loads, but the capture came 21.5 ps after the latest change
and the deck still sent 5 errors, the isolated zeros after ones lost in tx_mux2's odd latch.

The transmit deck of benches/crossed.py, with wire_scale set to 1 or 2 and tx_mux2's inputs and local
clock saved (schematic, 64 PRBS7 bits), gives the following for the capture on the local clock's rising
crossing. The set-up and the time before the next change are read between crossings at half the supply,
by a script that is not kept in the tree; crossed.py itself runs with single loads only.

======== ========== ====== ============ ================= ==================
Corner   wire_scale Errors Eye (UI)     Set-up (ps)       Before change (ps)
======== ========== ====== ============ ================= ==================
tt       1          0      0.672        100.5             39.4
tt       2          0      0.672        88.2              47.4
ss_cold  1          0      0.719        80.9              53.2
ss_cold  2          0      0.719        49.3              73.2
ss_hot   1          0      0.750        72.4              58.6
ss_hot   2          0      0.766        38.9              84.7
ff_cold  1          0      0.609        115.3             29.7
ff_cold  2          0      0.609        109.2             32.7
ff_hot   1          0      0.641        111.3             32.2
ff_hot   2          0      0.641        105.1             35.6
======== ========== ====== ============ ================= ==================

Before the change the same deck gave 47.5 and 81.5 ps at ss_hot with single loads, and the earliest
change came 39.5 ps after the capture at ff_cold ("Transmit spine and the tx_mux2 capture"), against 29.7
ps now. The far end's tx_clk stays a triangle between 0.11 and 0.53 V at ss_hot with doubled loads, and
its duty there is 48.3 %.

At ss_cold the receive clocks settle later with doubled loads: rx_clk's rising edges come within 0.2 ps of
their steady phase only from about 1080 ps, and the three before the path deck's old stop at 1310 ps
spread over 0.66 ps. The deck now runs to 1622.5 ps, two source periods longer. Its figures within the
lane bench (schematic) are:

======== ========== ======== ========= ========== ============== ===============
Corner   wire_scale tx_b0_ps rx_clk_ps rx_clkb_ps rx_clk_high_ps rx_clkb_high_ps
======== ========== ======== ========= ========== ============== ===============
ss_cold  1          1005.64  106.95    30.08      80.64          77.45
ss_cold  2          1046.32  142.68    71.90      84.45          68.25
ss_hot   1          1021.50  125.01    48.90      81.06          75.83
ss_hot   2          1059.53  3.29      96.91      84.74          49.20
======== ========== ======== ========= ========== ============== ===============

With single loads the lane then sends its 127 bits without error at tt, ss_cold and ss_hot (eyes of 249.0,
215.7 and 204.5 mV, centring errors 4.0, 5.9 and 6.6 ps, 14.4, 14.5 and 13.2 CPU minutes). At tt the
energy is 0.109 pJ/bit, of which the transmit clocks take 0.011, as before the change.

The receive spine shares the transmit spine's drive and wire and is slew-limited in the same way at ss_hot
with doubled loads: rx_clk and rx_clkb swing between about 0.07 and 0.54 V at the far end, and rx_clkb is
high for 49.2 ps of its 156.25 ps period. With doubled loads the lane stops at both ss corners in the
deskew characterisation, whose even line's code sweep loses pulses (measures out of interval in
deskew.log).

CPU budget with the four-tap deskew units
-----------------------------------------

CI's signoff run on the tree with the four-tap deskew units, the transmit spine and the buffered tx_mux2
clocks took about 191 CPU minutes against the budget of 180: the lane bench 84.1 (15.9 to 18.2 a corner,
its transistor deck 2.7 to 3.1 CPU seconds a bit), the model bench 26.6 and the planted faults about 40. The
run shared the machine with make wire2. The deskew line grew from 145 to 215 transistors, which every
characterisation and both lines of the lane deck carry, and the lane bench alone took 15.4 CPU minutes a
corner on a quiet machine against about 11.5 before. No fix has been taken yet, and the item stands in
signoff/pending (cpu_budget).

Requests answered by an earlier stage
-------------------------------------

The sequencer and the engine used a one-bit request toggle and a one-bit done toggle, and a stage counted as
complete when the two were equal. A second train written 2, 5 or 10 ctl_clk cycles after the first toggled
the request back to the done value, so WAKE completed at once while the engine was still in it, and settle
stayed high through STEER into ACTIVE (logic bench, train_again2 to train_again10 on the earlier RTL). A
stop after a time-out completed the same way, before the engine had taken it (steer_timeout). Requests now
carry a 3-bit gray tag that the engine returns once it has finished that request, or retires it when a
newer one replaces it, so the done tag also moves one step at a time. A train command is taken only while
the sequencer is not busy, and settle is registered from the engine's WAKE state rather than set and
cleared by stage events. A stop now takes every bit out of service.

Marker-valued first word
------------------------

The receive lane left its marker state on the first word that was not the marker. A first user word that
scrambles to the marker (0x8bc5 on bit 0) therefore held it one word more, and every word after it was
descrambled one scrambler step late, with data_valid high and status ACTIVE (first_word_marker). The lane
now counts exactly the two marker words that the transmitter sends and takes the next word as data, and a
lone marker returns it to waiting for the pair.

First data word lost at every wake
----------------------------------

The testbench's check that each received count is one more than the last never ran, because it restarted
whenever data_valid was low, and data_valid is high one cycle a word. With that mended and a check that the
first word after a wake is the first one sent, every trained case lost its first word: the lane computed it
in the same step as it reported running, so data_valid rose a word later. A lane now reports running from
the word before its first data word. The testbench's count also moved to the falling edge of tx_clk, because
on the rising edge it raced the transmit flop that takes it.

A bit that misses the wake
--------------------------

The sequencer left IDLE only when every bit in service was running. With one bit's input held for 100 words
of a warm wake the group stayed in IDLE with no flag and no data, and a later data word equal to the marker
could wake that bit at the wrong scrambler phase (warm_wake_miss). At the cold entry into ACTIVE the same
bit made the entry time out and fail the group with no bit flagged (cold_entry_miss). The engine now waits
for the first bit to see the marker pair, gives the others eight more words, then flags each bit in service
that has not seen it wake_fail, takes it out of service and raises interrupt [2]. The other bits wake in
41 words instead of 9 to 11 (logic bench in CI). IDLE itself keeps no time-out (long_idle).

Deskew sweep after a time-out
-----------------------------

A DESKEW time-out stopped the engine in the middle of its sweep, but the lanes kept following the sweep's
code, so codes written afterwards with override were overwritten within a word (21 and 17 read back as 31
and 31, deskew_timeout_override). A stop now ends the sweep, and so does any code load.

Assertions and the tools
------------------------

Icarus Verilog 13 stops on concurrent assertions ("sorry: concurrent_assertion_item not supported", and a
syntax error on ``disable iff`` with an implication), and Yosys's read_slang stops on them as an unsupported
SVA feature. The assertions sit inside ``ifndef SYNTHESIS`` and ``ifndef __ICARUS__``, and synth.sh reads
the RTL with ``-D SYNTHESIS``, as the stock flow does. Verilator reports SYNCASYNCNET for every ``disable
iff`` on an asynchronous reset, which the Makefile turns off. Verilator 5.046 does not take ``|-> ##1``, so
the properties use ``$past`` and ``$stable`` with ``|->``.

Codes held across the temperature range
---------------------------------------

The codes are trained once and kept through ACTIVE and IDLE, so a slice trained cold must still receive
error-free words hot, and the other way round. At each end of 0 to 105 C the lane bench also characterises
and trains at the other end of the range, in a folder of its own with that end's header, and runs the
transistor lane again on those codes (deck lane_held). With the 31-stage deskew line it gave the following,
the worse slicer on each side (a negative figure in mV is a sampling instant on the wrong side of the
reference, where no timing margin is left):

=======  ===================================  ==========  ========================  ===========================
corner   codes trained at                     bit errors  early / late margin (ps)  sampling instant in the bit
=======  ===================================  ==========  ========================  ===========================
ss_cold  ss_hot: deskew 47/46, strobe_sel 0   0 in 127    0 / 0 (-88.7 mV)          0.97 to 1.00
ss_hot   ss_cold: deskew 28/28, strobe_sel 1  7 in 127    0 / 0 (-28.8 mV)          0.82 to 0.85
ff_cold  ff_hot: deskew 26/26, strobe_sel 0   0 in 127    21.6 / 51.9               0.32 to 0.33
ff_hot   ff_cold: deskew 38/38, strobe_sel 0  0 in 127    59.9 / 11.2               0.74 to 0.77
=======  ===================================  ==========  ========================  ===========================

The sampling instant is the slicer's clock edge plus its characterised sampling delay, and the bits start
where the lane run on the corner's own codes puts them; on those codes each corner samples 0.40 to 0.57 of
the way into the bit. The held deck's own fit of the bit start came out up to 26 ps later (ff_cold), because
its slicers kick back into the slicer input at other instants, and it put sampling instants in the wrong bit.
The line's insertion delay is about 300 ps at code 0 at ss, and inverter delay in this
kit grows by 6 to 9.5% from 0 to 105 C for every threshold flavour (lvt, rvt, slvt and sram chains at ss
and ff), so the line alone moves the sampling clock by 29.5 ps at code 28 and 34.1 ps at code 47 at ss,
against 15.8 ps for the data at the slicer input and 21.2 ps for rx_clk at the end of the spine.

The line was shortened to cut that delay. It now has a 3-fin first stage, a 9:8 stage and 13 stages of 14:12
fins (pmos:nmos) ahead of the 12-fin output, with loads on the 14 taps line2 to line15. c0 to c2 load line2
and line3, and each thermometer unit is two 4-lsb halves on adjacent taps of opposite edges, a 9+9-fin
transmission gate into a 95-fin nmos gate each. The units run from unit7 next to the input to unit1 next to
the output, so the units ahead of one that switches are off and its edge arrives at a fixed time. With equal
fins the loaded taps rose slower than they fell at ss, and the high phase grew by 37 ps over the line at
ss_hot with doubled wire loads, hence the 14:12 skew. The delay from 0 to 105 C, single wire loads (deskew
bench, schematic):

====  ==========================  ==========================  ==========================
code  31 stages, ss (ps)          15 stages, ss (ps)          15 stages, ff (ps)
====  ==========================  ==========================  ==========================
0     300.6 to 324.5, +23.9       152.5 to 164.3, +11.8       90.0 to 97.7, +7.7
16    339.0 to 366.2, +27.2       181.7 to 195.4, +13.7       110.6 to 120.1, +9.6
32    377.7 to 408.2, +30.5       211.3 to 226.1, +14.8       131.4 to 142.8, +11.4
48    416.3 to 450.1, +33.8       241.2 to 257.4, +16.2       152.1 to 165.3, +13.3
63    453.5 to 490.3, +36.8       270.3 to 286.9, +16.7       172.9 to 187.9, +15.0
====  ==========================  ==========================  ==========================

On the held codes the lane bench then gave, the worse slicer on each side:

=======  ===================================  ==========  ========================
corner   codes trained at                     bit errors  early / late margin (UI)
=======  ===================================  ==========  ========================
ss_cold  ss_hot: deskew 25/23, strobe_sel 1   0 in 127    0.310 / 0.542
ss_hot   ss_cold: deskew 33/31, strobe_sel 1  0 in 127    0.679 / 0.146
ff_cold  ff_hot: deskew 39/39, strobe_sel 0   0 in 127    0.304 / 0.636
ff_hot   ff_cold: deskew 43/43, strobe_sel 0  0 in 127    0.528 / 0.389
=======  ===================================  ==========  ========================

The late margin at ss_hot on the ss_cold codes, 11.4 ps, is the smallest. The lane on its own codes stayed
error-free at all five corners, and the energy at tt fell from 0.144 to 0.126 pJ/bit.

Before this line, these failed (deskew bench copies at ss_hot and ff_cold):

- Varactor loads, an nmos gate on the tap with its source and drain driven from the code. The gate's
  capacitance when off was larger than the switched part, so each step cost more than one step of code-0
  delay.
- A large gate behind a small switch (about 1:20). It cost the least code-0 delay, but the load's slow
  tail held the taps 0.1 V short of the rails at ss_hot with doubled wire loads, and the line grew any duty
  error until pulses died.
- Eight loaded taps (code 0 at 115 ps), whose duty cycle ran away at code 63 at ss_hot with doubled wire
  loads, and 10 loaded taps behind an unloaded buffer (code 0 at 134 to 147 ps), which lost 45 % duty pulses
  at line6 to line8. Twelve loaded taps gave 157 ps at code 0 but only 72 ps of range at ff_cold.
- Eight lsb on the 8-fin line2, which never reached the rail.
- Lighter loads (12:60 and 14:45 fins of switch to gate) on 14 taps, which lost the spine's first pulse and
  gave 77 ps of range at ff_cold.

The shorter line costs duty tolerance. At ss_hot its delay at code 63 moves 1.11 ps for each ps of input
high-phase error (286.9 to 295.6 ps for a 45 % duty input) against 0.34 before, and with doubled wire loads a
45 % duty input loses pulses. The spine's first pulse after start-up is 64 ps high at ss_hot with doubled
wire loads, and at code 63 the line loses it, so the deskew bench holds c5 low until the first edge has
passed. Code 0 takes 175.4 ps there, over the 150 ps of the design review. These stay in signoff/pending
(deskew_duty). Each loaded stage at ss_hot settles only partly within a half period, and each adds about
10 ps at code 0, so with switched gate loads no arrangement tried kept both a short line and the duty
tolerance.
