* ============================================================================
* pfd.sp    tri-state phase-frequency detector with reset delay
* ============================================================================

.subckt pfd ref div en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Edge cells
* ----------------------------------------------------------------------------

* Node x arms only while the clock is low, so a reset that ends with the clock
* still high cannot fire the cell again. Node y has a weak keeper because an
* up or dn pulse can last many reference cycles during acquisition.

* ref arm stage
XMP1r  ar1   ref   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ arm pull-up, in series so 1 um is enough
XMP2r  xr    rst   ar1  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ blocks arming during reset
XMN1r  xr    rst   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ disarm, has the whole reset pulse

* ref evaluate stage
XMK1r  yr    qup   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, overpowered by the evaluate stack
XMK2r  yr    qup   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, overpowered by the reset pull-up
XMP4r  yr    rstb  vdd  vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ reset pull-up, ends the pulse
XMN2r  yr    ref   er1  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ clock at the top of the stack for speed
XMN3r  er1   xr    er2  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ armed input of the 3-high stack
XMN4r  er2   rstb  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ cuts the pull-down during reset

* div arm stage
XMP1d  ad1   div   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of the ref side
XMP2d  xd    rst   ad1  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of the ref side
XMN1d  xd    rst   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the ref side

* div evaluate stage
XMK1d  yd    qdn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the ref side
XMK2d  yd    qdn   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the ref side
XMP4d  yd    rstb  vdd  vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ mirror of the ref side
XMN2d  yd    div   ed1  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ mirror of the ref side
XMN3d  ed1   xd    ed2  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ mirror of the ref side
XMN4d  ed2   rstb  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ mirror of the ref side

* ----------------------------------------------------------------------------
* State and reset
* ----------------------------------------------------------------------------

XMQPr  qup   yr    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ state, drives the reset gate, keeper and upb stage
XMQNr  qup   yr    vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ state, half the PMOS
XMQPd  qdn   yd    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ mirror of the up side
XMQNd  qdn   yd    vss  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of the up side

* rstb is low while both cells have fired or en is low
*
* The narrow series pair holds rstb high for about 80 ps after the later state
* node crosses mid-rail (tt), until that node stands near 1.7 V. With a 3 um
* pair the reset came after 50 to 60 ps, while the later state stood near
* 1.5 V, so it cleared the later cell sooner than the earlier one, and the
* charge against skew rose 15% faster than the pump current near balance.
XMRN1  rstb  qup   rn1  vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ series pair sets the reset delay, narrow so the later cell settles first
XMRN2  rn1   qdn   vss  vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ series pair sets the reset delay, narrow so the later cell settles first
XMRN3  rstb  enb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ enable is quasi-static
XMRP1  rp1   qup   vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ releases rstb once either cell clears
XMRP2  rp1   qdn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ releases rstb once either cell clears
XMRP3  rstb  enb   rp1  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ in series, as wide as the pair
XMEP   enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ enable is quasi-static
XMEN   enb   en    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ enable is quasi-static
XMSP   rst   rstb  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ disarm is not timing critical
XMSN   rst   rstb  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ disarm is not timing critical

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* The true outputs pass an always-on transmission gate in place of the state
* inverter, and a weak cross-coupled pair holds each output pair complementary
* through the edges.
*
* The drivers are ratioed on purpose. The PMOS steering pair in the pump hands
* over well below mid-rail on its gates and the NMOS pair well above, so the
* up drivers pull down hard and the dn drivers pull up hard to put each
* crossing there. With mid-rail crossings both switches of a pair are off for
* tens of ps, the sink node discharges and is refilled from the dump node, and
* the balance point moves by tens of ps towards DIV early.
*
* The transmission gates are narrow so that the true outputs do not run ahead
* of the complements, whose state inverters carry the reset and keeper loads.
* With 1 um gates up and dn led by about 20 ps. Each steering pair then opened
* before closing at one edge and closed before opening at the other, and the
* charge shared on the steering nodes moved the balance point by 18 ps from
* 0.85 to 1.1 V at ss_hot and put it at -18 to -31 ps at ss, -40 C and 1.71 V.
*
* The dnb pull-down is a little wider than dn's. The longer reset pulse lets the
* dump switches finish their swing, which moved the balance 2 to 7 ps towards
* DIV early at 0.6 V, and the earlier dnb fall takes most of that back.

XMTNu  yru   vdd   yr   vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ narrow, delay match for the loaded state inverter
XMTPu  yru   vss   yr   vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ narrow, delay match for the loaded state inverter
XMOPu  up    yru   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ weak pull-up for a low crossing, width trims the balance point
XMONu  up    yru   vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ strong pull-down, one steering gate and wire
XMOPb  upb   qup   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ same as the up driver
XMONb  upb   qup   vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as the up driver
XMXPu  upb   up    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak aligner, a fifth of the driver
XMXNu  upb   up    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak aligner
XMYPu  up    upb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak aligner
XMYNu  up    upb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak aligner

XMTNd  ydu   vdd   yd   vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror of the up side
XMTPd  ydu   vss   yd   vdd  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ mirror of the up side
XMOPd  dn    ydu   vdd  vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ strong pull-up for a high crossing
XMONd  dn    ydu   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak pull-down, width trims the balance point
XMOPe  dnb   qdn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ same as the dn driver
XMONe  dnb   qdn   vss  vss  sky130_fd_pr__nfet_01v8      w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68  ps=1.68  $ weak pull-down, a little above dn's to recentre the longer pulse
XMXPd  dnb   dn    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the up side
XMXNd  dnb   dn    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the up side
XMYPd  dn    dnb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the up side
XMYNd  dn    dnb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ mirror of the up side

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
