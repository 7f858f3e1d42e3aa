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
