* ============================================================================
* combiner.sp    REFM pulse width for every comparator edge
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Vlow  low   0  0

* ----------------------------------------------------------------------------
* Comparator outputs
* ----------------------------------------------------------------------------

* The six edges come in the order of one reference cycle (zero up, +A/2 up
* and down, zero down, -A/2 down and up), 5 ns apart. Kit buffers give them
* the edges of a comparator's output inverter.
Vsz   src_z 0  pwl(0 0 3n 0 3.05n {vdd} 18n {vdd} 18.05n 0)
Vsh   src_h 0  pwl(0 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0)
Vsl   src_l 0  pwl(0 {vdd} 23n {vdd} 23.05n 0 28n 0 28.05n {vdd})

XDZ   src_z 0 0 vdd vdd cz sky130_fd_sc_hd__buf_2
XDH   src_h 0 0 vdd vdd ch sky130_fd_sc_hd__buf_2
XDL   src_l 0 0 vdd vdd cl sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Combiner and its loads
* ----------------------------------------------------------------------------

* The front end's configuration lists only the drawn cells, so the loads
* come in here. Where a block is a listed cell, signoff drops the include.
.include "$ROOT/spice/pfd.sp"
.include "$ROOT/spice/bbflops.sp"

XEC   cz ch cl refm ref0 vdd 0 edge_combiner
XPFD  refm low low up upb dn dnb vdd 0 pfd
XBB   refm low low low low low low low bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 bbflops
XBR   ref0 0 0 vdd vdd ref0_out sky130_fd_sc_hd__buf_2
XBH   ch   0 0 vdd vdd high_o   sky130_fd_sc_hd__buf_1
XBL   cl   0 0 vdd vdd low_o    sky130_fd_sc_hd__buf_1

* wire loads as in the top level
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
tran 5p 32n 0 5p

let half = v(vdd)[0] / 2
set level = "$&half"
let edge = 1
while edge < 7
  meas tran width trig v(refm) val=$level rise=$&edge targ v(refm) val=$level fall=$&edge
  let width_ns = width * 1e9
  echo "pulse_ns = $&width_ns"
  let edge = edge + 1
end
.endc

.end
