* ============================================================================
* pfd.sp    tri-state phase-frequency detector with reset delay
* ============================================================================

.subckt pfd ref div en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Edge cells
* ----------------------------------------------------------------------------

* Each side is a set-reset cell with its data tied high. Node x arms only
* while the clock is low, so a reset that ends with the clock still high
* cannot fire the cell again. Node x floats for at most half a 16-cycle gap
* (8.3 ns) on the div side, and node y has a weak keeper because an up or dn
* pulse can last many reference cycles during acquisition.

* ref arm stage
XMP1r ar1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ arm pull-up, in series so 1 um is enough
XMP2r xr  rst ar1 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ blocks arming during reset
XMN1r xr  rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ disarm, has the whole reset pulse

* ref evaluate stage
XMK1r yr  qup  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, overpowered by the evaluate stack
XMK2r yr  qup  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, overpowered by the reset pull-up
XMP4r yr  rstb vdd vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ reset pull-up, ends the pulse
XMN2r yr  ref  er1 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock at the top of the stack for speed
XMN3r er1 xr   er2 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ armed input of the 3-high stack
XMN4r er2 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cuts the pull-down during reset

* div arm stage
XMP1d ad1 div vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of the ref side
XMP2d xd  rst ad1 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of the ref side
XMN1d xd  rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of the ref side

* div evaluate stage
XMK1d yd  qdn  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of the ref side
XMK2d yd  qdn  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of the ref side
XMP4d yd  rstb vdd vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ mirror of the ref side
XMN2d yd  div  ed1 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of the ref side
XMN3d ed1 xd   ed2 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of the ref side
XMN4d ed2 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of the ref side

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------

Xqup   yr                vss vss vdd vdd  qup   sky130_fd_sc_hd__inv_2   $ state for the reset gate, keeper and upb
Xqdn   yd                vss vss vdd vdd  qdn   sky130_fd_sc_hd__inv_2   $ state for the reset gate, keeper and dnb
Xenb   en                vss vss vdd vdd  enb   sky130_fd_sc_hd__inv_1   $ enable is quasi-static
Xand   qup qdn enb       vss vss vdd vdd  rstb  sky130_fd_sc_hd__a21oi_4 $ low when both fired or en is low, drives five gates
Xrst   rstb              vss vss vdd vdd  rst   sky130_fd_sc_hd__inv_1   $ disarm is not timing critical

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* The true outputs pass an always-on transmission gate in place of the
* state inverter, which brings up and upb (dn and dnb) close in time.

XMTNu yru vdd yr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay match for the state inverter
XMTPu yru vss yr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay match for the state inverter
XMTNd ydu vdd yd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of the up side
XMTPd ydu vss yd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of the up side
Xup    yru               vss vss vdd vdd  up    sky130_fd_sc_hd__inv_2   $ drives one steering gate and wire
Xupb   qup               vss vss vdd vdd  upb   sky130_fd_sc_hd__inv_2   $ same size as the up driver
Xdn    ydu               vss vss vdd vdd  dn    sky130_fd_sc_hd__inv_2   $ drives one steering gate and wire
Xdnb   qdn               vss vss vdd vdd  dnb   sky130_fd_sc_hd__inv_2   $ same size as the dn driver

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_xr    xr    vss  0.5f  $ wire, about 4 um
Cw_xd    xd    vss  0.5f  $ wire, about 4 um
Cw_yr    yr    vss  1f    $ wire, about 8 um
Cw_yd    yd    vss  1f    $ wire, about 8 um
Cw_yru   yru   vss  0.5f  $ wire, about 4 um
Cw_ydu   ydu   vss  0.5f  $ wire, about 4 um
Cw_qup   qup   vss  1f    $ wire, about 8 um
Cw_qdn   qdn   vss  1f    $ wire, about 8 um
Cw_rstb  rstb  vss  2f    $ wire to both cells, about 15 um
Cw_rst   rst   vss  1.5f  $ wire to both cells, about 12 um

.ends pfd
