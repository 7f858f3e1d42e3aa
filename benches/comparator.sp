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
* by 30 uV.
Vemf  emf   0     0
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
set op_mm  = "$&v(mm)"
setplot const
let vsup   = $op_vdd
let vmid   = $op_vcm
let base   = $op_lo
let span   = $op_hi - base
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

end
.endc

.end
