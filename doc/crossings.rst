Corner crossings
================

1. Design
---------

The specification's ranges allow two crossings of process, supply and
temperature beyond the three signed-off corners. Each block's shortest
testbench is run once at both, outside CI, by ``make crossings``. The
passives are set against the transistors, so the slow devices run with low
resistance and capacitance and the fast devices with high.

The results were made on 2026-12-20 16:00 UTC from commit 7ac2d0b with
uncommitted changes to tracked files, on schematics with estimated wire
loads. Mismatch samples were left out (``--samples 0``), so the comparator
offset rows are not judged here.

2. Corners
----------

The crossings are set as follows.

=======  =======  =======  ========  ====  ====
corner   process  vdd (V)  temp (C)  res   cap
=======  =======  =======  ========  ====  ====
ss_cold  ss       1.71     -40       low   low
ff_hot   ff       1.71     125       high  high
=======  =======  =======  ========  ====  ====

3. Results
----------

Every row that a testbench printed is listed against its limit.

================  =======  ===========================  ===========  =======================
row               corner   limit                        figure       status
================  =======  ===========================  ===========  =======================
osc_low           ss_cold  at most 720                  480.67 MHz   met on the schematic
osc_high          ss_cold  at least 960                 1300.1 MHz   met on the schematic
band_overlap      ss_cold  at least 10                  35.274 %     met on the schematic
osc_low           ff_hot   at most 720                  454.25 MHz   met on the schematic
osc_high          ff_hot   at least 960                 1394.5 MHz   met on the schematic
band_overlap      ff_hot   at least 10                  20.69 %      met on the schematic
divider_speed     ss_cold  at least 1250                1511.2 MHz   met on the schematic
divider_headroom  ss_cold  at least 10                  12 %         met on the schematic
divider_index     ss_cold  at most 0                    0            met on the schematic
divider_speed     ff_hot   at least 1250                1607.2 MHz   met on the schematic
divider_headroom  ff_hot   at least 10                  12 %         met on the schematic
divider_index     ff_hot   at most 0                    0            met on the schematic
cp_window_low     ss_cold  at most 0.5                  0.3 V        met on the schematic
cp_window_high    ss_cold  at least 1.2                 1.45 V       met on the schematic
pfd_disabled      ss_cold  at most 0                    0            met on the schematic
updown_match      ss_cold  at least -2, at most 2       -1.5581 %    met on the schematic
cp_window_low     ff_hot   at most 0.5                  0.3 V        met on the schematic
cp_window_high    ff_hot   at least 1.2                 1.34 V       met on the schematic
pfd_disabled      ff_hot   at most 0                    0            met on the schematic
updown_match      ff_hot   at least -2, at most 2       -2.0314 %    missed on the schematic
sampler_offset    ss_cold  at least -10, at most 10     29.286 ps    missed on the schematic
sampler_sign      ss_cold  at most 0                    0            met on the schematic
sampler_offset    ff_hot   at least -10, at most 10     -21.472 ps   missed on the schematic
sampler_sign      ff_hot   at most 0                    0            met on the schematic
startup_bias      ss_cold  at least 14, at most 26      21.192 uA    met on the schematic
startup_ring      ss_cold  at least 300                 477.32 MHz   met on the schematic
startup_bias      ff_hot   at least 14, at most 26      16.993 uA    met on the schematic
startup_ring      ff_hot   at least 300                 418.87 MHz   met on the schematic
trim_step         ss_cold  at least 0.85, at most 1.15  0.96508 mV   met on the schematic
trim_dnl          ss_cold  at most 0.5                  0.37312 LSB  met on the schematic
trim_spare        ss_cold  at least 0                   4.6402 mV    met on the schematic
trim_step         ff_hot   at least 0.85, at most 1.15  0.95789 mV   met on the schematic
trim_dnl          ff_hot   at most 0.5                  0.20611 LSB  met on the schematic
trim_spare        ff_hot   at least 0                   4.809 mV     met on the schematic
================  =======  ===========================  ===========  =======================

4. Failures
-----------

The following rows or runs failed at a crossing.

- cp at ff_hot: row updown_match is -2.0314 % against at least -2, at most 2 (missed on the schematic).
- bbflops at ss_cold: row sampler_offset is 29.286 ps against at least -10, at most 10 (missed on the schematic).
- bbflops at ff_hot: row sampler_offset is -21.472 ps against at least -10, at most 10 (missed on the schematic).

5. Printed figures
------------------

The summary line of each run lists every value it printed, rows and
informative values alike.

