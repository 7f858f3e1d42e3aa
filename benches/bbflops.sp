* ============================================================================
* bbflops.sp    sampler decision point against PFD charge balance
* ============================================================================

* ----------------------------------------------------------------------------
* Simulator settings
* ----------------------------------------------------------------------------

* Decisions are resolved to 1 ps, which the default relative tolerance misses
* by several ps at the flop and arbiter edges.
.options reltol=1e-4

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Events run from edge 2 to edge 1, so each block of six starts after a long gap
* and the time error can step by up to 4.2 ns between blocks.
.param u     = {50n/12}
.param t0    = 2n
.param tr    = 50p
.param wref  = 0.65n
.param vhold = 0.85
.param wdiv  = {2/960e6}

* time error of each event, DIV edge less REFM edge
.param e0  = 0 e1  = 0 e2  = 0 e3  = 0 e4  = 0 e5  = 0 e6  = 0 e7  = 0
.param e8  = 0 e9  = 0 e10 = 0 e11 = 0 e12 = 0 e13 = 0 e14 = 0 e15 = 0
.param e16 = 0 e17 = 0 e18 = 0 e19 = 0 e20 = 0 e21 = 0 e22 = 0 e23 = 0
.param e24 = 0 e25 = 0 e26 = 0 e27 = 0 e28 = 0 e29 = 0 e30 = 0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vcpref vrefcp 0 {vdd/4}
Vpre   vpre   0 {vhold}
Vhold  vctrl  0 {vhold}

* ----------------------------------------------------------------------------
* Edge sources
* ----------------------------------------------------------------------------

* Each chain sums single pulses in series and is inverted by its kit driver.

* REFM, one 0.7 ns pulse per event
Vref_base sref0 0 {vdd}
Vref0  sref1  sref0  PULSE(0 {-vdd} {t0+1*u} {tr} {tr} {wref} 1)
Vref1  sref2  sref1  PULSE(0 {-vdd} {t0+5*u} {tr} {tr} {wref} 1)
Vref2  sref3  sref2  PULSE(0 {-vdd} {t0+6*u} {tr} {tr} {wref} 1)
Vref3  sref4  sref3  PULSE(0 {-vdd} {t0+7*u} {tr} {tr} {wref} 1)
Vref4  sref5  sref4  PULSE(0 {-vdd} {t0+11*u} {tr} {tr} {wref} 1)
Vref5  sref6  sref5  PULSE(0 {-vdd} {t0+12*u} {tr} {tr} {wref} 1)
Vref6  sref7  sref6  PULSE(0 {-vdd} {t0+13*u} {tr} {tr} {wref} 1)
Vref7  sref8  sref7  PULSE(0 {-vdd} {t0+17*u} {tr} {tr} {wref} 1)
Vref8  sref9  sref8  PULSE(0 {-vdd} {t0+18*u} {tr} {tr} {wref} 1)
Vref9  sref10 sref9  PULSE(0 {-vdd} {t0+19*u} {tr} {tr} {wref} 1)
Vref10 sref11 sref10 PULSE(0 {-vdd} {t0+23*u} {tr} {tr} {wref} 1)
Vref11 sref12 sref11 PULSE(0 {-vdd} {t0+24*u} {tr} {tr} {wref} 1)
Vref12 sref13 sref12 PULSE(0 {-vdd} {t0+25*u} {tr} {tr} {wref} 1)
Vref13 sref14 sref13 PULSE(0 {-vdd} {t0+29*u} {tr} {tr} {wref} 1)
Vref14 sref15 sref14 PULSE(0 {-vdd} {t0+30*u} {tr} {tr} {wref} 1)
Vref15 sref16 sref15 PULSE(0 {-vdd} {t0+31*u} {tr} {tr} {wref} 1)
Vref16 sref17 sref16 PULSE(0 {-vdd} {t0+35*u} {tr} {tr} {wref} 1)
Vref17 sref18 sref17 PULSE(0 {-vdd} {t0+36*u} {tr} {tr} {wref} 1)
Vref18 sref19 sref18 PULSE(0 {-vdd} {t0+37*u} {tr} {tr} {wref} 1)
Vref19 sref20 sref19 PULSE(0 {-vdd} {t0+41*u} {tr} {tr} {wref} 1)
Vref20 sref21 sref20 PULSE(0 {-vdd} {t0+42*u} {tr} {tr} {wref} 1)
Vref21 sref22 sref21 PULSE(0 {-vdd} {t0+43*u} {tr} {tr} {wref} 1)
Vref22 sref23 sref22 PULSE(0 {-vdd} {t0+47*u} {tr} {tr} {wref} 1)
Vref23 sref24 sref23 PULSE(0 {-vdd} {t0+48*u} {tr} {tr} {wref} 1)
Vref24 sref25 sref24 PULSE(0 {-vdd} {t0+49*u} {tr} {tr} {wref} 1)
Vref25 sref26 sref25 PULSE(0 {-vdd} {t0+53*u} {tr} {tr} {wref} 1)
Vref26 sref27 sref26 PULSE(0 {-vdd} {t0+54*u} {tr} {tr} {wref} 1)
Vref27 sref28 sref27 PULSE(0 {-vdd} {t0+55*u} {tr} {tr} {wref} 1)
Vref28 sref29 sref28 PULSE(0 {-vdd} {t0+59*u} {tr} {tr} {wref} 1)
Vref29 sref30 sref29 PULSE(0 {-vdd} {t0+60*u} {tr} {tr} {wref} 1)
Vref30 sref31 sref30 PULSE(0 {-vdd} {t0+61*u} {tr} {tr} {wref} 1)

