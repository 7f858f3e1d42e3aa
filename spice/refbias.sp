* ============================================================================
* refbias.sp    reference coupling, bias ladder and preset taps
* ============================================================================

.subckt refbias refin in_zero in_high in_low vcm bias_high bias_low rail_lo rail_hi
+ tap1 tap0 vpreset vref_cp vdd vss

* ----------------------------------------------------------------------------
* Input coupling, one network a comparator
* ----------------------------------------------------------------------------

* The +A/2 input rests 24.2 ladder units (194.5 mV at 1.8 V) below vcm and
* the -A/2 input 24.3 units (195.3 mV) above it, so all three comparators
* decide at vcm. The coupling gain g_c is about 0.98 with the pad and the
* 50 ohm source.
XCZ   refin   in_zero sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ 5.5 pF, 50 to 70 times the comparator input over its swing
XCH   refin   in_high sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ as XCZ
XCL   refin   in_low  sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ as XCZ
XRZ   in_zero vcm       vss sky130_fd_pr__res_high_po w=0.35 l=330 $ 330 kohm, 1.8 us with XCZ
XRH   in_high bias_high vss sky130_fd_pr__res_high_po w=0.35 l=330 $ as XRZ
XRL   in_low  bias_low  vss sky130_fd_pr__res_high_po w=0.35 l=330 $ as XRZ

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

* Every segment has the same length and its width sets the value, so head
* resistance is the same share of each segment and the taps keep their
* ratios over temperature. One unit is vdd/224, 40.1 ohm, 200 uA at 1.8 V.
* The trim rails sit 8.5 units either side of vcm: with the +-A/2 taps at 25
* units the -A/2 comparator needed 68 mV at ff_cold and 0.64 Vpp against
* 71.7 mV of reach, 8 units reached 67.5 mV, and 9 would step 1.19 mV a code
* at 1.89 V.
*
* The +-A/2 taps follow the supply while the sine does not, so the +A/2 need
* is lowest at ff_cold and 0.64 Vpp and highest at ss_hot and 0.96 Vpp, and
* the -A/2 need the other way round. The need is the code at which the
* comparator's two REFM edges lie a third of a cycle apart, as calibration
* leaves them. With 10 mV of offset against the trim the +A/2 trim keeps 11.0
* and 12.4 mV at its low and high end, the -A/2 trim 3.7 and 4.0 mV. Equal
* spare would move the taps by 0.09 and 0.02 units, under one code, so they
* stay. One ladder unit moves a need by 7.4 codes.
XL0   vss       vref_cp   vss sky130_fd_pr__res_high_po w=1.621  l=10 $ 56 units, vdd/4
XL1   vref_cp   pre0      vss sky130_fd_pr__res_high_po w=4.803  l=10 $ 19 units
XL2   pre0      pre1      vss sky130_fd_pr__res_high_po w=9.137  l=10 $ 10 units
XL3   pre1      bias_high vss sky130_fd_pr__res_high_po w=32.66  l=10 $ 2.8 units, bias_high is vcm less 24.2, centres the +A/2 trim
XL4   bias_high pre2      vss sky130_fd_pr__res_high_po w=11.146 l=10 $ 8.2 units, rest of the 11 from pre1 to pre2
XL5   pre2      rail_lo   vss sky130_fd_pr__res_high_po w=12.187 l=10 $ 7.5 units
XL6   rail_lo   vcm       vss sky130_fd_pr__res_high_po w=10.753 l=10 $ 8.5 units, half the trim span: reach at ff_cold, 0.64 Vpp
XL7   vcm       pre3      vss sky130_fd_pr__res_high_po w=45.733 l=10 $ 2 units
XL8   pre3      rail_hi   vss sky130_fd_pr__res_high_po w=14.065 l=10 $ 6.5 units
XL9   rail_hi   bias_low  vss sky130_fd_pr__res_high_po w=5.778  l=10 $ 15.8 units, bias_low is vcm plus 24.3, centres the -A/2 trim
XL10  bias_low  vdd       vss sky130_fd_pr__res_high_po w=1.0306 l=10 $ 87.7 units, rest of the 224

* Preset taps, placed from the tuning curves of every band at tt, ss_hot and
* ff_cold. Band search holds tap 1, and with the count thresholds (238, 248,
* 264) the release error stays within 3.4% in both modes. Voltages at 1.8 V.
*   pre0   75 units  0.603 V  ff_cold band 0 at 720 MHz counts up to 274 at tap 1
*   pre1   85 units  0.683 V  search tap, low enough that the slowest and fastest counts fit taps 0 and 3
*   pre2   96 units  0.771 V  counts 238 to 247, 4.4 to 7.1% in frequency above tap 1
*   pre3  114 units  0.916 V  ss_hot band 7 at 960 MHz, count 228, locks at 0.88 V
* The taps have nodes of their own, apart from the comparator bias taps and
* trim rails. A preset step still moves the whole ladder while the 55 pF filter
* charges, by about 40 mV on vcm and the rails for a 0.23 V step at tt. The
* rails settle within 3.2 us and the comparator inputs, behind their 1.8 us
* networks, within about 10 us, so calibration must not run in that time.

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------

XCV   vcm       vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, sinks the 20 MHz current of XRZ
XCBH  bias_high vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, as XCV
XCBL  bias_low  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, as XCV
XCRL  rail_lo   vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, kickback of three trim DACs
XCRH  rail_hi   vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, as XCRL
XCP0  pre0      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, charge injection of the select tree
XCP1  pre1      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ as XCP0
XCP2  pre2      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ as XCP0
XCP3  pre3      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ as XCP0
XCR   vref_cp   vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, charge-pump reference

* ----------------------------------------------------------------------------
* Preset tap select
* ----------------------------------------------------------------------------

XI0N  tap0b tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
XI0P  tap0b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static select, minimum size
XI1N  tap1b tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
XI1P  tap1b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static select, minimum size

* The filter's C1 charges through R1, this tree and the ladder with a time
* constant of 0.4 to 0.8 us at tap 3, so a preset must be held for 3.2 us
* (64 reference cycles) before release to leave under 2% of the step.

* first level, tap0
XS0N  pre0     tap0b m01 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 to 0.9 kohm for the pair at tap 0, up to 3.1 kohm at tap 3 where both devices are weak
XS0P  pre0     tap0  m01 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pairs XS0N
XS1N  pre1     tap0  m01 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XS0N
XS1P  pre1     tap0b m01 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XS0P
XS2N  pre2     tap0b m23 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XS0N
XS2P  pre2     tap0  m23 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XS0P
XS3N  pre3     tap0  m23 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XS0N
XS3P  pre3     tap0b m23 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XS0P

* second level, tap1
XS4N  m01  tap1b vpreset vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XS0N
XS4P  m01  tap1  vpreset vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XS0P
XS5N  m23  tap1  vpreset vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XS0N
XS5P  m23  tap1b vpreset vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XS0P

.ends refbias
