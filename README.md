# hebedge

hebedge is a 960 MHz (and 720 MHz) forwarded-clock PLL for the transmit side
of a die-to-die link, on SKY130 at 1.8 V. It multiplies a 20 MHz sine
reference without a delay line. Three comparators slice the AC-coupled sine at
0 and at half its amplitude either side, so every reference cycle gives six
edges (0, 30, 150, 180, 210 and 330 degrees). Each comparator has its own
coupling capacitor and bias resistor, and its input is biased at VCM, 24.2
ladder steps below it (+A/2) or 24.3 above it (-A/2), so all three decide at
VCM. An edge combiner turns each edge into one pulse (REFM), and a TSPC
divider counts the cyclic pattern 4, 16, 4, 4, 16, 4 (or 3, 12, 3, 3, 12, 3
for 720 MHz), so that its edges meet the REFM edges one for one. After each
pattern restart the divider opens the PFD itself, at VCO-clock timing, while
the logic holds a static arm level (pfd_arm). The loop therefore updates at
120 MHz on average and carries a bandwidth of 3 to 6 MHz behind a 20 MHz
reference. A control logic clocked by the squared reference
searches the band, aligns the pattern, detects lock and loss of reference, and
trims each comparator's threshold from the bang-bang signs of its two edges.

```
 REFIN ─┤C_ac├─┬─ CMP_ZERO ─┐
 (50 Ω)  (x3)  ├─ CMP_HIGH ─┼─ EDGE ── REFM ─ PFD ─ CP ─ LF ─ VCO ─┬─ OUTDRV
 VCM,taps ─────┘  CMP_LOW  ─┘ COMBINER        ▲ ▲ UP/DN  VCTRL     │    ▼
  (REFBIAS)          ▲ trims      │ REF0  DIV │ │ pfd_en           │  CLKOUT
                     │            ├─────────►DIVIDER ◄─────────────┘  (300 fF)
                     │            │  ┌─ FBCLK ─┘ ▲
                     │            ▼  ▼           │ mode, sync, rstb, pfd_arm
        BIAS      CONTROL LOGIC (SV, REF0) ──────┘
                  band, trims,       ▲
                  tap, preset, icp   └─ BB[5:0] ─ BBFLOPS ◄─ REFM, DIV, IDX
```

## 1. Results

The figures below come from the CI job of commit 12962ca (`.ci/run`, which
runs `make test`, that is the Python set-up, the unit tests, the layouts and
then `signoff run` on signoff/frontend.toml and signoff/hebedge.toml). It ran
on a clean clone with an empty HOME and the distribution's python3 (Debian's
3.13) first on the path on 2026-12-23, on an 8-core machine with nothing else
running, and ended with exit code 0. The front end's
configuration ended SIGNOFF PASS. The loop's configuration ended SIGNOFF OPEN
and is not signed off. Of its 58 rows 57 passed, and the one row open is
fbclk_window_before, the divider's side of the logic's alignment window in
the 720 MHz mode (section 6), which stands in signoff/pending. The logic
flow's rows (logic_violations, logic_setup and logic_hold) and the routed
netlist's reset test are met. All five planted faults were caught (section
7). The block, model and logic rows that the divider's release repair leaves
alone printed the same values as in the CI job of commit 90898a7. The
comparator and the edge combiner are simulated in every testbench of both
configurations as Magic extracts them from their drawn layouts (capacitance
only), and every other block from its schematic with junction areas and
estimated wire loads. The column "from" of each table says which: "extracted"
for a row whose testbench holds a drawn cell, "schematic" for one that holds
none, "model" for the phase-domain model, whose parameters the model
testbench measured at the same corner on the same netlists, and "chip" for the
whole chip on transistors with the two drawn cells extracted. Where a
testbench prints a row more than once (per comparator, flop, voltage, mode or
case) the range is given.

The next table is the record of the change that brought in the drawn cells.
It compares two earlier sign-off runs, that of commit b5e83c0 on schematics
with estimated wire loads (before) and that of commit f14dcbe with the drawn
cells (after), and does not come from the run above. The offsets are 3 sigma
of 20 mismatch samples at tt.