* DIV, high for two clocks from its edge as in the divider
Vdiv_base sdiv0 0 {vdd}
Vdiv0  sdiv1  sdiv0  PULSE(0 {-vdd} {t0+1*u+e0} {tr} {tr} {wdiv-tr} 1)
Vdiv1  sdiv2  sdiv1  PULSE(0 {-vdd} {t0+5*u+e1} {tr} {tr} {wdiv-tr} 1)
Vdiv2  sdiv3  sdiv2  PULSE(0 {-vdd} {t0+6*u+e2} {tr} {tr} {wdiv-tr} 1)
Vdiv3  sdiv4  sdiv3  PULSE(0 {-vdd} {t0+7*u+e3} {tr} {tr} {wdiv-tr} 1)
Vdiv4  sdiv5  sdiv4  PULSE(0 {-vdd} {t0+11*u+e4} {tr} {tr} {wdiv-tr} 1)
Vdiv5  sdiv6  sdiv5  PULSE(0 {-vdd} {t0+12*u+e5} {tr} {tr} {wdiv-tr} 1)
Vdiv6  sdiv7  sdiv6  PULSE(0 {-vdd} {t0+13*u+e6} {tr} {tr} {wdiv-tr} 1)
Vdiv7  sdiv8  sdiv7  PULSE(0 {-vdd} {t0+17*u+e7} {tr} {tr} {wdiv-tr} 1)
Vdiv8  sdiv9  sdiv8  PULSE(0 {-vdd} {t0+18*u+e8} {tr} {tr} {wdiv-tr} 1)
Vdiv9  sdiv10 sdiv9  PULSE(0 {-vdd} {t0+19*u+e9} {tr} {tr} {wdiv-tr} 1)
Vdiv10 sdiv11 sdiv10 PULSE(0 {-vdd} {t0+23*u+e10} {tr} {tr} {wdiv-tr} 1)
Vdiv11 sdiv12 sdiv11 PULSE(0 {-vdd} {t0+24*u+e11} {tr} {tr} {wdiv-tr} 1)
Vdiv12 sdiv13 sdiv12 PULSE(0 {-vdd} {t0+25*u+e12} {tr} {tr} {wdiv-tr} 1)
Vdiv13 sdiv14 sdiv13 PULSE(0 {-vdd} {t0+29*u+e13} {tr} {tr} {wdiv-tr} 1)
Vdiv14 sdiv15 sdiv14 PULSE(0 {-vdd} {t0+30*u+e14} {tr} {tr} {wdiv-tr} 1)
Vdiv15 sdiv16 sdiv15 PULSE(0 {-vdd} {t0+31*u+e15} {tr} {tr} {wdiv-tr} 1)
Vdiv16 sdiv17 sdiv16 PULSE(0 {-vdd} {t0+35*u+e16} {tr} {tr} {wdiv-tr} 1)
Vdiv17 sdiv18 sdiv17 PULSE(0 {-vdd} {t0+36*u+e17} {tr} {tr} {wdiv-tr} 1)
Vdiv18 sdiv19 sdiv18 PULSE(0 {-vdd} {t0+37*u+e18} {tr} {tr} {wdiv-tr} 1)
Vdiv19 sdiv20 sdiv19 PULSE(0 {-vdd} {t0+41*u+e19} {tr} {tr} {wdiv-tr} 1)
Vdiv20 sdiv21 sdiv20 PULSE(0 {-vdd} {t0+42*u+e20} {tr} {tr} {wdiv-tr} 1)
Vdiv21 sdiv22 sdiv21 PULSE(0 {-vdd} {t0+43*u+e21} {tr} {tr} {wdiv-tr} 1)
Vdiv22 sdiv23 sdiv22 PULSE(0 {-vdd} {t0+47*u+e22} {tr} {tr} {wdiv-tr} 1)
Vdiv23 sdiv24 sdiv23 PULSE(0 {-vdd} {t0+48*u+e23} {tr} {tr} {wdiv-tr} 1)
Vdiv24 sdiv25 sdiv24 PULSE(0 {-vdd} {t0+49*u+e24} {tr} {tr} {wdiv-tr} 1)
Vdiv25 sdiv26 sdiv25 PULSE(0 {-vdd} {t0+53*u+e25} {tr} {tr} {wdiv-tr} 1)
Vdiv26 sdiv27 sdiv26 PULSE(0 {-vdd} {t0+54*u+e26} {tr} {tr} {wdiv-tr} 1)
Vdiv27 sdiv28 sdiv27 PULSE(0 {-vdd} {t0+55*u+e27} {tr} {tr} {wdiv-tr} 1)
Vdiv28 sdiv29 sdiv28 PULSE(0 {-vdd} {t0+59*u+e28} {tr} {tr} {wdiv-tr} 1)
Vdiv29 sdiv30 sdiv29 PULSE(0 {-vdd} {t0+60*u+e29} {tr} {tr} {wdiv-tr} 1)
Vdiv30 sdiv31 sdiv30 PULSE(0 {-vdd} {t0+61*u+e30} {tr} {tr} {wdiv-tr} 1)

