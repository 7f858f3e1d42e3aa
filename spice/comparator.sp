* ============================================================================
* comparator.sp    reference slicer with 7-bit R-2R threshold trim
* ============================================================================

.subckt comparator in rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ibias out vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMB0  ibias ibias vss     vss  sky130_fd_pr__nfet_01v8     w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ diode for the 20 uA input
XMB1  tail  ibias vss     vss  sky130_fd_pr__nfet_01v8     w=60    l=0.5   ad=17.4   as=17.4   pd=120.58 ps=120.58 $ 1:12, 240 uA, small drain so the tail follows a high input back quickly

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* The pair sits in its own deep n-well with the body on the tail, and is
* drawn interdigitated with a dummy at each end. The regular device has
* 0.6 times the threshold mismatch of the low-threshold one.
XM1   outn  in    tail    tail sky130_fd_pr__nfet_01v8     w=60    l=0.3   ad=17.4   as=17.4   pd=120.58 ps=120.58 $ 18 um2, 1.1 mV of pair offset at 1 sigma
XM2   outp  thr   tail    tail sky130_fd_pr__nfet_01v8     w=60    l=0.3   ad=17.4   as=17.4   pd=120.58 ps=120.58 $ matched to XM1
XM3   outn  outn  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=6     l=0.8   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ diode load, long so its mismatch is small at the input, outn near 0.6 V
XM4   outp  outp  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=6     l=0.8   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ matched to XM3

* Each load keeps 20 uA when its side of the pair is cut off. A diode that
* falls to leakage recovers too slowly, and it does so at opposite edges
* of the +A/2 and -A/2 slicers, which splits their common delays.
XMK1  outn  ibias vss     vss  sky130_fd_pr__nfet_01v8     w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 1:1 copy of XMB0
XMK2  outp  ibias vss     vss  sky130_fd_pr__nfet_01v8     w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  $ matched to XMK1

* ----------------------------------------------------------------------------
* Differential to single-ended
* ----------------------------------------------------------------------------

XM5   mid   outn  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=9     l=0.8   ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 1.5x copy of the XM3 branch, 210 uA into mid
XM6   mir   outp  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=9     l=0.8   ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 1.5x copy of the XM4 branch
XM7   mir   mir   vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=0.6   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 4.8 um2 for matching, mir sits near the XM9 trip
XM8   mid   mir   vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=0.6   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matched to XM7

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

XM9   outb  mid   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ first inverter, trips within about 20 mV of mir over corners
XM10  outb  mid   vdd     vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ strong pull-up lifts the trip to mir
XM11  out   outb  vss     vss  sky130_fd_pr__nfet_01v8     w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98   $ drives the combiner input
XM12  out   outb  vdd     vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives the combiner input

* ----------------------------------------------------------------------------
* Trim bit inverters
* ----------------------------------------------------------------------------

XI6N  t6b   t6    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI6P  t6b   t6    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size
XI5N  t5b   t5    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI5P  t5b   t5    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size
XI4N  t4b   t4    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI4P  t4b   t4    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size
XI3N  t3b   t3    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI3P  t3b   t3    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size
XI2N  t2b   t2    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI2P  t2b   t2    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size
XI1N  t1b   t1    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI1P  t1b   t1    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size
XI0N  t0b   t0    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static, minimum size
XI0P  t0b   t0    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ static, minimum size

* ----------------------------------------------------------------------------
* Trim DAC, R-2R
* ----------------------------------------------------------------------------

* Switch resistance is about 0.1% of a 2R leg, so the rungs carry no
* matching gates and the ratio error stays below 0.1 LSB at the MSB.

* termination leg
XRT0  rail_lo rt0     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit, 121 kohm keeps the code-dependent rail load small
XRT1  rt0     n0      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 0
XL0A  n0      l0a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL0B  l0a     l0      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS0HN l0    t0    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS0HP l0    t0b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS0LN l0    t0b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS0LP l0    t0    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XR0   n0      n1      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 1
XL1A  n1      l1a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL1B  l1a     l1      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS1HN l1    t1    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS1HP l1    t1b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS1LN l1    t1b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS1LP l1    t1    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XR1   n1      n2      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 2
XL2A  n2      l2a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL2B  l2a     l2      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS2HN l2    t2    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS2HP l2    t2b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS2LN l2    t2b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS2LP l2    t2    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XR2   n2      n3      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 3
XL3A  n3      l3a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL3B  l3a     l3      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS3HN l3    t3    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS3HP l3    t3b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS3LN l3    t3b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS3LP l3    t3    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XR3   n3      n4      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 4
XL4A  n4      l4a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL4B  l4a     l4      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS4HN l4    t4    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS4HP l4    t4b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS4LN l4    t4b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS4LP l4    t4    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XR4   n4      n5      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 5
XL5A  n5      l5a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL5B  l5a     l5      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS5HN l5    t5    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS5HP l5    t5b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS5LN l5    t5b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS5LP l5    t5    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XR5   n5      thr     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit

* bit 6
XL6A  thr     l6a     vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XL6B  l6a     l6      vss sky130_fd_pr__res_high_po w=0.5 l=180 $ unit
XS6HN l6    t6    rail_hi vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS6HP l6    t6b   rail_hi vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R
XS6LN l6    t6b   rail_lo vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ leg switch, about 0.1% of 2R
XS6LP l6    t6    rail_lo vdd  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ leg switch, about 0.1% of 2R

* threshold node
XCT   thr     vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.85 pF, holds the threshold against kickback, 0.22 us with the DAC

.ends comparator
