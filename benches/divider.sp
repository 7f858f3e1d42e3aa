* ============================================================================
* divider.sp    divider counting limit, restart and edge index
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vsup  vdd     0 {vdd}
Vosc  vdd_osc 0 {vdd}

* clock, retuned from the control section
Vclk  clk_src 0 PULSE(0 {vdd} 0.2n 30p 30p 0.49n 1.0417n)
Xck1  clk_src 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
Xck2  clk_mid 0 0 vdd vdd clk     sky130_fd_sc_hd__inv_4

* static and slow controls through kit drivers
* ref0 rises 0.31 ns after a clock source rise, since the restart error depends
* on that phase.
Vmode mode_src 0 {vdd}
Vrst  rst_src  0 PWL(0 0 3n 0 3.05n {vdd})
Vsync sync_src 0 PWL(0 0 6n 0 6.05n {vdd})
Vref  ref_src  0 PULSE(0 {vdd} 11.968n 50p 50p 25n 50n)
Xmd   mode_src 0 0 vdd vdd mode  sky130_fd_sc_hd__buf_1
Xrs   rst_src  0 0 vdd vdd rstb  sky130_fd_sc_hd__buf_1
Xsy   sync_src 0 0 vdd vdd sync  sky130_fd_sc_hd__buf_1
Xrf   ref_src  0 0 vdd vdd ref0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Divider and loads
* ----------------------------------------------------------------------------

Xdut  clk mode sync ref0 rstb sync div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd 0 divider

* inv_4 matches the PFD's div input (about 8 fF), inv_1 the sampler buffer
Xpfd  div   0 0 vdd vdd pfd_in  sky130_fd_sc_hd__inv_4
Xbb   div   0 0 vdd vdd bb_in   sky130_fd_sc_hd__inv_1
Cw_div div  0 6f $ wire to PFD and samplers, about 50 um

* each index drives one sampler's index flop, about 2 fF like an inv_1
Xi0   i0    0 0 vdd vdd i0_in   sky130_fd_sc_hd__inv_1
Xi1   i1    0 0 vdd vdd i1_in   sky130_fd_sc_hd__inv_1
Xi2   i2    0 0 vdd vdd i2_in   sky130_fd_sc_hd__inv_1
Xi3   i3    0 0 vdd vdd i3_in   sky130_fd_sc_hd__inv_1
Xi4   i4    0 0 vdd vdd i4_in   sky130_fd_sc_hd__inv_1
Xi5   i5    0 0 vdd vdd i5_in   sky130_fd_sc_hd__inv_1
Xfb   fbclk 0 0 vdd vdd fb_in   sky130_fd_sc_hd__inv_1
Cen   pfd_en 0 2f $ the PFD's enable gate

* ----------------------------------------------------------------------------
* Oscillator at its clamp, fastest band
* ----------------------------------------------------------------------------

* The oscillator has its own supply, switched off after its run so that it
* adds no time points to the divider runs.
Rctrl  vdd_osc vctrl 5.7k
Xvco   vctrl vdd_osc vdd_osc vdd_osc osc_out vdd_osc 0 vco
Xodrv  osc_out clkout vdd_osc 0 outdrv
Cpad   clkout  0 300f $ clock pad and forwarding line

* inv_4 stands in for the divider clock input, as in the oscillator bench
Xoclk  osc_out 0 0 vdd_osc vdd_osc osc_stub sky130_fd_sc_hd__inv_4
Cw_osc osc_out 0 10f $ wire to divider and output driver, about 80 um

* A symmetric ring can rest at its metastable point, so ring1 starts low.
.ic v(xvco.ring1)=0

.options num_threads=1

.control
set noaskquit

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------

op
let vsup  = v(vdd)
let vmid  = vsup/2
let vhigh = 0.8*vsup
let vlow  = 0.2*vsup
set vs  = "$&vsup"
set vh  = "$&vmid"
set vhi = "$&vhigh"
set vlo = "$&vlow"
set trel = 3.05e-9
destroy all

* ----------------------------------------------------------------------------
* Oscillator clamp frequency
* ----------------------------------------------------------------------------

* The divider clock is held low during this run, so the divider adds no
* activity.
set fclamp = 0
alter @vclk[pulse] = [ 0 0 0.2e-9 30e-12 30e-12 0.49e-9 1.0417e-9 ]
tran 10p 13n 0 10p
let above = v(osc_out) gt $vh
let n     = length(above)
let ups   = above[1,n-1] - above[0,n-2]
let count = mean(ups gt 0)*length(ups)
set rises = "$&count"
if $rises >= 12
  meas tran tc1 when v(osc_out)=$vh rise=3
  meas tran tc2 when v(osc_out)=$vh rise=11
  let fc = 8/(tc2 - tc1)
  set fclamp = "$&fc"
