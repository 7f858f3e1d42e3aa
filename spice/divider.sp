* ============================================================================
* divider.sp    TSPC pattern divider with restart and edge index
* ============================================================================

.subckt divider clk mode sync ref0 rstb pfd_arm div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd vss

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

* pre1 evaluation foot
* hold falls just after a clock rise. pre1's foot stays cut until the clock
* falls, because in mode 0 the forced state would otherwise step once more in
* that evaluation phase and restart the pattern one clock late.
XM_late_1 late_a  hold    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, as in the hold flop
XM_late_2 holdb_late clk  late_a  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, opens in the low phase only
XM_late_3 holdb_late hold vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ cuts the foot as hold rises, minimum

* pre1 evaluation and output, set by hold
XM8      pre1_y  clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ precharge within the low phase
XM9      pre1_y  holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ holds y high for set, off in counting
XM10     pre1_y  pre1_x  pre1_d  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ fast evaluation keeps the output dip small
XM11     pre1_d  clk     pre1_e  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ evaluation clock device, same width
XM12     pre1_e  holdb_late vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ wide so the hold cut adds little delay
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
XM_half_1 half_a  pre2_q  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ input, samples pre2_q half a period late
XM_half_2 half_x  clkb    half_a  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ clocked series device, same width
XM_half_3 half_x  pre2_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pulls x down, half the PMOS
XM_half_4 half_s  clkb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ precharge
XM_half_5 half_y  hold_half half_s  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ cuts precharge while forced
XM_half_6 half_y  hold_half vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XM_half_7 half_y  half_x  half_d  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ evaluation
XM_half_8 half_d  clkb    vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ evaluation clock device, same width
XM_half_9 half_n  half_y  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ output pull-up
XM_half_10 half_n  clkb    half_f  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_half_11 half_f  half_y  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM35n    half_q  half_n  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ low threshold, as pre2_q
XM35p    half_q  half_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ pull-up, same as the NMOS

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
XM48_1   ring_raw_m half_q  vdd     vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ series pair, three times the NMOS
XM48_2   ring_raw pre2_q  ring_raw_m vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ series pair, same width
XM48_3   ring_raw half_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-down
XM48_4   ring_raw pre2_q  vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-down
XM49n    ring_clkb ring_raw vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ first of two buffers
XM49p    ring_clkb ring_raw vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XM50n    ring_clk ring_clkb vss     vss  sky130_fd_pr__nfet_01v8_lvt  w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ 24 clock gates of the ring, about 25 fF
XM50p    ring_clk ring_clkb vdd     vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 ad=0.974  as=0.974  pd=7.3   ps=7.3   $ pull-up, twice the NMOS

* ----------------------------------------------------------------------------
* Restart and reset control
* ----------------------------------------------------------------------------
* arm turns the first ref0 rise after sync into a one-shot request, and one
* static flop on the VCO clock captures it. hold lasts from that capture to
* one clock after it in mode 0 and two in mode 1, so the first edge after a
* restart comes two clocks (mode 0) or three (mode 1) after the capturing clock
* rise, at its pattern place. A REF0 rise too close to a clock rise is captured one clock
* later, and the whole restart moves with it.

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

* capture of the request
* arm is sampled by this static flop alone. Its output feeds the forcing, the
* restart window and the late chain, so every VCO phase of the REF0 rise gives
* one whole restart, at worst one clock later.
XC2      clk arm rstb vss vss vdd vdd cap cap_n sky130_fd_sc_hd__dfrbp_1 $ static, resolves within a cycle where a TSPC stage may not

* seen1, the capture one clock later
XM_seen1_1 seen1_a cap_n   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, output true and low while idle
XM_seen1_2 seen1_x clk     seen1_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_seen1_3 seen1_x cap_n   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_seen1_4 seen1_y clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_seen1_7 seen1_y seen1_x seen1_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_seen1_8 seen1_d clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_seen1_9 seen1   seen1_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_seen1_10 seen1   clk     seen1_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_seen1_11 seen1_f seen1_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM70n    mode_n  mode    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ static
XM70p    mode_n  mode    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* end of hold, one clock after the capture in mode 0 and two in mode 1
* late_in = !(mode & seen1 | !mode & cap)
XM71_1   late_in_m mode    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ static-rate gate, minimum
XM71_2   late_in_m seen1   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pull-up, same width
XM71_3   late_in mode_n  late_in_m vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series with the pair above
XM71_4   late_in cap     late_in_m vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel, same width
XM72_1   late_in mode    late_in_a vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ mode 1 leg
XM72_2   late_in_a seen1 vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM72_3   late_in mode_n  late_in_b vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ mode 0 leg
XM72_4   late_in_b cap   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_lf_1  lf_a    late_in vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, output true
XM_lf_2  lf_x    clk     lf_a    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_lf_3  lf_x    late_in vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_lf_4  lf_y    clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_lf_7  lf_y    lf_x    lf_d    vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_lf_8  lf_d    clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_lf_9  late    lf_y    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_lf_10 late    clk     lf_f    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_lf_11 lf_f    lf_y    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner

