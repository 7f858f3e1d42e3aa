.. ============================================================================
.. failures.rst    design failures met and their fixes
.. ============================================================================

=========================
hebedge design failures
=========================

Each note gives what failed, its cause and the fix. Block notes come from the
block testbenches at the corner named, on schematics.

1. Loop testbench
=================

1.1 Trims chosen in a short run were 2 to 3 mV off in the lock window
---------------------------------------------------------------------

The loop testbench first chose trims from a 200 ns run and then locked with
them. With behavioural blocks every edge still showed 50 to 90 ps of pattern
error, and the comparator pulse widths drifted by 90 ps over the first
microsecond. The coupling network started away from its steady state: the
generator started at a phase that left an offset on the coupling capacitor,
and the pad node, which lags the generator by 6.4 mrad at 20 MHz, started at
the generator's value. The offset decayed through the bias resistor with a
time constant near 1 us, so the trim runs and the lock window saw different
thresholds. The generator now starts lagging by the network's measured lead,
and the pad starts at its steady-state value (an AC run of the reference path
gives both). The behavioural loop then locked with 9 ps of largest PFD error.

1.2 The ring oscillator rested at its metastable point
------------------------------------------------------

The operating point of a symmetric three-stage ring is its metastable point,
and a noiseless transient can stay there. Every deck that runs the VCO starts
one ring node at ground with an initial condition.

2. Oscillator
=============

2.1 Current mirror starved of headroom
--------------------------------------

The regular pfet_01v8 has a threshold near 1 V, so a 4/0.3 mirror device
needed 1.26 V of gate drive and its bias node fell to 0.54 V. The bias,
starving and core devices were moved to the low-threshold devices.

2.2 Band capacitors too large
-----------------------------

A first band of 10, 20 and 40 fF against about 14 fF of node capacitance put
band 0 at 178 MHz. The capacitors were rescaled from the measured steps to
2.9, 6.3 and 13.5 fF.

2.3 Clamp acting too early and tuning too flat
----------------------------------------------

With its gate at 1.4 V the clamp acted near 1.1 V, and frequency rose only as
the square root of current because the core was weak against the starving
devices (band 7 tuned 1.21 times at ss_hot). The clamp gate was raised to
0.87 vdd, the core widths doubled, and the floor and degeneration were
balanced again.

2.4 Top band step too large at ss_hot
-------------------------------------

Plain binary weights gave a step of 1.172 at ss_hot. Bit 0 was made smaller
and bit 1 a little under twice bit 0, which brings every step to 1.146 or
less.

3. Divider
==========

3.1 Kit flip-flops made the divider too slow to simulate
--------------------------------------------------------

A first cut with 17 kit flops in the pattern ring had about 870 devices and
took 5 minutes for 130 ns. The ring became a TSPC Johnson counter, which made
the testbench about 2.5 times faster.

3.2 Hold never released
-----------------------

The transistors that cut the precharge path while the state is forced were
driven by the inverted hold and reset. The polarity was corrected.

3.3 False failure at the first speed probe
------------------------------------------

An ngspice `if` on a vector read a stale value after `destroy all`, so the
first probe at 1.25 GHz failed with every divider edge present. Decisions in
the testbench now use `set` variables and arithmetic counts.

3.4 Dynamic output dip
----------------------

The prescaler's dynamic output dips to about 1.07 V at a clock edge that does
not change its state. A low-threshold output inverter keeps the dip off div
and the ring clock (24 mV left at tt).

4. Phase detector and charge pump
=================================

4.1 Kit flip-flops too slow to reset
------------------------------------

A PFD of dfrbp_1 cells gave a minimum pulse of 363 ps at tt and 511 ps at
ss_hot even with a short reset delay, because of the cell's slow reset. The
PFD flops are now the block's own set-reset cells.

4.2 UP pulse not held
---------------------

The first cell ended every pulse when its clock fell, seen as -0.16 uA of UP
current. The clocked precharge was removed and a weak keeper added.

4.3 Reference loop stuck at a rail
----------------------------------

A misnamed amplifier output left the current reference loop open. After the
fix a 22 mV systematic offset remained, and longer pair and load devices
brought it to 6 mV.

4.4 Balance point away from zero skew
-------------------------------------

The samplers decide within 0.5 ps of zero skew, but PFD and pump deliver zero
net charge at -47 ps (tt), -65 ps (ss_hot) and -38 ps (ff_cold), so the
sampler offset row failed at every corner. At zero skew DN rose 23 ps before
UP and the pump delivered 2.1 fC of net UP charge per comparison while the
static currents matched.

5. Reference path
=================

5.1 Comparator loads pushed the input pair into triode
------------------------------------------------------

With regular PMOS loads (threshold near 1 V) the preamplifier outputs sat at
0.48 V. The loads and their copies were moved to pfet_01v8_lvt.

5.2 Trim switches too resistive
-------------------------------

The first trim switches were about 14 kohm at the rail voltages, which gave
-2 mV of error at code 64. A wider lvt PMOS (length 0.35 um, the shortest
with a model) with a regular NMOS fixed it.

5.3 Trim DNL of 0.76 LSB
------------------------

The trim DACs' code-dependent current pulled the ladder rails. The DAC unit
resistor was raised to 121 kohm and the ladder made stiffer, bringing the DNL
to 0.20 LSB.

5.4 Comparator testbench too slow under sign-off
------------------------------------------------

A DC sweep through the threshold of the first comparator fell back to gmin
stepping about 1400 times, so one run took 12.5 minutes and the 20 mismatch
samples could not run. Low-threshold NMOS trim switches were one cause.

6. Samplers and edge combiner
=============================

6.1 A sampled DIV level gives the wrong sign at large errors
------------------------------------------------------------

At a +2.1 ns error in a 4-cycle gap, DIV had fallen and the index had moved
17 ps before REFM arrived, so that sample had the wrong sign. The samplers
now catch edges with edge-set flops, and the index is held from the DIV edge
until the reset.

6.2 Combiner rise and fall delays apart over corners
----------------------------------------------------

With a plain pass gate in the complement path the rise/fall delay difference
moved by 22 ps between ss_hot and ff_cold. A pass gate with a wide NMOS and a
larger input PMOS brought the spread under 8 ps.
