* ============================================================================
* hebedge.sp    PLL top level with estimated wire loads
* ============================================================================

.subckt hebedge refin clkout mode sync rstb pfd_arm band2 band1 band0
+ tz6 tz5 tz4 tz3 tz2 tz1 tz0 th6 th5 th4 th3 th2 th1 th0
+ tl6 tl5 tl4 tl3 tl2 tl1 tl0 icp1 icp0 preset tap1 tap0
+ ref0 fbclk high_o low_o bb0 bb1 bb2 bb3 bb4 bb5 vdd vss

* ----------------------------------------------------------------------------
* Reference slicing
* ----------------------------------------------------------------------------

xrefbias refin in_zero in_high in_low vcm bias_high bias_low rail_lo rail_hi
+         tap1 tap0 vpreset vref_cp vdd vss refbias
xbias    ib0 ib1 ib2 vdd vss bias

xcmp_zero in_zero rail_lo rail_hi tz6 tz5 tz4 tz3 tz2 tz1 tz0 ib0 cz vdd vss comparator
xcmp_high in_high rail_lo rail_hi th6 th5 th4 th3 th2 th1 th0 ib1 ch vdd vss comparator
xcmp_low  in_low  rail_lo rail_hi tl6 tl5 tl4 tl3 tl2 tl1 tl0 ib2 cl vdd vss comparator

xcombiner cz ch cl refm ref0_int vdd vss edge_combiner

* ----------------------------------------------------------------------------
* Phase detection and filter
* ----------------------------------------------------------------------------

xpfd  refm div pfd_en up upb dn dnb vdd vss pfd
xcp   up upb dn dnb vref_cp icp1 icp0 preset vpreset vctrl vdd vss chargepump
xlf   vctrl vss loopfilter
xbb   refm div i0 i1 i2 i3 i4 i5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss bbflops

* ----------------------------------------------------------------------------
* Oscillator, divider and output
* ----------------------------------------------------------------------------

xvco  vctrl band2 band1 band0 vco_out vdd vss vco
xdiv  vco_out mode sync ref0_int rstb pfd_arm div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd vss divider
xout  vco_out clkout vdd vss outdrv

* ----------------------------------------------------------------------------
* Status buffers to the control logic
* ----------------------------------------------------------------------------

xbuf_ref0 ref0_int vss vss vdd vdd ref0   sky130_fd_sc_hd__buf_2  $ isolates REF0 from the logic's wiring
xbuf_high ch       vss vss vdd vdd high_o sky130_fd_sc_hd__buf_1  $ loss-of-reference watch, smallest load on ch
xbuf_low  cl       vss vss vdd vdd low_o  sky130_fd_sc_hd__buf_1  $ loss-of-reference watch, smallest load on cl

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------

Cw_in_zero in_zero  vss 5f   $ coupling capacitor to comparator, about 40 um
Cw_in_high in_high  vss 5f   $ as in_zero
Cw_in_low  in_low   vss 5f   $ as in_zero
Cw_cz      cz       vss 5f   $ comparator to combiner, about 40 um
Cw_ch      ch       vss 6f   $ comparator to combiner and status buffer
Cw_cl      cl       vss 6f   $ comparator to combiner and status buffer
Cw_refm    refm     vss 10f  $ combiner to PFD and samplers, about 80 um
Cw_ref0    ref0_int vss 8f   $ combiner to divider sync and status buffer
Cw_div     div      vss 10f  $ divider to PFD and samplers, about 80 um
Cw_up      up       vss 4f   $ PFD to pump, about 30 um
Cw_upb     upb      vss 4f   $ matched to up
Cw_dn      dn       vss 4f   $ matched to up
Cw_dnb     dnb      vss 4f   $ matched to up
Cw_vctrl   vctrl    vss 15f  $ pump, filter and VCO, about 120 um
Cw_vco_out vco_out  vss 12f  $ VCO to divider and output driver, about 100 um
Cw_idx0    i0       vss 6f   $ divider to samplers, about 50 um each
Cw_idx1    i1       vss 6f   $ as i0
Cw_idx2    i2       vss 6f   $ as i0
Cw_idx3    i3       vss 6f   $ as i0
Cw_idx4    i4       vss 6f   $ as i0
Cw_idx5    i5       vss 6f   $ as i0

.ends hebedge
