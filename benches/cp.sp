* ============================================================================
* cp.sp    PFD, charge pump and loop filter bench
* ============================================================================

* ----------------------------------------------------------------------------
* Simulator settings
* ----------------------------------------------------------------------------

* The net charge of an edge pair is a few tenths of a fC, which the default
* relative tolerance moves by several ps of balance.
.options reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and static inputs
* ----------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vref_cp  vref_cp  0  {vdd/4}
Vpreset  vpreset  0  0.85
Vpre     preset   0  0
Vicp1    icp1     0  0
Vicp0    icp0     0  {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* Both clocks start from identical sources and drivers, so their rising edges
* meet the PFD at zero skew. The first run keeps both gates open and raises en
* at ton. The ramp run closes the div gate before the first edge and the ref
* gate after it, which leaves up held, then reopens the div gate for two edges
* at tdo, which leave dn held. The balance runs raise en at 4 ns and move the
* div edges by skew.

.param skew   = 0
.param ton    = 60n
.param tgr    = 1u
.param tgd    = 1u
.param tdo    = 2u
.param tramp  = 2u
.param vbal   = 0.85

Vrefsrc  refsrc   0  pulse(0 {vdd} 2n 50p 50p 0.55n 4.1667n)
Vdivsrc  divsrc   0  pulse(0 {vdd} {2n+skew} 50p 50p 2.03n 4.1667n)
Vrefgate refgate  0  pwl(0 {vdd} {tgr} {vdd} {tgr+0.1n} 0)
Vdivgate divgate  0  pwl(0 {vdd} {tgd} {vdd} {tgd+0.1n} 0 {tdo} 0 {tdo+0.1n} {vdd} {tdo+9n} {vdd} {tdo+9.1n} 0)
Vensrc   ensrc    0  pwl(0 0 {ton} 0 {ton+0.1n} {vdd})

Xrefg  refsrc refgate  0 0 vdd vdd  refn  sky130_fd_sc_hd__nand2_1
Xref   refn            0 0 vdd vdd  ref   sky130_fd_sc_hd__inv_2
Xdivg  divsrc divgate  0 0 vdd vdd  divn  sky130_fd_sc_hd__nand2_1
Xdiv   divn            0 0 vdd vdd  div   sky130_fd_sc_hd__inv_2
Xen1   ensrc           0 0 vdd vdd  enn   sky130_fd_sc_hd__inv_1
Xen2   enn             0 0 vdd vdd  en    sky130_fd_sc_hd__inv_1

Cw_refn  refn  0  1f  $ wire, about 8 um
Cw_ref   ref   0  3f  $ wire from the edge combiner, about 25 um
Cw_divn  divn  0  1f  $ wire, about 8 um
Cw_div   div   0  3f  $ wire from the divider, about 25 um
Cw_en    en    0  2f  $ wire from the logic, about 15 um

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xpfd  ref div en up upb dn dnb vdd 0  pfd
Xcp   up upb dn dnb vref_cp icp1 icp0 preset vpreset vcp vdd 0  chargepump
Xlf   vctrl 0  loopfilter

Cw_up   up   0  2f  $ wire, about 15 um
Cw_upb  upb  0  2f  $ wire, about 15 um
Cw_dn   dn   0  2f  $ wire, about 15 um
Cw_dnb  dnb  0  2f  $ wire, about 15 um

* The ammeter sits between pump and filter, so the current that holds the
* filter during the ramps is not counted as pump current.
Vmeas  vcp  vctrl  0
Vhold  vctrl  0  pwl(0 {vbal} {tramp-20n} {vbal} {tramp-10n} 0.25 {tramp} 0.25 {tramp+1300n} 1.55
+                    {tramp+1345n} 1.55 {tramp+2645n} 0.25 {tramp+2650n} 0.25)

.tran 20p 105n

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Pulses while en is low
* ----------------------------------------------------------------------------

let vh      = vdd[0] / 2
let inwin   = (time gt 20n) * (time lt 58n)
let npts    = length(time)
let hiup    = v(up) gt vh
let hidn    = v(dn) gt vh
let riseup  = hiup[1,npts-1] * (1 - hiup[0,npts-2]) * inwin[1,npts-1]
let risedn  = hidn[1,npts-1] * (1 - hidn[0,npts-2]) * inwin[1,npts-1]
let reset_pulses = mean(riseup) * (npts-1) + mean(risedn) * (npts-1)
print reset_pulses

* ----------------------------------------------------------------------------
* Pulse width at zero skew
* ----------------------------------------------------------------------------

* Widths are taken on the gates of the vctrl-side steering switches (upb low,
* dn high). The PFD output drivers are ratioed, which leaves up and dnb
* narrower at mid-rail, but those two only gate the dump side.
let wmin = 1
let k = 1
while k le 5
  meas tran wup trig v(upb) val=$&vh fall=$&k td=80n targ v(upb) val=$&vh rise=$&k td=80n
  meas tran wdn trig v(dn) val=$&vh rise=$&k td=80n targ v(dn) val=$&vh fall=$&k td=80n
  if wup lt wmin
    let wmin = wup
  end
  if wdn lt wmin
    let wmin = wdn
  end
  let k = k + 1
end
let reset_delay_ps = wmin * 1e12
print reset_delay_ps

* ----------------------------------------------------------------------------
* Current window
* ----------------------------------------------------------------------------

* Up is held on the rising ramp (1 V/us from tramp) and dn on the falling
* ramp (from tramp + 1345 ns). The ramps are slow because the pump's inner
* nodes follow vctrl and their charging current, about 0.5% at 4 V/us, does
* not cancel between up and dn. The ramp run has only three clock edges,
* which the source breakpoints resolve, so a 1 ns step limit and the default
* tolerance are enough. The option follows reset, which restores the deck's.
alterparam ton   = 1n
alterparam tgr   = 4n
alterparam tgd   = 1n
alterparam tramp = 40n
alterparam tdo   = 1365n
reset
option reltol=1e-3
tran 0.2n 2700n 0 1n

let tr    = 40e-9
let nstep = 121
let vx    = vector(nstep) * 0.01 + 0.30
let iup   = vector(nstep)
let idn   = vector(nstep)
let j = 0
while j lt nstep
  let tu = tr + (vx[j] - 0.25) / 1e6
  let td = tr + 1345e-9 + (1.55 - vx[j]) / 1e6
  let iu = 0
  let id = 0
  meas tran iu find i(vmeas) at=$&tu > /dev/null
  meas tran id find i(vmeas) at=$&td > /dev/null
  let iup[j] = iu
  let idn[j] = -id
  let j = j + 1
end

let mid = 55
let iup0 = iup[mid]
let idn0 = idn[mid]
let j = mid
let lo = mid
while j ge 0
  if (abs(iup[j] / iup0 - 1) gt 0.1) or (abs(idn[j] / idn0 - 1) gt 0.1)
    break
  end
  let lo = j
  let j = j - 1
end
let j = mid
let hi = mid
while j lt nstep
  if (abs(iup[j] / iup0 - 1) gt 0.1) or (abs(idn[j] / idn0 - 1) gt 0.1)
    break
  end
  let hi = j
  let j = j + 1
end

let window_low_v  = vx[lo]
let window_high_v = vx[hi]
let icp_up_ua     = iup0 * 1e6
let icp_dn_ua     = idn0 * 1e6
let icp_mid_ua    = (icp_up_ua + icp_dn_ua) / 2
set icp_mid_ua = "$&icp_mid_ua"
print window_low_v
print window_high_v
print icp_up_ua
print icp_dn_ua

* ----------------------------------------------------------------------------
* Up and down match at 0.6, 0.85 and 1.1 V
* ----------------------------------------------------------------------------

foreach j 30 55 80
  let vnow = vx[$j]
  let unow = iup[$j] * 1e6
  let dnow = idn[$j] * 1e6
  let match = 200 * (unow - dnow) / (unow + dnow)
  echo up $&unow uA and dn $&dnow uA at $&vnow V
  echo updown_match_pct = $&match
end

* ----------------------------------------------------------------------------
* Charge balance at 0.6, 0.85 and 1.1 V
* ----------------------------------------------------------------------------

* Short runs with enable high from 4 ns and vctrl held at vbal. The net
* charge of the second edge pair after enable (10.33 ns) is taken at div skews
* of -30 and +30 ps at 0.85 V, and a third run at the secant estimate refines
* the zero crossing. The first pair's charge depends on the operating point;
* in a run of this deck at tt the second pair's charge stayed within 0.07 fC
* of the seventh's at all eleven sweep skews, inside the 0.1 fC that one run
* wanders at the deck's tolerance.
* The other voltages start from the 0.85 V balance and take two secant steps
* with the same gain. Results pass between runs as shell variables, since
* each run opens a new plot.
alterparam ton   = 4n
alterparam tgr   = 1u
alterparam tgd   = 1u
alterparam tramp = 2u
alterparam tdo   = 2u
alterparam vbal  = 0.85

alterparam skew = -30p
reset
tran 5p 14.2n 0 20p
meas tran qearly integ i(vmeas) from=9.67n to=13.97n
set qearly = "$&qearly"

alterparam skew = 30p
reset
tran 5p 14.2n 0 20p
meas tran qlate integ i(vmeas) from=9.67n to=13.97n
set qlate = "$&qlate"

let gain = (($qlate) - ($qearly)) / 60e-12
let third = -30e-12 - ($qearly) / gain
set gain = "$&gain"
set third = "$&third"
alterparam skew = $third
reset
tran 5p 14.2n 0 20p
meas tran qthird integ i(vmeas) from=9.67n to=13.97n
let balance = ($third) - qthird / ($gain)
let balance_ps = balance * 1e12
set center = "$&balance"
echo balance at 0.85 V
echo balance_ps = $&balance_ps

* ----------------------------------------------------------------------------
* Detector gain at 0.85 V
* ----------------------------------------------------------------------------

* The slope of charge against skew is taken over 50 ps either side of the
* balance and compared with the static current at 0.85 V from the ramp run.
* Both runs set reltol to 1e-5 after the reset, because at the deck's 1e-4 the
* charge of one run wanders by up to 0.1 fC, which is 2% of the slope. Each
* charge starts at an impossible 1 C, so a failed measurement prints nothing.
if $?center
  if $?icp_mid_ua
    set gain_inputs = 1
  end
end

if $?gain_inputs
  let skew_now = ($center) - 50e-12
  alterparam skew = $&skew_now
  reset
  option reltol=1e-5
  tran 5p 14.2n 0 20p
  let qbelow = 1
  meas tran qbelow integ i(vmeas) from=9.67n to=13.97n
  set qbelow = "$&qbelow"

  let skew_now = ($center) + 50e-12
  alterparam skew = $&skew_now
  reset
  option reltol=1e-5
  tran 5p 14.2n 0 20p
  let qabove = 1
  meas tran qabove integ i(vmeas) from=9.67n to=13.97n
  if (abs(qabove) lt 1e-12) and (abs($qbelow) lt 1e-12)
    let gain_ua = (qabove - ($qbelow)) / 100e-12 * 1e6
    let gain_error_pct = 100 * (gain_ua / $icp_mid_ua - 1)
    echo gain_static_ua = $icp_mid_ua
    echo gain_ua = $&gain_ua
    echo gain_error_pct = $&gain_error_pct
  else
    echo detector gain runs measured no charge
  end
else
  echo detector gain has no balance or static current at 0.85 V
end

* charge against skew, for the model
foreach skew -300e-12 -200e-12 -100e-12 -50e-12 -25e-12 0 25e-12 50e-12 100e-12 200e-12 300e-12
  alterparam skew = $skew
  reset
  tran 5p 14.2n 0 20p
  let qpoint = 1
  meas tran qpoint integ i(vmeas) from=9.67n to=13.97n
  if abs(qpoint) lt 1e-12
    let point_ps = $skew * 1e12
    let point_fc = qpoint * 1e15
    echo gain_sweep_ps = $&point_ps
    echo gain_sweep_fc = $&point_fc
  else
    echo no charge at skew $skew
  end
end

foreach vb 0.6 1.1
  alterparam vbal = $vb
  set guess = "$center"
  foreach pass 1 2
    alterparam skew = $guess
    reset
    tran 5p 14.2n 0 20p
    meas tran qnow integ i(vmeas) from=9.67n to=13.97n
    let next = ($guess) - qnow / ($gain)
    set guess = "$&next"
  end
  let balance_ps = ($guess) * 1e12
  echo balance at $vb V
  echo balance_ps = $&balance_ps
end
.endc

.end