* hold = !alive | cap & !late
* A gate, not a flop, so hold follows the one capture. It rises a flop delay
* after the capturing clock rise and falls just after the rise that sets late.
XM73     hold_m  cap_n   vdd     vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ series pair, drives about 10 fF of forcing gates
XM74     hold    late    hold_m  vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.731  as=0.731  pd=5.62  ps=5.62  $ same as its series partner
XM75     hold    alive   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ reset leg, timing free
XM76     hold    cap_n   hold_n  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pull-down
XM77     hold    late    hold_n  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ ends hold, same width
XM78     hold_n  alive   vss     vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series foot, wider

XM88n    holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives five forcing gates and the ring inverter
XM88p    holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XM89n    hold_ring holdb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the ring forcing gates
XM89p    hold_ring holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS
XM90_1   hold_halfb_m hold    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ half flop also held in mode 1
XM90_2   hold_halfb mode    hold_halfb_m vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, same width
XM90_3   hold_halfb hold    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down
XM90_4   hold_halfb mode    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down
XM91n    hold_half hold_halfb vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ one forcing gate
XM91p    hold_half hold_halfb vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* ----------------------------------------------------------------------------
* Pattern ring, six-bit Johnson counter
* ----------------------------------------------------------------------------
* One state per prescaler period, twelve states per pattern. The flop outputs
* alternate in polarity along the chain. hold loads b0..b5 = 100000, the state
* of the first edge after a restart.

XM_ring0_1 ring0_a b5      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XM_ring0_2 ring0_x ring_clk ring0_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_ring0_3 ring0_x b5      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_ring0_4 ring0_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_ring0_5 ring0_y hold_ring ring0_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XM_ring0_6 ring0_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XM_ring0_7 ring0_y ring0_x ring0_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_ring0_8 ring0_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_ring0_9 b0      ring0_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_ring0_10 b0      ring_clk ring0_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_ring0_11 ring0_f ring0_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_ring1_1 ring1_a b0      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XM_ring1_2 ring1_x ring_clk ring1_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_ring1_3 ring1_x b0      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_ring1_4 ring1_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_ring1_5 ring1_y hold_ring ring1_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XM_ring1_6 ring1_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XM_ring1_7 ring1_y ring1_x ring1_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_ring1_8 ring1_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_ring1_9 b1_n    ring1_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_ring1_10 b1_n    ring_clk ring1_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_ring1_11 ring1_f ring1_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_ring2_1 ring2_a b1_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XM_ring2_2 ring2_x ring_clk ring2_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_ring2_3 ring2_x b1_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_ring2_4 ring2_y ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_ring2_5 ring2_y holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ holds y high while forced, minimum
XM_ring2_6 ring2_e holdb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ cuts evaluation while forced
XM_ring2_7 ring2_y ring2_x ring2_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_ring2_8 ring2_d ring_clk ring2_e vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_ring2_9 b2      ring2_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_ring2_10 b2      ring_clk ring2_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_ring2_11 ring2_f ring2_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_ring2_12 b2      hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces the output low, minimum
XM_ring3_1 ring3_a b2      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XM_ring3_2 ring3_x ring_clk ring3_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_ring3_3 ring3_x b2      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_ring3_4 ring3_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_ring3_5 ring3_y hold_ring ring3_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XM_ring3_6 ring3_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XM_ring3_7 ring3_y ring3_x ring3_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_ring3_8 ring3_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_ring3_9 b3_n    ring3_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_ring3_10 b3_n    ring_clk ring3_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_ring3_11 ring3_f ring3_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_ring4_1 ring4_a b3_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XM_ring4_2 ring4_x ring_clk ring4_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_ring4_3 ring4_x b3_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_ring4_4 ring4_y ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_ring4_5 ring4_y holdb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ holds y high while forced, minimum
XM_ring4_6 ring4_e holdb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ cuts evaluation while forced
XM_ring4_7 ring4_y ring4_x ring4_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_ring4_8 ring4_d ring_clk ring4_e vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_ring4_9 b4      ring4_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_ring4_10 b4      ring_clk ring4_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_ring4_11 ring4_f ring4_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_ring4_12 b4      hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces the output low, minimum
XM_ring5_1 ring5_a b4      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, prescaler rate, minimum
XM_ring5_2 ring5_x ring_clk ring5_a vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_ring5_3 ring5_x b4      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_ring5_4 ring5_s ring_clk vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_ring5_5 ring5_y hold_ring ring5_s vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ cuts precharge while forced
XM_ring5_6 ring5_y hold_ring vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ forces y low, minimum
XM_ring5_7 ring5_y ring5_x ring5_d vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_ring5_8 ring5_d ring_clk vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_ring5_9 b5_n    ring5_y vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_ring5_10 b5_n    ring_clk ring5_f vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_ring5_11 ring5_f ring5_y vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM92n    b5      b5_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ Johnson inversion, b5
XM92p    b5      b5_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* complements for the decode
XM93n    b0_n    b0      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM93p    b0_n    b0      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM94n    b1      b1_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM94p    b1      b1_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM95n    b3      b3_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM95p    b3      b3_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS
XM96n    b4_n    b4      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ decode input
XM96p    b4_n    b4      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pull-up, twice the NMOS

