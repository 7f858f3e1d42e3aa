.. ============================================================================
.. failures.rst    design failures met and their fixes
.. ============================================================================

=========================
hebedge design failures
=========================

Each note gives what failed, its cause and the fix. The circuit figures come
from schematic simulations made while designing, either in the block's
testbench or in a short hand-written deck of the same block at the corner
named. Figures of sections 7 and 8 come from the phase-domain model or the
logic testbench, as each note says. Those of section 9 come from signoff's
DRC and LVS of the drawn cells, or from a testbench on their extracted
netlists where the note says so. The signed-off figures are in the README.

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

1.2 First whole-chip lock missed the phase row
----------------------------------------------

The first whole-chip run at tt (first-cut blocks) locked to 2.7 ppm, but its
largest PFD error was 139 ps against 100. Every index sat 63 ps early on
average, and the indices spread by 130 ps. Three causes were found. The PFD
and pump balanced 47 ps away from zero skew (note 4.4). The -A/2 comparator,
whose tail sat near 0.12 V, was about 100 ps slower than the others, and the
trims cannot remove a delay common to both edges of a comparator. The
comparator pulse widths also drifted by 30 to 55 ps over the first
microsecond, because the input pairs kick charge into the trim DAC outputs,
which settle through the DAC resistance with a time constant near 0.22 us, so
trims chosen in a 200 ns run were wrong in the lock window. The PFD output
drivers were rebalanced, the comparator was redesigned for 0.56 to 0.59 ns of
delay within 27 ps, and the loop testbench now mends each trim from a 1.3 us
run at the first code.

1.3 The ring oscillator rested at its metastable point
------------------------------------------------------

The operating point of a symmetric three-stage ring is its metastable point,
and a noiseless transient can stay there. Every deck that runs the VCO starts
one ring node at ground with an initial condition.

1.4 Coupling capacitors started with the wrong charge
----------------------------------------------------

A linear steady-state start of the three coupling networks left 2 to 3.7 mV
on every coupling capacitor, decaying over about 2.5 us and moving edges by
tens of ps, because the comparator pairs hold a different gate charge at the
operating point than on average over a cycle. A partial deck of the reference
path showed only about 1 mV of it. The loop testbench now runs the whole chip
for a few cycles with the PFD off and moves each input's starting value by
its measured offset, which leaves each input's mean within 0.1 mV of its tap.

1.5 Lock judgement refused the first runs with model codes
----------------------------------------------------------

In the first sign-off with model codes the loop locked at tt (0.76 ppm, 44 ps,
7.9 ps of deterministic jitter, right pattern and signs) but the last two
ten-cycle windows differed by 45 ps, ss_hot stopped before its lock run and
ff_cold ended 262 ps off with the model's -A/2 trim about nine codes high.
Notes 1.6 to 1.9 give the four causes found and their fixes.

1.6 Trim DAC outputs started away from their periodic state
-----------------------------------------------------------

The input pair kicks each trim DAC output through its gate capacitance, so
the output ripples by 4 to 9 mV over a cycle about its operating point while
its mean stays there. Started at the operating point, each output kept the
ripple's value at the start phase as an error that decayed with the DAC's
0.17 to 0.32 us time constant: in the 1.2 us run at tt the thresholds moved
by 1.6 to 2.7 mV and the +-A/2 edges by up to 50 ps. The block measurement
started the same way; starting it right moved the model's thresholds by up to
6.3 mV and its trims by one to six codes (tt and ff_cold). A three-cycle
ratio fit of the drift was tried first and refused ss_hot, whose cycle means
were not first-order in the first cycle. Each output now starts at its steady
periodic value, from two samples one period apart and the output's time
constant, measured from its decay in the reference path with no reference:
v_ss = v2 + g (v2 - v1) / (1 - g), g = exp(-T / tau).

1.7 The restart left the divider 0.3 to 0.5 ns off
--------------------------------------------------