end
destroy all
alter vosc dc = 0

* ----------------------------------------------------------------------------
* Restart and index levels, both modes
* ----------------------------------------------------------------------------

* The first div rise after the captured ref0 rise is edge 1, whose place is
* four clocks after ref0 in mode 1 and three in mode 0 (4.17 ns in both).
* ref0 is moved in mode 0 so that it still rises 0.31 ns after a clock source
* rise, because the restart error depends on that phase. Each index and div
* are read at every div rise, one clock after it and one clock before the
* next, over two patterns.

set errors = 0
foreach mode 1 0
  if $mode = 1
    let per = 1/960e6
    let place = 4
    alter vmode dc = $vs
  else
    let per = 1/720e6
    let place = 3
    alter vmode dc = 0
  end
  let hp    = per/2 - 30e-12
  let tstep = per/30
  let edge0 = 0.2e-9 + floor(11.5e-9/per)*per + 0.31e-9
  set per   = "$&per"
  set hp    = "$&hp"
  set tstep = "$&tstep"
  set edge0 = "$&edge0"
  alter @vclk[pulse] = [ 0 $vs 0.2e-9 30e-12 30e-12 $hp $per ]
  alter @vref[pulse] = [ 0 $vs $edge0 50e-12 50e-12 25e-9 50e-9 ]
  tran $tstep 120n 0 $tstep

  let above = (v(div) gt $vh)*(time gt 11.5e-9)
  let n     = length(above)
  let ups   = above[1,n-1] - above[0,n-2]
  let count = mean(ups gt 0)*length(ups)
  set rises = "$&count"
  if $rises >= 13
    meas tran tref when v(ref0)=$vh rise=1
    let rise = vector(13)
    let k = 0
    while k < 13
      let kk = k + 1
      meas tran tk when v(div)=$vh rise=$&kk td=$&tref
      let rise[k] = tk
      let k = k + 1
    end
    let delay = (rise[0] - tref)*1e9
    let rerr  = (rise[0] - tref - place*per)*1e12

    * FBCLK around edge 0 (the sixth rise), where the logic's alignment check
    * samples it with REF0 in lock
    let t5 = rise[4]
    let t0 = rise[5]
    meas tran tfbr when v(fbclk)=$vh rise=1 td=$&t5
    meas tran tfbf when v(fbclk)=$vh fall=1 td=$&t0
    let before = (t0 - tfbr)*1e9
    let after  = (tfbf - t0)*1e9
    set before$mode = "$&before"
    set after$mode  = "$&after"

    let wrong = 0
    let k = 0
    while k < 12
      let edge = k + 1 - 6*floor((k + 1)/6)
      let next = edge + 1 - 6*(edge eq 5)
      let ts = vector(3)
      let ts[0] = rise[k]
      let ts[1] = rise[k] + per
      let ts[2] = rise[k + 1] - per
      let s = 0
      while s < 3
        let at  = ts[s]
        let idx = edge + (s eq 2)*(next - edge)
        let j = 0
        foreach name i0 i1 i2 i3 i4 i5 div
          meas tran level find v($name) at=$&at
          let want = (j eq idx)*(j lt 6) + (j eq 6)*((s eq 1) + 2*(s eq 0))
          let wrong = wrong + (want eq 1)*(level lt $vhi) + (want eq 0)*(level gt $vlo)
          let j = j + 1
        end
        let s = s + 1
      end
      let k = k + 1
    end
    let total = $errors + wrong
    set errors = "$&total"
    set restart$mode = "$&rerr"
    set delay$mode   = "$&delay"
  else
    echo mode $mode gave $rises div rises after the restart, 13 are needed
    let total = $errors + 999
    set errors = "$&total"
    set restart$mode = 1e6
    set delay$mode   = 0
    set before$mode  = -1
    set after$mode   = -1
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Counting limit, both modes
* ----------------------------------------------------------------------------

* Each probe starts from reset, so the first div rise is edge 1 and the next
* six intervals, one whole pattern, must follow it from its long gap. The search
* starts at 12% over the clamp frequency, or at 1250 MHz where that is
* higher, and steps down by 20% to the first pass, then halves the bracket
* until it is 2% or less. A pass at the start ends the search, so fmax_mhz
* is then a lower bound. Far below the counting limit, 25 steps a cycle are
* enough to count.