* index decode
* A Johnson counter changes one bit a step, so each two-input decode is
* free of glitches.
XM97_1   i0_m    b0      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 0 is state 0, drives a sampler
XM97_2   i0      b5      i0_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM97_3   i0      b0      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM97_4   i0      b5      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM98_1   i1_m    b0_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 1 is states 1 to 3
XM98_2   i1      b3      i1_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM98_3   i1      b0_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM98_4   i1      b3      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM99_1   i2_m    b3_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 2 is states 4 and 5
XM99_2   i2      b5      i2_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM99_3   i2      b3_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM99_4   i2      b5      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM100_1  i3_m    b0_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 3 is state 6
XM100_2  i3      b5_n    i3_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM100_3  i3      b0_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM100_4  i3      b5_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM101_1  i4_m    b0      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 4 is states 7 to 9
XM101_2  i4      b3_n    i4_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM101_3  i4      b0      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM101_4  i4      b3_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM102_1  i5_m    b3      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ index 5 is states 10 and 11
XM102_2  i5      b5_n    i5_m    vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ series pair, same width
XM102_3  i5      b3      vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down
XM102_4  i5      b5_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ pull-down

* FBCLK for the logic, index 0 or the restart window
* The restart forces state 1 and skips index 0, so FBCLK would first fall
* after edge 0 of the next cycle, a cycle of free running after the preset.
* The window, from the capture to one clock after it, stands in for index 0.
* Both go through a flop on the VCO clock, so FBCLK changes only on its rises
* and no pulse is shorter than a VCO period.
XM103_1  fbclk_m b0      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ index 0 is state 0, copy for the logic
XM103_2  fbclk_i0 b5     fbclk_m vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, same width
XM103_3  fbclk_i0 b0     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down, minimum
XM103_4  fbclk_i0 b5     vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down, minimum
XM_win_1 window_m cap_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ window = cap & !seen1, minimum
XM_win_2 window  seen1   window_m vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, same width
XM_win_3 window  cap_n   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down, minimum
XM_win_4 window  seen1   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down, minimum
XM_fbd_1 fbd_m   window  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ fbclk_d = !(window | index 0)
XM_fbd_2 fbclk_d fbclk_i0 fbd_m  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, same width
XM_fbd_3 fbclk_d window  vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down, minimum
XM_fbd_4 fbclk_d fbclk_i0 vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pull-down, minimum
XM_fb_1  fb_a    fbclk_d vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, output true
XM_fb_2  fb_x    clk     fb_a    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_fb_3  fb_x    fbclk_d vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_fb_4  fb_y    clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_fb_7  fb_y    fb_x    fb_d    vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_fb_8  fb_d    clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_fb_9  fb_q    fb_y    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_fb_10 fb_q    clk     fb_f    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_fb_11 fb_f    fb_y    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner

* FBCLK buffer
* The flop's high output dips at each clock rise. A weak first pull-up keeps
* the dip off FBCLK, which clocks the logic, and makes FBCLK's fall the slower
* edge, so a one-clock high pulse is never shorter than a VCO period.
XM106n   fb_qb   fb_q    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
XM106p   fb_qb   fb_q    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak and long, filters the dip and slows FBCLK's fall
XM107n   fbclk   fb_qb   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ falls with fb_qb's slow rise, minimum
XM107p   fbclk   fb_qb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1   ps=3.1   $ drives the logic's clock pin and wire

