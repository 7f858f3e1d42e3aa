* ============================================================================
* comparator.sp    reference slicer with 7-bit R-2R threshold trim
* ============================================================================

.subckt comparator in rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ibias out vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMB0  ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ diode for the 20 uA input, long for matching
XMB1  tail  ibias vss  vss sky130_fd_pr__nfet_01v8 w=40   l=1    ad=11.6  as=11.6  pd=80.58 ps=80.58 $ 5x mirror, 100 uA preamp tail

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

XM1   outn  in    tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt pair keeps the tail in saturation at 0.69 V, area for 2 mV sigma
XM2   outp  thr   tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XM1
XM3   outn  outn  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ diode load, sets gain with XM5
XM4   outp  outp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ matched to XM3
XM5   outn  outp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.5  ad=0.52  as=0.52  pd=4.18  ps=4.18  $ cross pair at 0.6 of the diode, gain without hysteresis
XM6   outp  outn  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.8  l=0.5  ad=0.52  as=0.52  pd=4.18  ps=4.18  $ matched to XM5

* ----------------------------------------------------------------------------
* Differential to single-ended
* ----------------------------------------------------------------------------

XM7   mid   outn  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ copies the XM1 branch current
XM8   mir   outp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ copies the XM2 branch current
XM9   mir   mir   vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.5  ad=0.44  as=0.44  pd=3.58  ps=3.58  $ mirror diode, short for speed
XM10  mid   mir   vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.5  ad=0.44  as=0.44  pd=3.58  ps=3.58  $ matched to XM9

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

XM11  outb  mid   vss  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.17  as=0.17  pd=1.78  ps=1.78  $ first inverter, threshold near mid-rail
XM12  outb  mid   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58  $ first inverter pull-up
XM13  out   outb  vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35  as=0.35  pd=2.98  ps=2.98  $ drives the combiner input
XM14  out   outb  vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ drives the combiner input

Cw_outn outn vss 2f $ wire, about 15 um
Cw_outp outp vss 2f $ wire, about 15 um
Cw_mid  mid  vss 1f $ wire, about 8 um
Cw_outb outb vss 1f $ wire, about 8 um
Cw_out  out  vss 3f $ wire, about 25 um

* ----------------------------------------------------------------------------
* Trim bit inverters
* ----------------------------------------------------------------------------

XI6N  t6b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI6P  t6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XI5N  t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI5P  t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XI4N  t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI4P  t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XI3N  t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI3P  t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XI2N  t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI2P  t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XI1N  t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI1P  t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size
XI0N  t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
XI0P  t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum size

* ----------------------------------------------------------------------------
* Trim DAC, R-2R
* ----------------------------------------------------------------------------

* Every 2R leg is two units plus one switch and every R rung is one unit plus
* a double-width always-on gate, so switch resistance keeps the 2:1 ratio.

* termination leg
XRT0  rail_lo rt0 vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit, 121 kohm keeps the code-dependent rail load small
XRT1  rt0     rt1 vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XMTN  rt1 vdd n0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy switch, on
XMTP  rt1 vss n0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy switch, on

* bit 0
XL0A  n0  l0a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL0B  l0a l0  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS0HN l0 t0  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS0HP l0 t0b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS0LN l0 t0b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS0LP l0 t0  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XR0   n0  r0  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XG0N  r0 vdd n1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of a leg switch, on
XG0P  r0 vss n1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a leg switch, on

* bit 1
XL1A  n1  l1a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL1B  l1a l1  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS1HN l1 t1  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS1HP l1 t1b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS1LN l1 t1b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS1LP l1 t1  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XR1   n1  r1  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XG1N  r1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of a leg switch, on
XG1P  r1 vss n2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a leg switch, on

* bit 2
XL2A  n2  l2a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL2B  l2a l2  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS2HN l2 t2  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS2HP l2 t2b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS2LN l2 t2b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS2LP l2 t2  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XR2   n2  r2  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XG2N  r2 vdd n3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of a leg switch, on
XG2P  r2 vss n3 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a leg switch, on

* bit 3
XL3A  n3  l3a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL3B  l3a l3  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS3HN l3 t3  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS3HP l3 t3b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS3LN l3 t3b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS3LP l3 t3  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XR3   n3  r3  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XG3N  r3 vdd n4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of a leg switch, on
XG3P  r3 vss n4 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a leg switch, on

* bit 4
XL4A  n4  l4a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL4B  l4a l4  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS4HN l4 t4  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS4HP l4 t4b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS4LN l4 t4b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS4LP l4 t4  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XR4   n4  r4  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XG4N  r4 vdd n5 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of a leg switch, on
XG4P  r4 vss n5 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a leg switch, on

* bit 5
XL5A  n5  l5a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL5B  l5a l5  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS5HN l5 t5  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS5HP l5 t5b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS5LN l5 t5b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS5LP l5 t5  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XR5   n5  r5  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XG5N  r5 vdd thr vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of a leg switch, on
XG5P  r5 vss thr vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of a leg switch, on

* bit 6
XL6A  thr  l6a vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL6B  l6a l6  vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS6HN l6 t6  rail_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS6HP l6 t6b rail_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R
XS6LN l6 t6b rail_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ leg switch, under 2% of 2R
XS6LP l6 t6  rail_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ leg switch, under 2% of 2R

* threshold node
XCT   thr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.85 pF, holds the threshold against kickback, 0.22 us with the DAC

.ends comparator
