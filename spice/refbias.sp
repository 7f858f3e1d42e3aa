* ============================================================================
* refbias.sp    reference coupling, threshold ladder and preset taps
* ============================================================================

.subckt refbias refin sig vcm zlo zhi hlo hhi llo lhi tap1 tap0 vpreset vref_cp vdd vss

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------

* Coupling loss is designed at 2% (k_c = 0.980), so the +-A/2 rails below sit
* at 25 ladder units (200.9 mV at 1.8 V) from vcm rather than 205 mV.
XCAC  refin sig   sky130_fd_pr__cap_mim_m3_1 w=67 l=67 $ 9.2 pF, 49x the 0.19 pF sig load for k_c = 0.980
XRB   sig   vcm   vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 86 kHz corner with XCAC
Cw_sig sig vss 15f $ wire to three comparators, about 150 um

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

* Every segment has the same length and its width sets the value, so head
* resistance is the same share of each segment and the taps keep their
* ratios over temperature. One unit is vdd/224, 40.2 ohm, 200 uA at 1.8 V.
XL00  vss     vref_cp vss sky130_fd_pr__res_high_po w=1.621   l=10 $ 56 units, vdd/4
XL01  vref_cp llo     vss sky130_fd_pr__res_high_po w=3.965   l=10 $ 23 units
XL02  llo     pre0    vss sky130_fd_pr__res_high_po w=45.733  l=10 $ 2 units
XL03  pre0    lhi     vss sky130_fd_pr__res_high_po w=6.522   l=10 $ 14 units, -A/2 span ends at lhi
XL04  lhi     pre1    vss sky130_fd_pr__res_high_po w=18.285  l=10 $ 5 units
XL05  pre1    zlo     vss sky130_fd_pr__res_high_po w=22.860  l=10 $ 4 units
XL06  zlo     vcm     vss sky130_fd_pr__res_high_po w=11.423  l=10 $ 8 units, half the zero span
XL07  vcm     pre2    vss sky130_fd_pr__res_high_po w=15.236  l=10 $ 6 units
XL08  pre2    zhi     vss sky130_fd_pr__res_high_po w=45.733  l=10 $ 2 units
XL09  zhi     hlo     vss sky130_fd_pr__res_high_po w=10.153  l=10 $ 9 units
XL10  hlo     pre3    vss sky130_fd_pr__res_high_po w=11.423  l=10 $ 8 units
XL11  pre3    hhi     vss sky130_fd_pr__res_high_po w=11.423  l=10 $ 8 units
XL12  hhi     vdd     vss sky130_fd_pr__res_high_po w=1.146   l=10 $ 79 units

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------

XCV   vcm     vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, sinks the 20 MHz current of XRB
XCZL  zlo     vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, DAC kickback
XCZH  zhi     vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, DAC kickback
XCHL  hlo     vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, DAC kickback
XCHH  hhi     vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, DAC kickback
XCLL  llo     vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, DAC kickback
XCLH  lhi     vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, DAC kickback
XCP0  pre0    vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCP1  pre1    vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCP2  pre2    vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCP3  pre3    vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, preset charge share
XCR   vref_cp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, charge-pump reference

* ----------------------------------------------------------------------------
* Preset tap select
* ----------------------------------------------------------------------------

XI0N  tap0b tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
XI0P  tap0b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static select, minimum size
XI1N  tap1b tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static select, minimum size
XI1P  tap1b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static select, minimum size

* first level, tap0
XS0N  pre0 tap0b m01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm class, loop filter charges in 0.2 us
XS0P  pre0 tap0  m01 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs XS0N
XS1N  pre1 tap0  m01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS1P  pre1 tap0b m01 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P
XS2N  pre2 tap0b m23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS2P  pre2 tap0  m23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P
XS3N  pre3 tap0  m23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS3P  pre3 tap0b m23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P

* second level, tap1
XS4N  m01  tap1b vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS4P  m01  tap1  vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P
XS5N  m23  tap1  vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS0N
XS5P  m23  tap1b vpreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS0P

.ends refbias
