* ============================================================================
* loopfilter.sp    second-order RC loop filter
* ============================================================================

.subckt loopfilter vctrl vss

XR1  vctrl  zero  vss  sky130_fd_pr__res_high_po  w=1   l=16.4        $ 5.7 kohm, same width as the pump reference resistor
XC1  zero   vss        sky130_fd_pr__cap_mim_m3_1 w=30  l=30.3  m=30  $ 55 pF in 30 unit plates
XC2  vctrl  vss        sky130_fd_pr__cap_mim_m3_1 w=27  l=27.5        $ 1.5 pF ripple pole

.ends loopfilter
