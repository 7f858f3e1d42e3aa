* ============================================================================
* divider.sp    TSPC pattern divider with restart and edge index
* ============================================================================

.subckt divider clk mode sync ref0 rstb div i0 i1 i2 i3 i4 i5 fbclk vdd vss

* ----------------------------------------------------------------------------
* Prescaler, divide by 4 (mode high) or 3
* ----------------------------------------------------------------------------
* The first stage of pre1 computes D = pre2_n & (pre1_n | mode), so the loop
* has no separate gate. hold forces the state 10 in both modes.

* pre1 first stage with next-state logic
XM1      pre1_a  pre2_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ parallel leg, matches clocked series device
XM2      pre1_c  pre1_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair for the mode 0 term
XM3      pre1_a  mode    pre1_c  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ static mode input, same as its partner
XM4      pre1_x  clk     pre1_a  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ transparent phase must settle in half a period
XM5      pre1_x  pre2_n  pre1_b  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ two-high stack pulls x low within half a period
XM6      pre1_b  pre1_n  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ mode 0 leg of the stack
XM7      pre1_b  mode    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ mode 1 leg, static

* pre1 evaluation and output, set by hold
XM8      pre1_y  clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ precharge within the low phase
XM9      pre1_y  holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ holds y high for set, off in counting
XM10     pre1_y  pre1_x  pre1_d  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ fast evaluation keeps the output dip small
XM11     pre1_d  clk     pre1_e  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ evaluation clock device, same width
XM12     pre1_e  holdb   vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ wide so the hold cut adds little delay
XM13     pre1_n  pre1_y  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ drives pre1 logic and the pre1_q inverter
XM14     pre1_n  clk     pre1_f  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ weaker than evaluation, limits the dip
XM15     pre1_f  pre1_y  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as its series partner
XM16     pre1_n  hold    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ sets the output low in hold, minimum
XM17     pre1_q  pre1_n  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the pre2 input only
XM18     pre1_q  pre1_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ balanced against the NMOS

* pre2, reset by hold
XM19     pre2_a  pre1_q  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ input device, as in pre1
XM20     pre2_x  clk     pre2_a  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ transparent phase, as in pre1
XM21     pre2_x  pre1_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ single device, as in pre1
XM22     pre2_s  clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ precharge within the low phase
XM23     pre2_y  hold    pre2_s  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ wide so the hold cut adds little delay
XM24     pre2_y  pre2_x  pre2_d  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ fast evaluation keeps the output dip small
XM25     pre2_d  clk     vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ evaluation clock device, same width
XM26     pre2_y  hold    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ resets y in hold, minimum
XM27     pre2_n  pre2_y  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ drives pre1 logic and the output inverter
XM28     pre2_n  clk     pre2_f  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ weaker than evaluation, limits the dip
XM29     pre2_f  pre2_y  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as its series partner

* pre2 output with low threshold
* Equal widths put the threshold near 0.7 V, so the dip of pre2_n at a clock
* edge that leaves the state alone never reaches div or ring_clk.
XM30     pre2_q  pre2_n  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ strong pull-down lowers the threshold
XM31     pre2_q  pre2_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ edge device, drives the half flop and gates

* ----------------------------------------------------------------------------
* Half-period extension for mode 0
* ----------------------------------------------------------------------------
* half samples pre2_q on the falling clock, so the index moves 1.5 periods
* after a divider edge in a 3-period gap. Mode 1 holds it reset.

XM32n    clkb    clk     vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ local clock inverter, one flop
XM32p    clkb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XMhalf1  half_a  pre2_q  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ input, samples pre2_q half a period late
XMhalf2  half_x  clkb    half_a  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ clocked series device, same width
XMhalf3  half_x  pre2_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pulls x down, half the PMOS
XMhalf4  half_s  clkb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ precharge
XMhalf5  half_y  hold_half half_s  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ cuts precharge while forced
XMhalf6  half_y  hold_half vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XMhalf7  half_y  half_x  half_d  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ evaluation
XMhalf8  half_d  clkb    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ evaluation clock device, same width
XMhalf9  half_n  half_y  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ output pull-up
XMhalf10 half_n  clkb    half_f  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMhalf11 half_f  half_y  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM33n    half_q  half_n  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ low threshold, as pre2_q
XM33p    half_q  half_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ pull-up, same as the NMOS

