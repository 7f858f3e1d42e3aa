* ============================================================================
* loopfilter.sp    second-order RC loop filter
* ============================================================================

.subckt loopfilter vctrl vss

XR1  vctrl  zero  vss  sky130_fd_pr__res_high_po  w=1   l=14.7        $ 5.16 kohm, pump reference width so I_cp R1 tracks, length centres the bandwidth on the measured detector gain
XC1  zero   vss        sky130_fd_pr__cap_mim_m3_1 w=30  l=30.3  m=30  $ 55 pF in 30 unit plates
XC2  vctrl  vss        sky130_fd_pr__cap_mim_m3_1 w=27  l=27.5        $ 1.5 pF ripple pole

.ends loopfilter