| row | limit | before, tt | before, ss_hot | before, ff_cold | after, tt | after, ss_hot | after, ff_cold |
|---|---|---|---|---|---|---|---|
| offset_zero (mV) | +-10 | -8.27 | | | -5.12 | | |
| offset_high (mV) | +-10 | -7.46 | | | -6.93 | | |
| offset_low (mV) | +-10 | -6.64 | | | 7.38 | | |
| trim_step (mV) | 0.85 to 1.15 | 1.077 to 1.078 | 1.024 | 1.126 to 1.127 | 1.078 | 1.018 | 1.126 to 1.127 |
| trim_spare (mV) | >= 0 | 16.09 | 2.34 | 15.29 | 16.17 | 1.39 | 14.58 |
| delay_match (ps) | +-20 | -4.8 to -2.4 | -0.4 to 1.1 | -12.8 to -5.2 | -3.6 to -2.1 | -1.1 to -0.1 | -12.1 to -5.0 |
| combiner pulse (ns) | 0.4 to 1.0 | 0.60 to 0.68 | 0.86 to 0.95 | 0.42 to 0.51 | 0.60 to 0.70 | 0.88 to 0.95 | 0.42 to 0.53 |
| lock_frequency (ppm) | <= 100 | 2.2 | 5.9 | 11.6 | 5.8 | 5.7 | 7.7 |
| lock_phase (ps) | <= 100 | 34.5 | 37.8 | 29.3 | 33.5 | 45.4 | 25.0 |
| spur (dBc) | <= -35 | -44.7 | -45.2 | -39.8 | -43.4 | -48.5 | -38.3 |
| deterministic_jitter (ps) | <= 15 | 5.33 | 4.46 | 11.77 | 4.67 | 7.22 | 9.06 |
| model_agreement (%) | <= 20 | 8.5 | 8.3 | 3.8 | 8.6 | 8.2 | 5.3 |
| selftest (errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The trim_spare figures of this table are those of the comparator
testbench's static spare, which has since been replaced by the edge balance
of the model testbench (hebedge design failures, note 5.13). The combiner's pulse after drawing comes from the front end's row
combiner_pulse; before, from the loop configuration's schematic row of the
same testbench. The long delay stage was shortened to 0.73 um when the drawn
cell first read 0.998 ns at ss_hot (note 9.6), so the "before" pulse is that
of the 0.8 um stage. The lock rows moved by up to 7.6 ps of phase, the spur
by up to 3.3 dB (at ss_hot, better) and the deterministic jitter by -2.7 to
+2.8 ps. The least trim spare, at the +A/2 trim's high end at ss_hot, fell
from 2.34 to 1.39 mV.

The block rows of the CI job of commit 12962ca are listed in the next table.

| row | figure | limit | from | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| offset_zero, 3 sigma of 20 samples | comparator.offset_zero_mv | +-10 mV | extracted | -5.12 worst | | |
| offset_high, 3 sigma of 20 samples | comparator.offset_high_mv | +-10 mV | extracted | -6.93 worst | | |
| offset_low, 3 sigma of 20 samples | comparator.offset_low_mv | +-10 mV | extracted | 7.38 worst | | |
| trim_step | comparator.trim_step_mv | 0.85 to 1.15 mV | extracted | 1.078 | 1.018 | 1.126 to 1.127 |
| comparator_trim_step, front end | comparator.trim_step_mv | 0.85 to 1.15 mV | extracted | 1.078 | 1.018 | 1.126 to 1.127 |
| trim_dnl | comparator.trim_dnl_lsb | <= 0.5 LSB | extracted | 0.25 to 0.26 | 0.24 to 0.26 | 0.24 to 0.25 |
| trim_dnl_typical, the trim fault's row | comparator.trim_dnl_lsb | <= 0.5 LSB | extracted | 0.25 to 0.26 | | |
| delay_match | delay.match_ps | +-20 ps | extracted | -3.6 to -2.1 | -1.1 to -0.1 | -12.1 to -5.0 |
| combiner_pulse, front end | combiner.pulse_ns | 0.4 to 1.0 ns | extracted | 0.60 to 0.70 | 0.88 to 0.95 | 0.42 to 0.53 |
| osc_low | osc.fmin_mhz | <= 720 MHz | schematic | 491.0 | 367.7 | 670.7 |
| osc_high | osc.fmax_mhz | >= 960 MHz | schematic | 1441 | 1075 | 1889 |
| band_overlap | osc.overlap_pct | >= 10 % | schematic | 28.5 | 17.8 | 34.1 |
| divider_speed (lower bound) | divider.fmax_mhz | >= 1250 MHz | schematic | 1706 | 1250 | 2313 |
| divider_headroom (lower bound) | divider.headroom_pct | >= 10 % | schematic | 12 | 12.7 | 12 |
| divider_index, both modes | divider.idx_errors | 0 | schematic | 0 | 0 | 0 |
| divider_restart, both modes | divider.restart_error_ps | +-200 ps | schematic | -25.1 to -24.9 | 45.2 to 53.5 | -80.7 to -71.5 |
| fbclk_window_before, both modes | divider.fbclk_before_ns | >= 0.5 ns | schematic | **0.095** (720 MHz), 1.136 (960 MHz) | **0.131**, 1.168 | 1.470, 1.120 |
| fbclk_window_after, both modes | divider.fbclk_after_ns | >= 2.0 ns | schematic | 2.804, 3.152 | 4.215, 3.177 | 2.783, 3.130 |
| restart_failures, both modes | restart.failures | 0 | schematic | 0 | 0 | 0 |
| restart_fbclk_high | restart.fbclk_high_cycles | >= 1 VCO period | schematic | 1.093 | 1.130 | 1.064 |
| restart_fbclk_low | restart.fbclk_low_cycles | >= 1 VCO period | schematic | 5.907 | 5.869 | 5.934 |
| restart_releases_missing | restart.releases_missing | 0 | schematic | 0 | 0 | 0 |
| restart_release_margin, to the earliest edge 1 of a first lock | restart.release_margin_ns | >= 0.5 ns | schematic | 1.090 | 0.541 | 1.440 |
| restart_after_edge0 | restart.release_after_edge0_ns | >= 0.5 ns | schematic | 0.801 | 1.149 | 0.592 |
| cp_window_low | cp.window_low_v | <= 0.5 V | schematic | 0.30 | 0.30 | 0.30 |
| cp_window_high | cp.window_high_v | >= 1.2 V | schematic | 1.50 | 1.40 | 1.50 |
| updown_match, 0.6 to 1.1 V | cp.updown_match_pct | +-2 % | schematic | -1.20 to 0.07 | -1.50 to 0.04 | -1.04 to 0.14 |
| pfd_disabled | cp.reset_pulses | 0 | schematic | 0 | 0 | 0 |
| detector_gain, +-50 ps | cp.gain_error_pct | +-10 % | schematic | 5.98 | 5.96 | 5.96 |
| sampler_offset, 0.6 to 1.1 V | bbflops.offset_ps | +-10 ps | schematic | -0.17 to 3.13 | -7.66 to 4.16 | -0.22 to 3.99 |
| sampler_sign | bbflops.sign_errors | 0 | schematic | 0 | 0 | 0 |
| startup_bias | startup.bias_ua | 14 to 26 uA | schematic | 19.7 | 19.3 | 19.7 |
| startup_ring | startup.ring_mhz | >= 300 MHz | schematic | 475 | 349 | 657 |

The comparator testbench holds the drawn comparator (extracted) with the
reference bias and bias schematics, the delay testbench the drawn comparators
and combiner, and the front end's rows are the same two testbenches under
signoff/frontend.toml. The oscillator figures are taken with the band
capacitor plates settled (hebedge design failures, note 2.5). The divider
search starts 12% above the VCO's clamp frequency (or at 1250 MHz) and stops
at the first pass, so its two figures are lower bounds. The pump window
figures at 0.30 V are the end of the testbench's sweep.

The divider testbench runs both modes at every corner. The restart
testbench restarted the divider at 24 REF0 phases in each mode at every
corner, and at ss_hot at either side of the capture's metastable phase in
each mode, and no restart failed or went without a release. At the
metastable phase hold rose 1026.7 ps (960 MHz) and 1096.3 ps (720 MHz) after
the clock that clocked the capture, and the whole restart moved by one clock.
The shortest FBCLK pulses were 1.064 VCO periods high (ff_cold) and 5.869 low
(ss_hot). The earliest REFM edge 1 of a first lock came 3.211, 3.043 and
3.377 ns after REF0 at tt, ss_hot and ff_cold. The release came at least
0.592 ns after edge 0 (ff_cold) and at least 0.541 ns before that edge 1
(ss_hot, the 720 MHz restart at the metastable phase; 0.585 ns over the
sweep). The fbclk_window_before row in the 720 MHz mode is missed at tt and
ss_hot (bold, hebedge design failures, note 10.4). The detector
gain, the slope of the net charge of an edge pair over +-50 ps about its
balance, was 53.7, 44.4 and 67.3 uA at tt, ss_hot and ff_cold, against the
static pump current of 50.7, 41.9 and 63.5 uA.

The model rows are listed in the next table (model, parameters measured on
the extracted comparator and combiner and the schematics of the other blocks
at each corner). Bandwidth and peaking are printed once per mode, the spur
once per case over 0.64, 0.8 and 0.96 Vpp and every sign pattern of 3-sigma
offsets in both modes, and the random jitter is an estimate from device
noise and simulated sensitivities, not a noise simulation.

| row | figure | limit | from | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| bandwidth | model.bandwidth_mhz | 3 to 6 MHz | model | 4.66 to 5.07 | 3.25 to 3.81 | 5.63 to 5.94 |
| bandwidth_typical, the loop-filter fault's row | model.bandwidth_mhz | 3 to 6 MHz | model | 4.66 to 5.07 | | |
| peaking | model.peaking_db | <= 2 dB | model | 0.95 to 1.01 | 0.94 to 1.05 | 1.05 to 1.09 |
| spur, after calibration at the same corner and amplitude | model.spur_dbc | <= -35 dBc | model | -41.7 worst | -46.8 worst | -38.3 worst |
| spur_stretch | model.spur_dbc | <= -45 dBc | model | **-41.7** worst | -46.8 worst | **-38.3** worst |
| random_jitter (estimate) | model.rj_ps | <= 10 ps | model | 6.67 to 7.75 | 7.42 to 8.90 | 6.06 to 6.75 |
| random_jitter_stretch | model.rj_ps | <= 7 ps | model | **6.67 to 7.75** | **7.42 to 8.90** | 6.06 to 6.75 |
| lock_time | model.lock_time_us | <= 5 us | model | 0.77 to 0.82 | 1.22 | 0.55 to 0.60 |
| first_lock_slips, reset codes at 0.96 Vpp | model.first_lock_slips | 0 | model | 0 | 0 | 0 |
| first_lock_time, reset codes at 0.96 Vpp | model.first_lock_time_us | <= 5 us | model | 0.77 | 1.10 | 0.57 |
| selftest | model.selftest_errors | 0 | model and RTL | 0 | 0 | 0 |
| trim_ends, codes left at either end | model.trim_spare_codes | >= 1 | model | 18 | 6 | 5 |
| trim_spare, edge balance with 10 mV offset | model.trim_spare_mv | >= 0 mV | extracted | 16.00 | 3.67 | 4.02 |
| trim_centre_model, model's code less the balancing code | model.balance_model_error_codes | +-2 codes | model and extracted | -0.80 to 1.12 | -0.46 to 1.08 | -0.90 to 1.62 |

The model's oscillator gain is taken at each lock point from a pair of
oscillator runs 15 mV either side of it, with the band plates settled, in
place of the chord between tuning points 0.175 V apart. The next table gives
it with the chord that it replaced and the bandwidth that the model finds on
it, with the margin to the nearer end of 3 to 6 MHz. The gains come from the
oscillator's schematic in the model testbench of this run, and the bandwidths
from the model.

| corner, mode | band, lock voltage (V) | gain at the lock point (MHz/V) | chord (MHz/V) | bandwidth (MHz) | margin |
|---|---|---|---|---|---|
| tt, 960 MHz | 6, 0.6354 | 600.1 | 532.7 | 4.655 | 22.4% |
| tt, 720 MHz | 3, 0.7435 | 486.8 | 484.1 | 5.070 | 15.5% |
| ss_hot, 960 MHz | 7, 0.8697 | 433.7 | 409.3 | 3.245 | 8.2% |
| ss_hot, 720 MHz | 6, 0.5806 | 378.9 | 377.0 | 3.813 | 27.1% |
| ff_cold, 960 MHz | 3, 0.7444 | 704.0 | 701.3 | 5.936 | 1.1% |
| ff_cold, 720 MHz | 0, 0.6214 | 503.3 | 448.1 | 5.634 | 6.1% |

The model takes the detector gain from the block measurement's charge against
skew (54.6, 45.2 and 68.9 uA at tt, ss_hot and ff_cold), and R1 was shortened
to keep the bandwidth inside 3 to 6 MHz on it (hebedge design failures, note
7.8). It takes each restart's edge 0 and release from the block measurement's
12-phase restart sweep. Both ends of the bandwidth come from the 960 MHz
mode. On the gain at the lock point the low end at ss_hot has 8.2% of margin
(1.8% on the chord in the run of commit 617dc1f), and the high end at ff_cold
1.1% (1.6% before), because the tuning points are now read from 10 to 20 ns
of each run, where the ring has settled, which moved the curves by 0.1 to
0.2% and the ff_cold lock point with them. Both stay inside 3 to 6 MHz, so the
loop was not retuned. The spur's
worst case is at ff_cold, 960 MHz and 0.64 Vpp. The trim_ends row counts the
codes left below the lowest and above the highest code of the model's 48
calibrations at each corner. The least, 5 codes, is at the -A/2 trim's high
end at ff_cold (0.64 Vpp), and 6 at its low end at ss_hot. In the run of
commit 0136d0d the self-test missed at ff_cold, because the model's search
for its worst case met a calibration that never ended. Calibration now ends
after eight passes, in the RTL and the model (note 9.9), and in this run the
self-test gave no wrong verdict at any corner. The stretch rows of the spur
at tt and ff_cold and of the random jitter at tt and ss_hot are missed
(bold), and gate nothing. In this run's estimate the ring devices gave 35 to
57% of the jitter and the VCO's current reference 37 to 63%, while
comparators, pump and R1 gave under 3% each. The band plates' off gate
(voff) is now a source of its own and gave 1.4% at tt and 2.8% at ss_hot in
the 960 MHz mode (about 0.9 and 1.2 ps rms), 0.2% at ff_cold, and none at
ff_cold in the 720 MHz mode, whose band 0 puts no plate on voff. The plots of
phase noise by source (doc/plots/phase_noise_*.png) were drawn by
tools/noise_plot.py from the model testbench of this run.

The trim spare is taken at the codes that balance each +-A/2 comparator's
two REFM rises on transistors (hebedge design failures, note 5.13), with a
10 mV offset against the trim at each end. The spare at each end, from the
model testbench of this run on the extracted comparator and combiner, is
given in the next table, in millivolts.

| corner | +A/2 low end | +A/2 high end | -A/2 low end | -A/2 high end |
|---|---|---|---|---|
| tt | 16.00 | 21.23 | 20.64 | 16.73 |
| ss_hot | 20.91 | 12.42 | 3.67 | 25.37 |
| ff_cold | 11.00 | 32.11 | 41.70 | 4.02 |

The -A/2 trim keeps the least, 3.67 mV at its low end (ss_hot, 0.96 Vpp) and
4.02 mV at its high end (ff_cold, 0.64 Vpp), and its need spans 101 codes
over the corners against 86 for the +A/2 trim, so its tap cannot give it more
at both ends.

The control logic rows are listed in the next table (logic testbench on the
RTL and flow testbench on the routed logic, no process corner of the
transistors; the flow times the slow and fast corners of the standard cells).

| row | figure | limit | from | result |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 | RTL | 0 |
| logic_reset | logic.reset_unknowns | 0 | RTL | 0 |
| logic_latches | logic.latches | 0 | RTL | 0 |
| logic_arm_timing | logic.arm_timing_errors | 0 | RTL | 0 |
| logic_violations | flow.violations | 0 | routed layout | 0 |
| logic_setup, slow and fast | flow.setup_slack_ns | >= 0 ns | routed layout | 0.164, 0.533 |
| logic_hold, slow and fast | flow.hold_slack_ns | >= 0 ns | routed layout | 0.343, 0.086 |
| logic_routed_reset | flow.reset_unknowns | 0 | routed netlist | 0 |

The logic testbench ran its 26 cases without a failed check, no release of
the model's chip came with pfd_arm raised late or moved, and every restart
found the PFD closed at its capture and opened it at the divider's release.

The loop rows are listed in the next table (chip, noiseless transients). The
frequency, phase and model-agreement rows come from the settling run (1.5 us
at a 30 ps largest step, oscillator and divider behavioural and fitted at the
corner, every other block transistors). The jitter and power rows come from
ten reference cycles on transistors alone, started in lock, whose window
opens two reference cycles after release.

| row | figure | limit | from | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| lock_typical_frequency | loop.freq_error_ppm | <= 100 ppm | chip | 1.2 | | |
| lock_typical_phase | loop.phase_error_ps | <= 100 ps | chip | 33.4 | | |
| lock_frequency | loop.freq_error_ppm | <= 100 ppm | chip | 1.2 | 3.1 | 6.7 |
| lock_phase | loop.phase_error_ps | <= 100 ps | chip | 33.4 | 44.8 | 21.1 |
| deterministic_jitter | loop.dj_pp_ps | <= 15 ps | chip | 4.24 | 7.85 | 4.73 |
| power | loop.power_mw | <= 20 mW | chip | 6.47 | | |
| model_agreement | loop.step_error_pct | <= 20 % | chip and model | 8.0 | 8.7 | 4.9 |

The next table gives what else the loop testbench printed at each corner.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock voltage of the model (V) | 6, 0.6354 | 7, 0.8697 | 3, 0.7444 |
| oscillator alone there, plates settled (MHz) | 960.3 | 960.5 | 960.1 |
| start run: control voltage (V), frequency (MHz) | 0.6348, 958.476 | 0.8685, 958.067 | 0.7443, 958.956 |
| start run: ring1 started at (V), restart capture before the VCO rise (cycles) | 0, 0.297 | 1.71, 0.651 (0.173 with ring1 low) | 0, 0.406 |
| trims zero, +A/2, -A/2 of the model's calibration | 64, 61, 65 | 60, 68, 53 | 64, 54, 81 |
| trims after calibration on the start run's thresholds | 64, 63, 67 | 61, 70, 55 | 66, 56, 77 |
| error left by the divider restart, start run (ps) | -572 | -220 | -487 |
| divider's release after the restart's REF0 rise, predicted by the start run and own in the run on transistors alone (ns) | 0.862, 0.839 | 1.461, 1.357 | 0.837, 0.813 |
| offset of the divider's own release from the predicted instant, run on transistors alone (ps) | -43.6 | -64.4 | -30.8 |
| DIV rise of the transistor divider, 10 to 90% (ps) | 67.2 | 82.5 | 58.3 |
| change between the last two ten-cycle windows, settling run (ps) | 3.9 | 7.2 | 3.8 |
| settled start of the trim DAC outputs zero, +A/2, -A/2, settling run's end less the start run's estimate (mV) | +0.131, +0.147, +0.108 | +0.150, +0.125, +0.194 | -0.008, +0.038, +0.116 |
| step seen by the transistors (ps) | 184.8 | 183.8 | 197.2 |
| largest static difference, model against transistors (ps) | 15.09 | 14.45 | 9.01 |
| IDX faults, wrong sampler signs, wrong pump signs, both runs | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| start and end control voltage of the transistor run (V) | 0.6374, 0.6374 | 0.8730, 0.8728 | 0.7457, 0.7458 |
| control voltage change across the window (mV) | -0.042 | -0.176 | +0.017 |
| trim DAC output change across the window, zero, +A/2, -A/2 (mV) | -0.227, -0.021, +0.123 | -0.169, -0.246, +0.141 | -0.209, +0.019, -0.124 |
| frequency error, first and last half of the window (ppm) | +5.8, -0.2 | +17.4, -8.2 | +4.6, +5.0 |
| jitter of the window's last half (ps) | 4.26 | 3.60 | 4.80 |
| supply power of the transistor run (mW) | 6.47 | 6.13 | 7.25 |

The loop settles from the 0.2 ns step on the right pattern at every corner,
and its response follows the model's within 9% of the step. The settling
run's divider stand-in opens the PFD at the instant that the start run
predicts from the restart sweep. In the run on transistors alone the divider
opened it itself, 31 to 64 ps before that prediction, in the short
gap after edge 0 (section 4). The reference shift that takes out the restart
error is ramped in between edge 0 and edge 1. The run on transistors alone
starts in lock. Its control voltage moves by 0.176 mV or less across the
window, its frequency error stays within 18 ppm, and no trim DAC output moves
by more than 0.246 mV. The settling run's end differs from the start run's
estimate of each trim DAC output by 0.194 mV or less. At ss_hot the start run
captured the restart 0.173 of a VCO cycle from an edge with ring1 low, so it
was repeated with ring1 high (note 9.8). The deterministic jitter that
remains is the pattern's own static error, each edge index's mean error after
calibration. The lock plots (doc/plots/lock_*.png) and the tuning plot were
drawn by tools/plots.py from the settling waveforms and the osc testbench of
the run of commit b5e83c0, on schematics, and were not redrawn from this run.

The 720 MHz mode was locked on transistors by `make lock-720`, which runs the
loop testbench in mode 0 at tt. It ran once on the clean clone of commit
617dc1f, before the oscillator gain was taken at the lock point, on the same
machine, and ended with exit 0 (the testbench printed mode 0 and 720.0 MHz).
It was not run again on commit 6f8eb75, 90898a7 or 12962ca. Its figures are given in the
next table (chip, noiseless transients, as at 960 MHz).

| figure | 720 MHz, tt |
|---|---|
| band, lock voltage of the model (V) | 3, 0.743 |
| lock_frequency, lock_phase, settling run | 3.4 ppm, 32.7 ps |
| deterministic_jitter, run on transistors alone (ps) | 3.30 |
| power, run on transistors alone (mW) | 6.12 |
| model_agreement (%) | 8.9 |
| frequency and phase error, run on transistors alone | 1.0 ppm, 29.0 ps |
| error left by the divider restart, start run (ps) | -588 |
| restart capture before the VCO rise, start run (cycles) | 0.465 |
| PFD release after the restart's REF0 rise, start run's prediction and the divider's own (ns) | 2.197, 2.196 |
| IDX faults, wrong sampler signs, wrong pump signs, both runs | 0, 0, 0 |
| trim DAC output change across the window, zero, +A/2, -A/2 (mV) | -0.226, -0.021, +0.122 |

Every row held in this mode has the same limit as at 960 MHz, and each was
met. The testbench took 3.4 CPU-minutes for the block measurement, 9.1 for
the settling run and 6.5 for the run on transistors alone.

## 2. Run time

The minutes of each testbench in the CI job of commit 12962ca are given in the
next table, as the span of its run folder's files while up to eight
testbenches ran at once on the machine's 8 cores. Each simulation runs one
thread, so the span is close to its CPU time, with some waiting for a core in
it. The flow runs on two threads, and its CPU time is given beside its span.
The DRC, LVS and extraction figure is the sum of the three checks' seconds in
the front end's report.

| configuration | testbench | tt | ss_hot | ff_cold | samples | all corners |
|---|---|---|---|---|---|---|
| frontend | comparator | 0.5 | 0.4 | 1.0 | | 1.9 |
| frontend | combiner | 0.3 | 0.3 | 0.3 | | 0.9 |
| frontend | DRC, LVS and extraction of both cells | | | | | 0.2 |
| frontend | fault layout_dummy_leg_shorted | | | | | 0.1 |
| hebedge | comparator | 0.4 | 0.5 | 1.2 | 0.1 each (20 at tt) | 2.1, and 2.0 for the samples |
| hebedge | delay | 2.8 | 3.1 | 3.9 | | 9.8 |
| hebedge | osc | 1.5 | 1.9 | 1.6 | | 5.0 |
| hebedge | divider | 3.4 | 3.2 | 3.9 | | 10.5 |
| hebedge | restart (ss_hot with the metastable case) | 8.6 | 15.2 | 10.2 | | 34.0 |
| hebedge | cp | 1.5 | 1.5 | 1.6 | | 4.6 |
| hebedge | bbflops | 1.4 | 1.4 | 1.8 | | 4.6 |
| hebedge | startup | 0.4 | 0.4 | 0.4 | | 1.2 |
| hebedge | model | 20.6 | 19.9 | 30.3 | | 70.8 |
| hebedge | loop | 54.4 | 54.7 | 57.2 | | 166.3 |
| hebedge | logic (no corner) | 1.6 | | | | 1.6 |
| hebedge | flow (no corner; 21.8 minutes on two threads, 33.7 CPU-minutes) | 33.7 | | | | 33.7 |
| hebedge | fault comparator_bits_2_3_crossed, comparator | 0.3 | | | | 0.3 |
| hebedge | fault logic_low_edges_swapped, logic | 2.0 | | | | 2.0 |
| hebedge | fault logic_arm_at_capture, logic | 1.0 | | | | 1.0 |
| hebedge | fault loopfilter_r1_half_length, model | 13.3 | | | | 13.3 |

The whole CI job (the virtual environment's set-up, 694 unit tests, the
layouts and both sign-off configurations) took 76 minutes 17 seconds of wall
time and 353.6 CPU-minutes (349.9 user, 3.7 system), on an 8-core machine with
nothing else running. It ran on a clean clone with an empty HOME and with the
distribution's python3 (Debian's 3.13) first on the path. That is over the 200
CPU-minutes that a 2-core machine allows within the CI's 120 minutes, and the
budget is not shown by this job. The restart testbench grew by 6.9 minutes
over the CI job of commit 90898a7 on the same machine, for the reference
path's deck at every corner and the bisection of the metastable capture at
ss_hot. Every other testbench ran as fast as in that job or faster (the loop
testbench 166.3 against 191.8 minutes), and that job had itself run the
testbenches 2.0 to 3.2 times slower than the machine of the CI job of commit
6f8eb75, which took 147.3 CPU-minutes: there the restart testbench took 3.25,
3.01 and 3.27 minutes against 7.71, 15.13 and 10.11 here (as the testbench
printed them), and the model testbench 8.71, 8.37 and 12.33 against 18.83,
17.97 and 28.24. No run on that machine measured this change, so whether the
whole run keeps within 200 CPU-minutes there is not known.

