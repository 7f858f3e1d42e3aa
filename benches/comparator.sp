* ============================================================================
* comparator.sp    threshold, trim step and trim linearity of the slicers
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Rh1   vdd   half  100k
Rh2   half  0     100k

XB    ib0 ib1 ib2 vdd 0 bias

* ----------------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------------

* The pad is parked on its source resistance and sig is forced through 50 ohm,
* so the bias resistor to vcm moves the input by well under 1 uV a mV.
Rpad  refin 0     50
Vin   drive 0     0.9
Vtri  sweep drive pwl(0 {-span-win} {tw} {-span+win} {2*tw} {-span-win}
+                     {2*tw+tt} {-win} {3*tw+tt} {win} {4*tw+tt} {-win}
+                     {4*tw+2*tt} {span-win} {5*tw+2*tt} {span+win} {6*tw+2*tt} {span-win})
Rin   sweep sig   50

Vtap1 tap1  0  0
Vtap0 tap0  0  0

XREF  refin sig vcm zlo zhi hlo hhi llo lhi tap1 tap0 vpreset vref_cp vdd 0 refbias

* ----------------------------------------------------------------------------
* Input sweep
* ----------------------------------------------------------------------------

* Vin sits on the expected zero threshold of the code under test. The ladder
* puts the +-A/2 thresholds 25 units (vdd/224 each) above and below it at
* every code, so one sweep visits all three: a slow up and down ramp of
* +-25 mV through each threshold, with fast moves in between.
.param span = {vdd * 25 / 224}
.param win  = 0.025
.param tw   = 50n
.param tt   = 5n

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
* Slicers, each loaded by one combiner input
* ----------------------------------------------------------------------------

XCZ   sig zlo zhi t6 t5 t4 t3 t2 t1 t0 ib0 oz vdd 0 comparator
XCH   sig hlo hhi t6 t5 t4 t3 t2 t1 t0 ib1 oh vdd 0 comparator
XCL   sig llo lhi t6 t5 t4 t3 t2 t1 t0 ib2 ol vdd 0 comparator

XLZ   oz  0 0 vdd vdd lz sky130_fd_sc_hd__inv_2
XLH   oh  0 0 vdd vdd lh sky130_fd_sc_hd__inv_2
XLL   ol  0 0 vdd vdd ll sky130_fd_sc_hd__inv_2

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Codes and nominal centres
* ----------------------------------------------------------------------------

* Results live in the const plot, because every analysis opens a plot of its
* own and a vector made there is lost at the next one.
setplot const
let codes    = vector(10)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let codes[4] = 16
let codes[5] = 31
let codes[6] = 32
let codes[7] = 63
let codes[8] = 64
let codes[9] = 127
let kc       = 0.980
let thz      = vector(10)
let thh      = vector(10)
let thl      = vector(10)

op
set op_vdd = "$&v(vdd)"
set op_vcm = "$&v(vcm)"
set op_zlo = "$&v(zlo)"
set op_zhi = "$&v(zhi)"
setplot const
let vsup  = $op_vdd
let vmid  = $op_vcm
let zbase = $op_zlo
let zspan = $op_zhi - zbase

* The +-A/2 centres are 25 ladder units from vcm, which is 205 mV times the
* designed k_c at 1.8 V.
let centre = 0.205 * kc * vsup / 1.8

* ----------------------------------------------------------------------------
* Threshold sweeps
* ----------------------------------------------------------------------------

* Each threshold is the mean of the differential inputs at the rising and
* the falling output edge, which removes the comparator delay and any
* hysteresis. The gate charge of the pair moves the threshold node by up to
* 3 mV during a sweep and it recovers only through the 0.22 us DAC time
* constant, so the node's swing is taken out and its DC value added back.
let index = 0
while index < 10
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
  let centre_z = zbase + code / 128 * zspan
  alter vin dc = centre_z

  tran 0.1n 320n 0 0.5n
  meas tran zdc find v(xcz.thr) at=0
  meas tran hdc find v(xch.thr) at=0
  meas tran ldc find v(xcl.thr) at=0
  meas tran zup find v(sig) when v(oz)=v(half) rise=1
  meas tran zdn find v(sig) when v(oz)=v(half) fall=1
  meas tran hup find v(sig) when v(oh)=v(half) rise=1
  meas tran hdn find v(sig) when v(oh)=v(half) fall=1
  meas tran lup find v(sig) when v(ol)=v(half) rise=1
  meas tran ldn find v(sig) when v(ol)=v(half) fall=1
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

let offset_zero = (thz[8] - vmid) * 1000
let offset_high = (thh[8] - vmid - centre) * 1000
let offset_low  = (thl[8] - vmid + centre) * 1000
echo "offset_zero_mv = $&offset_zero"
echo "offset_high_mv = $&offset_high"
echo "offset_low_mv = $&offset_low"

* ----------------------------------------------------------------------------
* Trim step and DNL
* ----------------------------------------------------------------------------

let stepz = (thz[9] - thz[0]) / 127
let steph = (thh[9] - thh[0]) / 127
let stepl = (thl[9] - thl[0]) / 127
let stepz_mv = stepz * 1000
let steph_mv = steph * 1000
let stepl_mv = stepl * 1000
echo "trim_step_mv = $&stepz_mv"
echo "trim_step_mv = $&steph_mv"
echo "trim_step_mv = $&stepl_mv"

let dnlz = 0
let dnlh = 0
let dnll = 0
let pair = 1
while pair < 9
  let dz = abs((thz[pair + 1] - thz[pair]) / stepz - 1)
  let dh = abs((thh[pair + 1] - thh[pair]) / steph - 1)
  let dl = abs((thl[pair + 1] - thl[pair]) / stepl - 1)
  if dz > dnlz
    let dnlz = dz
  end
  if dh > dnlh
    let dnlh = dh
  end
  if dl > dnll
    let dnll = dl
  end
  let pair = pair + 2
end
echo "trim_dnl_lsb = $&dnlz"
echo "trim_dnl_lsb = $&dnlh"
echo "trim_dnl_lsb = $&dnll"

* ----------------------------------------------------------------------------
* Trim spare of the +-A/2 slicers
* ----------------------------------------------------------------------------

* The threshold must reach kc * Vpp / 4 from vcm for 0.64 and 0.96 Vpp, with
* a 10 mV offset working against the trim at each end of its range.
let near    = kc * 0.16
let far     = kc * 0.24
let margin  = 0.010
let spare1  = (vmid + near - margin) - thh[0]
let spare2  = thh[9] - margin - (vmid + far)
let spare3  = thl[9] - margin - (vmid - near)
let spare4  = (vmid - far) - margin - thl[0]
let spare   = spare1
if spare2 < spare
  let spare = spare2
end
if spare3 < spare
  let spare = spare3
end
if spare4 < spare
  let spare = spare4
end
let spare_mv = spare * 1000
echo "trim_spare_mv = $&spare_mv"
.endc

.end
