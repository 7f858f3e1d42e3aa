* ============================================================================
* outdrv.sp    tapered inverter chain into the clock pad load
* ============================================================================

.subckt outdrv in clkout vdd vss

* ----------------------------------------------------------------------------
* Taper, fanout about 3.3 a stage
* ----------------------------------------------------------------------------

* stage 1
XMp1 drive1 in     vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input, light load on the ring buffer
XMn1 drive1 in     vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS width for a mid-rail trip

* stage 2
XMp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ fanout 3.2 from stage 1
XMn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ fanout 3.2 from stage 1

* stage 3, two fingers
XMp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.90 pd=10.58 ps=21.16 $ fanout 3.1 from stage 2
XMn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58  ps=11.16 $ fanout 3.1 from stage 2

* stage 4, four fingers
XMp4 clkout drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 10-90 edges near 120 ps rise and 80 ps fall into 300 fF
XMn4 clkout drive3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10-90 edges near 120 ps rise and 80 ps fall into 300 fF

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_drive1 drive1 vss 1f $ wire, about 8 um
Cw_drive2 drive2 vss 2f $ wire, about 15 um
Cw_drive3 drive3 vss 4f $ wire, about 30 um

.ends outdrv
