* ============================================================================
* comparator.sp    threshold, trim step and trim linearity of the slicers
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

* The front end's configuration lists only the drawn cells, so the bias and
* reference blocks come in here. Where a block is a listed cell, signoff
* drops the include.
.include "$ROOT/spice/bias.sp"
.include "$ROOT/spice/refbias.sp"

Vdd   vdd   0  {vdd}
Rh1   vdd   half  100k
Rh2   half  0     100k

XB    ib0 ib1 ib2 vdd 0 bias

* Reads 1 in a mismatch sample and 0 in a corner run.
Vmm   mm    0  {MC_MM_SWITCH}

* ----------------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------------

* The pad sits on its 50 ohm source and each comparator input is forced
* through its own 50 ohm, against which a bias resistor 200 mV away pulls
* by 30 uV. The sine runs lift those forcing resistors.
Vemf  emf   0     dc 0 sin(0 0 20meg)
Rsrc  emf   refin 50
Cpad  refin 0     1p

Vtap1 tap1  0  0
Vtap0 tap0  0  0

XREF  refin in_zero in_high in_low vcm bias_high bias_low rail_lo rail_hi
+     tap1 tap0 vpreset vref_cp vdd 0 refbias

* wire loads as in the top level
Cw_in_zero in_zero 0 5f
Cw_in_high in_high 0 5f
Cw_in_low  in_low  0 5f

* ----------------------------------------------------------------------------
* Input sweep
* ----------------------------------------------------------------------------

* Every comparator decides at vcm, so one slow ramp up and down by win
* about the expected threshold of the code under test visits all three.
.param win = 0.02
.param tw  = 40n

Vin   drive 0     0.9
Vtri  sweep drive pwl(0 {-win} {tw} {win} {2*tw} {-win})
Rz    sweep in_zero 50
Rh    sweep in_high 50
Rl    sweep in_low  50

* ----------------------------------------------------------------------------
* Trim code, shared by the three slicers
* ----------------------------------------------------------------------------

Vt6   t6  0  0
Vt5   t5  0  0
Vt4   t4  0  0
Vt3   t3  0  0
Vt2   t2  0  0
Vt1   t1  0  0
Vt0   t0  0  0

* ----------------------------------------------------------------------------
* Slicers into the edge combiner
* ----------------------------------------------------------------------------

XCZ   in_zero rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib0 oz vdd 0 comparator
XCH   in_high rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib1 oh vdd 0 comparator
XCL   in_low  rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib2 ol vdd 0 comparator

XEC   oz oh ol refm ref0 vdd 0 edge_combiner
Cz    oz   0 5f
Ch    oh   0 6f
Cl    ol   0 6f
Crefm refm 0 30f
Cref0 ref0 0 10f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point and codes
* ----------------------------------------------------------------------------

* Results live in the const plot, because every analysis opens a plot of its
* own and a vector made there is lost at the next one.
op
set op_vdd = "$&v(vdd)"
set op_vcm = "$&v(vcm)"
set op_lo  = "$&v(rail_lo)"
set op_hi  = "$&v(rail_hi)"
set op_bh  = "$&v(bias_high)"
set op_bl  = "$&v(bias_low)"
set op_mm  = "$&v(mm)"
setplot const
let vsup   = $op_vdd
let vmid   = $op_vcm
let base   = $op_lo
let span   = $op_hi - base
let tap_h  = $op_bh
let tap_l  = $op_bl
let sample = $op_mm

* A mismatch sample needs only the mid-code threshold. Code 64 comes first
* in both lists, and pairs 1-2, 3-4, 5-6 and 8-0 are the carries into bits
* 3 to 6.
let codes    = vector(10)
let codes[0] = 64
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let codes[4] = 16
let codes[5] = 31
let codes[6] = 32
let codes[7] = 0
let codes[8] = 63
let codes[9] = 127
let count    = 10
if sample > 0.5
  let count = 1
end
let thz = vector(10)
let thh = vector(10)
let thl = vector(10)

* ----------------------------------------------------------------------------
* Threshold sweeps
* ----------------------------------------------------------------------------

