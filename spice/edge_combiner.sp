* ============================================================================
* edge_combiner.sp    one REFM pulse per comparator edge
* ============================================================================

.subckt edge_combiner cz ch cl refm ref0 vdd vss

* ----------------------------------------------------------------------------
* Edge detector, zero comparator
* ----------------------------------------------------------------------------

* input stage
XMpi_z    inb_z     cz        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ sized with the pass gate for equal rise and fall delay
XMni_z    inb_z     cz        vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the comparator output

* true and complement split
* The complement passes an always-on gate with a wide NMOS, so that path
* holds the same NMOS and PMOS mix as the true path and tracks it over
* process and temperature.
XMps_z    rise_z    inb_z     vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives one detector
XMns_z    rise_z    inb_z     vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one detector
XMpt_z    fall_z    vss       inb_z     vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small PMOS half of the pass gate
XMnt_z    fall_z    vdd       inb_z     vss sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ wide NMOS half, sets the complement delay

* rise edge pulse
XMpd1_rz  rised1_z  rise_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short channel keeps the load on the split light
XMnd1_rz  rised1_z  rise_z    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short channel keeps the load on the split light
XMpd2_rz  rised2_z  rised1_z  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width
XMnd2_rz  rised2_z  rised1_z  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width
XMpd3_rz  rised3_z  rised2_z  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd3_rz  rised3_z  rised2_z  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpa_rz   riseb_z   rise_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ fast fall on the leading edge
XMpb_rz   riseb_z   rised3_z  vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ fast fall on the leading edge
XMna_rz   riseb_z   rise_z    risem_z   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ fast fall on the leading edge
XMnb_rz   risem_z   rised3_z  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ fast fall on the leading edge

* fall edge pulse
XMpd1_fz  falld1_z  fall_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd1_fz  falld1_z  fall_z    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd2_fz  falld2_z  falld1_z  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd2_fz  falld2_z  falld1_z  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd3_fz  falld3_z  falld2_z  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd3_fz  falld3_z  falld2_z  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpa_fz   fallb_z   fall_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMpb_fz   fallb_z   falld3_z  vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMna_fz   fallb_z   fall_z    fallm_z   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMnb_fz   fallm_z   falld3_z  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors

* merge both edges
* Each input sits at the top of one stack and the bottom of the other, so
* rising and falling edges see the same charge sharing.
XMpr_z    pulse_z   riseb_z   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ leading edge through one PMOS
XMpf_z    pulse_z   fallb_z   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ leading edge through one PMOS
XMn1_z    pulse_z   riseb_z   ma_z      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half of a split stack
XMn2_z    ma_z      fallb_z   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half of a split stack
XMn3_z    pulse_z   fallb_z   mb_z      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half of a split stack
XMn4_z    mb_z      riseb_z   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half of a split stack

* ----------------------------------------------------------------------------
* Edge detector, +A/2 comparator
* ----------------------------------------------------------------------------

* input stage
XMpi_h    inb_h     ch        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as the other inputs
XMni_h    inb_h     ch        vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the other inputs

* true and complement split
XMps_h    rise_h    inb_h     vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMns_h    rise_h    inb_h     vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the other inputs
XMpt_h    fall_h    vss       inb_h     vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as the other inputs
XMnt_h    fall_h    vdd       inb_h     vss sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as the other inputs

* rise edge pulse
XMpd1_rh  rised1_h  rise_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd1_rh  rised1_h  rise_h    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd2_rh  rised2_h  rised1_h  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd2_rh  rised2_h  rised1_h  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd3_rh  rised3_h  rised2_h  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd3_rh  rised3_h  rised2_h  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpa_rh   riseb_h   rise_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMpb_rh   riseb_h   rised3_h  vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMna_rh   riseb_h   rise_h    risem_h   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMnb_rh   risem_h   rised3_h  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors

* fall edge pulse
XMpd1_fh  falld1_h  fall_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd1_fh  falld1_h  fall_h    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd2_fh  falld2_h  falld1_h  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd2_fh  falld2_h  falld1_h  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd3_fh  falld3_h  falld2_h  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd3_fh  falld3_h  falld2_h  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpa_fh   fallb_h   fall_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMpb_fh   fallb_h   falld3_h  vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMna_fh   fallb_h   fall_h    fallm_h   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMnb_fh   fallm_h   falld3_h  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors

* merge both edges
XMpr_h    pulse_h   riseb_h   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMpf_h    pulse_h   fallb_h   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn1_h    pulse_h   riseb_h   ma_h      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn2_h    ma_h      fallb_h   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn3_h    pulse_h   fallb_h   mb_h      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn4_h    mb_h      riseb_h   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs

* ----------------------------------------------------------------------------
* Edge detector, -A/2 comparator
* ----------------------------------------------------------------------------

* input stage
XMpi_l    inb_l     cl        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same as the other inputs
XMni_l    inb_l     cl        vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the other inputs

* true and complement split
XMps_l    rise_l    inb_l     vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMns_l    rise_l    inb_l     vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the other inputs
XMpt_l    fall_l    vss       inb_l     vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as the other inputs
XMnt_l    fall_l    vdd       inb_l     vss sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as the other inputs

* rise edge pulse
XMpd1_rl  rised1_l  rise_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd1_rl  rised1_l  rise_l    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd2_rl  rised2_l  rised1_l  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd2_rl  rised2_l  rised1_l  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd3_rl  rised3_l  rised2_l  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd3_rl  rised3_l  rised2_l  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpa_rl   riseb_l   rise_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMpb_rl   riseb_l   rised3_l  vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMna_rl   riseb_l   rise_l    risem_l   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMnb_rl   risem_l   rised3_l  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors

* fall edge pulse
XMpd1_fl  falld1_l  fall_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd1_fl  falld1_l  fall_l    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd2_fl  falld2_l  falld1_l  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd2_fl  falld2_l  falld1_l  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpd3_fl  falld3_l  falld2_l  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMnd3_fl  falld3_l  falld2_l  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.76 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the other delay lines
XMpa_fl   fallb_l   fall_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMpb_fl   fallb_l   falld3_l  vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMna_fl   fallb_l   fall_l    fallm_l   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors
XMnb_fl   fallm_l   falld3_l  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other detectors

* merge both edges
XMpr_l    pulse_l   riseb_l   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMpf_l    pulse_l   fallb_l   vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn1_l    pulse_l   riseb_l   ma_l      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn2_l    ma_l      fallb_l   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn3_l    pulse_l   fallb_l   mb_l      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMn4_l    mb_l      riseb_l   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs

* ----------------------------------------------------------------------------
* Three-input OR and REFM driver
* ----------------------------------------------------------------------------

* The PMOS stacks are rotated so that every input sits once at each depth.
XMno_z    refmb     pulse_z   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ leading edge through one NMOS
XMno_h    refmb     pulse_h   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMno_l    refmb     pulse_l   vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the other inputs
XMpo1a    st1a      pulse_z   vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ one of three rotated stacks, sets the trailing edge
XMpo1b    st1b      pulse_h   st1a      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ one of three rotated stacks, sets the trailing edge
XMpo1c    refmb     pulse_l   st1b      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ one of three rotated stacks, sets the trailing edge
XMpo2a    st2a      pulse_h   vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the first stack
XMpo2b    st2b      pulse_l   st2a      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the first stack
XMpo2c    refmb     pulse_z   st2b      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the first stack
XMpo3a    st3a      pulse_l   vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the first stack
XMpo3b    st3b      pulse_z   st3a      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the first stack
XMpo3c    refmb     pulse_h   st3b      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the first stack

XMpout    refm      refmb     vdd       vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ about 50 ps rise into the PFD and the samplers
XMnout    refm      refmb     vss       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ trailing edge, half the PMOS

* ----------------------------------------------------------------------------
* REF0 buffer and matching loads
* ----------------------------------------------------------------------------

