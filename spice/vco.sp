* ============================================================================
* vco.sp    current-starved three-stage ring with capacitor band
* ============================================================================

.subckt vco vctrl b2 b1 b0 out vdd vss

* ----------------------------------------------------------------------------
* Control voltage to current
* ----------------------------------------------------------------------------

* clamp gate divider
XRclamp_top vdd    vclamp vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 13 kohm, sets the clamp gate near 0.87 vdd
XRclamp_bot vclamp vss    vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 87 kohm, keeps the divider current near 18 uA

* converter and floor
XMvi     vi_drain  vctrl  vi_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold so the window starts near 0.5 V, long for flicker
XRdeg    vi_source vss    vss sky130_fd_pr__res_high_po w=0.35 l=8.3 $ 9 kohm degeneration sets the tuning slope
XMclamp  pbias     vclamp vi_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pushes the converter into triode near 1.3 V control
XRfloor  pbias     vss    vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 25 kohm floor current keeps the ring running at zero control

* current mirrors
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for headroom over the converter
XMpcopy  nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half copy to the NMOS reference saves current

* The NMOS reference is a stack of five 5/0.3 units (7.5 um2 of gate). A single
* 1/0.3 (0.3 um2) gave the largest term of the ring's phase noise, because its
* flicker noise moves every starving sink at once. The stack keeps the sinks'
* 0.3 um length, so the 1:4 ratio holds at every corner, where one long device
* would not.
XMndiode1 nbias   nbias nstack1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS reference at half current, 5/1.5 in all
XMndiode2 nstack1 nbias nstack2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack unit
XMndiode3 nstack2 nbias nstack3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack unit
XMndiode4 nstack3 nbias nstack4 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack unit
XMndiode5 nstack4 nbias vss     vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack unit

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* stage 1
XMps1 ptop1 pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ starving source at twice the reference current
XMp1  ring1 ring3 ptop1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverter core, shortest lvt length for speed
XMn1  ring1 ring3 nbot1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ inverter core, half the PMOS width
XMns1 nbot1 nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starving sink at twice the reference current

* stage 2
XMps2 ptop2 pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches stage 1
XMp2  ring2 ring1 ptop2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches stage 1
XMn2  ring2 ring1 nbot2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches stage 1
XMns2 nbot2 nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches stage 1

* stage 3
XMps3 ptop3 pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches stage 1
XMp3  ring3 ring2 ptop3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches stage 1
XMn3  ring3 ring2 nbot3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches stage 1
XMns3 nbot3 nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches stage 1

* ----------------------------------------------------------------------------
* Capacitor band
* ----------------------------------------------------------------------------

* off-switch gate level
* A high bit puts its switches' gates on voff, not ground, so each off switch
* mirrors XMoffref and bleeds its bottom plate down, while a plate that dips
* below ground turns its switch on in reverse. The plate then sits with its
* trough near -0.1 V instead of floating and creeping over microseconds.
XMoffsrc voff pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long copy of the bias mirror, about 85 nA near 960 MHz at tt
XMoffref voff voff vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1 switch replica, off switches sink about 15 nA per fF

* A bit low connects its capacitors, so code 0 is the slowest band.
XMinv0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum size
XMinv0n b0n b0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, low rail on voff
XMinv1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum size
XMinv1n b1n b1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, low rail on voff
XMinv2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum size
XMinv2n b2n b2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, low rail on voff

* ring node 1
XC1_0 ring1 sw1_0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ 2.9 fF, sets the top band step near 1.14 at ss_hot
XC1_1 ring1 sw1_1 sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63 $ 6.3 fF, a little under twice bit 0 to even the steps
XC1_2 ring1 sw1_2 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 13.5 fF
XMs1_0 sw1_0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch RC well under a stage delay
XMs1_1 sw1_1 b1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
XMs1_2 sw1_2 b2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor

* ring node 2
XC2_0 ring2 sw2_0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ matches node 1
XC2_1 ring2 sw2_1 sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63 $ matches node 1
XC2_2 ring2 sw2_2 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ matches node 1
XMs2_0 sw2_0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches node 1
XMs2_1 sw2_1 b1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches node 1
XMs2_2 sw2_2 b2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches node 1

* ring node 3
XC3_0 ring3 sw3_0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ matches node 1
XC3_1 ring3 sw3_1 sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63 $ matches node 1
XC3_2 ring3 sw3_2 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ matches node 1
XMs3_0 sw3_0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches node 1
XMs3_1 sw3_1 b1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches node 1
XMs3_2 sw3_2 b2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches node 1

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

* Nodes 1 and 2 carry a dummy of the first buffer inverter to keep the three stages equally loaded.
XMbuf1p tap3 ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small tap keeps the ring load low
XMbuf1n tap3 ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small tap keeps the ring load low
XMdum1p tap1 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load match for ring1
XMdum1n tap1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ load match for ring1
XMdum2p tap2 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load match for ring2
XMdum2n tap2 ring2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ load match for ring2
XMbuf2p outb tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of three from the tap
XMbuf2n outb tap3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fanout of three from the tap
XMbuf3p out  outb vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives divider clock and outdrv input
XMbuf3n out  outb vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives divider clock and outdrv input

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_ring1 ring1 vss 4f   $ wire, about 30 um with band capacitor taps
Cw_ring2 ring2 vss 4f   $ wire, about 30 um with band capacitor taps
Cw_ring3 ring3 vss 4f   $ wire, about 30 um with band capacitor taps
Cw_ptop1 ptop1 vss 1f   $ wire, short strap
Cw_ptop2 ptop2 vss 1f   $ wire, short strap
Cw_ptop3 ptop3 vss 1f   $ wire, short strap
Cw_nbot1 nbot1 vss 1f   $ wire, short strap
Cw_nbot2 nbot2 vss 1f   $ wire, short strap
Cw_nbot3 nbot3 vss 1f   $ wire, short strap
Cw_tap1  tap1  vss 1f   $ wire, dummy output stub
Cw_tap2  tap2  vss 1f   $ wire, dummy output stub
Cw_tap3  tap3  vss 2f   $ wire, about 15 um
Cw_outb  outb  vss 2f   $ wire, about 15 um

.ends vco