* Each threshold is the mean of the input less the threshold node at the
* rising and the falling output edge, plus that node's DC value. This
* removes the delay and the kickback of the pair into the DAC output, which
* recovers only through its 0.22 us time constant.
let index = 0
while index < count
  let code = codes[index]
  let rest = code
  let bit  = floor(rest / 64)
  alter vt6 dc = bit * vsup
  let rest = rest - 64 * bit
  let bit  = floor(rest / 32)
  alter vt5 dc = bit * vsup
  let rest = rest - 32 * bit
  let bit  = floor(rest / 16)
  alter vt4 dc = bit * vsup
  let rest = rest - 16 * bit
  let bit  = floor(rest / 8)
  alter vt3 dc = bit * vsup
  let rest = rest - 8 * bit
  let bit  = floor(rest / 4)
  alter vt2 dc = bit * vsup
  let rest = rest - 4 * bit
  let bit  = floor(rest / 2)
  alter vt1 dc = bit * vsup
  let rest = rest - 2 * bit
  alter vt0 dc = rest * vsup
  let centre = base + code / 128 * span
  alter vin dc = centre

  tran 0.1n 85n 0 0.5n
  meas tran zdc find v(xcz.thr) at=0
  meas tran hdc find v(xch.thr) at=0
  meas tran ldc find v(xcl.thr) at=0
  meas tran zup  find v(in_zero) when v(oz)=v(half) rise=1
  meas tran zdn  find v(in_zero) when v(oz)=v(half) fall=1
  meas tran hup  find v(in_high) when v(oh)=v(half) rise=1
  meas tran hdn  find v(in_high) when v(oh)=v(half) fall=1
  meas tran lup  find v(in_low)  when v(ol)=v(half) rise=1
  meas tran ldn  find v(in_low)  when v(ol)=v(half) fall=1
  meas tran zkup find v(xcz.thr) when v(oz)=v(half) rise=1
  meas tran zkdn find v(xcz.thr) when v(oz)=v(half) fall=1
  meas tran hkup find v(xch.thr) when v(oh)=v(half) rise=1
  meas tran hkdn find v(xch.thr) when v(oh)=v(half) fall=1
  meas tran lkup find v(xcl.thr) when v(ol)=v(half) rise=1
  meas tran lkdn find v(xcl.thr) when v(ol)=v(half) fall=1
  set found_z = "$&zdc + ($&zup - $&zkup + $&zdn - $&zkdn) / 2"
  set found_h = "$&hdc + ($&hup - $&hkup + $&hdn - $&hkdn) / 2"
  set found_l = "$&ldc + ($&lup - $&lkup + $&ldn - $&lkdn) / 2"
  setplot const
  let thz[index] = $found_z
  let thh[index] = $found_h
  let thl[index] = $found_l
  destroy all

  let index = index + 1
end

* ----------------------------------------------------------------------------
* Offset at mid code
* ----------------------------------------------------------------------------

let offset_zero = (thz[0] - vmid) * 1000
let offset_high = (thh[0] - vmid) * 1000
let offset_low  = (thl[0] - vmid) * 1000
echo "offset_zero_mv = $&offset_zero"
echo "offset_high_mv = $&offset_high"
echo "offset_low_mv = $&offset_low"

if sample < 0.5

* ----------------------------------------------------------------------------
* Trim step and DNL
* ----------------------------------------------------------------------------

let stepz = (thz[9] - thz[7]) / 127
let steph = (thh[9] - thh[7]) / 127
let stepl = (thl[9] - thl[7]) / 127
let stepz_mv = stepz * 1000
let steph_mv = steph * 1000
let stepl_mv = stepl * 1000
echo "trim_step_mv = $&stepz_mv"
echo "trim_step_mv = $&steph_mv"
echo "trim_step_mv = $&stepl_mv"

let dnlz = 0
let dnlh = 0
let dnll = 0
let pair = 0
while pair < 4
  let upper = 2 * pair + 2
  let lower = 2 * pair + 1
  if pair > 2
    let upper = 0
    let lower = 8
  end
  let dz = abs((thz[upper] - thz[lower]) / stepz - 1)
  let dh = abs((thh[upper] - thh[lower]) / steph - 1)
  let dl = abs((thl[upper] - thl[lower]) / stepl - 1)
  if dz > dnlz
    let dnlz = dz
  end
  if dh > dnlh
    let dnlh = dh
  end
  if dl > dnll
    let dnll = dl
  end
  let pair = pair + 1
end
echo "trim_dnl_lsb = $&dnlz"
echo "trim_dnl_lsb = $&dnlh"
echo "trim_dnl_lsb = $&dnll"

* ----------------------------------------------------------------------------
* Decision levels the trim must reach
* ----------------------------------------------------------------------------

