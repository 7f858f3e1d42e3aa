* ============================================================================
* bbflops.sp    bang-bang samplers, one per edge index
* ============================================================================

.subckt bbflops refm div i0 i1 i2 i3 i4 i5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss

* ----------------------------------------------------------------------------
* Matched input buffers
* ----------------------------------------------------------------------------

XMpr1     refmb     refm      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one small gate on the REFM net
XMnr1     refmb     refm      vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mid-rail trip with the PMOS
XMpr2     refmi     refmb     vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ sharp clock into the arbiter flop
XMnr2     refmi     refmb     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the PMOS

XMpd1     divb      div       vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the REFM side
XMnd1     divb      div       vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the REFM side
XMpd2     divi      divb      vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as the REFM side
XMnd2     divi      divb      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the REFM side

* ----------------------------------------------------------------------------
* Edge flops and arbiter
* ----------------------------------------------------------------------------

* Both flops catch edges, not levels. DIV is high only until mid-gap, so it can
* fall just before a late REFM edge when the time error nears half a short gap.
Xfref     refmi vdd rstb   vss vss vdd vdd  qref    sky130_fd_sc_hd__dfrtp_1       $ set by the REFM edge
Xfdiv     divi vdd rstb    vss vss vdd vdd  qdiv    sky130_fd_sc_hd__dfrtp_1       $ set by the DIV edge, same cell

* cross-coupled NAND pair
XMpa1     winr      qref      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the DIV side
XMpa2     winr      wind      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as the DIV side
XMna1     winr      wind      ar        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ latch device at the output
XMna2     ar        qref      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ request device at the rail
XMpb1     wind      qdiv      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side
XMpb2     wind      winr      vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side
XMnb1     wind      winr      ad        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side
XMnb2     ad        qdiv      vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ mirror of the REFM side

* decision, high when DIV came first
XMpw1     early     wind      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trips low so a metastable pair reads as REFM first
XMnw1     early     wind      vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the PMOS
XMpw2     late      winr      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching load on the other side
XMnw2     late      winr      vss       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matching load on the other side

* ----------------------------------------------------------------------------
* Store strobe and reset
* ----------------------------------------------------------------------------

* The strobe waits about 0.5 ns after the second edge, so the pair has
* resolved before it is stored.
Xboth     qref qdiv        vss vss vdd vdd  both    sky130_fd_sc_hd__and2_1        $ both edges seen
Xwait     both             vss vss vdd vdd  bothd   sky130_fd_sc_hd__dlygate4sd3_1 $ resolution time for the pair
Xstb      both bothd       vss vss vdd vdd  strobe  sky130_fd_sc_hd__and2_2        $ rises late and falls with both
Xrd1      strobe           vss vss vdd vdd  rst1    sky130_fd_sc_hd__inv_1         $ reset follows the strobe
Xrd2      rst1             vss vss vdd vdd  rst2    sky130_fd_sc_hd__inv_1         $ reset follows the strobe
Xrd3      rst2             vss vss vdd vdd  rstb    sky130_fd_sc_hd__inv_2         $ drives both flop resets

* ----------------------------------------------------------------------------
* Index capture and sample stores
* ----------------------------------------------------------------------------

* The index is held from the DIV edge until the pair is reset. The one-hot index
* moves at mid-gap, which a late REFM edge may already have passed.
XMph1     holdb     qdiv      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ buffers the hold clock off the arbiter input
XMnh1     holdb     qdiv      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS
XMph2     hold      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives twelve latch gates
XMnh2     hold      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the PMOS
XMpq1     qrefx     qref      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same load on the REFM flop
XMnq1     qrefx     qref      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same load on the REFM flop

* index 0
XMpi0a    li0a      hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, follows a 20 ns input
XMpi0b    lat0      i0        li0a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, follows a 20 ns input
XMni0b    lat0      i0        li0b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, follows a 20 ns input
XMni0a    li0b      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, follows a 20 ns input
XMps0     sel0      lat0      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one AND input
XMns0     sel0      lat0      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one AND input
XMpk0a    lk0a      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked keeper, minimum size
XMpk0b    lat0      sel0      lk0a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked keeper, minimum size
XMnk0b    lat0      sel0      lk0b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked keeper, minimum size
XMnk0a    lk0b      hold      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked keeper, minimum size
Xclk0     strobe sel0      vss vss vdd vdd  take0   sky130_fd_sc_hd__and2_1        $ strobe to this index only
Xbb0      take0 early      vss vss vdd vdd  bb0     sky130_fd_sc_hd__dfxtp_1       $ holds the sign for the 20 MHz logic

