* ============================================================================
* edge_combiner.sp    one REFM pulse per comparator edge
* ============================================================================

.subckt edge_combiner cz ch cl refm ref0 vdd vss

* ----------------------------------------------------------------------------
* Edge detector, zero comparator
* ----------------------------------------------------------------------------

* input stage
XMpi_z    inb_z     cz        vdd       vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ sized with the pass gate for equal rise and fall delay
XMni_z    inb_z     cz        vss       vss sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ light load on the comparator output

* true and complement split
* The complement passes an always-on gate with a wide NMOS, so both
* halves carry the same NMOS and PMOS mix and track over corners.
XMps_z    rise_z    inb_z     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one side of the XNOR
XMns_z    rise_z    inb_z     vss       vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ drives one side of the XNOR
XMpt_z    fall_z    vss       inb_z     vdd sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ small PMOS half of the pass gate
XMnt_z    fall_z    vdd       inb_z     vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ wide NMOS half, sets the complement delay

* delay line
* The first stage doubles as the REF0 driver. Its load only stretches
* the pulse tail, never the leading edge.
XMpd1_z   ref0      inb_z     vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives REF0 and the long stage
XMnd1_z   ref0      inb_z     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the PMOS
XMpd2_z   dly2_z    ref0      vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.73 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ long channel sets the pulse width, 0.73 centres it in 0.4 to 1.0 ns as drawn
XMnd2_z   dly2_z    ref0      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.73 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width, 0.73 centres it in 0.4 to 1.0 ns as drawn
XMpd3_z   dly3_z    dly2_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps both delayed phases close
XMnd3_z   dly3_z    dly2_z    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps both delayed phases close

* XNOR of input and delayed input
* Both leading edges pull down through a rising input gate at the top
* of a stack whose lower device is already on.
XMnr_z    pulse_z   rise_z    mr_z      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of a rising input
XMnrd_z   mr_z      dly2_z    vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the rising pulse
XMnf_z    pulse_z   fall_z    mf_z      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of a falling input
XMnfd_z   mf_z      dly3_z    vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the falling pulse
XMpr_z    pulse_z   fall_z    pr_z      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restores after a rising input
XMprd_z   pr_z      dly2_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restores after a rising input
XMpf_z    pulse_z   rise_z    pf_z      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restores after a falling input
XMpfd_z   pf_z      dly3_z    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ restores after a falling input

* ----------------------------------------------------------------------------
* Edge detector, +A/2 comparator
* ----------------------------------------------------------------------------

* input stage
XMpi_h    inb_h     ch        vdd       vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ same as the zero input
XMni_h    inb_h     ch        vss       vss sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ same as the zero input

* true and complement split
XMps_h    rise_h    inb_h     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMns_h    rise_h    inb_h     vss       vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ same as the zero input
XMpt_h    fall_h    vss       inb_h     vdd sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ same as the zero input
XMnt_h    fall_h    vdd       inb_h     vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the zero input

* delay line
XMpd1_h   dly1_h    inb_h     vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ copy of the REF0 driver, same load on inb
XMnd1_h   dly1_h    inb_h     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ copy of the REF0 driver
XMpd2_h   dly2_h    dly1_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.73 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the zero input
XMnd2_h   dly2_h    dly1_h    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.73 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the zero input
XMpd3_h   dly3_h    dly2_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the zero input
XMnd3_h   dly3_h    dly2_h    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the zero input

* XNOR of input and delayed input
XMnr_h    pulse_h   rise_h    mr_h      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMnrd_h   mr_h      dly2_h    vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMnf_h    pulse_h   fall_h    mf_h      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMnfd_h   mf_h      dly3_h    vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMpr_h    pulse_h   fall_h    pr_h      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input
XMprd_h   pr_h      dly2_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input
XMpf_h    pulse_h   rise_h    pf_h      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input
XMpfd_h   pf_h      dly3_h    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input

* ----------------------------------------------------------------------------
* Edge detector, -A/2 comparator
* ----------------------------------------------------------------------------

* input stage
XMpi_l    inb_l     cl        vdd       vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ same as the zero input
XMni_l    inb_l     cl        vss       vss sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ same as the zero input

* true and complement split
XMps_l    rise_l    inb_l     vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMns_l    rise_l    inb_l     vss       vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ same as the zero input
XMpt_l    fall_l    vss       inb_l     vdd sky130_fd_pr__pfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ same as the zero input
XMnt_l    fall_l    vdd       inb_l     vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the zero input

* delay line
XMpd1_l   dly1_l    inb_l     vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ copy of the REF0 driver, same load on inb
XMnd1_l   dly1_l    inb_l     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ copy of the REF0 driver
XMpd2_l   dly2_l    dly1_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.73 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the zero input
XMnd2_l   dly2_l    dly1_l    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.73 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the zero input
XMpd3_l   dly3_l    dly2_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the zero input
XMnd3_l   dly3_l    dly2_l    vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the zero input

* XNOR of input and delayed input
XMnr_l    pulse_l   rise_l    mr_l      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMnrd_l   mr_l      dly2_l    vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMnf_l    pulse_l   fall_l    mf_l      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMnfd_l   mf_l      dly3_l    vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the zero input
XMpr_l    pulse_l   fall_l    pr_l      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input
XMprd_l   pr_l      dly2_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input
XMpf_l    pulse_l   rise_l    pf_l      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input
XMpfd_l   pf_l      dly3_l    vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the zero input

* ----------------------------------------------------------------------------
* Three-input NAND into REFM
* ----------------------------------------------------------------------------

* The +A/2 and -A/2 PMOS are 8% and 16% wider than the zero one, because
* their edges also charge the stack nodes under the zero and +A/2 NMOS.
XMpo_z    refm      pulse_z   vdd       vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives REFM to the PFD and the samplers
XMpo_h    refm      pulse_h   vdd       vdd sky130_fd_pr__pfet_01v8 w=2.7  l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ wider, charges the top stack node
XMpo_l    refm      pulse_l   vdd       vdd sky130_fd_pr__pfet_01v8 w=2.9  l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ wider, charges both stack nodes
XMno_z    refm      pulse_z   so1       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ three in series, trailing edge only
XMno_h    so1       pulse_h   so2       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ three in series, trailing edge only
XMno_l    so2       pulse_l   vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ three in series, trailing edge only

.ends edge_combiner