* Calibration balances the two edges of a slicer, which holds its input
* above (+A/2) or below (-A/2) the decision level for exactly a third of the
* cycle. That level is found on the real input waveform, so the nonlinear
* input capacitance is counted, by a straight line through two trial levels
* 0.97 and 1.0 times the swing's quarter-amplitude point. The input's cycle
* mean is its tap in the steady state, so the start-up residue is taken out.
alter rz = 1e12
alter rh = 1e12
alter rl = 1e12
alter vt6 dc = vsup
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let third = 50n / 3

* A level that no run sets must leave no spare, so each starts past the end
* of the trim that it is judged against.
let need    = vector(4) * 0
let need[1] = vsup
let need[2] = vsup
let run     = 0
while run < 2
  let peak = 0.32 + 0.16 * run
  alter @vemf[sin] = [ 0 $&peak 20meg ]
  let h1 = tap_h + 0.97 * peak / 2
  let h2 = tap_h + peak / 2
  let l1 = tap_l - 0.97 * peak / 2
  let l2 = tap_l - peak / 2
  tran 20p 50n 0 20p
  meas tran hr1 when v(in_high)=$&h1 rise=1 td=1n
  meas tran hf1 when v(in_high)=$&h1 fall=1 td=1n
  meas tran hr2 when v(in_high)=$&h2 rise=1 td=1n
  meas tran hf2 when v(in_high)=$&h2 fall=1 td=1n
  meas tran lf1 when v(in_low)=$&l1  fall=1 td=1n
  meas tran lr1 when v(in_low)=$&l1  rise=1 td=30n
  meas tran lf2 when v(in_low)=$&l2  fall=1 td=1n
  meas tran lr2 when v(in_low)=$&l2  rise=1 td=30n
  meas tran mean_h avg v(in_high) from=0 to=50n
  meas tran mean_l avg v(in_low)  from=0 to=50n
  set level_h = "$&h1 + (third - ($&hf1 - $&hr1)) * ($&h2 - $&h1) / (($&hf2 - $&hr2) - ($&hf1 - $&hr1)) - ($&mean_h - tap_h)"
  set level_l = "$&l1 + (third - ($&lr1 - $&lf1)) * ($&l2 - $&l1) / (($&lr2 - $&lf2) - ($&lr1 - $&lf1)) - ($&mean_l - tap_l)"
  setplot const
  let need[2 * run]     = $level_h
  let need[2 * run + 1] = $level_l
  destroy all
  let run = run + 1
end

let gain_h64 = (need[0] - tap_h) / 0.16
let gain_l64 = (tap_l - need[1]) / 0.16
let gain_h96 = (need[2] - tap_h) / 0.24
let gain_l96 = (tap_l - need[3]) / 0.24
echo "coupling_gain = $&gain_h64"
echo "coupling_gain = $&gain_l64"
echo "coupling_gain = $&gain_h96"
echo "coupling_gain = $&gain_l96"

* ----------------------------------------------------------------------------
* Trim spare of the +-A/2 slicers
* ----------------------------------------------------------------------------

* A 10 mV offset works against the trim at either end of its range. The
* +A/2 need is lowest at 0.64 Vpp and the -A/2 need at 0.96 Vpp.
let margin = 0.010
if (length(need) = 4) & (length(thh) = 10) & (length(thl) = 10)
  let high_low  = (need[0] - margin) - thh[7]
  let high_high = thh[9] - margin - need[2]
  let low_low   = (need[3] - margin) - thl[7]
  let low_high  = thl[9] - margin - need[1]
  compose ends values high_low high_high low_low low_high
  let spare_mv     = vecmin(ends) * 1000
  let high_low_mv  = high_low * 1000
  let high_high_mv = high_high * 1000
  let low_low_mv   = low_low * 1000
  let low_high_mv  = low_high * 1000
  echo "trim_spare_mv = $&spare_mv"
  echo "trim_spare_low_mv = $&high_low_mv"
  echo "trim_spare_high_mv = $&high_high_mv"
  echo "trim_spare_low_mv = $&low_low_mv"
  echo "trim_spare_high_mv = $&low_high_mv"
else
  echo "no trim spare: the thresholds or decision levels are incomplete"
end
let shift_high_mv = (vmid - tap_h) * 1000
let shift_low_mv  = (tap_l - vmid) * 1000
echo "shift_mv = $&shift_high_mv"
echo "shift_mv = $&shift_low_mv"
end
.endc

.end
