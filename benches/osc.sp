* ============================================================================
* osc.sp    oscillator tuning table, band overlap and clamp
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, band and control
* ----------------------------------------------------------------------------

.param vctrl_v=0.85 band2_v=0 band1_v=0 band0_v=0
.param plate_sw1_0=0 plate_sw2_0=0 plate_sw3_0=0
.param plate_sw1_1=0 plate_sw2_1=0 plate_sw3_1=0
.param plate_sw1_2=0 plate_sw2_2=0 plate_sw3_2=0

Vdd_vco vdd_vco 0 {vdd}
Vdd_out vdd_out 0 {vdd}
Vctrl   vset    0 {vctrl_v}
Vb2     b2      0 {band2_v}
Vb1     b1      0 {band1_v}
Vb0     b0      0 {band0_v}

* The loop filter's R1 stands in for the source impedance of the pump output.
Rctrl   vset vctrl 5.7k

* ----------------------------------------------------------------------------
* Oscillator and loads
* ----------------------------------------------------------------------------

Xvco vctrl b2 b1 b0 out vdd_vco 0 vco
Xout out clkout vdd_out 0 outdrv

* The divider cell slows this deck about sevenfold, so an inv_12 stands in for its clock input
* (19.8 um of gate against the divider's 21.8 um, all at 0.15 um length).
Xdiv_clk out 0 0 vdd_vco vdd_vco div_stub sky130_fd_sc_hd__inv_12

Cw_stub  div_stub 0 2f   $ wire, stand-in output stub
Cw_out   out      0 10f  $ wire to divider and outdrv, about 80 um
Cpad     clkout   0 300f $ clock pad and forwarding line

* A symmetric ring can rest at its metastable point, so ring1 starts from ground.
* Each band capacitor plate starts where the search below leaves it.
.ic v(xvco.ring1)=0
.ic v(xvco.sw1_0)={plate_sw1_0} v(xvco.sw2_0)={plate_sw2_0} v(xvco.sw3_0)={plate_sw3_0}
.ic v(xvco.sw1_1)={plate_sw1_1} v(xvco.sw2_1)={plate_sw2_1} v(xvco.sw3_1)={plate_sw3_1}
.ic v(xvco.sw1_2)={plate_sw1_2} v(xvco.sw2_2)={plate_sw2_2} v(xvco.sw3_2)={plate_sw3_2}

.options num_threads=1

.control
set noaskquit
op
let vop = v(vdd_vco)
set supply = $&vop
setplot const
let vsup  = $supply
let vhalf = vsup/2

* ----------------------------------------------------------------------------
* Measurement settings
* ----------------------------------------------------------------------------

compose vlist values 0.5 0.65 0.85 1.0 1.2
let settle = 5e-9
let cycles = 10
let table  = vector(40)
let fest   = 250e6
let fnow   = 0
let fclamp = 0
let pvco   = 0
let pout   = 0
let trough_target = -0.1
let plates = vector(72)
let plate_worst = 0

* ----------------------------------------------------------------------------
* Tuning table
* ----------------------------------------------------------------------------

let band = 0
while band < 8
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let v2 = bit2*vsup
  let v1 = bit1*vsup
  let v0 = bit0*vsup
  alterparam band2_v = $&v2
  alterparam band1_v = $&v1
  alterparam band0_v = $&v0
  alterparam vctrl_v = 0.85

* An off plate's mirror clamp takes about 100 ns from the operating point to settle its
* trough near -0.1 V, and the plate is worth up to 0.8% of frequency. Two short runs move
* each off plate's start until its early troughs sit at trough_target, the first from
* the supply.
  foreach p sw1_0 sw2_0 sw3_0
    let off_$p = bit0
  end
  foreach p sw1_1 sw2_1 sw3_1
    let off_$p = bit1
  end
  foreach p sw1_2 sw2_2 sw3_2
    let off_$p = bit2
  end
  foreach p sw1_0 sw2_0 sw3_0 sw1_1 sw2_1 sw3_1 sw1_2 sw2_2 sw3_2
    let level_$p = off_$p*vsup
  end
  let pass = 0
  while pass < 3
    foreach p sw1_0 sw2_0 sw3_0 sw1_1 sw2_1 sw3_1 sw1_2 sw2_2 sw3_2
      let level = level_$p
      alterparam plate_$p = $&level
    end
    reset
    if pass < 2
      tran 10p 6n 0 10p
      foreach p sw1_0 sw2_0 sw3_0 sw1_1 sw2_1 sw3_1 sw1_2 sw2_2 sw3_2
        if off_$p > 0
          meas tran trough min v(xvco.$p) from=2n to=6n
          let level_$p = level_$p - trough + trough_target
        end
      end
      destroy all
    end
    let pass = pass + 1
  end
  let slot = 0
  foreach p sw1_0 sw2_0 sw3_0 sw1_1 sw2_1 sw3_1 sw1_2 sw2_2 sw3_2
    let plates[9*band + slot] = level_$p
    let slot = slot + 1
  end

  if band > 0
    let fest = table[5*(band-1)]
  end
  let k = 0
  while k < 5
    let vc = vlist[k]
    alter vctrl dc = $&vc
    let tstep = 1/(65*fest*1.3)
    if tstep > 10e-12
      let tstep = 10e-12
    end
    let tstop = settle + (cycles + 4)/fest
    tran $&tstep $&tstop 0 $&tstep
    meas tran tfirst when v(out)=$&vhalf rise=1 td=$&settle
    meas tran tlast  when v(out)=$&vhalf rise=11 td=$&settle
    let fnow = cycles/(tlast - tfirst)
    let table[5*band + k] = fnow
    if k = 2
      foreach p sw1_0 sw2_0 sw3_0 sw1_1 sw2_1 sw3_1 sw1_2 sw2_2 sw3_2
        if off_$p > 0
          meas tran trough min v(xvco.$p) from=$&tfirst to=$&tlast
          if abs(trough - trough_target) > plate_worst
            let plate_worst = abs(trough - trough_target)
          end
        end
      end
    end
    let fest = fnow
    destroy all
    let k = k + 1
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* Clamp, fastest band at full control
* ----------------------------------------------------------------------------

alter vctrl dc = $&vsup
let fest  = table[39]*1.15
let tstep = 1/(65*fest*1.3)
let tstop = settle + (cycles + 4)/table[39]
tran $&tstep $&tstop 0 $&tstep
meas tran tfirst when v(out)=$&vhalf rise=1 td=$&settle
meas tran tlast  when v(out)=$&vhalf rise=11 td=$&settle
let fclamp = cycles/(tlast - tfirst)
destroy all

* ----------------------------------------------------------------------------
* Gain and power in the band nearest 960 MHz
* ----------------------------------------------------------------------------

let nearest = 0
let band = 1
while band < 8
  if abs(table[5*band + 2] - 960e6) < abs(table[5*nearest + 2] - 960e6)
    let nearest = band
  end
  let band = band + 1
end

let bit2 = floor(nearest/4)
let bit1 = floor(nearest/2) - 2*bit2
let bit0 = nearest - 2*floor(nearest/2)
let v2 = bit2*vsup
let v1 = bit1*vsup
let v0 = bit0*vsup
alterparam band2_v = $&v2
alterparam band1_v = $&v1
alterparam band0_v = $&v0
let slot = 0
foreach p sw1_0 sw2_0 sw3_0 sw1_1 sw2_1 sw3_1 sw1_2 sw2_2 sw3_2
  let level = plates[9*nearest + slot]
  alterparam plate_$p = $&level
  let slot = slot + 1
end
reset
let fest  = table[5*nearest + 2]
let tstep = 1/(65*fest*1.3)
let tstop = settle + (cycles + 4)/fest*1.1

compose vstep values 0.8 0.9
let fstep = vector(2)
let k = 0
while k < 2
  let vc = vstep[k]
  alter vctrl dc = $&vc
  tran $&tstep $&tstop 0 $&tstep
  meas tran tfirst when v(out)=$&vhalf rise=1 td=$&settle
  meas tran tlast  when v(out)=$&vhalf rise=11 td=$&settle
  let fstep[k] = cycles/(tlast - tfirst)
  destroy all
  let k = k + 1
end
let kvco = (fstep[1] - fstep[0])/0.1/table[5*nearest + 2]

alter vctrl dc = 0.85
tran $&tstep $&tstop 0 $&tstep
meas tran tfirst when v(out)=$&vhalf rise=1 td=$&settle
meas tran tlast  when v(out)=$&vhalf rise=11 td=$&settle
meas tran ivco avg i(vdd_vco) from=$&tfirst to=$&tlast
meas tran iout avg i(vdd_out) from=$&tfirst to=$&tlast
let pvco = -ivco*vsup*1e3
let pout = -iout*vsup*1e3
destroy all

* ----------------------------------------------------------------------------
* Band overlap inside 720 to 960 MHz
* ----------------------------------------------------------------------------

let overlap = 1e3
let band = 0
while band < 7
  let lo_this = table[5*band]
  let hi_this = table[5*band + 4]
  let lo_next = table[5*band + 5]
  let hi_next = table[5*band + 9]
  let meets_this = (hi_this >= 720e6) & (lo_this <= 960e6)
  let meets_next = (hi_next >= 720e6) & (lo_next <= 960e6)
  if meets_this & meets_next
    let share = (hi_this - lo_next)/lo_next*100
    if share < overlap
      let overlap = share
    end
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let fmin_mhz    = table[0]/1e6
let fmax_mhz    = table[39]/1e6
let fclamp_mhz  = fclamp/1e6
echo fmin_mhz = $&fmin_mhz
echo fmax_mhz = $&fmax_mhz
echo overlap_pct = $&overlap
echo fclamp_mhz = $&fclamp_mhz
echo kvco_per_v = $&kvco
echo kvco_band = $&nearest
echo vco_power_mw = $&pvco
echo outdrv_power_mw = $&pout
let plate_worst_mv = plate_worst*1e3
echo plate_trough_error_mv = $&plate_worst_mv

let band = 0
while band < 8
  set btag = $&band
  let f0 = table[5*band]/1e6
  let f1 = table[5*band + 1]/1e6
  let f2 = table[5*band + 2]/1e6
  let f3 = table[5*band + 3]/1e6
  let f4 = table[5*band + 4]/1e6
  echo f_b{$btag}_v0p5 = $&f0
  echo f_b{$btag}_v0p65 = $&f1
  echo f_b{$btag}_v0p85 = $&f2
  echo f_b{$btag}_v1p0 = $&f3
  echo f_b{$btag}_v1p2 = $&f4
  let band = band + 1
end
.endc

.end