alter @vref[pulse] = [ 0 0 1e-6 50e-12 50e-12 25e-9 50e-9 ]
set fstart = 1.25e9
if $fclamp > 0
  let start = 1.12*$fclamp
  if start > 1.25e9
    set fstart = "$&start"
  end
end
set fmax1 = 0
set fmax0 = 0
set bound1 = 0
set bound0 = 0

foreach mode 1 0
  if $mode = 1
    alter vmode dc = $vs
    set long  = 16
    set short = 4
  else
    alter vmode dc = 0
    set long  = 12
    set short = 3
  end
  set flo  = 0
  set fhi  = 0
  set fnow = $fstart
  set done = 0
  while $done = 0
    let f     = $fnow
    let per   = 1/f
    let hp    = per/2 - 30e-12
    let tstep = per/25
    let tstop = $trel + (2*$long + 4*$short + 6)*per
    set per   = "$&per"
    set hp    = "$&hp"
    set tstep = "$&tstep"
    set tstop = "$&tstop"
    alter @vclk[pulse] = [ 0 $vs 0.2e-9 30e-12 30e-12 $hp $per ]
    tran $tstep $tstop 0 $tstep

    set pass  = 0
    let above = (v(div) gt $vh)*(time gt $trel)
    let n     = length(above)
    let ups   = above[1,n-1] - above[0,n-2]
    let count = mean(ups gt 0)*length(ups)
    set rises = "$&count"
    if $rises >= 7
      let bad = 0
      let pattern = vector(6)
      let pattern[0] = $long
      let pattern[1] = $short
      let pattern[2] = $short
      let pattern[3] = $long
      let pattern[4] = $short
      let pattern[5] = $short
      meas tran tprev when v(div)=$vh rise=1 td=$trel
      let k = 0
      while k < 6
        let kk = k + 2
        meas tran tk when v(div)=$vh rise=$&kk td=$trel
        let cycles = (tk - tprev)/per
        let slot = k - 6*floor(k/6)
        let bad = bad + (abs(cycles - pattern[slot]) gt 0.25)
        let tprev = tk
        let k = k + 1
      end
      set bad = "$&bad"
      if $bad = 0
        set pass = 1
      end
    end

    if $pass = 1
      set flo = $fnow
    else
      set fhi = $fnow
    end
    let lo   = $flo
    let hi   = $fhi
    let down = 0.8*$fnow
    let mid  = sqrt(lo*hi)
    let span = hi/(lo + (lo eq 0))
    set next = "$&mid"
    if $flo = 0
      set next = "$&down"
      if $next < 0.5e9
        set done = 1
      end
    else
      if $fhi = 0
        set done = 1
      else
        set span = "$&span"
        if $span <= 1.02
          set done = 1
        end
      end
    end
    set fnow = $next
    destroy all
  end
  set bound = 0
  if $flo = $fstart
    set bound = 1
  end
  if $mode = 1
    set fmax1 = $flo
    set bound1 = $bound
  else
    set fmax0 = $flo
    set bound0 = $bound
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let f1 = $fmax1/1e6
let f0 = $fmax0/1e6
echo "fmax_mhz = $&f1"
if $bound1 = 1
  echo mode 1 counts right at the first probe, so its fmax_mhz is a lower bound
end
echo "fmax_mhz = $&f0"
if $bound0 = 1
  echo mode 0 counts right at the first probe, so its fmax_mhz is a lower bound
end
if $fclamp > 0
  let fc       = $fclamp/1e6
  let worst    = f1 + (f0 lt f1)*(f0 - f1)
  let headroom = 100*(worst/fc - 1)
  echo "fclamp_mhz = $&fc"
  echo "headroom_pct = $&headroom"
end
echo restart in mode 1 at 960 MHz
echo "restart_error_ps = $restart1"
echo "restart_delay_m1_ns = $delay1"
echo restart in mode 0 at 720 MHz
echo "restart_error_ps = $restart0"
echo "restart_delay_m0_ns = $delay0"
echo FBCLK around edge 0, mode 1 then mode 0
echo "fbclk_before_ns = $before1"
echo "fbclk_before_ns = $before0"
echo "fbclk_after_ns = $after1"
echo "fbclk_after_ns = $after0"
echo "idx_errors = $errors"
.endc

.end