* one-hot index, moves at each DIV fall
Vidx0_base sidx0_0 0 {vdd}
Vidx1_base sidx1_0 0 {vdd}
Vidx2_base sidx2_0 0 {vdd}
Vidx3_base sidx3_0 0 {vdd}
Vidx4_base sidx4_0 0 {vdd}
Vidx5_base sidx5_0 0 {vdd}
Vidx1_0  sidx1_1 sidx1_0 PULSE(0 {-vdd} 0 {tr} {tr} {t0+1*u+e0+wdiv-tr} 1)
Vidx2_1  sidx2_1 sidx2_0 PULSE(0 {-vdd} {t0+1*u+e0+wdiv} {tr} {tr} {4*u+e1-e0-tr} 1)
Vidx3_2  sidx3_1 sidx3_0 PULSE(0 {-vdd} {t0+5*u+e1+wdiv} {tr} {tr} {1*u+e2-e1-tr} 1)
Vidx4_3  sidx4_1 sidx4_0 PULSE(0 {-vdd} {t0+6*u+e2+wdiv} {tr} {tr} {1*u+e3-e2-tr} 1)
Vidx5_4  sidx5_1 sidx5_0 PULSE(0 {-vdd} {t0+7*u+e3+wdiv} {tr} {tr} {4*u+e4-e3-tr} 1)
Vidx0_5  sidx0_1 sidx0_0 PULSE(0 {-vdd} {t0+11*u+e4+wdiv} {tr} {tr} {1*u+e5-e4-tr} 1)
Vidx1_6  sidx1_2 sidx1_1 PULSE(0 {-vdd} {t0+12*u+e5+wdiv} {tr} {tr} {1*u+e6-e5-tr} 1)
Vidx2_7  sidx2_2 sidx2_1 PULSE(0 {-vdd} {t0+13*u+e6+wdiv} {tr} {tr} {4*u+e7-e6-tr} 1)
Vidx3_8  sidx3_2 sidx3_1 PULSE(0 {-vdd} {t0+17*u+e7+wdiv} {tr} {tr} {1*u+e8-e7-tr} 1)
Vidx4_9  sidx4_2 sidx4_1 PULSE(0 {-vdd} {t0+18*u+e8+wdiv} {tr} {tr} {1*u+e9-e8-tr} 1)
Vidx5_10 sidx5_2 sidx5_1 PULSE(0 {-vdd} {t0+19*u+e9+wdiv} {tr} {tr} {4*u+e10-e9-tr} 1)
Vidx0_11 sidx0_2 sidx0_1 PULSE(0 {-vdd} {t0+23*u+e10+wdiv} {tr} {tr} {1*u+e11-e10-tr} 1)
Vidx1_12 sidx1_3 sidx1_2 PULSE(0 {-vdd} {t0+24*u+e11+wdiv} {tr} {tr} {1*u+e12-e11-tr} 1)
Vidx2_13 sidx2_3 sidx2_2 PULSE(0 {-vdd} {t0+25*u+e12+wdiv} {tr} {tr} {4*u+e13-e12-tr} 1)
Vidx3_14 sidx3_3 sidx3_2 PULSE(0 {-vdd} {t0+29*u+e13+wdiv} {tr} {tr} {1*u+e14-e13-tr} 1)
Vidx4_15 sidx4_3 sidx4_2 PULSE(0 {-vdd} {t0+30*u+e14+wdiv} {tr} {tr} {1*u+e15-e14-tr} 1)
Vidx5_16 sidx5_3 sidx5_2 PULSE(0 {-vdd} {t0+31*u+e15+wdiv} {tr} {tr} {4*u+e16-e15-tr} 1)
Vidx0_17 sidx0_3 sidx0_2 PULSE(0 {-vdd} {t0+35*u+e16+wdiv} {tr} {tr} {1*u+e17-e16-tr} 1)
Vidx1_18 sidx1_4 sidx1_3 PULSE(0 {-vdd} {t0+36*u+e17+wdiv} {tr} {tr} {1*u+e18-e17-tr} 1)
Vidx2_19 sidx2_4 sidx2_3 PULSE(0 {-vdd} {t0+37*u+e18+wdiv} {tr} {tr} {4*u+e19-e18-tr} 1)
Vidx3_20 sidx3_4 sidx3_3 PULSE(0 {-vdd} {t0+41*u+e19+wdiv} {tr} {tr} {1*u+e20-e19-tr} 1)
Vidx4_21 sidx4_4 sidx4_3 PULSE(0 {-vdd} {t0+42*u+e20+wdiv} {tr} {tr} {1*u+e21-e20-tr} 1)
Vidx5_22 sidx5_4 sidx5_3 PULSE(0 {-vdd} {t0+43*u+e21+wdiv} {tr} {tr} {4*u+e22-e21-tr} 1)
Vidx0_23 sidx0_4 sidx0_3 PULSE(0 {-vdd} {t0+47*u+e22+wdiv} {tr} {tr} {1*u+e23-e22-tr} 1)
Vidx1_24 sidx1_5 sidx1_4 PULSE(0 {-vdd} {t0+48*u+e23+wdiv} {tr} {tr} {1*u+e24-e23-tr} 1)
Vidx2_25 sidx2_5 sidx2_4 PULSE(0 {-vdd} {t0+49*u+e24+wdiv} {tr} {tr} {4*u+e25-e24-tr} 1)
Vidx3_26 sidx3_5 sidx3_4 PULSE(0 {-vdd} {t0+53*u+e25+wdiv} {tr} {tr} {1*u+e26-e25-tr} 1)
Vidx4_27 sidx4_5 sidx4_4 PULSE(0 {-vdd} {t0+54*u+e26+wdiv} {tr} {tr} {1*u+e27-e26-tr} 1)
Vidx5_28 sidx5_5 sidx5_4 PULSE(0 {-vdd} {t0+55*u+e27+wdiv} {tr} {tr} {4*u+e28-e27-tr} 1)
Vidx0_29 sidx0_5 sidx0_4 PULSE(0 {-vdd} {t0+59*u+e28+wdiv} {tr} {tr} {1*u+e29-e28-tr} 1)
Vidx1_30 sidx1_6 sidx1_5 PULSE(0 {-vdd} {t0+60*u+e29+wdiv} {tr} {tr} {1*u+e30-e29-tr} 1)