``osc`` at ss_cold

   tfirst=5.0262e-09..6.6671e-09, tlast=1.2881e-08..2.7471e-08, ivco=-0.00037532, iout=-0.00074278, fmin_mhz=480.67, fmax_mhz=1300.1, overlap_pct=35.274, fclamp_mhz=1350.2, kvco_per_v=0.69006, kvco_band=6, vco_power_mw=0.6418, outdrv_power_mw=1.2702, f_b0_v0p5=480.67, f_b0_v0p65=518.95, f_b0_v0p85=610.33, f_b0_v1p0=679.96, f_b0_v1p2=757.4, f_b1_v0p5=506.15, f_b1_v0p65=546.1, f_b1_v0p85=641.34, f_b1_v1p0=713.82, f_b1_v1p2=794.39, f_b2_v0p5=547.93, f_b2_v0p65=590.55, f_b2_v0p85=691.89, f_b2_v1p0=768.85, f_b2_v1p2=854.27, f_b3_v0p5=581.35, f_b3_v0p65=626.02, f_b3_v0p85=732.08 and 22 more

``osc`` at ff_hot

   tfirst=5.0069e-09..6.9144e-09, tlast=1.2107e-08..2.8929e-08, ivco=-0.00043904, iout=-0.00071534, fmin_mhz=454.25, fmax_mhz=1394.5, overlap_pct=20.69, fclamp_mhz=1435.8, kvco_per_v=0.51049, kvco_band=5, vco_power_mw=0.75075, outdrv_power_mw=1.2232, f_b0_v0p5=454.25, f_b0_v0p65=498.72, f_b0_v0p85=561.96, f_b0_v1p0=606.13, f_b0_v1p2=650.23, f_b1_v0p5=490.16, f_b1_v0p65=537.88, f_b1_v0p85=605.62, f_b1_v1p0=652.86, f_b1_v1p2=699.96, f_b2_v0p5=537.74, f_b2_v0p65=589.7, f_b2_v0p85=663.25, f_b2_v1p0=714.44, f_b2_v1p2=765.4, f_b3_v0p5=589.1, f_b3_v0p65=645.51, f_b3_v0p85=725.14 and 22 more

``divider`` at ss_cold

   tc1=2.4978e-09, tc2=8.427e-09, tref=1.2078e-08, tk=1.3898e-08..1.1629e-07, level=-0.00030439..1.71, tprev=5.2934e-09..5.9568e-09, fmax_mhz=1511.2, fclamp_mhz=1349.3, headroom_pct=12, restart_error_ps=43.183, idx_errors=0

``divider`` at ff_hot

   tc1=2.3447e-09, tc2=7.9196e-09, tref=1.2052e-08, tk=1.2986e-08..1.1617e-07, level=-0.0002632..1.7101, tprev=4.8971e-09..5.5198e-09, fmax_mhz=1607.2, fclamp_mhz=1435, headroom_pct=12, restart_error_ps=-50.087, idx_errors=0

``cp`` at ss_cold

   reset_pulses=0, wup=2.8456e-10, wdn=3.3225e-10, reset_delay_ps=284.56, window_low_v=0.3, window_high_v=1.45, icp_up_ua=56.566, icp_dn_ua=57.021, updown_match_pct=-1.5581..-0.25501, qearly=1.7503e-16, qlate=4.0796e-15, qthird=-5.1636e-19, balance_ps=-32.682..-21.632, qnow=-8.082e-16..8.9125e-17

``cp`` at ff_hot

   reset_pulses=0, wup=2.3127e-10, wdn=2.5051e-10, reset_delay_ps=231.27, window_low_v=0.3, window_high_v=1.34, icp_up_ua=56.669, icp_dn_ua=57.03, updown_match_pct=-2.0314..0.50235, qearly=-2.3338e-15, qlate=1.5998e-15, qthird=-2.4984e-17, balance_ps=-3.5511..20.762, qnow=-9.7539e-16..6.4038e-16

``bbflops`` at ss_cold

   offset_ps=15.275..29.286, sign_errors=0

``bbflops`` at ff_hot

   offset_ps=-21.472..2.5355, sign_errors=0

``startup`` at ss_cold

   ib=2.1192e-05, bias_ua=21.192, tfirst=2.6084e-07, tlast=2.8179e-07, ring_mhz=477.32, tstart=1.6381e-07

``startup`` at ff_hot

   ib=1.6993e-05, bias_ua=16.993, tfirst=2.6145e-07, tlast=2.8532e-07, ring_mhz=418.87, tstart=1.2104e-07

