* ============================================================================
* delay.sp    common delays of the slicers on the reference path
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and static inputs
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Vddc  vddc  0  {vdd}
Vlow  low   0  0

Vtap1 tap1  0  0
Vtap0 tap0  0  0

* trims at code 64
Vt6   t6  0  {vdd}
Vt5   t5  0  0
Vt4   t4  0  0
Vt3   t3  0  0
Vt2   t2  0  0
Vt1   t1  0  0
Vt0   t0  0  0

* ----------------------------------------------------------------------------
* Reference source
* ----------------------------------------------------------------------------

* The sine starts at its zero crossing with every node at its DC value.
* There the pad's 0.11 rad lag and the coupling lead nearly cancel in the
* charge of the coupling capacitors, which leaves each input within about
* 4 mV of its steady state (input_mean_mv). That residue decays over 1.8 us
* and moves the two edges of a slicer oppositely, so its common delay is
* kept.
Vsine emf   0     sin(0 0.32 20meg)
Rsrc  emf   refin 50
Cpad  refin 0     1p

XREF  refin in_zero in_high in_low vcm bias_high bias_low rail_lo rail_hi
+     tap1 tap0 vpreset vref_cp vdd 0 refbias
XB    ib0 ib1 ib2 vdd 0 bias

* wire loads as in the top level
Cw_in_zero in_zero 0 5f
Cw_in_high in_high 0 5f
Cw_in_low  in_low  0 5f

* ----------------------------------------------------------------------------
* Slicers, combiner and its loads
* ----------------------------------------------------------------------------

XCZ   in_zero rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib0 cz vddc 0 comparator
XCH   in_high rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib1 ch vddc 0 comparator
XCL   in_low  rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib2 cl vddc 0 comparator

XEC   cz ch cl refm ref0 vdd 0 edge_combiner
XPFD  refm low low up upb dn dnb vdd 0 pfd
XBB   refm low low low low low low low bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 bbflops
XBR   ref0 0 0 vdd vdd ref0_out sky130_fd_sc_hd__buf_2
XBH   ch   0 0 vdd vdd high_o   sky130_fd_sc_hd__buf_1
XBL   cl   0 0 vdd vdd low_o    sky130_fd_sc_hd__buf_1

Cw_cz   cz       0 5f
Cw_ch   ch       0 6f
Cw_cl   cl       0 6f
Cw_refm refm     0 10f
Cw_ref0 ref0     0 8f
Cl_ref0 ref0_out 0 5f
Cl_high high_o   0 5f
Cl_low  low_o    0 5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Decision levels
* ----------------------------------------------------------------------------

op
set op_half = "$&v(vdd)"
set op_z    = "$&v(xcz.thr)"
set op_h    = "$&v(xch.thr)"
set op_l    = "$&v(xcl.thr)"
set op_tz   = "$&v(vcm)"
set op_th   = "$&v(bias_high)"
set op_tl   = "$&v(bias_low)"
setplot const
let half  = $op_half / 2
let lev_z = $op_z
let lev_h = $op_h
let lev_l = $op_l
let tap_z = $op_tz
let tap_h = $op_th
let tap_l = $op_tl
let swing = vector(2)
let swing[0] = 0.32
let swing[1] = 0.48

* ----------------------------------------------------------------------------
* One cycle at each amplitude end
* ----------------------------------------------------------------------------

* Each delay runs from the input's crossing of its own decision level to
* the REFM rise that the edge makes. The zero input starts on its level, so
* its rising edge is taken at the end of the cycle.
let run = 0
while run < 2
  let peak = swing[run]
  alter @vsine[sin] = [ 0 $&peak 20meg ]
  tran 10p 52n 0 10p

  meas tran cz_up when v(in_zero)=$&lev_z rise=1 td=40n
  meas tran cz_dn when v(in_zero)=$&lev_z fall=1 td=2n
  meas tran ch_up when v(in_high)=$&lev_h rise=1 td=2n
  meas tran ch_dn when v(in_high)=$&lev_h fall=1 td=2n
  meas tran cl_dn when v(in_low)=$&lev_l  fall=1 td=2n
  meas tran cl_up when v(in_low)=$&lev_l  rise=1 td=2n
  meas tran rz_up when v(refm)=$&half rise=1 td=$&cz_up
  meas tran rz_dn when v(refm)=$&half rise=1 td=$&cz_dn
  meas tran rh_up when v(refm)=$&half rise=1 td=$&ch_up
  meas tran rh_dn when v(refm)=$&half rise=1 td=$&ch_dn
  meas tran rl_up when v(refm)=$&half rise=1 td=$&cl_up
  meas tran rl_dn when v(refm)=$&half rise=1 td=$&cl_dn
  meas tran top_h max v(in_high) from=1n to=51n
  meas tran bot_h min v(in_high) from=1n to=51n
  meas tran top_l max v(in_low)  from=1n to=51n
  meas tran bot_l min v(in_low)  from=1n to=51n
  meas tran top_z max v(in_zero) from=1n to=51n
  meas tran bot_z min v(in_zero) from=1n to=51n
  meas tran icmp avg i(vddc) from=1n to=51n
  meas tran mean_z avg v(in_zero) from=1n to=51n
  meas tran mean_h avg v(in_high) from=1n to=51n
  meas tran mean_l avg v(in_low)  from=1n to=51n

  let vpp      = 2 * peak
  let dz       = (rz_up - cz_up + rz_dn - cz_dn) / 2
  let dh       = (rh_up - ch_up + rh_dn - ch_dn) / 2
  let dl       = (rl_up - cl_up + rl_dn - cl_dn) / 2
  let match_ps = (dh - dl) * 1e12
  let skew_ps  = (dz - (dh + dl) / 2) * 1e12
  let dz_up    = (rz_up - cz_up) * 1e12
  let dz_dn    = (rz_dn - cz_dn) * 1e12
  let dh_up    = (rh_up - ch_up) * 1e12
  let dh_dn    = (rh_dn - ch_dn) * 1e12
  let dl_up    = (rl_up - cl_up) * 1e12
  let dl_dn    = (rl_dn - cl_dn) * 1e12
  let gain_z   = (top_z - bot_z) / (2 * peak)
  let gain_h   = (top_h - bot_h) / (2 * peak)
  let gain_l   = (top_l - bot_l) / (2 * peak)
  let power_uw = -icmp * $op_half * 1e6 / 3
  let rest_z   = (mean_z - tap_z) * 1000
  let rest_h   = (mean_h - tap_h) * 1000
  let rest_l   = (mean_l - tap_l) * 1000
  echo "amplitude_vpp = $&vpp"
  echo "match_ps = $&match_ps"
  echo "zero_skew_ps = $&skew_ps"
  echo "zero_rise_ps = $&dz_up"
  echo "zero_fall_ps = $&dz_dn"
  echo "high_rise_ps = $&dh_up"
  echo "high_fall_ps = $&dh_dn"
  echo "low_rise_ps = $&dl_up"
  echo "low_fall_ps = $&dl_dn"
  echo "gain_zero = $&gain_z"
  echo "gain_high = $&gain_h"
  echo "gain_low = $&gain_l"
  echo "comparator_power_uw = $&power_uw"
  echo "input_mean_mv = $&rest_z"
  echo "input_mean_mv = $&rest_h"
  echo "input_mean_mv = $&rest_l"
  destroy all

  let run = run + 1
end
.endc

.end