Earlier runs, for comparison: the CI job of commit a4c763e took 34 minutes 5
seconds and 131.5 CPU-minutes, and that of commit 6f8eb75 39 minutes 47
seconds and 147.3 CPU-minutes, on the machine of those sessions with nothing
else running. The run of commit f14dcbe took 122.7 CPU-minutes and that of
commit 0136d0d 137.5. The same testbenches on schematics took 197.2
CPU-minutes in the run of commit b5e83c0 and 157.3 in that of commit 38e36fb,
on a slower or busier machine, and the run of commit 58354ec had taken 229.1
(hebedge design failures, note 1.17).

## 3. Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this
workplace (ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout, the SKY130
PDK under `$PDK_ROOT`, and `signoff`; Verilator for ngspice's `vlnggen` only for the bring-up
stand-ins of `--behavioural`, which CI does not run).

| command | what it does |
|---|---|
| `make lock` | sets up the virtual environment, draws the layouts, runs the loop testbench at the typical corner and draws the plots in doc/plots |
| `make test` | sets up the virtual environment, runs the unit tests, draws the layouts and then runs `signoff run` on signoff/frontend.toml and signoff/hebedge.toml |

The set-up (`make setup`, which both commands run first) makes a virtual
environment in build/venv with the first python3 on the path and installs
requirements.txt into it. After that every target and every command
testbench runs the environment's interpreter, build/venv/bin/python. The
set-up therefore works with either interpreter first on the path,
the distribution's own (Debian's 3.13, whose pip refuses to install outside an
environment) or pyenv's 3.11. Debian's interpreter needs its venv package
(python3.13-venv) to make the environment and its shared library
(libpython3.13), which cocotb loads into Icarus. A second `make setup` leaves
a finished environment as it is, and `make clean` removes it with the rest of
build/.

