Design notes
============

Each entry records a design failure met while building the slice, its cause and the fix taken. Figures
are from schematic simulations in ngspice with the ASAP7 models, run at the corner named.

rx_amp linearity with a diode-connected load
--------------------------------------------

An inverter loaded by a diode-connected inverter was the first rx_amp. Over many fin ratios and with
drain resistors its large-signal gain departed from the small-signal gain by 18 to 30% within 200 mV of
the trip point, against the 10% that the level search needs. rx_amp is now an inverter used as the
core of an inverting amplifier, with R1 from the plate to its input and R2 from its output back to its
input, and C1 and C2 across them so the gain holds above 1 GHz. Its gain is 1.02 to 1.08 and its
linearity error 2.4 to 5.7% over the five corners (char_rx_amp bench). R1 is a second restore path for
the plate beside R_f, and the combined time constant is about 19 ns at ff against the 5.5 ns minimum.

Settle released at the end of a run
-----------------------------------

With settle shunting R_f through a strong switch, the plate followed each run of the level pattern and
was frozen half a swing away from its balanced mean when settle fell at a run boundary (-104 mV at tt).
A weak switch averages the pattern but has not converged within 32 bits. The lane preamble now starts
four bits into the level pattern, so settle falls in the middle of a run, where the plate passes through
its balanced mean, and the settle path is a transmission gate in series with 25 kohm.

clk_rx settle across the feedback resistor
------------------------------------------

A transmission gate across clk_rx's R_f loaded the amplifier output, so the plate settled 8 to 13 mV from
its running operating point, and the limiting amplifier's low large-signal loop gain left R_f to correct
that over about 130 ns. An abrupt release also froze the clock ripple onto the plate. The settle path now
runs from the plate through a transmission gate and 3 kohm to a replica inverter biased at the trip
point, and the switch gates are slowed to open over about 1 ns. The duty cycle of clk is within 50 +- 1.2%
at every corner after settle.

clk3g2 polarity
---------------

tx_mux4 needs clk3g2 in phase with the clock that drives the 1.6 GHz divider. A single inverting clk_buf
on that net left 8 to 25 ps of hold margin in the second stage and moved the slot order by two. clk_buf is
a non-inverting pair of inverters.

deser4 retiming margin
----------------------

The strobe retiming samples on a rising or a falling clock edge half a period (78 ps) apart, so no
strobe_sel rule can keep 40 ps of set-up and hold on every code. The rule keeps at least 36.6 ps (ss_cold)
and the framing bench shows no framing error over the swept delays. The 40 ps figure of the plan is not
met and stands as 36.6 ps.

Lane simulation time
--------------------

The transistor lane holds about 1,790 devices and the OSDI BSIM-CMG model costs about 12 us an
evaluation, so a 0.5 ps time step gave roughly 230 CPU seconds a nanosecond. A 1 ps maximum step and the
KLU solver bring it to about 80 CPU seconds a nanosecond, and the lane saves only the nets it measures.

A 2 ps time step
----------------

With the lane's maximum time step raised to 2 ps, ngspice stopped at 4.7 ns with "timestep too small" on
the clock source node at tt. The lane keeps a 1 ps maximum step.

Deskew sweep length
-------------------

The deskew bench first measured each code on the fourth clock edge of a 1.3 ns run, about 9 CPU minutes
a corner. The line settles fully within one period (its slowest internal edge is 37 ps at ss_hot), so
the second edge of a 0.65 ns run gives the same delays to within 0.01 ps at tt in half the time.

Slicer with doubled wire loads
------------------------------

With every wire load doubled the slicer took 41.5 ps to resolve 20 mV at mid-span at ss_cold, against the
40 ps that the level search needs. The wire2 run and its table are not made yet, so this stands open.

Bit errors at ss_cold
---------------------

The lane made 12 errors in 127 bits at ss_cold with an eye of 181 mV and 0.69 UI at the slicer input,
every one a 0 read as 1 and all but one on the even slicer. The bench takes the sampling phase of the
largest opening, which lies at the late end of a flat eye, and puts the even clock 6 ps after it, about
10 ps before the eye closes. The slicer decides a little after its clock edge, so it samples on the
closing edge. The fix, not made yet, is to centre each slicer clock on the middle of the open window less
the slicer's own sampling delay.

Deskew load nodes at the operating point
----------------------------------------

A switched load that is off is held only by leakage, so every deskew operating point needs gmin stepping,
and one code at ss_hot fell back to source stepping. No run needed the transient fallback. A small
pull-down on each load node would give it a defined bias, but it changes the load weights, so it waits for
the next sizing of the line.