* ----------------------------------------------------------------------------
* Drivers and wire
* ----------------------------------------------------------------------------

Xdrv_refm sref31 0 0 vdd vdd refm sky130_fd_sc_hd__inv_2
Xdrv_div  sdiv31 0 0 vdd vdd div  sky130_fd_sc_hd__inv_2
Xdrv_i0   sidx0_5 0 0 vdd vdd i0   sky130_fd_sc_hd__inv_1
Xdrv_i1   sidx1_6 0 0 vdd vdd i1   sky130_fd_sc_hd__inv_1
Xdrv_i2   sidx2_5 0 0 vdd vdd i2   sky130_fd_sc_hd__inv_1
Xdrv_i3   sidx3_5 0 0 vdd vdd i3   sky130_fd_sc_hd__inv_1
Xdrv_i4   sidx4_5 0 0 vdd vdd i4   sky130_fd_sc_hd__inv_1
Xdrv_i5   sidx5_5 0 0 vdd vdd i5   sky130_fd_sc_hd__inv_1
Cw_refm refm 0 5f $ wire, about 40 um from the combiner
Cw_div  div  0 5f $ wire, about 40 um from the divider

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

Xpfd refm div vdd up upb dn dnb vdd 0 pfd
Xcp  up upb dn dnb vrefcp 0 vdd 0 vpre vctrl vdd 0 chargepump
Xbb  refm div i0 i1 i2 i3 i4 i5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 bbflops