* PFD release
* released is set at the clock that ends the window while the logic's static
* pfd_arm is high, and clears a clock after pfd_arm falls. The AND with
* pfd_arm closes the PFD at once when the logic withdraws the arm.
* rel_in = !((released | window) & pfd_arm)
XM_rin_1 rel_in  pfd_arm vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ arm leg
XM_rin_2 rel_in  released rin_m  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, same width
XM_rin_3 rin_m   window  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same as its series partner
XM_rin_4 rel_in  released rin_n  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ hold leg
XM_rin_5 rel_in  window  rin_n   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ set leg
XM_rin_6 rin_n   pfd_arm vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ series foot
XM_rel_1 rel_a   rel_in  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ input, output true
XM_rel_2 rel_x   clk     rel_a   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ clocked series device, same width
XM_rel_3 rel_x   rel_in  vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ pulls x down, half the PMOS
XM_rel_4 rel_y   clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ precharge
XM_rel_7 rel_y   rel_x   rel_d   vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation
XM_rel_8 rel_d   clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.64 l=0.15 ad=0.186  as=0.186  pd=1.86  ps=1.86  $ evaluation clock device, same width
XM_rel_9 released rel_y  vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ output pull-up
XM_rel_10 released clk   rel_f   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak output stack limits the clock-edge dip
XM_rel_11 rel_f  rel_y   vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same as its series partner
XM_en_1  pfd_enb released vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ pfd_en = released & pfd_arm
XM_en_2  pfd_enb pfd_arm vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ parallel pull-up, same width
XM_en_3  pfd_enb released en_m   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ series pair, twice the single pull-down
XM_en_4  en_m    pfd_arm vss     vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same as its series partner
XM_en_5  pfd_en  pfd_enb vss     vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the PFD's enable, about 5 fF with wire
XM_en_6  pfd_en  pfd_enb vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.487  as=0.487  pd=3.94  ps=3.94  $ pull-up, twice the NMOS

* edge gate, high in states 11 0 1 and 5 6 7 (b1 == b4)
XM104    gate_p  b1      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ b1 & !b4 leg
XM105    gate_p  b4_n    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same
XM106    gate    b1_n    gate_p  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ !b1 & b4 leg
XM107    gate    b4      gate_p  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26  ps=2.26  $ same
XM108    gate    b1      gate_m  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair, minimum
XM109    gate_m  b4_n    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same
XM110    gate    b1_n    gate_n  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ series pair, minimum
XM111    gate_n  b4      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_clk       clk       vss 4f    $ wire, clock spine to six flops, about 35 um
Cw_clkb      clkb      vss 1f    $ wire, local, about 8 um
Cw_pre1_x    pre1_x    vss 0.5f  $ wire, inside the flop
Cw_pre1_y    pre1_y    vss 0.5f  $ wire, inside the flop
Cw_holdb_late holdb_late vss 0.5f $ wire, inside the flop
Cw_pre1_n    pre1_n    vss 1f    $ wire, to its own input stage, about 8 um
Cw_pre1_q    pre1_q    vss 1f    $ wire, to pre2, about 8 um
Cw_pre2_x    pre2_x    vss 0.5f  $ wire, inside the flop
Cw_pre2_y    pre2_y    vss 0.5f  $ wire, inside the flop
Cw_pre2_n    pre2_n    vss 1.5f  $ wire, to pre1 and the inverter, about 12 um
Cw_pre2_q    pre2_q    vss 2f    $ wire, to the gates and half flop, about 15 um
Cw_half_q    half_q    vss 2f    $ wire, to the gates, about 15 um
Cw_divb      divb      vss 1f    $ wire, about 8 um
Cw_ring_raw  ring_raw  vss 1f    $ wire, about 8 um
Cw_ring_clk  ring_clk  vss 6f    $ wire, across the ring, about 50 um
Cw_gate      gate      vss 2f    $ wire, ring to the edge gate, about 15 um
Cw_b0        b0        vss 1f    $ wire, ring to decode, about 8 um
Cw_b1_n      b1_n      vss 1f    $ wire, ring to decode, about 8 um
Cw_b2        b2        vss 0.5f  $ wire, next flop only
Cw_b3_n      b3_n      vss 1f    $ wire, ring to decode, about 8 um
Cw_b4        b4        vss 1f    $ wire, ring to decode, about 8 um
Cw_b5_n      b5_n      vss 1f    $ wire, ring to decode, about 8 um
Cw_b5        b5        vss 1f    $ wire, back to the ring start, about 8 um
Cw_hold      hold      vss 2f    $ wire, to the prescaler, about 15 um
Cw_hold_ring hold_ring vss 4f    $ wire, across the ring, about 30 um
Cw_cap       cap       vss 1f    $ wire, to the flops and gates, about 8 um
Cw_fbclk_i0  fbclk_i0  vss 1f    $ wire, decode to the FBCLK flop, about 8 um
Cw_pfd_en    pfd_en    vss 1f    $ wire, to the PFD's enable pin, about 8 um

.ends divider
