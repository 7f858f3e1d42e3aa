.. ============================================================================
.. design_review.rst    review findings of the hebedge plan
.. ============================================================================

=======================
hebedge design review
=======================

1. Findings
===========

The plan was reviewed against the requirements before design work began, by
working concrete cases at the worst corner. A second reading of the plan added
cases R2-1 to R2-4. The first cut, locked on transistors at tt, was then read
at a design review with two short simulations and a loop estimate, which gave
DR-11 to DR-18, and the change of the reference front end that DR-11 brought
was reviewed once more (DR-19 to DR-22, DR-19 withdrawn after a rerun). The
logic, the model and the three-corner lock were then read side by side, with
short decks on the sign-off run's netlists, probes of the logic bench and two
deliberate changes to copies of the RTL (DR-23 to DR-32). A review of the
repairs that followed, with short decks on the landed netlists, and a check of
the model against closed forms gave DR-33 to DR-40. A review of the divider's
restart and release, with a 26-phase restart sweep of the landed divider, a
bisection of one capture phase and four deliberate changes to copies of the
RTL, gave DR-41 to DR-44. The table gives each
finding with its failing case, its
severity, the fix and the run that covers it. The figures in the failing cases
come from the reviews' hand calculations and short decks, not from the
sign-off. A covering row that is still open stands in the pending list of the
sign-off.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A beta-multiplier pump current gives I_cp x R1 proportional to
       1/(mobility x R). At ss_hot the loop gain is 1.33 to 1.40 times
       typical and the bandwidth reaches 6.2 to 7.6 MHz.
     - high
     - I_cp is set by a supply fraction (vdd/4) across a res_high_po inside
       the charge pump, so I_cp x R1 follows the supply alone.
     - Model rows bandwidth and peaking at every corner, and the cp bench's
       pump currents.
   * - DR-2
     - Samplers that read a PFD output decide 0.1 to 0.7 ns after the lock
       point, so calibration stops with 100 to 300 ps left on the +-A/2
       comparators (spur -24 to -34 dBc).
     - high
     - Six matched samplers compare REFM with DIV directly.
     - Row sampler_offset (bbflops bench, every corner).
   * - DR-3
     - Supply-scaled thresholds and trim step, amplitude +-20% and a 3-sigma
       offset need more than the 7-bit range at ss_hot and ff_cold.
     - high
     - Coupling loss of 2% or less, +-A/2 taps centred at
       205 mV x k_c x vdd/1.8, offset rows at 3 sigma <= 10 mV.
     - Rows offset_zero, offset_high, offset_low, and the project's row
       trim_spare (comparator bench, every corner).
   * - DR-4
     - Calibration that may stop on either code of its dither can leave all
       three comparators 1 LSB off the same way (-33.6 to -35.3 dBc).
     - high
     - Calibration ends each comparator on the code of smaller imbalance.
     - Model row spur (calibration as the logic does it, every corner) and
       the logic testbench's replay of each window against the model.
   * - DR-5
     - From mid-code trims the +-A/2 edges sit 230 ps off, and one code per
       12.8 us takes 77 us or more against the 5 us lock time.
     - high
     - Registers keep calibrated band, trims and preset tap, and lock runs
       start from calibrated codes.
     - Model row lock_time from the preset codes, and the loop testbench,
       which starts from the model's calibrated codes.
   * - DR-6
     - Binary band weights give steps of 1.10 to 1.24 and 9.4% overlap.
     - medium
     - Band capacitors weighted so every step is 1.15 or less, nearest-256
       band choice.
     - Row band_overlap and the osc bench's tuning table (every corner).
   * - DR-7
     - A first-count-above-256 band leaves up to 15% error at release, the
       time error passes the PFD's +-4.17 ns range and the pattern slips.
     - medium
     - Nearest band and a 2-bit preset tap keep the release error at 4% or
       less.
     - Model row lock_time from the worst release error the taps leave, and
       the logic testbench's release cases at +-4%.
   * - DR-8
     - The top band at full control runs at 1.24 to 1.40 GHz at ss_hot, above
       a 1.25 GHz divider, and a divider that drops counts rails the loop.
     - medium to high
     - V-to-I clamp in the VCO, divider headroom row, logic on REF0 with a
       watchdog on FBCLK.
     - Rows divider_speed and divider_headroom (divider bench, which runs
       the VCO at its clamp, every corner) and the logic testbench's
       stalled-divider case.
   * - DR-9
     - With no reference the zero comparator chatters at VCM and hides the
       loss of reference.
     - medium
     - Loss of reference is taken from the +-A/2 comparators, whose outputs
       are buffered to the logic (high_o, low_o).
     - Logic testbench, loss and return of the reference.
   * - DR-10
     - A loop bench that repeats the model's spur cases before a 15 to 30
       minute transistor run takes CI to 70 to 80 minutes.
     - low
     - The loop bench measures only band, control voltage and trims, then
       runs the transistor deck.
     - CI run time recorded in the README.
   * - R2-1
     - The PFD has no reset, so at a pattern restart REFM edge 1 can be
       paired with divider edge 2 and UP stays on for most of a cycle.
     - high
     - The PFD has an enable (pfd_en). It is held low through the restart
       and released in the middle of the first long gap.
     - cp bench prints reset_pulses (no output while disabled). The lock
       run releases pfd_en after the restart, and the model and the logic
       do the same.
   * - R2-2
     - A one-cycle DIV pulse is already low at a late +A/2 edge, so both
       samplers of that comparator agree and calibration stops about 40 mV
       off.
     - high
     - DIV stays high from the divider edge to the middle of the following
       gap.
     - bbflops bench prints sign_errors at +-0.3 and +-2.1 ns on every
       index, and the divider bench checks DIV and IDX at mid-gap.
   * - R2-3
     - At 720 MHz a 4% release error gives 1.8 ns of time error, so the
       alignment check reads the wrong index and restarts a loop that is
       acquiring normally.
     - medium
     - Alignment readings are ignored for 32 reference cycles after each
       release or restart.
     - Logic testbench, release at +-4% in both modes at the worst restart
       phase.
   * - R2-4
     - The sampler table and the alignment check expected different IDX
       values at edge 0.
     - high
     - One convention: IDX equals k from mid-gap before edge k to mid-gap
       after it, so REF0's rise reads index 0.
     - Divider bench (idx_errors) and the loop bench, whose per-index PFD
       errors are taken with index 0 at REF0's rise.
   * - DR-11
     - With one coupling node and thresholds at VCM +- A/2 the -A/2
       comparator decides near 0.62 V with its tail at about 0.1 V, and its
       common delay exceeds the +A/2 comparator's by 35 ps (tt), 47 ps
       (ss_hot) and about 208 ps at ss, -40 C, 1.71 V.
     - high
     - Each comparator has its own coupling capacitor and bias resistor,
       biased at VCM and VCM -+ 25 ladder steps, so all three decide at VCM
       with trim spans centred there.
     - Project row delay_match (delay bench, 0.64 and 0.96 Vpp, every
       corner) and the crossings run.
   * - DR-12
     - A divider three indices off gives the same DIV and CLKOUT, so the
       lock rows pass while the samplers swap comparators and calibration
       drives every trim to a limit.
     - medium
     - The lock judgement reads IDX at every REF0 rise, checks sampler signs
       against the PFD error and compares the last ten reference cycles with
       the ten before them.
     - Loop bench lock judgement, with measurement tests of a pattern
       shifted by three, swapped signs and a drifting error. The lock rows
       are open.
   * - DR-13
     - Lock at three corners the first cut's way costs about 190
       CPU-minutes before any block bench.
     - high
     - Block measurements of a few CPU-minutes, a whole-chip run cut to what
       settling needs, the two-run scheme for a corner over 30 minutes. A
       0.2 ns step needs 1.5 us (hebedge design failures, note 1.8), about 33
       CPU-minutes on transistors, so every corner uses the two-run scheme.
       The settling run's oscillator and divider are analog stand-ins,
       because bridged digital ones cut the time step at every event and
       cost as much as the transistors (note 1.11).
     - CPU-minutes of each bench in the README, from the sign-off run.
   * - DR-14
     - Bandwidth estimates of 3.3, 4.5 and 5.8 MHz at ss_hot, tt and
       ff_cold leave 4% to spare, and another lock point can leave the
       window.
     - medium
     - The model evaluates bandwidth and peaking at the lock points that
       band search picks, at every corner.
     - Model rows bandwidth and peaking, both modes, every corner.
   * - DR-15
     - At ff_cold band 0 with the lowest tap still runs 5.8% above 720 MHz
       against the 4% release budget.
     - medium
     - Taps and tap thresholds checked in the model from measured tuning
       curves; lock time from the worst release error the taps leave.
     - Model row lock_time, both modes and both signs, every corner.
   * - DR-16
     - Pump balance and sampler offset are measured at 0.85 V only, while
       lock points span 0.6 to 1.0 V; 20% up/down mismatch moves the balance
       point about 60 ps.
     - medium
     - Balance and sampler offset at 0.6, 0.85 and 1.1 V, and an up/down
       current match row.
     - cp and bbflops benches at three control voltages, every corner.
   * - DR-17
     - No bench starts the chip from a supply ramp.
     - medium
     - A start-up bench ramps the supply with no initial conditions.
     - startup bench, every corner.
   * - DR-18
     - The ring's current reference is a 0.3 um2 device whose flicker noise
       modulates the frequency directly.
     - medium
     - The reference is sized from the random-jitter estimate.
     - Model row random_jitter (estimate from .noise and impulse
       sensitivity), both modes, every corner.
   * - DR-19
     - Withdrawn. A rerun with each comparator on its own bias current put
       the separately coupled +-A/2 comparators within 2.2 ps of each other
       at tt; a swapped feed of the -A/2 comparator was worse.
     - none
     - Separate copies wired alike are kept.
     - Project row delay_match.
   * - DR-20
     - A 1.2 us lock run from a 1 ns step leaves 13.5 to 24 ps of settling
       tail in the last ten reference cycles.
     - high
     - The transistor lock run starts from a 0.2 ns phase step; the error
       that the divider restart leaves is measured in the start run and taken
       out with the step.
     - Loop bench, every corner: the settling run gives the lock rows and the
       run on transistors alone the deterministic_jitter row.
   * - DR-21
     - A 24-step shift leaves the -A/2 trim 2 to 3 mV short at ss_hot,
       0.96 Vpp and a 10 mV offset.
     - medium to high
     - The shift is 25 ladder steps, and the coupling gain counts every
       load on the input.
     - Project row trim_spare, every corner.
   * - DR-22
     - A phase step made by starting the source at another phase leaves the
       coupling capacitors 26 mV off at 1.2 us and moves edges by 0.5 ns.
     - medium
     - Every coupling network starts in its steady state and the step is
       made at a sine peak; each input's mean is printed against its tap.
     - Loop bench, every corner.

   * - DR-23
     - The ten-cycle run on transistors opens its window 12.5 ns after
       release, while the band plates still creep from their operating
       point and the restart error is taken at another control voltage,
       from the REF0 capture on. At tt the oscillator alone moved from
       959.07 to 961.20 MHz over 1 us, and the jitter printed 42.6, 147.5
       and 51.2 ps.
     - high
     - Every off plate starts at its settled level from a short run of the
       oscillator alone, the start run is made near the lock voltage and
       its restart error is corrected over the whole time from t = 0, and
       the window opens two reference cycles after release.
     - Loop bench, every corner: the run on transistors alone prints the
       control voltage change, the frequency error of each half of the
       window and the jitter of its last half. Row deterministic_jitter,
       met in the sign-off run of commit 3296f07 (4.32, 3.59 and 13.79 ps).
   * - DR-24
     - The band plates are a hidden state: at tt, band 6 and 0.6387 V the
       oscillator runs at 959.1 MHz from its operating point and 965.2 MHz
       with settled plates, so the model's lock voltages sit about 13 mV
       from the chip's.
     - medium
     - Tuning curves are measured with settled plates. A circuit that
       holds each off plate through a high impedance is tried on the osc
       bench.
     - Block measurement of the model and loop benches and the osc bench,
       which settle the plates at every point and print the troughs' error
       (osc bench). The hold circuit (off switches as mirror outputs) is
       kept and recorded in the design failures, note 2.5.
   * - DR-25
     - The -A/2 trim ends at code 127 at ff_cold and 0.64 Vpp with a -3
       sigma offset, and the trim-limit flag then fails the self-test on a
       loop whose spur passes.
     - medium
     - The +-A/2 taps are placed to centre the trim need over amplitude,
       supply and offset, and the spare at both ends is printed.
     - Comparator bench, every corner: trim_spare_low_mv and
       trim_spare_high_mv of each +-A/2 trim (design failures, note 5.12).
       Project row trim_ends (model bench, every corner) prints the codes
       left at both ends of every trim over the model's calibrations, and
       the self-test case worst_amplitude runs the RTL at the amplitude and
       3-sigma offsets whose calibration ends nearest a limit.
   * - DR-26
     - With the reference missing at power-up the divider reset waits for a
       REF0 edge, FBCLK never runs and ref_lost stays 0.
     - high
     - The loss detector resets to lost and only observed toggles clear it;
       the divider reset does not wait for REF0.
     - Logic testbench case late_reference. The reference is held off for
       20 us from reset, ref_lost and its STATUS bit read 1 while FBCLK
       runs, and the reference then starts, locks and passes as in the
       start-up cases.
   * - DR-27
     - A loop that gave up and then relocked still reads FAIL, and a loop
       that passed keeps PASS after a divider stall drops lock.
     - medium
     - The verdict clears whenever lock is taken or lost, the verdict of a
       give-up stands until the next lock, the monitor runs again in each
       lock, and a calibration ending on code 0 or 127 raises the
       trim-limit flag.
     - Logic testbench cases relock_after_give_up (a loop 1% fast gives up,
       comes back to frequency and passes), stall_after_pass (no verdict is
       read once a 60-cycle stall drops lock, and the next lock passes) and
       calibration_rail (the +A/2 trim ends on code 0 without a step past
       it and raises the flag).
   * - DR-28
     - The RTL releases the PFD at the first FBCLK fall after a restart,
       2.57 ns after the REF0 rise, while the model and the loop bench
       release a quarter period after edge 0, and the logic bench passes
       an arm flag rather than the pin's time.
     - medium
     - One release instant for the RTL, the model and the loop bench; the
       logic bench drives the model from the pin's rise time.
     - All three release at the first FBCLK fall after the restart, which
       the divider's restart window places one clock after the capture, in
       the short gap before edge 1 (design failures, note 3.6). The model
       arms its PFD and releases it at that fall, the loop bench
       takes the FBCLK fall of its start run as the release of the later
       runs (and shifts the reference between edge 0 and edge 1), and the
       logic bench holds every pfd_en rise against the model's release and
       runs the model from the pin's time when they differ. The deliberate
       test bug logic_pfd_enable_rise, the enable clocked on the FBCLK
       rise, failed 105 logic bench checks in make logic-faults (not a
       sign-off fault). DR-34 has since moved the release into the
       divider, and that test bug was replaced by logic_arm_at_capture.
   * - DR-29
     - A count-error tolerance widened from 5 to 50 leaves the logic bench
       passing, and a model divider three indices off locks with zero
       error and drives every trim to a rail.
     - medium
     - A model control that adds or drops pattern completions, cases for
       the return to band search and the loss of lock, and a model that
       refuses a loop whose IDX at REF0 is not 0.
     - Model part: calibration and lock time refuse a loop whose IDX at a
       REF0 edge is not 0 (unit tests start the divider three indices off),
       and known-answer tests on a parameter set with unequal thresholds,
       delays and pump currents check the spur of a 1 mV threshold error
       through the closed loop and the codes that calibration reaches.
       Logic part: the model's chip adds or drops pattern completions at
       FBCLK with IDX at 0 on every REF0 rise. The logic bench's case
       bad_window keeps lock over a window one completion off and falls
       back to acquisition on windows two and five off, and its case
       count_error_search goes through reset to band search on a window
       six off either way and relocks in the model's band. The deliberate
       test bug logic_count_tolerance_wide, the tolerance at 50, failed 6
       logic bench checks in make logic-faults (not a sign-off fault).
   * - DR-30
     - Resets released without synchronisers in their own clocks, status
       bits formed combinationally ahead of the SCK synchroniser, and
       settings buses synchronised bit by bit.
     - for the flow
     - Each reset release is synchronised in its own domain, status bits
       are registered before they cross, multi-bit settings cross with a
       hold or handshake, and the SDC constrains each crossing as built.
     - Logic bench: its check of the synthesised netlist (unsafe crossings,
       24 on the logic before the repair and 0 after) and the case
       settings_crossing, whose writes end inside a synchroniser's aperture
       (23 REF0 cycles with a mixed word before the repair, none after).
       The crossings and their schemes are listed in hebedge, section 6
       (Control logic). The SDC waits for the flow, which is not built.
   * - DR-31
     - In the 720 MHz mode the divider restarts one VCO clock late (+1.00 ns
       at tt), because its hold is released in an evaluation phase.
     - high
     - The forced state never meets a live evaluation phase, and the
       divider bench checks the restart in both modes at every corner.
     - Project row divider_restart and row divider_index (divider bench,
       both modes, every corner).
   * - DR-32
     - The PFD and pump's charge against DIV skew has a slope of 59.1, 47.7
       and 79.2 uA over +-30 ps at tt, ss_hot and ff_cold against static
       currents of 50.5, 41.7 and 63.4 uA, while the model uses the static
       currents.
     - high to medium
     - The cause is removed so that the slope over +-50 ps stays within 10%
       of the static current, a cp bench row holds it, and the model takes
       the measured charge against skew.
     - Row detector_gain (cp bench, every corner) holds the slope, after a
       narrower reset pair (hebedge design failures, note 4.7). The block
       measurement sweeps the charge against skew, the model adds the
       measured charge beyond its own at each PFD reset and takes the
       slope at the balance as the detector gain of its linear loop, and
       the bandwidth, peaking and spur rows run on it. R1 was shortened to
       keep the bandwidth inside 3 to 6 MHz (note 7.8).
   * - DR-33
     - The restart request was sampled by two TSPC flops, hold and seen1.
       In the 720 MHz mode, with the request rising 110 to 200 ps before a
       VCO rise at tt (a band about 50 to 150 ps wide at ss_hot), seen1
       took it and hold did not, and late then blocked hold. hold peaked at
       0.127 V (request 153 ps before the clock) and the divider kept its
       old count, about one restart in fifteen. Mode 1 restarted at all
       nine phases tried.
     - high
     - One static kit flop (sky130_fd_sc_hd__dfrbp_1) on the VCO clock
       captures the request, and its output alone feeds hold, the restart
       window and the late chain. hold is a gate, !alive | cap & !late,
       and late ends it one clock after the capture in mode 0 and two in
       mode 1.
     - Restart bench, every corner: row restart_failures (0) over 24 REF0
       phases in both modes. It counts restarts in which hold is not
       asserted, edge 1 is missing or more than 200 ps from its place,
       IDX 1 is low after it, or a DIV rise comes between the release and
       edge 1.
   * - DR-34
     - The PFD must open after REFM edge 0 and before both edge-1s. FBCLK
       fell 1.6 to 3.4 ns after REF0 over the capture phase and the mode
       (at ss_hot in mode 0 with a one-clock slip the fall came at 3.44 ns,
       REFM edge 1 at 4.17 ns and DIV edge 1 at 4.90 ns), while the logic's
       falling-edge flop alone takes 0.50 ns at tt and 0.91 ns at ss,
       100 C, 1.60 V from its clock pin, before its clock tree and output
       buffer. A release between the two edge-1s pairs one of them with the
       other's edge 2, a 16.7 ns error.
     - high
     - The divider makes the release. Its latch (released) is set at the
       VCO clock that ends the restart window while the logic's static
       pfd_arm is high, and pfd_en = pfd_arm & released, so the PFD opens
       one VCO clock after the capture and closes at once when pfd_arm
       falls. The sequencer raises pfd_arm with sync, a whole REF0 period
       before the captured REF0 rise, so no timing path runs from the
       logic into the release. The model and the loop bench release at the
       divider's instant, and a give-up restarts the pattern with pfd_arm
       raised for its monitor window.
     - Restart bench, every corner: rows restart_release_margin (at least
       0.5 ns from the release to the earlier edge 1), restart_after_edge0
       (at least 0.5 ns after REF0) and restart_releases_missing (0), both
       modes. The loop bench's locked run holds the divider's own pfd_en
       rise against the start run's release and fails beyond a quarter VCO
       cycle. The logic bench's row logic_arm_timing (0) requires pfd_arm
       high from the REF0 rise before the captured one until each release
       of the model. The sign-off fault logic_arm_at_capture, pfd_arm
       raised at the captured REF0 rise, failed 21 logic bench checks in a
       run of make logic-faults outside CI, the arm check in every case
       but reset.
   * - DR-35
     - The comparator bench and the model disagreed on where the +-A/2
       trims are centred. The bench left the +A/2 trim 15.3 mV at its low
       end (ff_cold, 0.64 Vpp) and 2.3 mV at its high end (ss_hot,
       0.96 Vpp) with a 10 mV offset against it, while the model's least
       spare (4 codes) was on the -A/2 trim. The bench took the static
       threshold, while calibration balances the timing of the rising and
       falling edges, the comparator's rise-to-fall delay difference
       included.
     - medium
     - The need is the code at which the comparator's two REFM rises lie a
       third of a cycle apart on transistors (reference path, comparators,
       combiner and the samplers' REFM load), found by a straight line
       through two trial codes 8 apart at 0.64 and 0.96 Vpp. The model's
       calibrated code is checked against it, and the trim's spare at
       both ends with a 10 mV offset is taken from it. The taps, placed
       earlier from the model's codes, lie under one code from equal spare
       at both ends and were left (hebedge design failures, note 5.13).
     - Model bench, every corner: row trim_spare (at least 0 mV) and row
       trim_centre_model (the model's code within 2 codes of the balancing
       code), both +-A/2 comparators at both amplitudes. The static spare
       of the comparator bench was removed.
   * - DR-36
     - The band plates' off gate voff (70.7 MHz/V at tt, 182, 121 and
       89 nV/rtHz at 0.1, 1 and 10 MHz) was not among the bias sources of
       the random-jitter estimate, and the frozen-point sensitivity could
       not see a modulation through it. A hand estimate gave about
       0.8 ps rms.
     - low
     - voff is a source of its own (band-plate gate). Two more copies of
       the oscillator carry 10 nA into and out of voff for the whole run,
       and one solve gives the gains to pbias, nbias and voff together,
       because a pbias step also moves voff through its mirror. A .noise
       run at voff gives its density, and its two devices are taken out of
       the ring's sum.
     - Model bench, every corner: rj_m<mode>_share_plate_gate and the
       random_jitter rows. The phase noise by source is drawn with it.
   * - DR-37
     - At tt in mode 0 with REF0 5.25 ns into the pattern, i0 fell 0.15 ns
       after REF0 and the request raised FBCLK again 47 ps later. FBCLK
       clocked the logic's completion counter and its PFD enable flop, and
       a pulse that short can
       leave a flop metastable or move one bit of a Gray counter and not
       its neighbour.
     - medium, for the flow
     - FBCLK is index 0 or the restart window retimed by a TSPC flop on
       the VCO clock, so it changes only on VCO rises and no pulse is
       shorter than a VCO period.
     - Restart bench, every corner: rows restart_fbclk_high and
       restart_fbclk_low (at least one VCO period) over 24 REF0 phases in
       both modes. On the old divider this sweep put no REF0 rise where
       the runt forms and showed no pulse under 1.155 periods (hebedge
       design failures, note 3.7), so the rows hold the retimed FBCLK but
       were not shown to catch the runt.
   * - DR-38
     - The model's oscillator gain was the chord between tuning points
       0.175 V apart, so it jumped at each point (0.6499 against 0.6501 V
       moved it from 533 to 635 MHz/V in the logic bench's typical set). A
       smooth fit through the sign-off run's points differed from the chord
       by +4 to +7% at tt, +4.5 to +7.8% at ss_hot and -2.6 to -3.5% at
       ff_cold, against bandwidth margins of 1.8% and 1.6%.
     - medium
     - The block measurement finds each mode's band and lock voltage on the
       tuning curves, runs the oscillator 15 mV either side of the lock
       voltage with its plates settled, and puts that pair in place of the
       curve's points within 30 mV, so the model's loop gain, its lock
       voltage and the settling run's stand-in oscillator take the local
       slope. A lock point that leaves the pair gets one more pair.
     - Model bench, every corner: rows bandwidth and peaking on the measured
       gain, with kvco_lock_m<mode>_mhz_per_v and the chord it replaced
       printed beside them. The loop bench's block measurement takes the
       same pair.
   * - DR-39
     - tests/cases/logic_parameters.json was the first cut's typical set
       (R1 5.70 kohm against 5.16 kohm in the netlist, the first cut's
       pump currents and tuning curves).
     - low
     - tools/logic_parameters.py writes the set from the parameters that a
       model bench run at tt writes, and the file names that run.
     - The logic bench and its rows run on the written set.
   * - DR-40
     - The trim DAC outputs (time constant about 230 ns) still moved
       across the ten-cycle jitter window, by up to 0.30 mV (-A/2 at
       ss_hot) in the 960 MHz sign-off runs and 0.31 mV at 720 MHz, where
       edges 4 and 5 moved +5.7 and -5.5 ps. Part of the deterministic
       jitter was this drift.
     - low
     - The run on transistors alone starts each threshold node, and each
       capacitor node of the reference bias (VCM, the bias taps, the trim
       rails and the pump reference), at its level at the settling run's
       end, which has held the same codes for six time constants, at the
       reference phase of t = 0 (hebedge design failures, note 1.18, with
       the two attempts before it).
     - Loop bench, every corner: the locked run prints each trim DAC
       output's change across its window
       (locked_threshold_<name>_change_mv). No row holds it. In the CI job
       of commit 617dc1f (chip, extracted comparators) the outputs still
       moved by up to 0.245 mV, from a
       step in their first cycle whose cause was not found (note 1.18).

   * - DR-41
     - The release margin was taken against REFM edge 1 at T/12 (4.17 ns
       after REF0). A first lock runs before calibration, with every trim at
       its reset code, and at 0.96 Vpp the +A/2 comparator crosses at about
       24 degrees, so edge 1 comes about 3.3 ns after REF0 with a 3-sigma
       offset. The 720 MHz mode released up to 3.31 ns after REF0 at
       ss_hot, after that edge, which pairs DIV edge 1 with REFM edge 2.
     - high
     - The PFD opens as the restart window rises, a flop delay and four
       gates after the capture, about one VCO clock earlier than the latch
       alone (hebedge design failures, note 3.9).
     - Restart bench, every corner: restart_release_margin against the
       earliest edge 1 that the corner's reference path gives at the reset
       codes, 0.96 Vpp and the +A/2 threshold error at its 10 mV bound, and
       restart_after_edge0. Model bench: first_lock_slips and
       first_lock_time over every restart phase of the sweep. Logic bench:
       first_lock_960 and first_lock_720.
   * - DR-42
     - A capture that resolved 0.68 to 0.73 ns after the clock (ss_hot,
       960 MHz) was taken by seen1 at the next clock, two gates ahead of the
       release and FBCLK flops, which missed the window. Hold and edge 1
       were normal, but the PFD never opened and FBCLK had no window pulse
       until the slip check restarted the loop.
     - low
     - seen1, the release latch and the FBCLK flop take the window through
       AOI21 gates of one size, and hold ends on seen1 in mode 0 (note
       3.10).
     - Restart bench at ss_hot: the request at the capture's metastable
       phase, found by bisection to 0.01 ps in both modes, gives one whole
       restart with its release (restart_failures,
       restart_releases_missing). Each restart also fails without an FBCLK
       window pulse.
   * - DR-43
     - GIVE_UP without its sync, a slip that keeps pfd_arm high, and
       calibration without its pass limit left the logic bench at 0
       failures.
     - medium
     - Logic bench cases give_up_on_frequency and calibration_dither, and a
       check at every restart that the PFD is closed at the capture and
       opens at the divider's release (note 8.9).
     - make logic-faults: each of the three breaks, a patch applied to a
       copy of the RTL, fails the logic bench.
   * - DR-44
     - make setup ran pip into the first python3 on the path, which a
       Debian machine's own python3 refuses (externally managed
       environment).
     - medium
     - The set-up makes a virtual environment in build/venv, and every
       target and command testbench runs its interpreter (note 11.1).
     - .ci/run with the distribution's python3 first on the path, on a
       clean clone with an empty HOME.

2. Checked and found sound
==========================

The edge table and patterns, the filter zero and pole placement, settling of
the lock run within 3 us, the PFD reset and combiner pulse widths inside the
4.17 ns gaps, the sampler outputs being stable before they are read, equal
loop gain in both modes, random jitter near 5 ps, power near 8 mW and a
loop-filter MIM area near 25,000 um2.
