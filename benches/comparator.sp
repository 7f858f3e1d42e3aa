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
Rin   drive sig   50

Vtap1 tap1  0  0
Vtap0 tap0  0  0

XREF  refin sig vcm zlo zhi hlo hhi llo lhi tap1 tap0 vpreset vref_cp vdd 0 refbias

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

* Results live in the const plot, because every sweep opens a plot of its own
* and a vector made there is lost at the next one.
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
set op_hlo = "$&v(hlo)"
set op_hhi = "$&v(hhi)"
set op_llo = "$&v(llo)"
set op_lhi = "$&v(lhi)"
setplot const
let vsup  = $op_vdd
let vmid  = $op_vcm
let zbase = $op_zlo
let zspan = $op_zhi - zbase
let hbase = $op_hlo
let hspan = $op_hhi - hbase
let lbase = $op_llo
let lspan = $op_lhi - lbase

* The +-A/2 centres are 25 ladder units (vdd/224 each) from vcm, which is
* 205 mV times the designed k_c at 1.8 V.
let centre = 0.205 * kc * vsup / 1.8

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------

* Each threshold comes from a coarse sweep over +-25 mV of its ideal value
* and a fine sweep over +-1 mV of the coarse crossing, so that mismatch
* samples with large offsets still land inside the window.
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

  let lo = zbase + code / 128 * zspan - 0.025
  let hi = lo + 0.05
  dc vin $&lo $&hi 0.0005
  meas dc coarse when v(oz)=v(half) cross=1
  let lo = coarse - 0.001
  let hi = coarse + 0.001
  dc vin $&lo $&hi 0.00002
  meas dc fine when v(oz)=v(half) cross=1
  set found = "$&fine"
  setplot const
  let thz[index] = $found

  let lo = hbase + code / 128 * hspan - 0.025
  let hi = lo + 0.05
  dc vin $&lo $&hi 0.0005
  meas dc coarse when v(oh)=v(half) cross=1
  let lo = coarse - 0.001
  let hi = coarse + 0.001
  dc vin $&lo $&hi 0.00002
  meas dc fine when v(oh)=v(half) cross=1
  set found = "$&fine"
  setplot const
  let thh[index] = $found

  let lo = lbase + code / 128 * lspan - 0.025
  let hi = lo + 0.05
  dc vin $&lo $&hi 0.0005
  meas dc coarse when v(ol)=v(half) cross=1
  let lo = coarse - 0.001
  let hi = coarse + 0.001
  dc vin $&lo $&hi 0.00002
  meas dc fine when v(ol)=v(half) cross=1
  set found = "$&fine"
  setplot const
  let thl[index] = $found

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