* index 1
XMpi1a    li1a      hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpi1b    lat1      i1        li1a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni1b    lat1      i1        li1b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni1a    li1b      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMps1     sel1      lat1      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as index 0
XMns1     sel1      lat1      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk1a    lk1a      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk1b    lat1      sel1      lk1a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk1b    lat1      sel1      lk1b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk1a    lk1b      hold      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
Xclk1     strobe sel1      vss vss vdd vdd  take1   sky130_fd_sc_hd__and2_1        $ same as index 0
Xbb1      take1 early      vss vss vdd vdd  bb1     sky130_fd_sc_hd__dfxtp_1       $ same as index 0

* index 2
XMpi2a    li2a      hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpi2b    lat2      i2        li2a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni2b    lat2      i2        li2b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni2a    li2b      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMps2     sel2      lat2      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as index 0
XMns2     sel2      lat2      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk2a    lk2a      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk2b    lat2      sel2      lk2a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk2b    lat2      sel2      lk2b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk2a    lk2b      hold      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
Xclk2     strobe sel2      vss vss vdd vdd  take2   sky130_fd_sc_hd__and2_1        $ same as index 0
Xbb2      take2 early      vss vss vdd vdd  bb2     sky130_fd_sc_hd__dfxtp_1       $ same as index 0

* index 3
XMpi3a    li3a      hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpi3b    lat3      i3        li3a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni3b    lat3      i3        li3b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni3a    li3b      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMps3     sel3      lat3      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as index 0
XMns3     sel3      lat3      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk3a    lk3a      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk3b    lat3      sel3      lk3a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk3b    lat3      sel3      lk3b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk3a    lk3b      hold      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
Xclk3     strobe sel3      vss vss vdd vdd  take3   sky130_fd_sc_hd__and2_1        $ same as index 0
Xbb3      take3 early      vss vss vdd vdd  bb3     sky130_fd_sc_hd__dfxtp_1       $ same as index 0

* index 4
XMpi4a    li4a      hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpi4b    lat4      i4        li4a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni4b    lat4      i4        li4b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni4a    li4b      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMps4     sel4      lat4      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as index 0
XMns4     sel4      lat4      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk4a    lk4a      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk4b    lat4      sel4      lk4a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk4b    lat4      sel4      lk4b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk4a    lk4b      hold      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
Xclk4     strobe sel4      vss vss vdd vdd  take4   sky130_fd_sc_hd__and2_1        $ same as index 0
Xbb4      take4 early      vss vss vdd vdd  bb4     sky130_fd_sc_hd__dfxtp_1       $ same as index 0

* index 5
XMpi5a    li5a      hold      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpi5b    lat5      i5        li5a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni5b    lat5      i5        li5b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMni5a    li5b      holdb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMps5     sel5      lat5      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as index 0
XMns5     sel5      lat5      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk5a    lk5a      holdb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMpk5b    lat5      sel5      lk5a      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk5b    lat5      sel5      lk5b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
XMnk5a    lk5b      hold      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as index 0
Xclk5     strobe sel5      vss vss vdd vdd  take5   sky130_fd_sc_hd__and2_1        $ same as index 0
Xbb5      take5 early      vss vss vdd vdd  bb5     sky130_fd_sc_hd__dfxtp_1       $ same as index 0

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_refmb     refmb   vss 1f    $ wire, about 8 um
Cw_refmi     refmi   vss 1f    $ wire, about 8 um
Cw_divb      divb    vss 1f    $ wire, about 8 um
Cw_divi      divi    vss 1f    $ wire, about 8 um
Cw_holdb     holdb   vss 1f    $ wire, about 8 um
Cw_hold      hold    vss 3f    $ wire, about 25 um
Cw_qrefx     qrefx   vss 0.5f  $ wire, about 4 um
Cw_qref      qref    vss 1.5f  $ wire, about 12 um
Cw_qdiv      qdiv    vss 1.5f  $ wire, about 12 um
Cw_winr      winr    vss 1f    $ wire, about 8 um
Cw_wind      wind    vss 1f    $ wire, about 8 um
Cw_early     early   vss 3f    $ wire, about 25 um
Cw_late      late    vss 0.5f  $ wire, about 4 um
Cw_both      both    vss 1f    $ wire, about 8 um
Cw_bothd     bothd   vss 1f    $ wire, about 8 um
Cw_strobe    strobe  vss 4f    $ wire, about 30 um
Cw_rst1      rst1    vss 0.5f  $ wire, about 4 um
Cw_rst2      rst2    vss 0.5f  $ wire, about 4 um
Cw_rstb      rstb    vss 1.5f  $ wire, about 12 um
Cw_take0     take0   vss 1f    $ wire, about 8 um
Cw_take1     take1   vss 1f    $ wire, about 8 um
Cw_take2     take2   vss 1f    $ wire, about 8 um
Cw_take3     take3   vss 1f    $ wire, about 8 um
Cw_take4     take4   vss 1f    $ wire, about 8 um
Cw_take5     take5   vss 1f    $ wire, about 8 um

.ends bbflops