XMpr0a    ref0b     cz        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ same input load as the detector stage
XMnr0a    ref0b     cz        vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same input load as the detector stage
XMpr0b    ref0      ref0b     vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the divider and the logic clock tree root
XMnr0b    ref0      ref0b     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the PMOS

* The +A/2 and -A/2 inputs carry a copy of the REF0 input stage, so all
* three comparators see the same load.
XMpdm_h   dummy_h   ch        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ copy of the REF0 input stage
XMndm_h   dummy_h   ch        vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the REF0 input stage
XMpdm_l   dummy_l   cl        vdd       vdd sky130_fd_pr__pfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ copy of the REF0 input stage
XMndm_l   dummy_l   cl        vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the REF0 input stage

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_inb_z      inb_z     vss 1f   $ wire, about 8 um
Cw_rise_z     rise_z    vss 1f   $ wire, about 8 um
Cw_fall_z     fall_z    vss 1f   $ wire, about 8 um
Cw_rised1_z   rised1_z  vss 0.5f $ wire, about 4 um
Cw_rised2_z   rised2_z  vss 0.5f $ wire, about 4 um
Cw_rised3_z   rised3_z  vss 0.5f $ wire, about 4 um
Cw_falld1_z   falld1_z  vss 0.5f $ wire, about 4 um
Cw_falld2_z   falld2_z  vss 0.5f $ wire, about 4 um
Cw_falld3_z   falld3_z  vss 0.5f $ wire, about 4 um
Cw_riseb_z    riseb_z   vss 1f   $ wire, about 8 um
Cw_fallb_z    fallb_z   vss 1f   $ wire, about 8 um
Cw_pulse_z    pulse_z   vss 3f   $ wire, about 25 um

Cw_inb_h      inb_h     vss 1f   $ wire, about 8 um
Cw_rise_h     rise_h    vss 1f   $ wire, about 8 um
Cw_fall_h     fall_h    vss 1f   $ wire, about 8 um
Cw_rised1_h   rised1_h  vss 0.5f $ wire, about 4 um
Cw_rised2_h   rised2_h  vss 0.5f $ wire, about 4 um
Cw_rised3_h   rised3_h  vss 0.5f $ wire, about 4 um
Cw_falld1_h   falld1_h  vss 0.5f $ wire, about 4 um
Cw_falld2_h   falld2_h  vss 0.5f $ wire, about 4 um
Cw_falld3_h   falld3_h  vss 0.5f $ wire, about 4 um
Cw_riseb_h    riseb_h   vss 1f   $ wire, about 8 um
Cw_fallb_h    fallb_h   vss 1f   $ wire, about 8 um
Cw_pulse_h    pulse_h   vss 3f   $ wire, about 25 um

Cw_inb_l      inb_l     vss 1f   $ wire, about 8 um
Cw_rise_l     rise_l    vss 1f   $ wire, about 8 um
Cw_fall_l     fall_l    vss 1f   $ wire, about 8 um
Cw_rised1_l   rised1_l  vss 0.5f $ wire, about 4 um
Cw_rised2_l   rised2_l  vss 0.5f $ wire, about 4 um
Cw_rised3_l   rised3_l  vss 0.5f $ wire, about 4 um
Cw_falld1_l   falld1_l  vss 0.5f $ wire, about 4 um
Cw_falld2_l   falld2_l  vss 0.5f $ wire, about 4 um
Cw_falld3_l   falld3_l  vss 0.5f $ wire, about 4 um
Cw_riseb_l    riseb_l   vss 1f   $ wire, about 8 um
Cw_fallb_l    fallb_l   vss 1f   $ wire, about 8 um
Cw_pulse_l    pulse_l   vss 3f   $ wire, about 25 um

Cw_refmb      refmb     vss 2f   $ wire, about 15 um
Cw_ref0b      ref0b     vss 1f   $ wire, about 8 um
Cw_dummy_h    dummy_h   vss 1f   $ wire, about 8 um
Cw_dummy_l    dummy_l   vss 1f   $ wire, about 8 um

.ends edge_combiner