``comparator`` at ss_cold

   zdc=0.79402..0.91734, hdc=0.79402..0.91734, ldc=0.79402..0.91734, zup=0.79586..0.91879, zdn=0.79091..0.91372, hup=0.79585..0.91879, hdn=0.7909..0.91371, lup=0.79587..0.9188, ldn=0.79086..0.91371, zkup=0.79461..0.91832, zkdn=0.79431..0.91784, hkup=0.79461..0.91832, hkdn=0.79431..0.91785, lkup=0.79461..0.91832, lkdn=0.79431..0.91784, offset_zero_mv=-2.4885, offset_high_mv=-2.489, offset_low_mv=-2.487, trim_step_mv=0.96508..0.96522, trim_dnl_lsb=0.36129..0.37312, hr1=4.2396e-09..4.2477e-09, hf1=2.0798e-08..2.0807e-08, hr2=4.382e-09..4.3908e-09, hf2=2.0655e-08..2.0665e-08, lf1=2.9122e-08..2.9131e-08, lr1=4.5902e-08..4.5908e-08, lf2=2.9264e-08..2.9273e-08, lr2=4.5761e-08..4.5766e-08, mean_h=0.66075..0.66239, mean_l=1.0446..1.046 and 3 more

``comparator`` at ff_hot

   zdc=0.79103..0.9128, hdc=0.79103..0.9128, ldc=0.79103..0.9128, zup=0.79453..0.91623, zdn=0.79223..0.91401, hup=0.79454..0.91624, hdn=0.79222..0.914, lup=0.79454..0.91624, ldn=0.79222..0.91399, zkup=0.79175..0.91361, zkdn=0.79158..0.91344, hkup=0.79175..0.91361, hkdn=0.79158..0.91344, lkup=0.79175..0.91361, lkdn=0.79158..0.91344, offset_zero_mv=0.82, offset_high_mv=0.8235, offset_low_mv=0.821, trim_step_mv=0.95789..0.95794, trim_dnl_lsb=0.20084..0.20611, hr1=4.2067e-09..4.2163e-09, hf1=2.087e-08..2.0883e-08, hr2=4.3474e-09..4.358e-09, hf2=2.0729e-08..2.0742e-08, lf1=2.9112e-08..2.9116e-08, lr1=4.5964e-08..4.5969e-08, lf2=2.9252e-08..2.9256e-08, lr2=4.5823e-08..4.5829e-08, mean_h=0.66145..0.66213, mean_l=1.04..1.0408 and 3 more

6. Run time
-----------

The wall time of each run, one ngspice thread each, is given in minutes.

==========  =======  =======
testbench   corner   minutes
==========  =======  =======
osc         ss_cold  2.4
osc         ff_hot   2.3
divider     ss_cold  2.2
divider     ff_hot   2.3
cp          ss_cold  1.6
cp          ff_hot   1.7
bbflops     ss_cold  2.4
bbflops     ff_hot   2.1
startup     ss_cold  0.4
startup     ff_hot   0.3
comparator  ss_cold  1.1
comparator  ff_hot   1.1
==========  =======  =======

7. Rerun of the pump and samplers
---------------------------------

The sampler offset failures of section 4 led to a change of the PFD's output
transmission gates (design failure note 4.6). The cp and bbflops testbenches
were run again at both crossings on 2026-12-20 17:00 UTC from commit 3798717
with the changed PFD uncommitted (``tools/crossings.py --benches cp
bbflops``), on schematics with estimated wire loads. The first run's results
above are kept as they were.

==============  =======  ========================  ==========  =======================
row             corner   limit                     figure      status
==============  =======  ========================  ==========  =======================
cp_window_low   ss_cold  at most 0.5               0.3 V       met on the schematic
cp_window_high  ss_cold  at least 1.2              1.45 V      met on the schematic
pfd_disabled    ss_cold  at most 0                 0           met on the schematic
updown_match    ss_cold  at least -2, at most 2    -1.5576 %   met on the schematic
sampler_offset  ss_cold  at least -10, at most 10  7.8226 ps   met on the schematic
sampler_sign    ss_cold  at most 0                 0           met on the schematic
cp_window_low   ff_hot   at most 0.5               0.3 V       met on the schematic
cp_window_high  ff_hot   at least 1.2              1.34 V      met on the schematic
pfd_disabled    ff_hot   at most 0                 0           met on the schematic
updown_match    ff_hot   at least -2, at most 2    -2.0307 %   missed on the schematic
sampler_offset  ff_hot   at least -10, at most 10  -12.016 ps  missed on the schematic
sampler_sign    ff_hot   at most 0                 0           met on the schematic
==============  =======  ========================  ==========  =======================

Two rows still miss at ff_hot. The up source loses current above about 1.0 V
of control voltage at ff, 125 C and 1.71 V, which gives the -2.03% match, and
about 5 ps of the -12.0 ps sampler offset at 1.1 V comes from that mismatch.
The rest comes from the charge of the PMOS steering pair, which changes with
the control voltage. Smaller steering switches met the offset (-7.0 ps) but
made the match worse (-2.47%) and were not kept. Lock points reach about
0.9 V, so the 1.1 V point lies above them. Both rows stand open at this
crossing in the sign-off's pending list.
