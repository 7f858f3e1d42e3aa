* ============================================================================
* chargepump.sp    cascoded current-steering pump with scaled reference
* ============================================================================

.subckt chargepump up upb dn dnb vref_cp icp1 icp0 preset vpreset vctrl vdd vss

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------

XMBP vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long, so vbpc leaves the sources clear of triode
XRBP   vbpc vss  vss  sky130_fd_pr__res_high_po w=0.35 l=34  $ about 25 uA, only sets the cascode margin
XMBN vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Vgs sits one source Vdsat above the cascode Vgs
XRBN   vdd  vbnc vss  sky130_fd_pr__res_high_po w=0.35 l=34  $ about 25 uA, only sets the cascode margin

* ----------------------------------------------------------------------------
* Reference current, vref_cp across a res_high_po
* ----------------------------------------------------------------------------

* The resistor is as wide as the loop-filter R1, so I_cp*R1 follows vdd/4
* and not the res_high_po spread.

XMR  rs1 vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source, 25 uA
XMRC vfb vbpc rs1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide for a low Vsg, so the unit sits clear of triode
XRREF  vfb  vss  vss  sky130_fd_pr__res_high_po w=1 l=54.3  $ 18 kohm, 0.45 V / 25 uA

* reference amplifier
XMAT  at  vbpc    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 25 uA tail, copy of the bias diode
XMAP  aa  vfb     at  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS pair for a 0.45 V input, long for gain
XMAN  vbp vref_cp at  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS pair for a 0.45 V input, long for gain
XMAL1 aa  aa      vss vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, long for gain
XMAL2 vbp aa      vss vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, long for gain
XCC    vbp  vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF dominant pole and kick filter on vbp

* ----------------------------------------------------------------------------
* NMOS bias
* ----------------------------------------------------------------------------

XMNP  np1 vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of the unit source
XMNPC vbn vbpc np1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ cascode, as the unit
XMNC  nr1 vbnc vbn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide-swing cascode of the NMOS unit
XMNR  nr1 vbn  vss vss sky130_fd_pr__nfet_01v8     w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit sink, 25 uA

* ----------------------------------------------------------------------------
* Scale switches
* ----------------------------------------------------------------------------

Xicp0b icp0  vss vss vdd vdd  icp0b  sky130_fd_sc_hd__inv_1  $ static control
Xicp1b icp1  vss vss vdd vdd  icp1b  sky130_fd_sc_hd__inv_1  $ static control
XMG1P gp1 icp0b vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbp to the x1 up leg
XMG1N gp1 icp0  vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbp to the x1 up leg
XMG1O gp1 icp0  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the x1 up leg off
XMG2P gp2 icp1b vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbp to the x2 up leg
XMG2N gp2 icp1  vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbp to the x2 up leg
XMG2O gp2 icp1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the x2 up leg off
XMH1P gn1 icp0b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbn to the x1 dn leg
XMH1N gn1 icp0  vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbn to the x1 dn leg
XMH1O gn1 icp0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the x1 dn leg off
XMH2P gn2 icp1b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbn to the x2 dn leg
XMH2N gn2 icp1  vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes vbn to the x2 dn leg
XMH2O gn2 icp1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the x2 dn leg off

* ----------------------------------------------------------------------------
* Up source
* ----------------------------------------------------------------------------

* The long bias diode and the PMOS cascodes at twice their sources' width
* leave each source about 0.32 V (tt). At 0.22 V the sources sat at the edge
* of triode, and the up current fell 3% against dn from 0.6 to 1.1 V.

XMU0 us    vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ x1 leg, always on
XMU1 us    gp1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ x1 leg, icp0
XMU2 us    gp2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58  $ x2 leg, icp1
XMUC su    vbpc us  vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5  ad=18.56 as=18.56 pd=128.58 ps=128.58  $ cascode at the unit density for code 1
XMUS vctrl upb  su  vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt for a low su at vctrl 0.5 V, 0.35 is its shortest
XMUD dump  up   su  vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ steers to the dump node, as the vctrl side

* ----------------------------------------------------------------------------
* Dn sink
* ----------------------------------------------------------------------------

XMD0 ds    vbn  vss vss sky130_fd_pr__nfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ x1 leg, always on
XMD1 ds    gn1  vss vss sky130_fd_pr__nfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ x1 leg, icp0
XMD2 ds    gn2  vss vss sky130_fd_pr__nfet_01v8     w=16 l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ x2 leg, icp1
XMDC sn    vbnc ds  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode at the unit density for code 1
XMDS vctrl dn   sn  vss sky130_fd_pr__nfet_01v8_lvt w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ steers from vctrl, small drop at 100 uA
XMDD dump  dnb  sn  vss sky130_fd_pr__nfet_01v8_lvt w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ steers from the dump node, as the vctrl side

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------

* Two transconductors, NMOS and PMOS input, drive the dump node together so
* that it follows vctrl over the whole 0.5 to 1.2 V window.

XMBNT  bnt  vbn   vss vss sky130_fd_pr__nfet_01v8     w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 50 uA tail, twice the NMOS unit
XMBNA  bna  vctrl bnt vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS pair, active above about 0.65 V
XMBNB  dump dump  bnt vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS pair, follower input
XMBNL1 bna  bna   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load
XMBNL2 dump bna   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror load, sources into dump
XMBPT  bpt  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1   ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 50 uA tail, twice the PMOS unit
XMBPA  bpa  vctrl bpt vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS pair, active below about 1.1 V
XMBPB  dump dump  bpt vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS pair, follower input
XMBPL1 bpa  bpa   vss vss sky130_fd_pr__nfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XMBPL2 dump bpa   vss vss sky130_fd_pr__nfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, sinks from dump
XCD    dump vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF holds dump through a 1 ns pulse at 100 uA

* ----------------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------------

Xpresetb preset vss vss vdd vdd  presetb  sky130_fd_sc_hd__inv_1  $ static control
XMPRN vctrl preset  vpreset vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 200 ohm, settles 57 pF with R1 within 1 us
XMPRP vctrl presetb vpreset vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ covers the upper half of the tap range

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_su    su    vss  3f  $ wire, about 25 um
Cw_sn    sn    vss  3f  $ wire, about 25 um
Cw_dump  dump  vss  5f  $ wire, about 40 um
Cw_vctrl vctrl vss  5f  $ wire, about 40 um

.ends chargepump