The divider restarts on the first VCO rise after a REF0 rise, and its first
edges came 0.28 to 0.51 ns before the reference edges at tt and ff_cold and
0.39 ns after them at ss_hot, so the loop started from that error rather than
the 0.2 ns step and acquisition's overshoot lay in the earlier window. The
start run now gives the error at release (a line through the first two
cycles' errors with the PFD off), and the lock runs shift the reference by it,
with the step, at the sine peak where the PFD is released.

1.8 A 0.2 ns step needs 1.5 us to settle
----------------------------------------

With the filter zero near 0.5 MHz the error of a 0.2 ns step still moves 12.6
ps (tt) and 12.9 ps (ss_hot) between the last two ten-cycle windows of a 1.2
us run (model), against the lock judgement's 10 ps; 1.5 us leaves 4.5 and 7.5
ps. On transistors 1.5 us costs about 33 CPU-minutes a corner, so the loop
bench uses the specification's two-run scheme: a 1.5 us settling run with
the oscillator and divider behavioural, fitted at the corner, and ten
reference cycles on transistors alone, started in lock.

1.9 Behavioural divider one nanosecond late
-------------------------------------------

d_cosim delays a model's outputs by 1 ns unless its card says otherwise, so
the first fitted divider ran 1.03 ns from clock to DIV against the transistor
divider's 0.24 ns. The card now sets a 1 ps delay and a buffer on every output
makes up the measured delay.

1.10 Pulse widths at the PFD outputs gave wrong correction signs
----------------------------------------------------------------

The first check of each correction's sign compared the widths of UP and DN
at half supply, and flagged 37 of 44 edges in a run that locked. The UP and
DN outputs fall 50 to 65 ps apart and UP's shortest pulse is set by the
reset, so their widths are not the pump's charge. The check now takes the
area of the control voltage above its value just before the edge, which the
pump current makes across R1, and it finds no wrong sign in the same run.

1.11 Settling run as dear as the whole chip
--------------------------------------------

With the two-run scheme at three corners the CI job took 207.5 CPU-minutes
(commit 10b78b0), 139 of them in the loop testbench. The settling run was
meant to be the cheap one, but it took 24 to 34 minutes a corner, as much as
the whole chip would: about 90 time points a nanosecond against the whole
chip's 52, and one in four rejected. A larger maximum step (40 ps), a looser
truncation tolerance and slower bridge edges left its CPU time unchanged.
Pieces of 120 ns of the run (schematic, tt, the settling deck of the CI run
of commit 7058f24 run again outside CI with other stand-ins) found the cause
in the events: with the
oscillator made analog the piece still took 41,700 Newton iterations and
2,970 rejected points, against 24,300 and 260 with no divider at all, and the
divider's input bridge alone, with nothing after it, cost as much as the
whole divider; putting its two thresholds together, or its delay at 10 or
20 ps, changed nothing. The oscillator and divider of the settling run are
now analog: the oscillator integrates the band's tuning curve into its phase,
and each divider output is a sum of 40 ps tanh steps of that phase at the
RTL's toggles, restarting on the rise that the start run's REF0 capture
gives. The same piece then took 23,400 iterations and 200 rejected points,
and the 1.5 us settling run (loop testbench outside CI on the code of commit
69be6ed, schematic) 17.6 to 19.6 CPU-minutes with four runs sharing the
machine; in the CI runs of commits 69be6ed and 1876e6c it took 13.8 to 21.2
minutes with half the time points of before. A 40 ps maximum step halved
the points once more but moved REFM edges by up to 9 ps, and was not kept.
With the plate runs, the settled tuning curves and the longer jitter window
added, the CI run of commit 5a210f3 took 189.1 CPU-minutes, and the run of
commit 3296f07, with one more simulation on the machine throughout, 222.8.

1.12 Behavioural oscillator lost its time step to round-off
-----------------------------------------------------------

The first analog oscillator integrated its whole phase in cycles on a 1 nF
capacitor. At 151 ns, with 145 V on that node, a breakpoint of the REF0
source drove the step to 2.5e-23 s and ngspice stopped: the truncation
error of a charge that large is lost in round-off once the step is small.
The node now holds the phase beyond the target's, f(vctrl) - 960 MHz
integrated, which stays within a few cycles, and the output adds the
target's phase f_out t from the time itself.

1.13 Behavioural phase charged at the operating point
-----------------------------------------------------

The phase source was to be off at the operating point through u(time), but
the operating point put -3e8 V on the phase node through its 1e15 ohm, so
u(time) read 1 there, and the divider never restarted. The source now
switches on for time > 0 and the node has an initial condition of 0 V; a
test runs the stand-ins alone in ngspice and checks the oscillator's
frequency and the divider's restart rise and delay.

1.14 Settling run started off its step with the first analog oscillator
----------------------------------------------------------------------

The first analog oscillator was run with the Verilator divider and the
restart trial that had fitted the digital oscillator's phase. At ff_cold
(loop testbench outside CI, schematic) the settling run's first edges after
release read +272 ps where the model's response to the 0.2 ns step starts at
-180 ps, and the model comparison refused the run. The trial's phase rule was
written for the digital oscillator's convention; the cause was not traced
further, because the analog divider replaced the trial with an exact
calculation of its restart rise and DIV times, after which the transistors
saw steps of 198.8 to 214.4 ps in both CI runs.

1.15 Jitter run still acquiring in its window
---------------------------------------------

The ten cycles on transistors alone read 42.6, 147.5 and 51.2 ps of
deterministic jitter at tt, ss_hot and ff_cold (CI run of commit 69be6ed),
while their last five cycles read 7.4, 15.3 and 11.9 ps: the run was still
acquiring. Three things put it off lock at release. The band capacitor plates
started at the operating point and crept for microseconds (note 2.5), the
start run that gives the restart error ran at another control voltage than the
locked run, and its correction for the frequency difference counted only the
time from the REF0 capture (26 ns short). The window also opened 12.5 ns after
release.

Attempt 4 starts every off plate where a short run of the oscillator alone at
the run's band and control voltage leaves it settled, makes the start run at
the lock voltage that this run predicts, corrects the restart error for the
remaining frequency difference over the whole time from t = 0, and opens the
window two reference cycles after release. The run now prints the control
voltage change and the frequency error of each half of the window. With
floating plates started at a trough of 0 V (loop testbench outside CI at the
three corners, schematic, before the plate circuit of note 2.5), the control
voltage moved 0.009, 0.332 and -0.005 mV across the window, the halves were
within 22 ppm, and the jitter read 4.12, 4.32 and 13.45 ps at tt, ss_hot and
ff_cold. What is left is the pattern's own static error: at ff_cold the edge
indices sit at -21.9 to +29.7 ps after calibration, with the +-A/2
comparators' rise-to-fall spacings 34 and 32 ps from balance. One code moves a
spacing by about 53 ps there (1.126 mV against a 42 mV/ns slope at 30
degrees, both edges), so calibration on the start run's thresholds leaves a
little more than the half code that calibration on the chip would.

With the plate circuit of note 2.5 the sign-off run on a clean clone of commit
3296f07 (schematic) read 4.32, 3.59 and 13.79 ps, the control voltage moved
+0.018, -0.025 and +0.004 mV across the window, and the frequency error of
each half stayed within 12 ppm. The row is met at every corner, with 8% to
spare at ff_cold, where the same static pattern errors (-21.3 to +30.4 ps)
remain.

The same tt run was repeated outside CI at a 5 ps maximum step (`make
fine-step`: the start run again at 5 ps, and the jitter run started from it as
the testbench starts it). The finer step did not reproduce the start: the
oscillator ran at 960.317 MHz against 959.150 MHz at the same control voltage,
and the divider's restart left +509 ps at release against -475 ps, nearly one
VCO cycle apart. Started from those figures, the 5 ps jitter run was not in
lock: its edges sat 52 to 100 ps late together, its control voltage moved
1.7 mV across the window, and the jitter read 64.0 ps (14.2 ps over the last
half). The comparison therefore does not isolate the window's time
resolution. It shows that the restart's timing inside the divider depends on
the time step, which the review's finding on the divider's restart (DR-31)
also points at, and it is left open with that finding.

1.16 Wrong pump signs at ss_hot from the stand-in divider's edge
-----------------------------------------------------------------

After the PFD's reset change (note 4.7) the settling run at ss_hot judged 5 of
80 pump corrections wrong: edges 1 and 4, 30 to 34 ps late by the REFM and
DIV crossings at half the supply, moved the control voltage by -0.1 to
-32 uV on average, as if the PFD had seen no skew. The stand-in divider's
outputs rose in 46 ps (10 to 90%), the transistor divider's DIV in 86 ps and
REFM in 134 ps, so the stand-in's DIV crossed the PFD's input threshold later
against its half-supply crossing than the chip's, and every settling-run edge
read 15 to 20 ps later than in the run on transistors alone (edge means of
+11 to +46 ps against -8 to +28 ps). The stand-in's edges now take the DIV
rise that the start run measures on the transistor divider (67.6, 82.4 and
58.3 ps at tt, ss_hot and ff_cold). The settling run at ss_hot then judged
no wrong sign, with edge means of +2 to +37 ps (loop testbench on commit
a38fbda before the change and 063b339 after it, and the sign-off run of
commit 58354ec, schematic).

1.17 Sign-off run over its CPU budget again
-------------------------------------------

The CI job of commit 58354ec on a clean clone took 229.1 CPU-minutes against
the 200 that a 2-core machine allows, up from 189.1 for commit 5a210f3. The
divider testbench's second mode (+4.5 minutes), the cp testbench's skew sweep
and tighter gain runs (+3.9), and the block measurement's seven charge runs at
reltol 1e-5 and second divider mode (made by the model, loop and model-fault
runs at three corners) added most of it, and the runs on transistors alone
took 13.7 to 15.3 minutes a corner against 9.8 to 10.5. That last difference
is not the netlist's: 150 ns of the tt transistor run with the PFD and
divider of commit 5a210f3 took 195 to 199 CPU-seconds against 197 with the
present ones, over the same 7733 to 7735 time points, one per 20 ps step, so
those runs are bound by the step and the figures of the two machines differ.

Attempt 2 (commit b9faafc) cut work rather than accuracy where the runs
showed it could:

- The two circuit faults rerun their testbench at every corner of their row.
  They now aim at rows held at tt alone (trim_dnl_typical and
  bandwidth_typical, with the limits of trim_dnl and bandwidth), so the model
  testbench runs four times in a sign-off run instead of six.
- The settling run, whose oscillator integrates its phase, runs at a 30 ps
  largest step. At tt its run took 12.2 CPU-minutes against 15.4 at 20 ps,
  with the phase error of the last ten cycles 2.1 ps larger (34.6 against
  32.6 ps), each index's mean error within 3.4 ps and the drift within 0.3
  ps; at 40 ps the phase error grew by 11.1 ps, so 40 ps was not taken. The
  runs with the transistor ring keep 20 ps, because the ring's frequency
  depends on the step.
- The block measurement takes the pump charge on the second of two edge pairs
  instead of the fourth of four: in a run at tt the second, third and fourth
  pairs agreed within 0.005 fC at all seven skews. The cp testbench takes its
  charges on the second pair after enable instead of the seventh (within
  0.07 fC at all eleven sweep skews at tt; detector gain 5.98% against
  5.81%).
- The tuning curves search each band's plates from the supply in three passes
  at its first control voltage and warm, in one pass from the point before,
  at the others: 49 passes instead of 70, and within 0.034% of a three-pass
  search at every point, where two passes from the supply had been 0.13% off.
  The slope at the tt lock point moved from 532.9 to 528.4 MHz/V with the
  warm search after a two-pass first point, which is why the first point
  takes three passes (bandwidth at ss_hot 3.053 MHz on the final search).

The CI job of commit 38e36fb on a clean clone then took 157.3 CPU-minutes and
46.3 minutes of wall time, with every row as before except the figures these
changes move (README, sections 1 and 2). Part of the fall from 229.1 is the
machine's: the run on transistors alone, which these changes leave alone,
took 11.3 to 13.3 minutes a corner against 13.7 to 15.3. The next CI job, of
commit b5e83c0 with the logic repairs, took 197.2 CPU-minutes on the same
machine later that day with the same figures in every row, the same settling
deck at tt taking 13.86 minutes against 10.70. The budget is met in both
runs, with little to spare on a slow machine.

1.18 Trim DAC outputs still moving in the jitter window
------------------------------------------------------

The run on transistors alone started each trim DAC output at the level that
the start run's samples at two and three periods give, with the output's
time constant, moved by the code change of the calibration on the chip. In
the loop testbench at tt (under `signoff sim`, outside CI) the outputs still
moved by -0.064, +0.147 and +0.274 mV (zero, +A/2, -A/2) across the ten-cycle
window at 960 MHz, and by -0.063, +0.147 and +0.274 mV at 720 MHz. The first
attempt scaled the model's trim step, which is referred to the zero
comparator's input, back to the DAC output by the two inputs' coupling gains.
Those gains were 0.9771, 0.9766 and 0.9709, so it changed nothing. The
outputs' samples at whole periods in that run showed why. Each stepped by
-1.0, -0.2 and -0.6 mV within the first cycle and then drifted with the
outputs' time constant, and the start run's own samples did not follow one
exponential (0.89968, 0.89982 and 0.89957 V at 0, 1 and 2 periods on the zero
comparator's output), so two samples and a time constant cannot place the
level. The second attempt started each output at its level at the end of the
settling run, which holds the same codes for 1.5 us (six time constants),
read at the reference phase of t = 0 (its reference ends shifted by the step
and the restart error). That moved the starts by 0.01 to 0.18 mV, and in the
CI job of commit dc96e9c the outputs still moved by -0.121, +0.085 and +0.227
mV at tt, -0.102, -0.180 and +0.208 mV at ss_hot and -0.069, +0.160 and
+0.015 mV at ff_cold. In the tt run on transistors alone the reference bias's
taps (VCM and the two +-A/2 bias taps) rose by 0.27 mV over the first five
cycles from their operating point to their cycle mean, while the trim DAC
outputs, whose ladders hang from the trim rails of the same bias, kept
moving over the whole window. The third attempt also starts the reference bias's capacitor nodes
(VCM, both bias taps, both trim rails and the pump reference) at their levels
at the settling run's end.
In the CI job of commit 617dc1f those nodes then stayed within 0.02 mV over
the window, and the trim DAC outputs moved by -0.227, -0.021 and +0.122 mV
at tt, -0.169, -0.245 and +0.141 mV at ss_hot and -0.208, +0.019 and -0.123
mV at ff_cold, no smaller than before. At tt each output's first-cycle mean
lay -0.405, -0.027 and +0.272 mV from its mean over the settling run's last
cycle, although it started at that run's level at the same phase, and it
then drifted toward that mean. The step comes within the first cycle, and
its cause was not found. The deterministic jitter read 4.55, 6.78 and 4.75
ps against 4.95, 7.12 and 5.45 ps in the job of commit dc96e9c. The outputs'
change across the window is printed at every corner, and no row holds it.

1.19 Model testbench cut off by its time-out on a slower machine
----------------------------------------------------------------

The first CI job of commit 649a585 (the logic flow) on a clean clone failed
every row of the model testbench at all three corners, because signoff ended
the testbench at its 20-minute time-out, and the loop-filter fault then
failed as well. The machine of that job ran the testbenches that the change
left alone 2 to 3 times slower than the machine of the job of commit 6f8eb75:
the restart testbench took 8.5 minutes a corner against 3.0 to 3.3, the edge
balance 4.5 against 1.9 to 2.7, and the model testbench's block measurement
alone took about 18 minutes against about 5. The whole job took 93.7 minutes
of wall time and 372 CPU-minutes, with the three model testbenches cut off.
The time-outs are now 45 minutes for the model testbench, 20 for the restart
testbench and 10 for the logic testbench, and the flow runs on two threads
so that it leaves the other cores to the simulations beside it.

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

2.5 Band capacitor plates floated when off
------------------------------------------

A bit high leaves its capacitors' bottom plates behind an off switch. The
operating point leaves them anywhere (0.19 V on ring node 2, 0.66 V on the
others at tt), they dip below ground each cycle and are pumped up through the
switch junction over microseconds, and the frequency creeps: 957.1 MHz at the
start, 959.9 MHz after 0.4 us and 960.3 MHz after 0.7 us at 0.6387 V in band 6
(the oscillator alone at tt). Two fixes were run on the oscillator alone and
neither was kept: a 200 kohm poly resistor across each capacitor held the
plates, but its parasitic capacitance took the band to 612 MHz; a minimum
NMOS keeper across each off capacitor held them too, but the switch junctions,
now driven by the whole swing, cost 10% (866 MHz). Two more were run on the
oscillator alone for 1 us at tt: a keeper from each bottom plate to ground
(NMOS, gate on the bit) or to the supply (PMOS, gate on the inverted bit),
0.42 um wide and 4 or 16 um long. Each held its plates and took the creep
out (806.735 against 806.736 MHz over 0.7 us; schematic, outside CI), but
the on keeper's channel loads the plate as a capacitor, the more the longer
it is: 807 and 819 MHz at 4 um, 639 and 653 MHz at 16 um, against 959 MHz
without. A keeper needs a resistance well above 1/(omega C) of the smallest
capacitor (57 kohm) with well under a femtofarad on the plate, which a device
in strong inversion cannot give.

The fix kept makes each off switch a current source. The bit inverters' low
rail is a node (voff) set by a diode-connected replica of the bit 1 switch
(nfet_01v8 2/0.15) fed by a 0.42/10 copy of the ring's PMOS bias mirror, so an
off switch sinks about 15 nA per fF of its capacitor while its plate is above
ground and conducts in reverse as soon as the plate dips below it. The plate
then settles with its trough near -0.1 V (-99 to -111 mV over the corners,
and within 5 mV for half or twice the current) in about 100 ns from the
operating point. A 0.42 um replica at about 40 nA held at tt but drifted 99
ppm at ss_hot, because voff itself settled with a 40 ns time constant; the
2 um replica at twice the current does not. The next table gives the
oscillator alone from its operating point (loads of the osc testbench, 1 us,
10 ps maximum step, schematic, outside CI).

.. list-table::
   :header-rows: 1

   * - corner, band, control
     - plates
     - 20 to 120 ns (MHz)
     - 900 to 1000 ns (MHz)
     - 150 to 1000 ns
   * - tt, 6, 0.6387 V
     - floating
     - 959.042
     - 961.184
     - +1210 ppm
   * -
     - held
     - 961.827
     - 961.764
     - +5.1 ppm
   * - ss_hot, 7, 0.879 V
     - floating
     - 963.452
     - 966.960
     - +1916 ppm
   * -
     - held
     - 963.672
     - 963.542
     - +2.1 ppm
   * - ff_cold, 2, 0.831 V
     - floating
     - 959.991
     - 960.309
     - +179 ppm
   * -
     - held
     - 961.033
     - 961.033
     - +0.5 ppm

Against floating plates started near their settled level, the held plates
cost 0.01 to 0.57% of frequency at 0.85 V at tt (the most in band 7), up to
0.78% at ss_hot and 0.30% at ff_cold, and the supply current is unchanged
within 1.4 uA. The osc, divider and start-up testbenches meet every row at
the three corners with the circuit (divider headroom 12.7% at ss_hot against
13.6% before, because the clamp frequency rose 0.5%).

The plates are still a state that a short run does not settle, so every
oscillator figure starts them at their settled level: the osc testbench and
the block measurement's tuning curves move each off plate's start in two
short runs until its troughs in the first cycles sit at -0.1 V, and the lock
runs start each plate where a short run of the oscillator alone at their band
and control voltage leaves it.

2.6 Plate search read troughs the clamp had already moved
---------------------------------------------------------

The first plate search, written for floating plates, read each off plate's
trough over the last 6 ns of a 14 ns pass and moved the start to put that
trough at 0 V. With the clamp of note 2.5 an off plate started at the supply
is pulled down by about 15 mV/ns during the pass, so the late trough no longer
tells where the start put it, and the search would leave starts up to about
0.2 V high (worked out from the clamp's rate; that search was not run with
the clamp). The search now reads the troughs over 2 to 6 ns of a 6 ns pass,
before the clamp moves them, and aims at the clamp's own level of -0.1 V.
Started that way, the oscillator alone at tt, band 6 and 0.6387 V kept its
troughs at -104 to -107 mV from 3 to 200 ns (schematic, outside CI), and the
osc testbench prints 7 to 10 mV of trough error at the three corners over its
measuring window.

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

3.5 Restart one clock late in the 720 MHz mode
----------------------------------------------

hold falls just after a clock rise, and it also cut pre1's evaluation foot,
so the foot came back in the middle of an evaluation phase. In mode 1 the
forced state gives pre1 nothing to evaluate there, but in mode 0 its input is
high and pre1 stepped once more, which restarted the pattern one clock late.
The release after a reset stepped in the same way. With ref0 0.31 ns after a
clock rise in each mode, the divider testbench read restart errors of
+1346, +1425 and +1303 ps in mode 0 at tt, ss_hot and ff_cold against -40,
+34 and -93 ps in mode 1 (schematic), with IDX and DIV right in both modes.
pre1's foot is now driven by a clocked copy of hold, which falls with hold
and rises only in the next low clock phase. The testbench then reads -37 and
-40 ps at tt, +38 and +38 ps at ss_hot and -91 and -86 ps at ff_cold (mode 1
and mode 0), and a sweep of the ref0 phase over one clock in short decks at
tt put the first edge at the same place after the clock rise in both modes.

3.6 FBCLK first fell a cycle after the restart
----------------------------------------------

The restart loads state 1 and skips index 0, so with the PFD released at the
first FBCLK fall after the restart the loop bench's start run at tt found that
fall 51.95 ns after the restart's REF0 rise, in the next cycle. The VCO then
runs free for a cycle at the preset's frequency, and the model, given the same
release, locked two edges off (IDX 2 at REF0) in three of the eight fast cases
at +3.45% release error at tt (start run of the loop testbench on commit
8446087, and the model on the parameters that the model testbench measured on
commit 69d9563, schematic). The FBCLK output is now index 0 or a restart window, arm and not
yet captured twice, which holds FBCLK high from the REF0 rise to one clock
after the capture. In short decks at tt over five REF0 phases FBCLK rose
0.32 ns after REF0 and fell 1.64 to 2.13 ns after it in mode 1 and 2.43 to
3.24 ns in mode 0, with DIV edge 1 at 3.77 to 4.68 ns. The divider rows stay
met at the three corners (divider testbench on the change of commit
d822ff0, schematic).

3.7 Restarts lost at some REF0 phases
-------------------------------------

The restart testbench swept REF0 over 24 phases of a VCO period in both
modes, with REF0 meeting the old count at a new place each time, on the
divider of commit d684731 under the new ports (pfd_en held low, because that
divider has no release). At tt, mode 0 never asserted hold at phases 0.289
and 0.248 of a cycle before the next VCO rise, and mode 1 placed edge 1 a
cycle early (-1043.7 and -1042.3 ps) at 0.356 and 0.315. At ss_hot, mode 0
never asserted hold at 0.368 and 0.328, and mode 1 placed edge 1 a cycle
early at 0.511, 0.468 and 0.428. The divider bench had placed REF0 at one
phase only. The cause was two TSPC flops, hold and seen1, sampling the
asynchronous arm. Where one caught arm a clock before the other, late (from
seen1 in mode 0, from seen2 in mode 1) blocked hold or ended it a clock
early. arm is now captured by one static kit flop, whose output alone drives
hold (now a gate), the seen chain and the restart window. The same sweep of
the new divider gave no failed restart at tt, ss_hot and ff_cold (runs of
the restart testbench alone under `signoff sim`, schematic, outside CI).
In these sweeps FBCLK's shortest pulses on the old divider were 1.155 cycles
high and 1.937 low at tt. No REF0 rise fell in the few tens of ps after an
index 0 fall where the 47 ps runt of the review's case forms, so this sweep
did not show that runt.

3.8 FBCLK high pulse a picosecond short at ff_cold
--------------------------------------------------

With FBCLK retimed on the VCO clock, its one-clock high pulse at the
restart measured 1.009, 1.022 and 0.999 VCO periods at tt, ss_hot and
ff_cold, because the buffer's fall was only a few ps slower than its rise.
The first buffer's weak pull-up was lengthened from 0.15 to 0.5 um, so
FBCLK's fall is clearly the slower edge. The high pulse then measured 1.093
periods at tt and 1.064 at ff_cold, with the restart and release figures
unchanged (runs of the restart testbench alone under `signoff sim`,
schematic, outside CI).

3.9 Release after the earliest REFM edge 1 of a first lock
----------------------------------------------------------

The restart rows took the release margin against REFM edge 1 at T/12, 4.17 ns
after REF0. A first lock runs before calibration, with every trim at its
reset code. At 0.96 Vpp, with the +A/2 comparator's threshold error at its
10 mV bound towards vcm, the reference path at the reset codes puts REFM edge
1 3.211, 3.043 and 3.377 ns after REF0 at tt, ss_hot and ff_cold (the restart
testbench's operating point and coupling of the reference path, with the two
comparators' delays taken as equal). On the divider of commit 9c0df9e, which
opened the PFD from the release latch one VCO clock after the capture, the
24-phase sweeps released 1.781 to 3.113, 1.950 to 3.282 and 1.704 to 3.033 ns
after REF0 in the 720 MHz mode, and 1.446 to 2.447, 1.620 to 2.619 and 1.336
to 2.332 ns in the 960 MHz mode. Against that edge 1 the margin was -0.239 ns
(720 MHz) and 0.424 ns (960 MHz) at ss_hot, and 0.344 ns (720 MHz) at
ff_cold, where the row asks for 0.5 ns (runs of the restart testbench alone
under `signoff sim`, schematic, outside CI, with the margin worked from their
waves). The release spans one VCO period over the capture phase, so in the
720 MHz mode it fits between REF0 + 0.5 ns and the earliest edge 1 - 0.5 ns
only if it comes at most 0.83 ns after the capturing clock at ss_hot and at
least 0.33 ns after it at ff_cold.

In the first attempt the PFD opened as the restart window rose, through a
copy of the latch's input gate and an inverter. The sweeps released 0.707 to
0.736 ns after the capturing clock at ss_hot and 0.371 to 0.378 ns at
ff_cold, so the release came 1.077 to 2.385 ns after REF0 at ss_hot and 0.552
to 1.898 ns at ff_cold. The earliest release kept only 0.052 ns over the
0.5 ns after edge 0. Two minimum inverters were then added to the enable, and
the release moved 40 ps later at ff_cold. The sweeps of the final divider
(commit b5a0f54) released 0.801 to 2.121, 1.151 to 2.458 and 0.607 to 1.937 ns
after REF0 in the 720 MHz mode at tt, ss_hot and ff_cold, and 0.801 to 1.796,
1.149 to 2.140 and 0.592 to 1.586 ns in the 960 MHz mode. The least margin to
edge 1 was 1.090, 0.585 and 1.44 ns, and the earliest release came 0.801,
1.149 and 0.592 ns after REF0 (the ff_cold run used the testbench of the
first attempt, which counted the capture from hold's rise).

3.10 Late capture restarted the divider without a release
----------------------------------------------------------

At ss_hot in the 960 MHz mode, with the restart request 46.59 ps before a VCO
rise, the capture flop resolved 680 to 727 ps after the clock (design
review, DR-42). seen1 took cap directly at the next rise, but the release
latch and the FBCLK flop take the window two gates later and missed it. The
window then closed, so hold and edge 1 were normal while the PFD never opened
and FBCLK had no window pulse. seen1 now takes the window through an AOI21
gate of the same size as the latch's, and the FBCLK flop's input became the
same gate (with alive as its foot). In mode 0 hold ends on seen1 instead of a
separate late flop, and late now serves mode 1 alone. A capture that resolves
too late for the next clock is then taken by all three flops a clock later,
and the window, the release latch, FBCLK and the end of hold move together.
The restart testbench finds the capture's metastable phase by bisection to
0.01 ps at ss_hot in each mode and runs the whole restart at either side of
it. On the first attempt the run gave hold 1.027 ns after its capturing
clock in the 960 MHz mode, FBCLK's window pulse and the end of hold one clock
later, and the release 1.43 ns after REF0. The testbench itself then failed,
because a run of one restart holds no whole low FBCLK pulse and the
testbench asked for one. It now takes only the high pulse from those runs,
and it counts the capture from the clock before seen1's rise. The final
divider gave hold 1026.7 ps (960 MHz) and 1096.3 ps (720 MHz) after the
clock that clocked the capture, and both whole restarts either side of each
phase passed with their release. The release of the 720 MHz restart that
resolved late came 2.502 ns after REF0, which left 0.541 ns to the earliest
edge 1, the least of the ss_hot run (commit b5a0f54, restart testbench alone
under `signoff sim`, schematic, outside CI).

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

4.5 Dead time of the DN steering switch
---------------------------------------

The old pump added about 3 fC of net UP charge per comparison at zero skew.
The DN steering NMOS conducts only once its gate is about 0.5 V above its
source, so with mid-rail crossings both DN switches were off for tens of
picoseconds, and the sink refilled its node from the dump node. The PFD
output drivers are now unbalanced so that each pair crosses where its
switches hand over, which puts the balance within 1.6 ps of zero skew.

4.6 Balance point stepped with the control voltage
--------------------------------------------------

Measured at 0.6, 0.85 and 1.1 V, the sampler offset at ss_hot reached
-13.7 ps at 1.1 V, because the balance point stepped by +18.6 ps from 0.85 to
1.1 V, and at the crossings it reached +29 ps (ss, -40 C) and -21 ps (ff,
125 C). Only about 4 ps came from the up and down current slope. The true PFD
outputs (up, dn) pass a transmission gate while the complements come from the
state inverters, which also carry the reset and keeper loads, so up and dn led
upb and dnb by about 20 ps. Each steering pair then overlapped at one edge and
broke before make at the other, and the charge bumped onto the steering nodes
did not cancel. The transmission gates were narrowed from 1 to 0.5 um, which
halves that lead. The offset is now within 5.3 ps at the three corners and
7.8 ps at ss cold, and -12.0 ps remains at ff hot and 1.1 V (Corner crossings).
Wider PMOS cascodes were tried first and taken out again, and smaller steering
switches met the offset at ff hot but made the up/down match worse there.

4.7 Detector gain above the pump current near balance
-----------------------------------------------------

Near balance the net charge of an edge pair rose 14 to 15% faster with DIV
skew than the static pump current, while over +-300 ps it rose only 1 to 2.5%
faster. The pump was not the cause, because the charge followed the width
difference of its vctrl-side gates (upb low, dn high) at close to its static
current, about 50 uA per ps at tt. That width difference grew 1.2 times as
fast as the skew. The 3 um reset pair pulled rstb down 50 to 60 ps after the
later state node crossed mid-rail, while that node stood near 1.5 V and its
dump-side output was still near mid-rail. The reset then cleared the later
cell sooner than the earlier one, which had settled. Between -30 and +30 ps
the ends of upb and dn moved 8.5 ps against each other and the start of upb
moved 2.5 ps. An earlier cell that fired about 100 ps before the reset has
settled, so the extra charge stops growing beyond about 50 to 80 ps of skew.

The reset pair was narrowed to 1.5 um, which holds the reset off for about 80
ps, until the later state stands near 1.7 V (tt). The longer pulse lets the
dump switches finish their swing, which moved the balance 2 to 7 ps towards
DIV early, most at 0.6 V, and a dnb pull-down of 0.55 um in place of 0.42 um
takes most of that back.

The attempts are listed in the next table. Each comes from a short deck of the
cp testbench's balance runs at reltol 1e-5 (schematic, tt unless named). The
slope is taken over 50 ps either side of zero skew, against the static
current, and the balance at 0.6, 0.85 and 1.1 V.

.. list-table::
   :header-rows: 1

   * - change
     - pulse at zero skew (ps)
     - slope over +-50 ps
     - balance (ps)
   * - none
     - 223
     - +14.4%, +14.5% ss_hot, +15.1% ff_cold
     - -2.0, -1.0, -1.4
   * - state inverters at 4 and 2 um
     -
     - +16.7%
     -
   * - transmission gates at 1 um
     -
     - +12.6%
     -
   * - two inverters after the reset gate (note 4.8)
     - 298
     - +2.2%, +1.7% ss_hot, +2.2% ff_cold
     - -10.8, -6.6, -3.0
   * - reset pair at 1.5 um
     - 262
     - +6.0%, +5.2% ss_hot, +6.1% ff_cold
     - -6.9, -2.8, -3.9
   * - reset pair at 1.5 um, dnb pull-down at 0.55 um (kept)
     - 263
     - +5.8%, +5.1% ss_hot, +6.1% ff_cold
     - -4.1, -0.4, -1.8; -3.1, 3.0, 6.2 ss_hot; -5.3, -1.6, -0.4 ff_cold

The stronger state inverters made the gain worse, because the reset then
came sooner as well. Over +-300 ps the kept design's slope is within 0.5% of
the static current at tt and ff_cold and 3.1% below it at ss_hot.

The cp and bbflops testbenches (signoff sim, schematic) give the figures in
the next table before and after the change, at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - gain_ua (uA)
     - 57.95, 47.84, 73.02
     - 53.60, 44.07, 67.29
   * - gain_error_pct (%)
     - 14.39, 14.23, 14.95
     - 5.81, 5.22, 5.94
   * - reset_delay_ps (ps)
     - 223, 288, 180
     - 263, 346, 209
   * - balance_ps, 0.6 to 1.1 V (ps)
     - -1.0 to 1.6, -3.0 to 5.2, -2.8 to 1.2
     - -2.8 to 2.5, -5.5 to 6.6, -3.5 to 0.2
   * - bbflops offset_ps (ps)
     - -0.26 to 1.60, -5.32 to 1.39, -1.68 to 0.22
     - 0.21 to 3.10, -7.65 to 4.36, -0.24 to 2.15

The before figures of the gain come from the same testbench run on the earlier
PFD, and those of the samplers from the README's sign-off run. The sampler's
least margin is now 2.4 ps, at ss_hot and 1.1 V. With the 1.5 um pair, a
driver set that flattened the balance at ss_hot (up pull-up 2 um, dnb pull-
down 0.7 um, -4.0 to -0.2 ps) put it at -9.5 ps at tt and -9.4 ps at ff_cold,
so it was not kept. The cp testbench takes its gain runs at reltol 1e-5, since
at the deck's 1e-4 the charge of one run wandered by up to 0.1 fC and its +-30
ps secant read 79.2 uA at ff_cold against 75.6 uA.

4.8 Buffered reset moved the balance by corner
----------------------------------------------

Two inverters after the reset gate (2/1 and 4/2 um) brought the slope to
within 2.2% of the static current, but the 75 ps longer pulse put the balance
at -10.8 to -3.0 ps at tt, -12.5 to 3.2 ps at ss_hot and -11.4 to -0.7 ps at
ff_cold (short deck as in note 4.7). Driver widths that centred it at one
corner moved it at another, because the weak pull-downs follow the NMOS
corner. The best set found (dnb pull-down 1.4 um, up pull-up 2 um) spanned
-8.5 ps at ff_cold to 7.9 ps at ss_hot, which leaves almost none of the
sampler's 10 ps. The buffer was dropped for the narrower reset pair, whose
40 ps longer pulse moves the balance less.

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
samples could not run. Low-threshold NMOS trim switches were one cause, and
the near-bistable cross-coupled load the other. The load pair was removed and
thresholds now come from a slow transient ramp up and down (0.6 minutes a
run).

5.5 Comparator threshold moved with the ramp rate
-------------------------------------------------

Thresholds differed by 0.7 mV between ramp rates, because the input pair's
gate charge moves the trim DAC output by up to 2.7 mV during a sweep. The
testbench now measures the input less the threshold node at each crossing and
adds back the node's DC value.

5.6 Systematic offset from an unbalanced mirror
-----------------------------------------------

The second-cut comparator showed 3 to 6.6 mV of systematic offset because the
mirror diode sat at 1.12 V against a 0.87 V trip point. The mirror was widened
so both halves see the same drain voltage.

5.7 Offset rows not met
-----------------------

The second cut gives 3 sigma of 12.2 to 15.5 mV over 20 samples at tt against
10 mV. Loads and mirrors at four times the area gave 10.1 to 11.3 mV, but
0.9 ns of delay. The input pair must grow, and the coupling capacitor with
it, so that k_c stays at 2%. The rows stood open until the cut of note 5.8.

5.8 Offset rows met with a larger regular-threshold pair
--------------------------------------------------------

The input pair became a regular nfet_01v8 of 60/0.3 um in its own deep
n-well, whose threshold mismatch is 0.6 times that of the low-threshold
device, with loads and copies lengthened to 0.8 um and an 8/0.6 um mirror.
Over 20 samples at tt the sigma is 1.7 to 2.3 mV and the 3-sigma bounds
-6.4 to -6.9 mV. Each comparator now has its own 5.5 pF coupling capacitor and
330 kohm bias resistor, so g_c stays near 0.98.

5.9 +-A/2 delays split at ff_cold
---------------------------------

The first version of the new comparator gave a delay-match figure of
-22.4 ps at 0.64 Vpp and ff_cold. A diode load whose side is cut off fell to
leakage and recovered slowly, and this happens at opposite edges of the +A/2
and -A/2 comparators. Each load now keeps 20 uA from a copy of the bias input,
and the tail source was made a quarter as wide, which gives -13.1 ps.

5.10 Systematic offset of -3.6 mV at ss_hot
-------------------------------------------

The first output inverter tripped below the mirror node. Re-ratioing it to
0.42 and 2 um brought the offset to -1.3 mV and the ss_hot trim spare from
2.1 to 4.7 mV.

5.11 AC coupling gain overstated g_c
------------------------------------

An AC run at each input's bias point gave a coupling gain of 0.983 to 0.993,
against 0.974 to 0.980 on the real waveform, because the comparator's input
capacitance changes over the swing. The trim-spare figure now uses the level
at which the real input waveform stays past the threshold for a third of the
cycle.

5.12 -A/2 trim ended at code 127 at ff_cold
-------------------------------------------

With the +-A/2 taps 25 ladder units from vcm the shift follows the supply
(209.2 and 209.5 mV at ff_cold, 191.3 and 191.1 mV at ss_hot in the
comparator testbench) while the sine does not. In the model testbench of the
sign-off run of commit 3296f07 (parameters from the schematic blocks) the
-A/2 calibration ended on code 127 at ff_cold and 0.64 Vpp in every sign
pattern with a -3 sigma offset on that comparator, which raises the
trim-limit flag on a loop whose spur passes. The lowest and highest codes over
the spur cases of that run are given in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - +A/2 codes
     - -A/2 codes
   * - tt
     - 11 to 100
     - 27 to 115
   * - ss_hot
     - 14 to 109
     - 9 to 106
   * - ff_cold
     - 6 to 90
     - 45 to 127, clamped

The +A/2 trim had 6 codes to spare at its low end (ff_cold, 0.64 Vpp) and 18
at its high end (ss_hot, 0.96 Vpp). The -A/2 trim had 9 at its low end (ss_hot,
0.96 Vpp) and none at its high end. Its -3 sigma cases sit 12 to 13 codes
above its +3 sigma cases at ff_cold and 0.96 Vpp (58 against 45 and 46), so
from code 116 of the +3 sigma cases at 0.64 Vpp the need there is about code
128.5, past the end of the trim.

bias_high was moved 0.8 units towards vcm (87.8 of the 224 units, 0.7055 V
at 1.8 V) and bias_low 0.7 units (136.3 units, 1.0952 V), each inside its own
segment pair. In an operating point of the comparator testbench's netlist the
other taps moved by 0.07 mV at most at any corner. The change in need that the
comparator testbench measured at each corner is given in the next table, in
millivolts and in codes of that corner's trim step.

.. list-table::
   :header-rows: 1

   * - Corner
     - +A/2 need
     - -A/2 need
   * - tt
     - +6.39 mV, +5.93 codes
     - -5.64 mV, -5.24 codes
   * - ss_hot
     - +6.09 mV, +5.95 codes
     - -5.35 mV, -5.22 codes
   * - ff_cold
     - +6.66 mV, +5.91 codes
     - -5.90 mV, -5.24 codes

Each need moved with its tap, within 0.05 mV of the printed shift. Worked
out from the codes above and these changes, not from a model run, the model's
codes become 17 to 106 and 22 to 110 at tt, 20 to 115 and 4 to 101 at ss_hot,
and 12 to 96 and 40 to 123 at ff_cold (+A/2, then -A/2). That leaves each
+A/2 end 12 codes and each -A/2 end about 4 codes. The -A/2 need spans about
120 codes over the corners (9 to 128.5), 16 more than the +A/2 need (6 to
109), so the tap alone cannot give it more at both ends.

The comparator testbench's spare holds a flat 10 mV offset and leaves out the
delays and threshold errors that the calibration meets, so its two ends do not
balance in the same placement. After the change its least spare is 2.34 mV,
at the +A/2 high end at ss_hot, where the model keeps an estimated 12 codes.
In the delay testbench the match moved by 0.51 ps at most (-12.81 to -5.24 ps
at ff_cold), and the offsets of 20 mismatch samples at tt (seeds 1 to 20 in a
deck of the comparator testbench's own) moved by 0.02 mV at most.

5.13 Trim spare taken from the static threshold
----------------------------------------------

The comparator testbench took each +-A/2 need as the level that the input
waveform stays past for a third of the cycle, and the trim's reach from the
static thresholds of a slow ramp. Calibration instead balances the timing of
the comparator's rising and falling REFM edges, which also counts the
comparator's rise-to-fall delay difference and its threshold on a 20 MHz
input. In the CI job of commit 617dc1f the testbench left the +A/2 trim 14.58
mV at its low end (ff_cold, 0.64 Vpp) and 1.39 mV at its high end (ss_hot,
0.96 Vpp), while the model's calibrations put their least spare on the -A/2
trim (trim_ends 5 codes at ff_cold).

The model testbench now finds each need on transistors. The reference path,
comparators and combiner run at two trim codes 8 apart about the model's own
calibrated code, both amplitudes at once, with every coupling network and
trim DAC output started at its periodic state, and a straight line through
the two gaps between the comparator's REFM rises gives the code at which they
lie a third of a cycle apart. The trim's ends come from a DC sweep of the
reference path at codes 0 and 127. In the CI job of commit 6f8eb75
(extracted comparator and combiner), the spares with 10 mV of offset against
the trim were as follows, in millivolts.

.. list-table::
   :header-rows: 1

   * - Corner
     - +A/2 low end
     - +A/2 high end
     - -A/2 low end
     - -A/2 high end
   * - tt
     - 16.00
     - 21.23
     - 20.64
     - 16.73
   * - ss_hot
     - 20.91
     - 12.42
     - 3.67
     - 25.37
   * - ff_cold
     - 11.00
     - 32.11
     - 41.70
     - 4.02

The model's calibrated codes lay within -0.90 to +1.62 codes of the balancing
codes at every corner and amplitude (row trim_centre_model, at most 2 either
way), so the taps that note 5.12 placed from
the model's codes stand. Equal spare at both ends would move bias_high by 0.09
units and bias_low by 0.02, under one code each, and they were left where
they are. The static spare section was taken out of the comparator testbench.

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

6.3 Combiner delay stepped with the input
-----------------------------------------

In the smaller combiner the three-input NAND gave 4.5 to 12 ps steps between
inputs, because edges on the lower inputs also charge the stack nodes above
them. The series NMOS were narrowed and the pull-ups of the +A/2 and -A/2
inputs widened by 8% and 16%.

6.4 Long strobe gave wrong signs
--------------------------------

A strobe stage of 2 um length made a 1.9 ns strobe, so the reset landed on
the next REFM edge and five signs were wrong at +2.1 ns. The length was cut
to 0.7 um.

6.5 Sampler testbench drove DIV to mid-gap
------------------------------------------

The samplers' testbench held DIV high up to the middle of the following gap.
The divider ends each DIV pulse 2.083 ns after its edge (two clocks in mode
1, one and a half in mode 0) and moves the index there, which is mid-gap only
before a short gap. At edges 1 and 4, ahead of the long gaps, the -2.1 ns
block therefore never had DIV fall and the index move before REFM, which is
the case of note 6.1. The testbench now drives the divider's pulse width and
index timing at every edge, and its signs stay right at the three corners
(bbflops testbench, schematic).

7. Preset taps, calibration and the model
=========================================

7.1 Preset taps 0.15 V apart
----------------------------

With taps at 81, 100, 118 and 137 ladder units the best count thresholds left
a release error of 5.9% (model on measured tuning curves) against the 4% that
keeps acquisition from slipping the pattern, and tap 3 shared its node with
the -A/2 comparator's bias tap. The taps moved to 75, 85, 96 and 114 units on
nodes of their own, with band search at tap 1 and count thresholds of 238,
248 and 264, which leaves 3.3% at worst (ss_hot, 960 MHz).

7.2 Preset released before the filter had charged
-------------------------------------------------

C1 charges through R1, the tap select tree and the ladder, and was still 13
to 36% of a tap step short after a 16-cycle hold (schematic transient of the
reference bias, pump preset switch and filter). In the model the loop then did
not lock within 10 us at ss_hot. The hold is now 64 reference cycles, which
leaves 1.7%, and the select tree was widened to 6 and 12 um.

7.3 Calibration stopped one or two codes off
--------------------------------------------

With the three comparators stepping at once, one that starts far off moves
the loop's mean phase and with it the other comparators' signs, so they
finished early. The model's spur after calibration reached -34.5 dBc at
ff_cold, 960 MHz, 0.8 Vpp and +3 sigma on all three (first-cut parameters).
Calibration now repeats its passes from the finished codes until a pass moves
no code, in the logic and in the model alike, and a trim-limit flag stays set
once raised. The same case gives -49.0 dBc. A one-code limit cycle can remain
where a code moves an edge by 25 ps (ff_cold).

7.4 Model started with DIV late
-------------------------------

The model's initial state put the first divider edge 250 ps late, which made
a low-bandwidth step response look twice as slow. The averaged-loop test
caught it.

7.5 -A/2 trim out of reach at ff_cold, 0.64 Vpp
-----------------------------------------------

At ff_cold the +-A/2 shift grows with the supply (210.9 mV at 1.89 V) while the
sine does not, so at 0.64 Vpp the -A/2 comparator needs about 54 mV of trim to
bring its crossing to 30 degrees, plus 6.9 mV of 3-sigma offset and 6.4 mV of
threshold error. Attempt 1 (note 7.3, repeated calibration passes) could add
no reach: -21.6 dBc with the trim at code 127. Attempt 2 moved the trim rails
from 8 to 8.5 ladder units either side of vcm (reach 71.7 mV at 1.89 V; 9 units
would step 1.19 mV a code against the trim_step row's 1.15): the comparator
bench gives a 1.126 mV step at ff_cold, and the model, on blocks with the
trim DAC start of note 1.6, gives -36.2 dBc worst at ff_cold (-42.6 tt, -45.7
ss_hot), with the -A/2 trim still at 127 in the four patterns whose -A/2
offset is negative.

7.6 Model codes left static pattern errors on transistors
---------------------------------------------------------

At the model's codes the settling runs keep each edge index at its own error,
-81 to +76 ps at tt and -133 to +124 ps at ff_cold, where the model expects
within 26 ps. The comparators alone are not the cause: the reference path
deck of the block measurement, run at 0.8 Vpp with the same codes and the trim
DAC outputs started at their periodic state, puts its six REFM edges within
10 ps (tt) and 32 ps (ff_cold, the -A/2 comparator) of the model's. In the
whole chip the trim DAC outputs settle 1.1 to 3.2 mV above their cycle means
in that deck (ff_cold), and their operating points move with the comparator
input (948 mV with the input 0.34 V above its mean, 938 mV at its mean, code
64), so some DC path reaches the trim DAC output from the input side. Adding
the charge pump's load to the reference path deck changed nothing. The path
is not traced yet.

Attempt 3 calibrates on the thresholds that the whole chip shows, as
calibration on the chip would. In the start run's second source cycle each
comparator's rising and falling REFM edges are measured, and its threshold is
the one with which the model gives the same rise-to-fall spacing, each edge
taken without its trim DAC output's distance from the steady periodic value
and without its input's charge offset, which the later runs start without.
The model then calibrates again on those thresholds. In the CI runs of
commits 69be6ed and 1876e6c (schematic, same figures) the thresholds moved by -0.7 to -2.5 mV at tt, -0.9 to -2.5 mV at
ss_hot and -2.7 to +5.1 mV at ff_cold, the codes by 1 to 5, and the settling
runs keep each edge index within -20 to +42 ps (phase error 38.4, 42.9 and
29.6 ps, against 85.2, 82.2 and 136.4 before); the static difference to the
model fell to 15 to 20 ps. What is left is mostly a delay common to the zero
comparator's two edges (+18 and +38 ps at tt, +42 and +37 ps at ss_hot), which
no trim takes out. The lock_phase row is met at every corner. The deterministic jitter
stayed open, because the transistor run was still acquiring in its window;
note 1.15 gives the attempt that meets it.

7.7 Model kept the old pattern's FBCLK edges over a restart
------------------------------------------------------------

Once the logic bench held each pfd_en rise against the model's release, every
lock case counted two to four cycles in which they differed: the model
released at its first FBCLK fall after the restart, 2.0 to 3.0 ns after the
REF0 rise, while the pin rose one cycle later. FBCLK edges of the old pattern
that the previous cycle had carried over still reached the logic, the
restart's own FBCLK rise was lost when the cycle's IDX log was cleared, and a
restart whose edge 0 lay before the capture logged its IDX move before that
clear. The restart now drops the carried FBCLK edges, raises FBCLK at the
REF0 rise where it was low (as the divider's restart window does, note 3.6),
and keeps IDX moves that lie ahead. The logic bench then counted no such
cycle (logic testbench on the code of commit d822ff0, model with the typical
parameters).

7.8 Model bandwidth above 6 MHz with the measured detector gain
-------------------------------------------------------------------

With the measured charge against skew in the model (slope over +-50 ps at the
balance) and the PFD as it was, the model bench gave a detector gain of
58.3 uA at tt and 79.5 uA at ff_cold against static currents of 50.7 and
63.6 uA, and a bandwidth of 7.61 MHz at ff_cold and 960 MHz, against the
5.88 MHz that the static current gave. The narrower reset pair (note 4.7)
brought the block measurement's gain to 54.6, 44.9 and 69.0 uA (7.7, 7.2 and
8.4% above the static current), and the bandwidth to 4.46 to 5.51, 3.29 to
4.10 and 5.40 to 6.44 MHz at tt, ss_hot and ff_cold. Both ends of that spread
come from the 960 MHz mode (band 7 at ss_hot with K_vco/f of 0.43 per volt,
band 3 at ff_cold with 0.73 per volt), and their ratio of 1.96 leaves the
3 to 6 MHz window little room. R1 was shortened from 16 to 14.7 um
(5.57 to 5.16 kohm at tt), which gave 4.11 to 5.04, 3.03 to 3.75 and 4.99 to
5.91 MHz with peaking of 1.2 dB at most. The margins are 1.1% at ss_hot and
1.5% at ff_cold. The figures come from the model testbench on commit c965c06
(before the reset change), d822ff0 (after it) and a38fbda (shorter R1), all
on the schematic, and the sign-off run of commit 58354ec gave the same
bandwidths.

7.9 Lock pair read off the tuning curve
--------------------------------------

The first pair of oscillator runs 15 mV either side of the lock voltage was
read from 10 to 20 ns of each run, while the tuning points were read from 2.5
to 9 ns. Over its first 10 ns the ring's frequency still falls by 0.07 to
0.21% (band 6 at tt), most at low control voltages, so in a `signoff sim` run
of the model testbench at tt the pair sat about 0.17% below the points beside
it and the segments on either side leaned (474, 598, 660 and 634 MHz/V in
mode 1, and a release error of -1.93% against -1.32% before). A pair read
from 2.5 ns gave a slope 1.2% lower (589 against 596 MHz/V). Every tuning
point and pair is now read from 10 to 20 ns, where the frequency was within
0.02% of its value from 20 to 30 ns, and the segments read 492, 600, 619 and
637 MHz/V. The tuning curves cost 1.1 to 1.4 CPU-minutes a corner instead of
about 0.7.

8. Control logic
================

8.1 False loss of reference during band search
----------------------------------------------

The first loss-of-reference detector sampled toggle flops of the +-A/2
comparators in the FBCLK domain. At ss_hot in band 0 FBCLK runs near half the
reference rate, so the sampled toggle aliased and a loss was flagged in every
band search. Each comparator now clocks its own 3-bit Gray counter, which the
FBCLK domain watches.

8.2 First calibration window counted the previous code's signs
--------------------------------------------------------------

The sampler signs pass two flops, so the first window after a code change
counted two cycles taken at the old code. Each window now waits three cycles
after a change, and the trims then agree with the model's.

8.3 No loss of reference with the reference missing from power-up
-----------------------------------------------------------------

With the reference held off for 20 us from reset the logic bench read ref_lost
0 and STATUS 0x00. The divider reset was released only through the REF0
reset synchroniser, so FBCLK never ran, and the FBCLK-domain detector had
reset to "not lost". The detector now resets to lost and only a toggle of
the +-A/2 comparators clears it, and the divider reset follows rst_n, so
FBCLK runs from the VCO with no reference (case late_reference).

8.4 Self-test verdict kept after the loop it judged
---------------------------------------------------

The frequency monitor ran once until a rerun. A loop that gave up and then
relocked still read FAIL in its new lock (status 0x55), and a loop that had
passed still read PASS with LOCK at 0 after a 60-cycle divider stall (status
0x8c). The verdict now clears when lock is taken or lost, and the monitor runs
in each lock (cases relock_after_give_up and stall_after_pass).

8.5 Calibration ending on code 0 passed the self-test
-----------------------------------------------------

The trim-limit flag was raised only when calibration asked for a step past
code 0 or 127. With the +A/2 balance between codes 0 and 1, nearer 0, and a
start at code 0, calibration ended on code 0 without asking past it and the
self-test read PASS (status 0x8d). A calibration that ends on code 0 or 127
now raises the flag as well (case calibration_rail).

8.6 Settings words mixed across a REF0 rise
-------------------------------------------

The settings crossed from SCK to REF0 through one two-flop synchroniser a bit.
In a logic testbench case that ends each of 30 writes within 1 ns of a REF0
rise, and lets every bit that changed inside that aperture enter the first
stage as its old or new value at random, 23 REF0 cycles held a word that was
never written (START_HIGH at 46 between 63 and 64, for one). The REF0 side now
takes a word only when two successive resolved samples agree, which the SCK
side allows because it holds every word for at least a frame. The first run
of the case on the repaired logic also counted the reset words, held until
the first writes arrived, as mixed, and the case now allows them.

8.7 Resets and clears released outside their own clocks
-------------------------------------------------------

A check of the synthesised netlist listed 24 registers that crossed clock
domains unsafely. Every SCK register and the +-A/2 comparator counters were
released straight by rst_n, pfd_en was cleared through gates of pfd_arm,
ref_lost and rst_n, and three status bits were formed by gates ahead of the
SCK synchroniser. Each clock now releases rst_n through its own reset
synchroniser, the status is registered in REF0, and pfd_arm alone clears
pfd_en, which a loss of reference or a reset reaches through the REF0 core
reset. The registered status lags the flags by one REF0 cycle, so the cases
read STATUS a reference cycle after their verdict. The first version of the
check passed pfd_en, whose input is a constant, as a reset synchroniser stage,
and a stage now needs a second flop whose output resets other flops.

8.8 Tap check exact at a count threshold
---------------------------------------

When the logic testbench's parameters were written from the model testbench
at tt of commit 5e94aa7, in place of the first cut's set, three of its checks
failed (startup_960, late_reference, and count_error_search twice): the RTL
preset tap 0 where the model's band search gave tap 1. Band 6 of mode 1
counts 256 f / f_target = 263.84 there, against the tap threshold 264. A
window of 256 REF0 cycles counts 263 or 264 FBCLK rises by where it starts,
and the model's search takes the floor. Either tap is inside the release
error that the thresholds were chosen for, which the model takes over every
count of the band. The testbench now accepts each band and tap that band
search can end on with every band's count at its floor or ceiling (the
model's search_outcomes), and the
calibration check that follows uses the band that the RTL found.

8.9 Three breaks of the arm, sync and pass limit went unseen
-------------------------------------------------------------

Three deliberate changes to copies of the RTL left the logic testbench at 0
failures (design review, DR-43): GIVE_UP without its sync, a slip that keeps
pfd_arm high, and calibration without its pass limit. Every give-up case was
off frequency either way, no check asked that the PFD be closed at each
restart's capture, and no case made a code dither. The testbench now checks
at every restart that the divider takes it, that the PFD is closed from the
captured REF0 rise and that it opens at the divider's release. A sync that
meets a stalled divider restarts nothing, so it is counted and not checked,
after the first run of the check flagged one such sync in each of the two
stall cases. give_up_on_frequency moves IDX three edges after each restart,
so the pattern slips while the loop stays on frequency, and it checks the
monitor's verdict and the loop's alignment at the end of the monitor window.
calibration_dither places the +A/2 balance on one of two neighbouring codes
and moves it to the other at each pass, so calibration must end at its pass
limit of eight. The three breaks are patches under tests/faults. The logic
testbench failed 2, 6 and 5 checks on them (give_up_on_frequency; six cases
with the PFD open at a capture; calibration_dither), and it failed on all six
patches of `make logic-faults` (run outside CI on the logic of commit
b5a0f54, with the testbench parameters written from its model testbench at
tt). The GIVE_UP break leaves the verdict as it was, because
the held control voltage is still at lock, so the restart and alignment
checks are what catch it.

9. Layout
=========

The device checks were drawn in scratch cells of one device of each kind and
run through ``signoff extract`` and the KLayout and Magic decks before each
cell was drawn. Notes 9.1 to 9.4 were met there, and 9.5 and 9.6 in the whole
cells.

9.1 Lone metal landings under the minimum area
----------------------------------------------

A lone mcon landing of 0.29 x 0.26 um on met1 broke met1.6 (0.083 um2) in
both decks. Landings are drawn at 0.34 x 0.26 um. Two poly contact pads
placed diagonally 0.27 um apart also broke npc.2, so pad npc closer than
0.28 um is drawn as one shape.

9.2 Notches in li between gate bars and via pads
------------------------------------------------

A 0.17 um li wire between a 0.33 um gate bar and a 0.33 um via pad left a
0.135 um notch (li.3), and a li block that tied a dummy gate of the input
pair to the tail came within 0.07 um of the next strip. Links to a gate bar
are drawn at the bar's full height, and the dummy tie runs as a 0.17 um line
up the outer tail strip before it turns onto the bar.

9.3 PMOS well too close to the deep n-well
------------------------------------------

A PMOS n-well 4 um from the input pair's deep n-well broke Magic's nwell.7,
which asks for 4.5 um. The comparator keeps 4.6 um.

9.4 Dummy resistor legs with no contacts
----------------------------------------

A dummy res_high_po bar with no contacts extracts as a resistor between two
floating nets, which fails the match. Both ends of each dummy leg are tied
to vss, so it is a shorted device and LVS drops it.

9.5 Narrow n-well over a lone tap
---------------------------------

In the combiner's NAND quadrant, which has no PMOS, the n-well over the n-tap
was 0.77 um tall and broke nwell.1 in both decks. It is drawn 0.845 um tall.

9.6 Combiner pulse at its limit once drawn
------------------------------------------

On the extracted combiner the REFM pulse grew by 5 to 7% over the schematic
with estimated wire loads, to 0.916 to 0.998 ns at ss_hot against the 1.0 ns
limit (0.440 to 0.556 ns at ff_cold), because the drawn ref0 and delay nets
carry more capacitance than the estimates. The zero slice is the longest,
because its first delay stage also drives REF0. The long delay stage was
shortened from 0.8 to 0.73 um in the schematic and the layout, which only
moves the pulse's tail, and the combiner testbench on the extracted cell then
read 0.596 to 0.698, 0.876 to 0.954 and 0.420 to 0.531 ns at tt, ss_hot and
ff_cold (front end configuration, runs of commit ed37a13 outside CI). At the
crossings it read 0.712 to 0.894 ns (ss, -40 C, 1.71 V, low R and C) and
0.618 to 0.677 ns (ff, 125 C, 1.71 V, high R and C).


9.7 Whole-chip operating point lost at ss_hot
---------------------------------------------

With both drawn cells extracted, the loop testbench's coupling deck, which
takes the comparator inputs' means from the whole chip's operating point and
their gains and leads at 20 MHz, did not converge at ss_hot: dynamic and true
gmin stepping and source stepping failed, and ngspice's transient operating
point then ran for 34 minutes without end, until the CI run of commit deaf38b
was stopped. At DC the zero comparator's input sits at its threshold, so its
output and REF0 sit near their trip points and drive the divider and the ring
with them. In the same deck the schematic comparator converged there only by
true gmin stepping, and at tt the extracted one still did. The front end alone
(reference bias, bias, three comparators and combiner) converged at the first
try, and so did the whole chip held in reset (the deck of that run, rerun in
ngspice with those changes, extracted cells). The deck now holds rstb low, as
at power-up, which leaves the front end's inputs as they are: on the tt deck
of the same run, with the extracted cells, the means, gains and leads with
and without reset agreed to five digits (lead of the zero input -4.3250
against -4.3248 mrad).

9.8 Restart capture too close to a VCO edge at ss_hot
-----------------------------------------------------

With the extracted cells, the loop testbench's start run at ss_hot
captured the restart's REF0 rise 0.150 of a VCO cycle before the capturing
VCO rise, inside the bench's guard of 0.2 of a cycle, so a later run might
restart one VCO cycle early or late, and the bench stopped. The schematic run
of commit b5e83c0 had passed the guard there. The ring's phase at the restart
is set by how it starts at t = 0 (ring1 held low at the operating point).
The start run is now repeated, where it falls inside the guard, with ring1
started high. A first try kept the plate starts searched for ring1 low: the
start run then read 960.07 MHz against 958.24 MHz with ring1 low, because an
off plate's charge follows its ring node, and the run on transistors alone,
set from that frequency, started 0.1% fast and was still acquiring (control
voltage moved by -6.3 mV across its window, deterministic jitter 205 ps).
The repeat now searches the plate starts again for ring1 high in the
oscillator alone (0.06 CPU-minutes).
With those starts the repeated start run read 958.12 MHz and
captured 0.628 of a cycle before the capturing edge, and the run on
transistors alone started in lock: its control voltage moved by -0.14 mV
across the window and its deterministic jitter was 7.22 ps (the loop
testbench alone at ss_hot under `signoff sim` on the code of commit 0136d0d,
extracted cells, outside CI; the 960.07 MHz try ran the same way before it).

9.9 Calibration that never ends at ff_cold
------------------------------------------

In the sign-off run of commit 0136d0d, with both cells extracted, the model
testbench's self-test printed one error at ff_cold. The case worst_amplitude
first searches, in the model, the amplitude and 3-sigma offsets whose
calibration ends nearest a trim limit, and one of its sixteen calibrations
(0.64 Vpp, offsets +, + and - on the zero, +A/2 and -A/2 comparators, mode
1) did not end in 300 windows, so the case stopped before the logic ran.
Each pass moved the -A/2 trim between codes 121 and 122 (imbalance about
-120 to -190 at 121 and +140 to +170 at 122), and the zero and +A/2 trims
stepped out by one code and back within every pass, so the -A/2 channel
compared its two codes while the other channels stood at different codes,
and each pass ended on the code it had moved to. The case ran with the
architecture's comparator noise budget of 0.3 mV; the model testbench's own
calibration of the same case, with the measured comparator noise, ended at
code 122. The rule in the model and in the RTL repeats passes until one moves
no code, with no limit on passes, so a chip in that state would never finish
calibrating or give a self-test verdict. In the model, on the self-test
parameters of that run (extracted comparator and combiner) at each corner,
over both modes, 0.64, 0.8 and 0.96 Vpp and the eight offset patterns at
that noise, 132 of
144 calibrations ended in 2 or 3 passes, 4 in 4 or 5, 5 dithered for 56 to
114 passes before the noise let one end, and 3 never ended, all at ff_cold
and 0.64 Vpp. Calibration now ends, in the RTL and the model alike, when
the eighth pass finishes, moved or not (PASS_LIMIT in the RTL's package and
the model), so a code that moves between two neighbours on every pass ends
on one of them, one code from balance. The model testbench at ff_cold
(under `signoff sim` on the code of commit f14dcbe, outside CI) then printed no self-test error, with its
spur, trim ends and calibrations unchanged, and the logic testbench passed
every case. The logic testbench holds no case whose calibration dithers, so
the RTL's limit is run only by the self-test cases around the model. The sign-off run of commit f14dcbe then printed no self-test
error at any corner and every other figure as before.

10. Logic flow
==============

The figures of this section come from OpenSTA on the synthesised netlist of
the control logic with the slow and fast Liberty and the SDC (ideal clocks,
no wires), or from the stock OpenROAD flow, as each note says.

10.1 CSN's release timed against an SCK fall that never comes
--------------------------------------------------------------

The first SDC gave CSN an input delay against the SCK fall, because the
master drives it half an SCK period before the first rise. OpenSTA then
checked CSN's release (the frame reset of the shift register and MISO)
against that same fall for removal, and every falling-edge flop of the SPI
output missed it by 0.51 ns at the slow corner (1.25 ns removal time). SCK
idles low while CSN moves, so no such fall exists, and the first SCK edge of a
frame is the rise half a period later. The hold side of every path from csn
is now a false path and its recovery against the next edge stays timed (45 ns
of slack before the flow).

10.2 A Gray crossing lost its top bit to register merging
---------------------------------------------------------

The first SDC named the source of each Gray crossing by its registers
(u_fbclk.completions_gray and the comparator counts' Gray registers). Yosys
merges registers that hold the same value, and the top bit of a Gray count
equals the top bit of its binary count, so bit 11 of the pattern count came
from completions[11] and bits 2 of the comparator counts from their binary
registers. Those three paths fell outside the crossing's max delay and were
timed as ordinary paths between FBCLK (15 ns) and REF0 (50 ns), against the
5 ns edge spacing that the two periods make, which exists nowhere on the
chip. Each crossing now names its source by its clock, so every path into the
synchroniser's first stage is covered whatever register synthesis keeps.

10.3 FBCLK timed as its own clock edge into the alignment check
---------------------------------------------------------------

The alignment check samples the fbclk port with REF0, and the port is also
FBCLK's clock source. With an input delay on the port, OpenSTA timed two paths
into the check's first flop, the input delay against REF0 and FBCLK's own clock
edge against REF0, and the second gave a hold slack of -0.07 ns at the fast
corner for a relation that only the divider's timing sets. The path from the
clock fbclk into that synchroniser is now a false path, and the window is held
by the input delays alone (49.5 ns max from the REF0 rise before, 2.0 ns min).

10.4 FBCLK rises with DIV edge 0 in the 720 MHz mode
-----------------------------------------------------

The budget of the alignment check asks the divider to raise FBCLK at least
0.5 ns before DIV edge 0, where REF0 samples it in lock. The divider
testbench, which now measures FBCLK around DIV edge 0 in a running pattern
after a restart, gave 1.14, 1.17 and 1.12 ns in the 960 MHz mode at tt, ss_hot
and ff_cold, but 0.095, 0.132 and 1.47 ns in the 720 MHz mode, and FBCLK
fell 2.80, 4.21 and 2.78 ns after the edge there (the divider testbench alone
under `signoff sim` on the code of commit 649a585, schematic, outside CI; the
CI job of commit 90898a7 printed the same figures). In mode 0 the index state moves
on a VCO fall (the half-period extension), and the FBCLK flop samples its
decode on the next VCO rise, about half a period later (0.69 ns at 720 MHz)
less the ring flop's and the decode's delays. At ff_cold the decode arrives
in time and FBCLK rises one VCO period ahead of DIV edge 0. At tt and ss_hot
it misses that rise and FBCLK moves with DIV edge 0, and at ss_hot the fall
also comes a clock late. The FBCLK flop's capture in mode 0 is therefore a
race whose outcome depends on the corner. The alignment check still reads
FBCLK high, because the logic's clock tree delays its sample. Fix: not yet
made. The FBCLK flop needs its mode-0 input a whole VCO period ahead of the
rise that takes it (for example the decode of the state before the
half-period extension), and the row fbclk_window_before stands in the
pending list until then.

11. Set-up
==========

11.1 The distribution's python3 refused the set-up
--------------------------------------------------

`make setup` ran `python3 -m pip install` into the first python3 on the path.
On a Debian machine whose first python3 is the distribution's 3.13, pip
refuses with externally-managed-environment, so `make test` and `make lock`
stopped at their first step (design review, DR-44). The set-up now makes a
virtual environment in build/venv with the first python3 on the path, and
every target and command testbench runs build/venv/bin/python. .ci/run
installs the interpreter's venv package where `python3 -m venv` lacks
ensurepip, and its shared libpython where cocotb finds none. With the
distribution's 3.13 first on the path and an empty HOME, `make setup`, `make
unit` (626 tests), `make layout` and the logic testbench under `signoff sim`
passed on a clean clone, and cocotb loaded
/usr/lib/x86_64-linux-gnu/libpython3.13.so.1.0 into Icarus.