* ----------------------------------------------------------------------------
* Divider edge and ring clock
* ----------------------------------------------------------------------------
* gate only changes while pre2_q and half_q are low, so div cannot glitch on it.

* div = (pre2_q | half_q) & gate
XM40     divb    pre2_q  div_m   vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ edge input next to the output for speed
XM41     divb    half_q  div_m   vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ falling path in mode 0, same
XM42     div_m   gate    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ static foot, wide so the stack is fast
XM43     divb    gate    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ static, holds divb high in empty states
XM44     div_p   half_q  vdd     vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ series pair restores divb at mid-gap
XM45     divb    pre2_q  div_p   vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ same as its series partner
XM46     div     divb    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the PFD and six samplers, about 25 fF
XM47     div     divb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ rising edge is the timed one

* ring_raw rises at mid-gap, when the edge pulse ends
XM481    48_m    half_q  vdd     vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ series pair, three times the NMOS
XM482    ring_raw pre2_q  48_m    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ series pair, same width
XM483    ring_raw half_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-down
XM484    ring_raw pre2_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-down
XM49n    ring_clkb ring_raw vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ first of two buffers
XM49p    ring_clkb ring_raw vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XM50n    ring_clk ring_clkb vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ 24 clock gates of the ring, about 25 fF
XM50p    ring_clk ring_clkb vdd     vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 ad=0.974  as=0.974  pd=7.3   ps=7.3   $ pull-up, twice the NMOS

* ----------------------------------------------------------------------------
* Restart and reset control
* ----------------------------------------------------------------------------
* arm turns the first ref0 rise after sync into a one-shot request. hold is the
* output node of a flop that also makes the first capture of arm, which saves
* a clock of latency. It lasts one clock in mode 0 and two in mode 1, so the
* first edge after a restart comes three or four clocks after the capture.

* request from the ref0 domain
XC1      ref0 sync rstb vss vss vdd vdd arm arm_n sky130_fd_sc_hd__dfrbp_1 $ static, sync is held for 50 ns

* reset release, synchronous to clk
XM60n    rst     rstb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ static, drives three forcing gates
XM60p    rst     rstb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM61     alive_s clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge, input tied high
XM62     alive_y rst     alive_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge in reset
XM63     alive_y rst     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ clears y in reset, minimum
XM64     alive_b alive_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM65     alive_b clk     alive_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ output stack, minimum
XM66     alive_f alive_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM67n    alive   alive_b vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ static copy for the hold logic
XM67p    alive   alive_b vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* capture history of arm
XMseen11 seen1_a arm_n   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, output true and low while idle
XMseen12 seen1_x clk     seen1_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMseen13 seen1_x arm_n   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMseen14 seen1_y clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMseen17 seen1_y seen1_x seen1_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMseen18 seen1_d clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMseen19 seen1_n seen1_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMseen110 seen1_n clk     seen1_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMseen111 seen1_f seen1_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XMseen21 seen2_a seen1_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, second capture, output inverted
XMseen22 seen2_x clk     seen2_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMseen23 seen2_x seen1_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMseen24 seen2_y clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMseen27 seen2_y seen2_x seen2_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMseen28 seen2_d clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMseen29 seen2_n seen2_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMseen210 seen2_n clk     seen2_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMseen211 seen2_f seen2_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM70n    mode_n  mode    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ static
XM70p    mode_n  mode    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM711    late_n  seen1_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ static-rate gate, minimum
XM712    late_n  mode_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up
XM713    late_n  seen1_n 71_m    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair
XM714    71_m    mode_n  vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair, same width
XM721    late    seen2_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ static-rate gate, minimum
XM722    late    late_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up
XM723    late    seen2_n 72_m    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair
XM724    72_m    late_n  vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair, same width