`make lock` takes about 35 CPU-minutes. It prints one line a row, such as
`row deterministic_jitter, met on the schematic: 4.32 ps (at most 15) at tt`,
and a row that misses reads `missed` in place of `met`. The plots are drawn
in either case, and the target then ends with the testbench's exit status,
which is not zero when a row misses or a run fails. A run that fails before
the settling run leaves no lock waveforms, so only the tuning plot is drawn.

`signoff` is the sign-off tool that the project needs, and it must be on the
path. Its last line is the verdict, and only SIGNOFF PASS is signed off. The
front end's configuration runs first, and the loop's configuration runs
whatever its verdict, so that `make test` fails if either fails. While
rows of the specification are open the verdict is SIGNOFF OPEN, and every
open row and unbuilt part stands in signoff/pending with its best figure and
reason. `make crossings` runs each block's shortest testbench at the
crossings of the specification's ranges (ss at -40 C, ff at 125 C with
1.71 V) and writes doc/crossings.rst. After `make lock`, `make fine-step`
repeats its start run and its run on transistors alone at a 5 ps maximum step
(about 60 CPU-minutes). `make lock-720` runs the loop testbench once in the
720 MHz mode at tt (HEBEDGE_MODE=0) into build/lock-720, and the testbench
prints the mode and output frequency that it ran (mode, output_mhz).
`make flow` runs the control logic through the stock OpenROAD flow into
build/flow (flow/run.py, the same script as the testbench flow) and
`make flow-plot` then draws doc/plots/layout_hebedge_logic.png from its GDS.
`make logic-faults` runs the logic testbench on each deliberate test bug of
the logic (about 8 CPU-minutes, section 7). `make logic-parameters
RUN=<folder> SOURCE="<run>"` writes the logic testbench's typical parameters
from a model testbench run at tt and names the run in the file. None of them
is part of CI.

## 4. Blocks

Each block is one hand-written SPICE subcircuit in spice/, with the reason for
every size beside the device. The table lists them with their ports.