* an inv_1 input is about the D pin of the logic's capture flop
Xload0 bb0 0 0 vdd vdd rd0 sky130_fd_sc_hd__inv_1
Xload1 bb1 0 0 vdd vdd rd1 sky130_fd_sc_hd__inv_1
Xload2 bb2 0 0 vdd vdd rd2 sky130_fd_sc_hd__inv_1
Xload3 bb3 0 0 vdd vdd rd3 sky130_fd_sc_hd__inv_1
Xload4 bb4 0 0 vdd vdd rd4 sky130_fd_sc_hd__inv_1
Xload5 bb5 0 0 vdd vdd rd5 sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Search and sign check
* ----------------------------------------------------------------------------

* Events 1 to 6 (edges 2, 3, 4, 5, 0, 1) carry one bisection per sampler, and
* events 7 and 8 carry the charge-balance search at 0.85 V. REFM and DIV are
* shared nets, so a skew at the sources is the same skew at the PFD and
* sampler pins. The samplers never see vctrl, so only the balance point is
* searched again at 0.6 and 1.1 V, by two secant steps from the 0.85 V point
* with the slope of the first two runs.

.control
set num_threads=1
let u     = 50e-9/12
let t0    = 2e-9
let half  = 0.9
let span  = 32e-12
let lo    = vector(6)*0 - span
let hi    = vector(6)*0 + span
let edge  = vector(6)
let edge[0] = 2
let edge[1] = 3
let edge[2] = 4
let edge[3] = 5
let edge[4] = 0
let edge[5] = 1
let after = vector(6)
let after[0] = 6
let after[1] = 7
let after[2] = 11
let after[3] = 12
let after[4] = 13
let after[5] = 17
let pa    = -150e-12
let pb    = 150e-12
let qa    = 0
let qb    = 0
let kept  = 0
let sp    = 0
let good  = 1
let tstop = t0 + 18*u + 3.5e-9
let qfirst = 0
let slope  = 0
let guess  = 0
let volts  = vector(3)
let volts[0] = 0.6
let volts[1] = 0.85
let volts[2] = 1.1
let bal    = vector(3)

* search runs
let run = 0
repeat 6
  let mid = (lo + hi)/2
  let n = 0
  while n < 6
    let s  = mid[$&n]
    let ev = n + 1
    alterparam e$&ev = $&s
    let n = n + 1
  end
  if run = 0
    let sp = pa
  else
    if run = 1
      let sp = pb
    else
      let sp = pa - qa*(pb - pa)/(qb - qa)
    end
  end
  alterparam e7 = $&sp
  alterparam e8 = $&sp
  reset
  tran 10p $&tstop 0 250p

  * sampler decisions
  let n = 0
  while n < 6
    let k  = edge[$&n]
    let at = t0 + after[$&n]*u + 2e-9
    let bbnow = -1
    meas tran bbnow find v(bb$&k) at=$&at > /dev/null
    if bbnow < -0.5
      let good = 0
    end
    let b = bbnow
    let m = mid[$&n]
    if b > half
      let lo[$&n] = m
    else
      let hi[$&n] = m
    end
    let n = n + 1
  end

  * net charge of the two balance events
  let from = t0 + 17*u - 1e-9
  let to   = from + 4e-9
  let q1 = 1
  meas tran q1 integ i(vhold) from=$&from to=$&to > /dev/null
  let from = t0 + 18*u - 1e-9
  let to   = from + 4e-9
  let q2 = 1
  meas tran q2 integ i(vhold) from=$&from to=$&to > /dev/null
  let q = q1 + q2
  if abs(q) > 1e-12
    let good = 0
  end

  * bracket, then Illinois regula falsi
  if run = 0
    let qa = q
    let qfirst = q
  else
    if run = 1
      let qb = q
      let slope = (q - qfirst)/(pb - pa)
      if qa*qb > 0
        let good = 0
        echo charge balance not bracketed by the first two runs
      end
    else
      if q < 0
        let pa = sp
        let qa = q
        if kept = -1
          let qb = qb/2
        end
        let kept = -1
      else
        let pb = sp
        let qb = q
        if kept = 1
          let qa = qa/2
        end
        let kept = 1
      end
    end
  end
  let run = run + 1
