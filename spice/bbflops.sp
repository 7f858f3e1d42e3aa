* ============================================================================
* bbflops.sp    bang-bang samplers, one per edge index
* ============================================================================

.subckt bbflops refm div i0 i1 i2 i3 i4 i5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------

XMpi_r    refmb     refm      vdd       vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mid-rail trip, small load on the REFM net
XMni_r    refmb     refm      vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half the PMOS
XMpi_d    divb      div       vdd       vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as the REFM side
XMni_d    divb      div       vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as the REFM side

* ----------------------------------------------------------------------------
* Edge catchers
* ----------------------------------------------------------------------------

* A catcher is armed while its input is low and sets on the next rise,
* so a DIV pulse that has already ended is still counted and an input
* still high at reset cannot set it again.

* REFM catcher
XMpa_r    armb_r    rstb      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ disarms during reset
XMna_r    armb_r    refmb     ta_r      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ arms while the input is low
XMnb_r    ta_r      rstb      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds off arming during reset
XMps_r    qref      refmb     ts_r      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set stack, input edge at the output
XMpt_r    ts_r      armb_r    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set stack, overrides the weak keeper
XMnr_r    qref      rst       vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears the catcher against its keeper
XMpk_r    qrefb     qref      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper inverter, minimum
XMnk_r    qrefb     qref      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper inverter, minimum
XMpf_r    qref      qrefb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback, long channel
XMnf_r    qref      qrefb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback, long channel

* DIV catcher
XMpa_d    armb_d    rstb      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side
XMna_d    armb_d    divb      ta_d      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side
XMnb_d    ta_d      rstb      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side
XMps_d    qdiv      divb      ts_d      vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the REFM side
XMpt_d    ts_d      armb_d    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the REFM side
XMnr_d    qdiv      rst       vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the REFM side
XMpk_d    qdivb     qdiv      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side
XMnk_d    qdivb     qdiv      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side
XMpf_d    qdiv      qdivb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side
XMnf_d    qdiv      qdivb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the REFM side

* ----------------------------------------------------------------------------
* Arbiter
* ----------------------------------------------------------------------------

* cross-coupled NAND pair
XMpa1     winr      qref      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the DIV side
XMpa2     winr      wind      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the DIV side
XMna1     winr      wind      ar        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ latch device at the output
XMna2     ar        qref      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ request device at the rail
XMpb1     wind      qdiv      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side
XMpb2     wind      winr      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side
XMnb1     wind      winr      ad        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side
XMnb2     ad        qdiv      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side

* decision, early high when DIV came first
XMpw1     early     wind      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives six write gates
XMnw1     early     wind      vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives six write gates
XMpw2     late      winr      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same load on the other side
XMnw2     late      winr      vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same load on the other side

* ----------------------------------------------------------------------------
* Write strobe and reset
* ----------------------------------------------------------------------------

* The strobe opens at the DIV edge and closes a settling time later. The
* index is valid only within half a short gap of DIV, and a store keeps
* whatever the arbiter shows as the strobe closes.
XMpc1     dly1      qdivb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, sets the strobe width
XMnc1     dly1      qdivb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, sets the strobe width
XMpc2     dly2      dly1      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, inverts for the reset gate
XMnc2     dly2      dly1      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, inverts for the reset gate
XMps1     strobe    qdivb     ns1       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR pull-up, drives six write stacks
XMps2     ns1       dly1      vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR pull-up, drives six write stacks
XMns1     strobe    qdivb     vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
XMns2     strobe    dly1      vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down

* reset once both catchers are set and the strobe has closed
XMpr1     rst       qrefb     nr        vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the strobe gate on qdivb
XMpr2     nr        dly2      vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR pull-up
XMnr1     rst       qrefb     vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the strobe gate on qdivb
XMnr2     rst       dly2      vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
XMpr3     rstb      rst       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the arming gates
XMnr3     rstb      rst       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS

* ----------------------------------------------------------------------------
* Sample stores
* ----------------------------------------------------------------------------

* Each store is a ratioed latch written low on one side by a stack of
* decision, index and strobe. Its PMOS are weak so the stack always wins.

* index 0
XMpq0     bb0       nb0       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, loses to the write stack
XMnq0     bb0       nb0       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives the logic input
XMpn0     nb0       bb0       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, loses to the write stack
XMnn0     nb0       bb0       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMwe0     nb0       early     wr0       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ writes a one
XMwl0     bb0       late      wr0       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ writes a zero
XMwi0     wr0       i0        ws0       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ selects this index
XMws0     ws0       strobe    vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ opens at the strobe

* index 1
XMpq1     bb1       nb1       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnq1     bb1       nb1       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpn1     nb1       bb1       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnn1     nb1       bb1       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMwe1     nb1       early     wr1       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwl1     bb1       late      wr1       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwi1     wr1       i1        ws1       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMws1     ws1       strobe    vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0

* index 2
XMpq2     bb2       nb2       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnq2     bb2       nb2       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpn2     nb2       bb2       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnn2     nb2       bb2       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMwe2     nb2       early     wr2       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwl2     bb2       late      wr2       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwi2     wr2       i2        ws2       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMws2     ws2       strobe    vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0

* index 3
XMpq3     bb3       nb3       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnq3     bb3       nb3       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpn3     nb3       bb3       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnn3     nb3       bb3       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMwe3     nb3       early     wr3       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwl3     bb3       late      wr3       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwi3     wr3       i3        ws3       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMws3     ws3       strobe    vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0

* index 4
XMpq4     bb4       nb4       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnq4     bb4       nb4       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpn4     nb4       bb4       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnn4     nb4       bb4       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMwe4     nb4       early     wr4       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwl4     bb4       late      wr4       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwi4     wr4       i4        ws4       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMws4     ws4       strobe    vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0

* index 5
XMpq5     bb5       nb5       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnq5     bb5       nb5       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpn5     nb5       bb5       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnn5     nb5       bb5       vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMwe5     nb5       early     wr5       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwl5     bb5       late      wr5       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMwi5     wr5       i5        ws5       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0
XMws5     ws5       strobe    vss       vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as index 0

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_refmb     refmb    vss 1f   $ wire, about 8 um
Cw_divb      divb     vss 1f   $ wire, about 8 um
Cw_armb_r    armb_r   vss 0.5f $ wire, about 4 um
Cw_armb_d    armb_d   vss 0.5f $ wire, about 4 um
Cw_qref      qref     vss 1f   $ wire, about 8 um
Cw_qdiv      qdiv     vss 1f   $ wire, about 8 um
Cw_qrefb     qrefb    vss 0.5f $ wire, about 4 um
Cw_qdivb     qdivb    vss 0.5f $ wire, about 4 um
Cw_winr      winr     vss 1f   $ wire, about 8 um
Cw_wind      wind     vss 1f   $ wire, about 8 um
Cw_early     early    vss 3f   $ wire, about 25 um
Cw_late      late     vss 3f   $ wire, about 25 um
Cw_dly1      dly1     vss 1f   $ wire, about 8 um
Cw_dly2      dly2     vss 0.5f $ wire, about 4 um
Cw_strobe    strobe   vss 3f   $ wire, about 25 um
Cw_rstb      rstb     vss 0.5f $ wire, about 4 um
Cw_rst       rst      vss 1.5f $ wire, about 12 um
Cw_bb0       bb0      vss 1f   $ wire, about 8 um
Cw_bb1       bb1      vss 1f   $ wire, about 8 um
Cw_bb2       bb2      vss 1f   $ wire, about 8 um
Cw_bb3       bb3      vss 1f   $ wire, about 8 um
Cw_bb4       bb4      vss 1f   $ wire, about 8 um
Cw_bb5       bb5      vss 1f   $ wire, about 8 um

.ends bbflops