| block | file | ports |
|---|---|---|
| reference bias | spice/refbias.sp | refin in_zero in_high in_low vcm bias_high bias_low rail_lo rail_hi tap1 tap0 vpreset vref_cp vdd vss |
| comparator (three) | spice/comparator.sp | in rail_lo rail_hi t6..t0 ibias out vdd vss |
| bias | spice/bias.sp | ib0 ib1 ib2 vdd vss |
| edge combiner | spice/edge_combiner.sp | cz ch cl refm ref0 vdd vss |
| phase detector | spice/pfd.sp | ref div en up upb dn dnb vdd vss |
| charge pump | spice/chargepump.sp | up upb dn dnb vref_cp icp1 icp0 preset vpreset vctrl vdd vss |
| loop filter | spice/loopfilter.sp | vctrl vss |
| VCO | spice/vco.sp | vctrl b2 b1 b0 out vdd vss |
| divider | spice/divider.sp | clk mode sync ref0 rstb pfd_arm div i0..i5 fbclk pfd_en vdd vss |
| samplers | spice/bbflops.sp | refm div i0..i5 bb0..bb5 vdd vss |
| output driver | spice/outdrv.sp | in clkout vdd vss |
| top level | spice/hebedge.sp | see below |

The top level carries estimated wire loads between the blocks. The drawn
comparator and edge combiner carry none inside, because every simulation
takes them as extracted (section 5). The ports of the top level are listed in
the next table.

| port | direction | function |
|---|---|---|
| refin | in | 20 MHz sine, 0.8 Vpp, from a 50 ohm source |
| clkout | out | 960 or 720 MHz clock into 300 fF |
| mode | in | 1 for 960 MHz, 0 for 720 MHz |
| sync, rstb | in | one-shot pattern restart at the next REF0 rise; divider reset (low) |
| pfd_arm | in | static level from the logic (REF0 domain). While it is high the divider opens the PFD after the next restart, and the PFD closes at once when it falls |
| band2..band0 | in | VCO band, 0 slowest |
| tz6..tz0, th6..th0, tl6..tl0 | in | trims of the zero, +A/2 and -A/2 comparators, 64 nominal, a higher code a higher threshold |
| icp1, icp0 | in | charge-pump current, 25 uA a step from 25 uA (1 is nominal) |
| preset, tap1, tap0 | in | hold the control voltage at one of four preset taps |
| ref0, fbclk | out | squared reference and pattern clock (high while IDX is 0, and over the restart window, changing only on VCO rises), both 20 MHz, for the control logic |
| high_o, low_o | out | +-A/2 comparator outputs, for loss-of-reference detection |
| bb0..bb5 | out | sampler signs, 1 where the divider edge came first |
| vdd, vss | supply | 1.8 V +-5% |

The four preset taps sit at 75, 85, 96 and 114 of the ladder's 224 units
(0.603, 0.683, 0.771 and 0.916 V at 1.8 V). Band search holds tap 1, and a
count below 238, 248 or 264 picks tap 3, 2 or 1, otherwise tap 0.

The divider restarts its pattern at the first REF0 rise after sync and then
opens the PFD. The nodes that do this are listed in the next table.

| node | made by | function |
|---|---|---|
| arm | kit flop on REF0, D = sync | restart request |
| cap | kit flop sky130_fd_sc_hd__dfrbp_1 on the VCO clock, D = arm | the one capture of the request |
| window | gate, cap & !seen1 | restart window, from the capture to the clock that seen1 takes it |
| seen1 | TSPC flop on the VCO clock, D = (seen1 \| window) & cap | the capture as the window gives it, one clock later |
| late | TSPC flop, D = mode & seen1 | one clock after seen1, mode 1 only |
| hold | gate, !alive \| cap & !late & !(!mode & seen1) | forces the prescaler and ring to the state of the first edge |
| fbclk | TSPC flop on the VCO clock, D = (index 0 \| window) & alive | pattern clock for the logic |
| released | TSPC flop on the VCO clock, D = (released \| window) & pfd_arm | release latch |
| pfd_en | gate and three inverters, (released \| window) & pfd_arm | enable of the PFD |

Only cap samples the request, and its output alone feeds hold and the
window, so every REF0 phase gives one whole restart. The static kit flop is
used because it resolves within a VCO cycle where a TSPC stage may not. A
REF0 rise too close to a VCO rise is captured one clock later. seen1, the
FBCLK flop and the release latch take the window through AOI21 gates of one
size, and hold ends on seen1 (mode 0) or on late (mode 1). A capture that
resolves too late for the next clock therefore moves the window, FBCLK, the
latch and the end of hold together by one clock. FBCLK changes only on VCO
rises, so no FBCLK pulse is shorter than a VCO period.

The PFD opens as the window rises, a flop delay and four gates after the
capturing clock, while pfd_arm is high. released takes the window at the
next clock and keeps the PFD open. The PFD closes at once when pfd_arm falls,
and released clears a clock later. The release must fall after REFM edge 0,
which comes with REF0, and before REFM edge 1 of a first lock. That edge
comes earliest at the reset trim codes, 0.96 Vpp and the +A/2 comparator's
threshold error at its 10 mV bound towards vcm: 3.04 ns after REF0 at ss_hot
(1.71 V) against T/12 = 4.17 ns. Over a VCO period of capture phase the
release spans one VCO period, so the 720 MHz mode leaves 0.86 ns of slack
for the delays' spread over the corners. The logic raises pfd_arm a whole
REF0 period before the captured REF0 rise, so no timing path runs from the
logic into the release instant.

## 5. Layout

The comparator and the edge combiner are drawn by one klayout.db script each
(layout/comparator.py and layout/edge_combiner.py, run by `make layout`),
which places the schematic's devices and draws their wires on the kit's
layers at chosen coordinates. The GDS is remade by every run and is not kept
in the repository. Both configurations simulate the two cells as Magic
extracts them (capacitance only), and the front end's configuration
(signoff/frontend.toml) holds their DRC in the kit's KLayout deck and Magic's
full rules, their netgen LVS and the rows of the drawn cells. The next table
gives what that configuration printed in the sign-off run of commit
f14dcbe.

| cell | size (um) | area (um2) | wiring capacitance (fF) | devices matched in LVS |
|---|---|---|---|---|
| comparator | 53.3 x 225.0 | 11990 | 461.6 | 81 |
| edge_combiner | 23.8 x 11.7 | 278 | 58.6 | 66 |

