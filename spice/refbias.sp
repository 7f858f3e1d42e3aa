* ============================================================================
* refbias.sp    reference coupling, bias ladder and preset taps
* ============================================================================

.subckt refbias refin in_zero in_high in_low vcm bias_high bias_low rail_lo rail_hi
+ tap1 tap0 vpreset vref_cp vdd vss

* ----------------------------------------------------------------------------
* Input coupling, one network a comparator
* ----------------------------------------------------------------------------

* The +-A/2 inputs rest 25 ladder units (200.9 mV at 1.8 V) below and above
* vcm, so all three comparators decide at vcm. The shift is 204 mV times the
* coupling gain g_c, which is about 0.98 with the pad and the 50 ohm source.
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
* ratios over temperature. One unit is vdd/224, 40.2 ohm, 200 uA at 1.8 V.
XL0   vss       vref_cp   vss sky130_fd_pr__res_high_po w=1.621  l=10 $ 56 units, vdd/4
XL1   vref_cp   pre0      vss sky130_fd_pr__res_high_po w=3.647  l=10 $ 25 units
XL2   pre0      bias_high vss sky130_fd_pr__res_high_po w=15.237 l=10 $ 6 units, vcm less 25
XL3   bias_high pre1      vss sky130_fd_pr__res_high_po w=7.024  l=10 $ 13 units
XL4   pre1      rail_lo   vss sky130_fd_pr__res_high_po w=22.861 l=10 $ 4 units
XL5   rail_lo   vcm       vss sky130_fd_pr__res_high_po w=11.426 l=10 $ 8 units, half the trim span
XL6   vcm       pre2      vss sky130_fd_pr__res_high_po w=15.237 l=10 $ 6 units
XL7   pre2      rail_hi   vss sky130_fd_pr__res_high_po w=45.733 l=10 $ 2 units
XL8   rail_hi   bias_low  vss sky130_fd_pr__res_high_po w=5.368  l=10 $ 17 units, vcm plus 25
XL9   bias_low  vdd       vss sky130_fd_pr__res_high_po w=1.039  l=10 $ 87 units

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------

* bias_low is also preset tap 3. A preset moves it while the pump is held
* off, and the 1.8 us input network filters what reaches in_low.
XCV   vcm       vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, sinks the 20 MHz current of XRZ
XCBH  bias_high vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, as XCV
XCBL  bias_low  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, as XCV and preset charge share
XCRL  rail_lo   vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, kickback of three trim DACs
XCRH  rail_hi   vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, as XCRL
XCP0  pre0      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCP1  pre1      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCP2  pre2      vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCR   vref_cp   vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, charge-pump reference

* ----------------------------------------------------------------------------
* Preset tap select
* ----------------------------------------------------------------------------

XI0N  tap0b tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
XI0P  tap0b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static select, minimum size
XI1N  tap1b tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
XI1P  tap1b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static select, minimum size

* first level, tap0
XS0N  pre0     tap0b m01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm class, loop filter charges in 0.2 us
XS0P  pre0     tap0  m01 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs XS0N
XS1N  pre1     tap0  m01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS1P  pre1     tap0b m01 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P
XS2N  pre2     tap0b m23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS2P  pre2     tap0  m23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P
XS3N  bias_low tap0  m23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS3P  bias_low tap0b m23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P

* second level, tap1
XS4N  m01  tap1b vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS4P  m01  tap1  vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P
XS5N  m23  tap1  vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS5P  m23  tap1b vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P

.ends refbias