end

let bal[1] = pa - qa*(pb - pa)/(qb - qa)
let n = 0
while n < 6
  let l = lo[$&n]
  let h = hi[$&n]
  if l <= -span
    let good = 0
  end
  if h >= span
    let good = 0
  end
  let n = n + 1
end

* balance point at the ends of the control range
foreach m 0 2
  let vb = volts[$m]
  alterparam vhold = $&vb
  let guess = bal[1]
  repeat 2
    alterparam e7 = $&guess
    alterparam e8 = $&guess
    reset
    tran 10p $&tstop 0 250p
    let from = t0 + 17*u - 1e-9
    let to   = from + 4e-9
    let q1 = 1
    meas tran q1 integ i(vhold) from=$&from to=$&to > /dev/null
    let from = t0 + 18*u - 1e-9
    let to   = from + 4e-9
    let q2 = 1
    meas tran q2 integ i(vhold) from=$&from to=$&to > /dev/null
    let q = q1 + q2
    if abs(q) > 1e-12
      let good = 0
    end
    let guess = guess - q/slope
  end
  let bal[$m] = guess
end
alterparam vhold = 0.85
let flip = (lo + hi)/2

let m = 0
while m < 3
  let vb = volts[$&m]
  let bal_ps = bal[$&m]*1e12
  echo charge balance at DIV less REFM of $&bal_ps ps at $&vb V
  let m = m + 1
end

* one line per sampler and control voltage, index order
if good
  let k = 0
  while k < 6
    let n = k - 2
    if n < 0
      let n = n + 6
    end
    let skew = flip[$&n]*1e12
    echo sampler $&k decides at a DIV less REFM skew of $&skew ps
    let m = 0
    while m < 3
      let vb  = volts[$&m]
      let off = (flip[$&n] - bal[$&m])*1e12
      echo offset_ps = $&off
      echo sampler $&k against the balance at $&vb V
      let m = m + 1
    end
    let k = k + 1
  end
else
  echo a search left its bracket, so no offset is printed
end

* sign check, a warm-up block then four blocks of known time error
alterparam e0 = 0.3n
let ev = 1
while ev < 31
  let blk = floor((ev - 1)/6)
  if blk = 0
    alterparam e$&ev = 0.3n
  end
  if blk = 1
    alterparam e$&ev = -2.1n
  end
  if blk = 2
    alterparam e$&ev = 0.3n
  end
  if blk = 3
    alterparam e$&ev = -0.3n
  end
  if blk = 4
    alterparam e$&ev = 2.1n
  end
  let ev = ev + 1
end
reset

* The errors here are 0.3 ns or more, so the default tolerance is enough. The
* option is set after reset, which would restore the deck's own.
option reltol=1e-3
let tstop = t0 + 65*u + 2.5e-9
tran 10p $&tstop 0 250p

let errors = 0
let sane   = 1
let blk = 1
while blk < 5
  let expect = 1 - (blk - 1) + 2*floor((blk - 1)/2)
  let n = 0
  while n < 6
    let k  = edge[$&n]
    let at = t0 + (12*blk + after[$&n])*u + 2e-9
    let bbnow = -1
    meas tran bbnow find v(bb$&k) at=$&at > /dev/null
    if bbnow < -0.5
      let sane = 0
    end
    let b = bbnow
    let got = 0
    if b > half
      let got = 1
    end
    if got ne expect
      let errors = errors + 1
      echo wrong sign at index $&k in block $&blk
    end
    let n = n + 1
  end
  let blk = blk + 1
end
if sane
  echo sign_errors = $&errors
else
  echo a sign sample could not be read, so no count is printed
end
.endc

.end