Most of the comparator is its trim DAC: 24 res_high_po bars of 180 um side
by side at a 2.2 um pitch in ladder order, with a dummy bar at each end whose
ends are tied to vss so that LVS drops it. The 30 x 30 um threshold MIM lies
over the bars, and its vss bottom plate shields them. The seven leg switch
banks, each beside its trim bit inverter, sit in one row above the bars, with
rail_hi and rail_lo along them on met2, and the core sits above the banks.
The input pair is drawn as 18 fingers of 7.5 um in a common-centroid order
(dummy, A A B B B B A A A A B B B B A A, dummy) in its deep n-well, inside
the n-well ring that guards it, with tail taps on both sides. The load,
keeper and mirror pairs are each drawn side by side on one diffusion, and
outn and outp run side by side on met2 to the loads. Of the extracted wiring,
84 fF lies on the threshold node (the MIM's lead, beside its 1.85 pF), and
17.2 and 17.6 fF on outn and outp. The level above reaches the trim bits,
ibias, in and out on met1 pads inside the cell.

The edge combiner draws one slice (a PMOS row over an NMOS row) once and
places it three times, mirrored so that the three XNOR outputs meet the NAND
in the middle. Each pulse net carries 2.5 to 2.8 fF, and the slices' inner
nets agree within 0.01 fF.

The pictures (doc/plots/layout_comparator.png and
doc/plots/layout_edge_combiner.png) are drawn from the GDS by
tools/layout_plot.py (`make layout-plots`).

![comparator](doc/plots/layout_comparator.png)
![edge combiner](doc/plots/layout_edge_combiner.png)

## 6. Control logic

The control logic (rtl/, top module `hebedge_logic`) is synthesisable
SystemVerilog clocked by REF0. It presets the band, trims and control voltage
with the PFD off, searches the band by counting pattern completions over 256
reference cycles in an FBCLK-domain counter (Gray-coded into the REF0 domain)
and takes the band whose count is nearest 256. The preset tap is chosen from
the same count, the preset is held for 64 reference cycles, and one pattern
restart aligns the divider to REF0 before release. The sequencer raises
pfd_arm together with sync, a whole REF0 period before the REF0 rise that the
divider captures, and the divider opens the PFD one VCO clock after that
capture (section 4). pfd_arm is therefore a static level at the release. The
model and the loop testbench release at the divider's instant. Alignment is
checked at every REF0 rise from 32 cycles after each release or restart,
because FBCLK must read high there (IDX 0). Lock is
declared when the count matches and the pattern is aligned. Calibration then
runs in lock and ends, in passes that repeat until one moves no code or
eight have run (so that a code moving between two neighbours on every pass
ends on one of them, hebedge design failures, note 9.9), and the
self-test monitors the frequency over 1024 reference cycles. The codes are
then held, so a later change of supply, temperature or reference amplitude is
not followed. A 5% supply change, or a move from 27 C to -40 or 125 C, after
calibration takes the spur above the specification's -35 dBc until the
sequence is rerun (CONTROL bit 5). The monitor runs
again in each lock, and the verdict is cleared whenever lock is taken or lost,
so PASS is never read without LOCK. A loop that gives up after three failed
restarts is restarted once more with pfd_arm raised, because the divider opens
the PFD only at a restart, and gets a verdict from its monitor window, which
stands until the next lock. The trim-limit flag is raised by a calibration
that asks past code 0 or 127 or ends on either.

Loss of reference is taken from the +-A/2 comparators, which the FBCLK domain
watches through their own Gray counters, since noise can keep the zero
comparator toggling. It holds the preset with the PFD off until the reference
returns, and the relock keeps the calibrated codes. The detector resets to the
lost state and only a toggle clears it, and the divider reset is released
with rst_n rather than by a REF0 edge, so a reference missing from power-up
is flagged while FBCLK runs from the VCO. A watchdog in the REF0
domain catches a stalled divider, and three failed restarts or a count error
above 2% send the sequencer back to band search.

The ports of the logic are listed in the next table.

| port | direction | function |
|---|---|---|
| ref0 | in | squared reference, the 20 MHz clock of the logic |
| fbclk | in | pattern clock, high while IDX is 0 and over the divider's restart window, changing only on VCO rises |
| high, low | in | +-A/2 comparator outputs, for loss of reference |
| bb[5:0] | in | sampler signs, 1 where the divider edge came first |
| rst_n | in | asynchronous reset, active low |
| sck, csn, mosi | in | SPI |
| miso | out | SPI |
| mode | out | 1 for 960 MHz |
| sync | out | one REF0 cycle, the pattern restarts at the next REF0 rise |
| rstb | out | divider reset, low while rst_n is low and for 4 REF0 cycles at each sequence start |
| pfd_arm | out | static arm of the divider's PFD release, raised with sync, cleared by a reset, a slip or the end of the give-up monitor |
| band[2:0], tap[1:0], preset | out | VCO band, preset tap, control voltage held at the tap |
| trim_zero, trim_high, trim_low [6:0] | out | comparator trims, 64 nominal |
| icp[1:0] | out | pump current code |
| lock, ref_lost | out | status (ref_lost is set from reset until the +-A/2 comparators toggle) |

Registers are reached over SPI mode 0 in 16-bit frames, MSB first: bit 15
selects a write, bits 14 to 8 hold the address and bits 7 to 0 the data. MISO
changes on SCK falls and is low while CSN is high. Start registers take effect
at the next sequence (reset, mode change or rerun). The register map is given
in the next table.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | rw | 1 | mode, 1 for 960 MHz; a change runs the sequence again |
| | | 2:1 | rw | 01 | pump current code |
| | | 3 | rw | 1 | band search at start-up; 0 takes band and tap from START_CODES |
| | | 4 | rw | 1 | calibration in lock |
| | | 5 | w | 0 | 1 runs the sequence again (reads 0) |
| 0x01 | START_CODES | 2:0, 5:4 | rw | 4, 1 | start band and preset tap |
| 0x02 to 0x04 | START_ZERO, START_HIGH, START_LOW | 6:0 | rw | 64 | start trims |
| 0x08 | STATUS | 7:0 | r | 0x02 | lock, ref_lost, self-test done, pass, fail, trim limit, frequency flag, calibrated (bits 0 to 7). Bits 2, 3, 4 and 6 are the verdict of the present lock or of the last give-up |
| 0x09 | CODES | 2:0, 5:4, 7 | r | 0x94 | working band, tap and mode |
| 0x0A to 0x0C | TRIM_ZERO, TRIM_HIGH, TRIM_LOW | 6:0 | r | 64 | working trims |
| 0x0D | SEQUENCE | 3:0, 5:4 | r | 0 | sequencer state, failed restarts |

Band search takes 8 x 264 REF0 cycles, lock is declared 32 + 256 cycles after
release, each calibration window takes 259 cycles and the self-test monitor
1024.

The logic has five clocks (REF0, FBCLK, the +-A/2 comparator outputs high and
low, and SCK). Each releases rst_n through a two-flop reset synchroniser of
its own, so a reset is asserted at once and released on a clock edge of the
domain it resets. The comparator clocks stop with the reference, so their
counters stay reset until the reference returns. A written setting reaches
REF0 four REF0 cycles after the sixteenth SCK rise of its frame. The SDC
(flow/constraint.sdc) declares the clocks in the next table.

| clock | port | period (ns) | reason for the period |
|---|---|---|---|
| ref0 | ref0 | 50 | the 20 MHz reference |
| fbclk | fbclk | 15 | one pattern at the VCO's clamp in its fastest band (1.9 GHz at ff_cold, 19 ns in the 720 MHz pattern), with margin |
| high, low | high, low | 50 | the +-A/2 comparators, one rise a reference cycle |
| sck | sck | 100 | SPI at up to 10 MHz |

Every clock carries 0.1 ns of uncertainty and a 0.2 ns transition, every
cell and wire delay is derated by 5% (late paths 1.05, early paths 0.95), and
the internal resets are timed for recovery and removal in their own domains.
The crossings, the scheme of each and the constraint that covers it are
listed in the next table. No crossing is covered by an asynchronous clock
group.

| from | to | signals | scheme | constraint |
|---|---|---|---|---|
| rst_n | every clock, and rstb | reset | asserted at once, released by the domain's reset synchroniser | false path from rst_n |
| FBCLK | REF0 | ref_lost | asserts the REF0 core reset at once, released by its synchroniser | false path from fbclk into the core reset synchroniser |
| csn | SCK | frame reset of the shift register and MISO | released by the master half an SCK period before the first rise, with SCK idle low | input delay against the SCK fall (recovery timed), false hold path (no edge to remove against) |
| REF0 | VCO (divider) | pfd_arm | static level into the divider's release latch, settled a whole REF0 period before the captured REF0 rise | max delay of half a REF0 period to the port |
| FBCLK | REF0 | pattern completions (12 bits, Gray) | two-flop synchroniser a bit | max delay of one FBCLK period (15 ns) without clock latency, false hold path |
| FBCLK | REF0 | fbclk level | two-flop synchroniser, sampled inside FBCLK's high pulse in lock | timed as data from REF0 (next table) |
| high, low | FBCLK | comparator counts (3 bits each, Gray) | two-flop synchroniser a bit | max delay of one FBCLK period without clock latency, false hold path |
| REF0, FBCLK | SCK | status bits, working codes, trims and state | two-flop synchroniser a bit, each bit from a flop (status registered in REF0, ref_lost from FBCLK) | false path to the first stage |
| SCK | REF0 | settings (mode, icp, enables, rerun, start codes and trims, 32 bits) | word held by the SCK side for at least a frame, taken when two resolved REF0 samples agree | max delay of 45 ns (under one REF0 period) without clock latency, false hold path |

Synthesis merges the top bit of each Gray count with the top bit of its
binary count, so the Gray crossings name their source by its clock rather
than by its registers (hebedge design failures, note 10.2).

The paths between the logic and the transistors have the budgets in the next
table, each held by the SDC. Times are taken from REF0's rise at the logic's
ref0 port.

| path | budget | SDC |
|---|---|---|
| bb[2:0] from the samplers, taken on REF0's fall | settled 22.5 ns after the rise: edge 2 comes at 21.7 ns at the latest (reset trims, 0.96 Vpp, 3-sigma offset) and the sampler adds up to 0.8 ns | input delay 22.5 ns max, 0 min |
| bb[5:3], taken on the next rise | settled 47.5 ns after the rise (edge 5 at 46.7 ns at the latest) and not before the fall at 25 ns | input delay 47.5 ns max, 25 ns min |
| fbclk level into the alignment check | FBCLK high from 0.5 ns before to 2.0 ns after the rise in lock | input delay 49.5 ns max (from the rise before), 2.0 ns min |
| sync and rstb into the divider's REF0 flop | settled within half a REF0 period, and not before 0.3 ns past the launching rise (that flop's hold and removal, and the REF0 wire between them) | max delay 25 ns, min delay 0.3 ns |
| pfd_arm | settled within half a REF0 period, a level at the release | max delay 25 ns |
| preset | off 2.8 ns after the rise, 0.5 ns before the first pump pulse of a restart (REFM edge 1 at 3.3 ns at the earliest) | max delay 2.8 ns |
| mode, band, tap, trims, icp, lock, ref_lost | static levels, settled within half a REF0 period | max delay 25 ns |
| mosi, csn | the master drives them within 5 ns of an SCK fall | input delay against the SCK fall, 5 ns max, 0 min |
| miso | changes on SCK falls, taken by the master on the rise with 10 ns of set-up | output delay 10 ns against the SCK rise |