* hold flop, x = !alive | arm & !late
XM73     hold_a  alive   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ reset leg
XM74     hold_c  arm_n   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair for the restart term
XM75     hold_a  late    hold_c  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same as its partner
XM76     hold_x  clk     hold_a  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device
XM77     hold_x  alive   hold_b  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pull-down, minimum
XM78     hold_b  arm_n   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ parallel leg, minimum
XM79     hold_b  late    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ parallel leg, minimum
XM80     hold_s  clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM81     hold_y  rst     hold_s  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge in reset
XM82     hold_y  rst     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ asserts hold at once in reset
XM83     hold_y  hold_x  hold_d  vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM84     hold_d  clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM85     hold    hold_y  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ drives four forcing gates and an inverter
XM86     hold    clk     hold_f  vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ output stack, weaker than evaluation
XM87     hold_f  hold_y  vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ same as its series partner
XM88n    holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the forcing gates of nine flops
XM88p    holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XM89n    hold_ring holdb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the ring forcing gates
XM89p    hold_ring holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XM901    90_m    hold    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ half flop also held in mode 1
XM902    hold_halfb mode    90_m    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, same width
XM903    hold_halfb hold    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down
XM904    hold_halfb mode    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down
XM91n    hold_half hold_halfb vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ one forcing gate
XM91p    hold_half hold_halfb vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* ----------------------------------------------------------------------------
* Pattern ring, six-bit Johnson counter
* ----------------------------------------------------------------------------
* One state per prescaler period, twelve states per pattern. Node polarity
* alternates along the chain: ring0_n = b0, ring1_n = !b1, ring2_n = b2 and so
* on. hold loads b = 100000, the state of the first edge after a restart.

