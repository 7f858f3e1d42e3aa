* ============================================================================
* bias.sp    beta-multiplier current reference with start-up
* ============================================================================

.subckt bias ib0 ib1 ib2 vdd vss

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

XM1   bn    bn    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ unit device, long for matching and output resistance
XM2   bp    bn    src   vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x XM1, sets 20 uA with XR1
XM3   bp    bp    vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, long to cut channel-length error
XM4   bn    bp    vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with XM3
XR1   src   vss   vss sky130_fd_pr__res_high_po w=1 l=27.5 $ about 9.3 kohm, current is 1/(2 beta R^2)

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The weak pull-up holds the kick device on until the core draws current,
* then XS2 pulls its gate low so it never disturbs the operating point.
XS1   kick  vss   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XS2   kick  bn    vss   vss sky130_fd_pr__nfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized as XM1, overpowers XS1 once running
XS3   bp    kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick current out of the PMOS diode

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

XO0   ib0   bp    vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy, 20 uA to comparator 0
XO1   ib1   bp    vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy, 20 uA to comparator 1
XO2   ib2   bp    vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy, 20 uA to comparator 2

XCB   bp    vdd   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps supply steps off the mirror gate

.ends bias