The divider's side of the fbclk window is held by two rows of the divider
testbench, fbclk_window_before (FBCLK's rise at least 0.5 ns ahead of DIV
edge 0 in a running pattern) and fbclk_window_after (its fall at least 2.0 ns
after it), in each mode at every corner. In lock DIV edge 0 meets REFM edge
0, which comes with REF0's rise. In the 960 MHz mode FBCLK rises 1.12 to 1.17
ns ahead and falls 3.13 to 3.18 ns after. In the 720 MHz mode the FBCLK flop
takes the index state, which moves on a VCO fall, about half a VCO period
after it changes, and at tt and ss_hot it takes it one clock late, so FBCLK
rises only 0.095 and 0.132 ns ahead of DIV edge 0 (1.47 ns at ff_cold) and,
at ss_hot, falls 4.21 ns after it. The row fbclk_window_before therefore
stands in signoff/pending (hebedge design failures, note 10.4). The
alignment check still reads FBCLK high in that mode because the logic's clock
tree delays its sample by 0.45 to 1.23 ns after REF0 reaches the ref0 port,
but no budget holds that.

The control logic goes through the kit's stock OpenROAD flow (under
$FLOW_HOME, platform sky130hd) by one script, flow/run.py (`make flow`, and
the testbench flow of signoff/hebedge.toml). The script runs the flow's make
with flow/config.mk and then its drc target (KLayout on the final GDS), and
reads its reports: the detailed router's DRC count and antenna count, the
KLayout DRC count, and each corner's worst setup and hold slack, which
flow/corner_slack.tcl writes at the end of the flow's final report on the
extracted parasitics. It then runs the logic testbench's reset test in Icarus
on the flow's final netlist with the kit's cell models (FUNCTIONAL, unit
delay). A missing report, metric or line that does not parse fails the
testbench. The flow repairs the slow corner (ss, 100 C, 1.60 V) and the fast
corner (ff, -40 C, 1.95 V) together, with 0.1 ns of setup and hold margin.
The slow Liberty is the kit's slowest at 1.60 V, below the specification's
1.71 V, and its 100 C is below 125 C. The flow's own `make lvs` is not used.

The figures of the flow in the next table come from the CI job of commit
12962ca (routed layout, both corners in one run of the flow), which printed
the same figures as the CI job of commit 90898a7 and the flow testbench run
alone under `signoff sim` before it.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.164 | 0.533 |
| worst hold slack (ns) | 0.343 | 0.086 |

The detailed router, the antenna check and KLayout's DRC of the final GDS
found no violation, and the reset test on the routed netlist left no output
unknown. The routed logic holds 3984 cells (694 flops, 1040 tap cells, 100
clock buffers and 147 timing repair buffers) in 36651 um2 of cells on a core
of 77722 um2 (282.7 x 282.7 um die), a utilisation of 47.2%. The worst setup
path is preset, 0.164 ns inside its 2.8 ns budget at the slow corner, of
which REF0's clock tree takes 1.23 ns and the flop 1.17 ns. The worst hold
path is a removal check of the REF0 core reset at the fast corner. The
picture (doc/plots/layout_hebedge_logic.png, `make flow-plot`) shows li1 and
metal 1 to 4 of the final GDS.

![routed control logic](doc/plots/layout_hebedge_logic.png)

## 7. Verification

The block testbenches in benches/ run at the corners of the specification
(tt, ss_hot and ff_cold) under `signoff`, on schematics with junction areas
and estimated wire loads, and on the comparator and edge combiner as
extracted from their layouts. The comparator testbench adds 20 fixed-seed
mismatch samples at tt, in which only the mid-code threshold is searched. The
front end's configuration runs the comparator and combiner testbenches (the
same decks) for its rows on the drawn cells, and includes the schematics of
the blocks around them, which the loop's configuration lists as cells.

The restart testbench (`build/venv/bin/python -m hebedge.restart`) runs the
divider alone at every corner, with capacitors as its loads. In each mode it
restarts the pattern at 24 REF0 phases across one VCO period, and the REF0
rise meets the old count at a different place from one restart to the next.
A short deck of the reference path at the corner (operating point at the
reset trim codes, and coupling at 20 MHz) gives the earliest REFM edge 1 of a
first lock, from each comparator input's rest level, threshold and phase at
0.96 Vpp, with the +A/2 threshold moved 10 mV towards vcm (the bound that the
comparator rows hold at 3 sigma) and the two comparators' delays taken as
equal. At ss_hot the testbench also finds the capture's metastable phase in
each mode, by bisection of the REF0 step to 0.01 ps, and runs the whole
restart at either side of it. The capture of a restart is the clock before
the one at which seen1 rises, so a capture that resolves a clock late counts
from the clock that took it. The testbench prints a line a restart and the
figures in the next table, each the total or the worst over both modes.

| row | figure | limit | what it counts |
|---|---|---|---|
| restart_failures | restart.failures | 0 | restarts in which hold is not asserted, seen1 does not follow, DIV edge 1 is missing or more than 200 ps from its place, IDX 1 is low after it, FBCLK has no window pulse one to three clocks after the capture, or a DIV rise comes between the release and edge 1 |
| restart_fbclk_high, restart_fbclk_low | restart.fbclk_high_cycles, restart.fbclk_low_cycles | >= 1 VCO period | FBCLK's shortest high and low pulse |
| restart_releases_missing | restart.releases_missing | 0 | restarts with no pfd_en rise |
| restart_release_margin | restart.release_margin_ns | >= 0.5 ns | release to the earlier of DIV edge 1 and the earliest REFM edge 1 of a first lock (restart.edge1_earliest_ns after REF0) |
| restart_after_edge0 | restart.release_after_edge0_ns | >= 0.5 ns | REF0 rise (edge 0) to the release |