XMring01 ring0_a ring_in vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XMring02 ring0_x ring_clk ring0_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMring03 ring0_x ring_in vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMring04 ring0_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMring05 ring0_y hold_ring ring0_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XMring06 ring0_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XMring07 ring0_y ring0_x ring0_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMring08 ring0_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMring09 ring0_n ring0_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMring010 ring0_n ring_clk ring0_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMring011 ring0_f ring0_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XMring11 ring1_a ring0_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XMring12 ring1_x ring_clk ring1_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMring13 ring1_x ring0_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMring14 ring1_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMring15 ring1_y hold_ring ring1_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XMring16 ring1_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XMring17 ring1_y ring1_x ring1_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMring18 ring1_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMring19 ring1_n ring1_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMring110 ring1_n ring_clk ring1_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMring111 ring1_f ring1_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XMring21 ring2_a ring1_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XMring22 ring2_x ring_clk ring2_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMring23 ring2_x ring1_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMring24 ring2_y ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMring25 ring2_y holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ holds y high while forced, minimum
XMring26 ring2_e holdb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ cuts evaluation while forced
XMring27 ring2_y ring2_x ring2_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMring28 ring2_d ring_clk ring2_e vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMring29 ring2_n ring2_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMring210 ring2_n ring_clk ring2_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMring211 ring2_f ring2_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XMring212 ring2_n hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces the output low, minimum
XMring31 ring3_a ring2_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XMring32 ring3_x ring_clk ring3_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMring33 ring3_x ring2_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMring34 ring3_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMring35 ring3_y hold_ring ring3_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XMring36 ring3_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XMring37 ring3_y ring3_x ring3_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMring38 ring3_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMring39 ring3_n ring3_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMring310 ring3_n ring_clk ring3_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMring311 ring3_f ring3_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XMring41 ring4_a ring3_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XMring42 ring4_x ring_clk ring4_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMring43 ring4_x ring3_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMring44 ring4_y ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMring45 ring4_y holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ holds y high while forced, minimum
XMring46 ring4_e holdb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ cuts evaluation while forced
XMring47 ring4_y ring4_x ring4_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMring48 ring4_d ring_clk ring4_e vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMring49 ring4_n ring4_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMring410 ring4_n ring_clk ring4_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMring411 ring4_f ring4_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XMring412 ring4_n hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces the output low, minimum
XMring51 ring5_a ring4_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XMring52 ring5_x ring_clk ring5_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XMring53 ring5_x ring4_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XMring54 ring5_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XMring55 ring5_y hold_ring ring5_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XMring56 ring5_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XMring57 ring5_y ring5_x ring5_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XMring58 ring5_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XMring59 ring5_n ring5_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XMring510 ring5_n ring_clk ring5_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XMring511 ring5_f ring5_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM92n    ring_in ring5_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ Johnson inversion, b5
XM92p    ring_in ring5_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* complements for the decode
XM93n    b0n     ring0_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM93p    b0n     ring0_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM94n    b1      ring1_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM94p    b1      ring1_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM95n    b3      ring3_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM95p    b3      ring3_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM96n    b4n     ring4_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM96p    b4n     ring4_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* index decode
* A Johnson counter changes one bit a step, so each two-input decode is
* free of glitches.
XM971    97_m    ring0_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 0 is state 0, drives a sampler
XM972    i0      ring_in 97_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM973    i0      ring0_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM974    i0      ring_in vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM981    98_m    b0n     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 1 is states 1 to 3
XM982    i1      b3      98_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM983    i1      b0n     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM984    i1      b3      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM991    99_m    ring3_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 2 is states 4 and 5
XM992    i2      ring_in 99_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM993    i2      ring3_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM994    i2      ring_in vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1001   100_m   b0n     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 3 is state 6
XM1002   i3      ring5_n 100_m   vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM1003   i3      b0n     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1004   i3      ring5_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1011   101_m   ring0_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 4 is states 7 to 9
XM1012   i4      ring3_n 101_m   vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM1013   i4      ring0_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1014   i4      ring3_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1021   102_m   b3      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 5 is states 10 and 11
XM1022   i5      ring5_n 102_m   vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM1023   i5      b3      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1024   i5      ring5_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1031   103_m   ring0_n vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ copy of index 0 for the logic
XM1032   fbclk   ring_in 103_m   vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM1033   fbclk   ring0_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM1034   fbclk   ring_in vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down

* edge gate, high in states 11 0 1 and 5 6 7 (b1 == b4)
XM104    gate_p  b1      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ b1 & !b4 leg
XM105    gate_p  b4n     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same
XM106    gate    ring1_n gate_p  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ !b1 & b4 leg
XM107    gate    ring4_n gate_p  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same
XM108    gate    b1      gate_m  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair, minimum
XM109    gate_m  b4n     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same
XM110    gate    ring1_n gate_n  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair, minimum
XM111    gate_n  ring4_n vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_clk       clk       vss 4f    $ wire, clock spine to six flops, about 35 um
Cw_clkb      clkb      vss 1f    $ wire, local, about 8 um
Cw_pre1_n    pre1_n    vss 1f    $ wire, to its own input stage, about 8 um
Cw_pre1_q    pre1_q    vss 1f    $ wire, to pre2, about 8 um
Cw_pre2_n    pre2_n    vss 1.5f  $ wire, to pre1 and the inverter, about 12 um
Cw_pre2_q    pre2_q    vss 2f    $ wire, to the gates and half flop, about 15 um
Cw_half_q    half_q    vss 2f    $ wire, to the gates, about 15 um
Cw_divb      divb      vss 1f    $ wire, about 8 um
Cw_ring_raw  ring_raw  vss 1f    $ wire, about 8 um
Cw_ring_clk  ring_clk  vss 6f    $ wire, across the ring, about 50 um
Cw_gate      gate      vss 2f    $ wire, ring to the edge gate, about 15 um
Cw_hold      hold      vss 2f    $ wire, to the prescaler, about 15 um
Cw_hold_ring hold_ring vss 4f    $ wire, across the ring, about 30 um

.ends divider