The model and loop testbenches are one script (`build/venv/bin/python -m hebedge.loopbench
model` and `... loop`) with every leaf block in `cell`. Each first measures
its corner's blocks in short decks (hebedge/blocks.py): tuning curves of all
eight bands with the band capacitor plates settled (three passes from the
supply at a band's first control voltage, then one pass from the levels of the
point before), each read from 10 to 20 ns of its run, then a pair of points
15 mV either side of each mode's lock voltage in its band, which replaces the
curve's points within 30 mV so that the model's oscillator gain at the lock
point is the pair's slope (one more pair is run if the lock point leaves it),
pump currents at 0.6, 0.85 and 1.1 V, the loop filter, the
taps, coupling gains, comparator thresholds, trim steps, rise and fall delays
and mismatch sigma, the net pump charge of an edge pair over seven DIV skews
from -300 to +300 ps (its balance, its slope at the balance and the PFD reset
delay), the sampler offset, and a 12-phase restart sweep in each mode on the
restart testbench's deck, which gives the divider delay and, at each REF0
phase, edge 0 and the release of the restart. The model takes a restart's
timing from the sweep point nearest its phase. It adds the measured charge
beyond its own at each PFD reset and takes the slope as the detector gain of
its linear loop, and it writes every measured parameter to parameters.json in
the run folder. The comparator decks start each trim DAC output at its steady
periodic value, from a two-cycle run and the output's time constant. The model
testbench then finds, on transistors, the trim code at which each +-A/2
comparator's two REFM rises lie a third of a cycle apart, as calibration
leaves them (hebedge/balance.py): the reference path, comparators and
combiner run at 0.64 and 0.96 Vpp at two codes 8 apart about the model's own
calibrated code, and a straight line through the two gaps gives the code. The
trim spare at both ends with a 10 mV offset against the trim (row trim_spare)
and the model's code less the balancing code (row trim_centre_model) come
from it. The testbench then runs the phase-domain model (hebedge/model.py) for bandwidth
and peaking at the lock points that band search picks, the spur after
calibration over 0.64, 0.8 and 0.96 Vpp and all eight sign patterns of 3-sigma
offsets (with the codes left at both ends of every trim), the lock time from
the preset taps, and the control logic's self-test around the model, which
includes the amplitude and offsets whose calibration ends nearest a trim
limit. Its calibration and lock time refuse a loop whose IDX at REF0 is not 0.
Random jitter is an estimate: ring noise from `.noise` at 24 frozen points of
the cycle weighted by the impulse sensitivity function from 24 charge kicks,
the bias devices through the measured sensitivity of frequency to the bias
gates, the band plates' off gate (voff) through its own sensitivity from two
copies of the oscillator with 10 nA into and out of it, comparator, pump and
R1 noise from `.noise`, each shaped by the model's
transfer functions (hebedge/noise.py). The loop testbench calibrates in the
model and then uses the specification's two-run scheme, because a whole-chip
run long enough to settle a 0.2 ns step (1.5 us) costs about 33 CPU-minutes a
corner. A short run of the oscillator alone at the model's band and lock
voltage gives each off band plate's settled start and a first lock voltage. A
three-cycle start run of the whole chip with pfd_arm low, at that voltage,
with ring1 started low, gives each comparator input's charge offset, each trim
DAC output's steady periodic value, the frequency and the error that the
divider restart leaves. Where its restart's REF0 rise falls within 0.2 of a
VCO cycle of either VCO edge, so that a later run might capture it on the next
or the last edge, the start run is repeated with ring1 started high, on plate
starts searched again for that start, which moves the ring's phase at the
restart, and the run on transistors alone starts its ring and plates the same
way. The coupling gains and leads come from the whole chip held in reset
(hebedge design failures, note 9.7). From the same run each comparator's
threshold is read as the model needs it to give that comparator's rise-to-fall
spacing, and the model calibrates again on those thresholds; the later runs
use these codes. Each trim DAC output of the settling run starts at the level
that the start run's samples give, moved by its code change, and the run on
transistors alone starts each, with the capacitor nodes of the reference bias
(VCM, the bias taps, the trim rails and the pump reference), at its level at
the settling run's end, at the reference phase of t = 0. The settling run (1.5 us, 30 ps largest step against 20 ps in the runs with the
transistor ring) has an analog oscillator that integrates the band's measured
tuning curve into its phase and a divider of smooth steps on that phase,
restarting on the rise that the start run's REF0 capture gives, delayed by the
block measurement's divider delay and rising as fast as the start run's DIV,
with a pfd_en that steps at the start run's release instant while pfd_arm is
high, everything else transistors. The later runs raise pfd_arm with sync, so
the divider releases the PFD. The start run is not armed, and its release
instant is taken as the first VCO rise after its restart's REF0 rise plus the
sweep's release delay at that phase. The reference of the later runs is
shifted between edge 0 and edge 1 by the restart error (and, in the settling
run, the 0.2 ns step). The settling run gives the lock rows and is compared
with the model on the same step. The run on transistors alone starts in lock:
its plates settled, its control voltage moved by the start run's frequency
error, and its reference shifted by the restart error less what the new
frequency gains from t = 0 to the release. Its ten-cycle window opens two
reference cycles after release and gives the time interval error of CLKOUT and
the supply power, with the control voltage change and the frequency error of
each half of the window, which show a run still acquiring, and each trim DAC
output's change across the window (`locked_threshold_<name>_change_mv`). Its
own pfd_en rise is held against the start run's release
(locked_release_after_ref0_ns, locked_release_offset_ps), and the run fails if
they differ by more than a quarter of a VCO cycle. Both runs are judged from
IDX at every REF0 rise, the sampler signs, and the sign of every pump
correction (the area of the control voltage after each edge); the settling run
also from the change between the last ten reference cycles and the ten before
them.

The logic testbench (`build/venv/bin/python -m tb.logicbench`) closes the logic around the
model on the typical parameters in tests/cases/logic_parameters.json, which
tools/logic_parameters.py (`make logic-parameters`) wrote from the
parameters.json of the model testbench at tt of commit b5a0f54 (`signoff
sim`, extracted comparator and combiner). It synthesises rtl/ in Yosys,
counts latches, runs the Icarus reset test and closes the RTL around the
model's chip in cocotb: start-up in both modes and with the reference held off
for 20 us from reset, release at +-4% at the worst restart phase, a pattern
shifted by three edges, calibration that cannot succeed, that ends on code
0 or whose code dithers between two neighbours until the pass limit, a first
lock in each mode at 0.96 Vpp from the reset trim codes with the +A/2
threshold 3 sigma towards vcm and the latest release of the sweep, a loop 1%
fast and slow, the verdict of a loop that gives up and then relocks, of a
loop on frequency whose pattern slips until it gives up, and of a passed loop
whose divider stalls, loss and return of the
reference, a stalled divider, windows in lock counted off with the pattern
aligned, a mode change, register access, and settings written so that each
write ends within 1 ns of a REF0 rise, while every synchroniser takes a bit
that changed inside that aperture as its old or new value at random (no word
that was never written may reach REF0). A check of the synthesised netlist
lists every register whose asynchronous reset is released neither by a flop of
its own clock nor by a documented clear (csn on the SPI frame), and every
crossing with logic between its flops, and each line counts as a failure
(unsafe crossings). The model's chip opens its PFD at each restart's release
instant while pfd_arm is high. At every restart that a sync asks for, the
divider must take it, the PFD must be closed from the captured REF0 rise and
it must open in that cycle at the divider's release. At every release it makes, pfd_arm must have
been high since the REF0 rise before the captured one and must not have moved
since. A release that breaks this fails the case and is counted in
logic.arm_timing_errors (row logic_arm_timing, limit 0). The count-error
windows pin both limits of the sequencer. Lock holds at one completion off,
drops at two and five, and the sequence starts again with a band search at
six.

`make logic-faults` runs the logic testbench on a copy of the sources with
each deliberate test bug of the logic in tests/faults applied. Of these,
logic_arm_at_capture is also a sign-off fault (below). The next table gives
the failed checks of each, from a run of `make logic-faults` outside CI on
the logic of commit b5a0f54, with the testbench parameters written from that
commit's model testbench at tt.

| deliberate bug | failed checks | cases that failed |
|---|---|---|
| pfd_arm raised one REF0 cycle later, at the captured REF0 rise (logic_arm_at_capture) | 25 | 25 of 26 cases, every case but reset, each on the arm check |
| count-error tolerance widened from 5 to 50 (logic_count_tolerance_wide) | 6 | count_error_search |
| calibration finishing on the code of larger imbalance (logic_calibration_go_back_inverted) | 16 | startup_960, startup_720, late_reference, calibration_limit, calibration_rail, calibration_dither |
| GIVE_UP without its sync (logic_give_up_without_sync) | 2 | give_up_on_frequency (no restart from the give-up, loop not aligned at the monitor's end) |
| a slip that keeps pfd_arm high (logic_slip_keeps_arm) | 6 | shifted_pattern, loop_fast, loop_slow, relock_after_give_up, give_up_on_frequency, settings_crossing, each with the PFD open at a capture |
| calibration without its pass limit (logic_calibration_without_pass_limit) | 5 | calibration_dither (no end within 7020 cycles) |

The verdict of the GIVE_UP break is the same as the product's, because the
held control voltage is still at lock, so its restart and alignment checks
are what fail.

Five planted faults, each a patch that the sign-off applies to a copy, check
that the checks catch a designer's slip. They are listed in the next table.

| fault | slip | configuration | caught by | result in the CI job of commit 12962ca |
|---|---|---|---|---|
| comparator_bits_2_3_crossed | trim bits 2 and 3 crossed in the comparator's port list | hebedge | trim_dnl_typical | 8.14 LSB at tt |
| loopfilter_r1_half_length | loop-filter resistor R1 drawn at half its length | hebedge | bandwidth_typical | 2.87 MHz at tt |
| logic_low_edges_swapped | the -A/2 comparator's edges swapped in the calibration logic | hebedge | logic_bench | 25 failed checks |
| logic_arm_at_capture | pfd_arm raised at the REF0 rise that the divider captures, not a REF0 period before it | hebedge | logic_arm_timing | 42 arm timing errors |
| layout_dummy_leg_shorted | the DAC's last leg bar joined to the dummy bar beside it | frontend | lvs | 40 nets in the layout against 41 in the schematic |

The crossed trim bits keep the layout's labels, so LVS passes and the
extracted netlist takes the crossed port order, which the trim DNL shows. A
fault reruns its row at every corner of the row, so the two circuit faults
are aimed at rows held at tt alone, the trim DNL and the bandwidth there, and
each reruns its testbench once. The rows trim_dnl and bandwidth hold every
corner in the main run. The layout fault is drawn by a patch to the layout
script, and `make layout` draws the GDS again in the copy. The CI job of
commit 12962ca applied all five, four in the loop's configuration and one in
the front end's, and caught each of them.

## 8. Documents

- doc/design_review.rst: review findings of the plan, the first cut and the
  repairs that followed, each with its fix and covering run.
- doc/failures.rst: design failures met, with cause and fix.
- doc/crossings.rst: block testbenches at the crossings of the ranges.
- doc/plots: tuning curves and lock transients (tools/plots.py, `make
  plots`), phase noise by source (tools/noise_plot.py), and the drawn cells
  (tools/layout_plot.py, `make layout-plots`).
