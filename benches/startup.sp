* ============================================================================
* startup.sp    bias and ring start from a supply ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

* No node has an initial condition. The operating point at t = 0 is taken with
* the supply at 0 V, so every node starts at ground.

.param tramp = 250n

Vdd   vdd   0  pwl(0 0 {tramp} {vdd})
Vband band  0  0

* The loop filter holds vctrl at ground until preset connects a tap, because
* nothing charges its 55 pF before then. The ring therefore starts on its floor
* current alone, in the slowest band.
Vctrl vctrl 0  0

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------

Xbias ib0 ib1 ib2 vdd 0 bias

* Each load copies a comparator's bias input: the 20 um diode and its 160 um
* tail mirror, whose drain is taken to vdd.
Vm0   ib0   in0  0
Vm1   ib1   in1  0
Vm2   ib2   in2  0
XMD0  in0   in0  0    0    sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8  as=5.8  pd=40.58  ps=40.58
XMT0  vdd   in0  0    0    sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6  ps=320.6
XMD1  in1   in1  0    0    sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8  as=5.8  pd=40.58  ps=40.58
XMT1  vdd   in1  0    0    sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6  ps=320.6
XMD2  in2   in2  0    0    sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8  as=5.8  pd=40.58  ps=40.58
XMT2  vdd   in2  0    0    sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6  ps=320.6

Cw_ib0 ib0 0 10f  $ wire to comparator 0, about 80 um
Cw_ib1 ib1 0 10f  $ wire to comparator 1, about 80 um
Cw_ib2 ib2 0 10f  $ wire to comparator 2, about 80 um

* ----------------------------------------------------------------------------
* Ring, output driver and divider input
* ----------------------------------------------------------------------------

Xvco  vctrl band band band out vdd 0 vco
Xout  out clkout vdd 0 outdrv

* an inv_12 stands in for the divider clock input, as in the oscillator bench
Xdiv_clk out 0 0 vdd vdd div_stub sky130_fd_sc_hd__inv_12

Cw_stub  div_stub 0 2f   $ wire, stand-in output stub
Cw_out   out      0 10f  $ wire to divider and outdrv, about 80 um
Cpad     clkout   0 300f $ clock pad and forwarding line

.options num_threads=1

.control
set noaskquit

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The step limit gives about 25 points a cycle at 2 GHz, enough to count
* cycles and time ten of them.
let vfinal = 0
tran 10p 320n 0 20p
let vfinal = v(vdd)[length(time) - 1]
let vhalf  = vfinal/2

* ----------------------------------------------------------------------------
* Bias current
* ----------------------------------------------------------------------------

* mean over the last 20 ns
foreach name vm0 vm1 vm2
  let ib = 0
  meas tran ib avg i($name) from=300n to=320n
  let bias_ua = ib*1e6
  echo bias_ua = $&bias_ua
end

* ----------------------------------------------------------------------------
* Ring frequency and start
* ----------------------------------------------------------------------------

let above = v(out) gt vhalf
let n     = length(above)
let ups   = above[1,n-1] * (1 - above[0,n-2]) * (time[1,n-1] gt 260n)
let count = mean(ups)*length(ups)
if count >= 12
  meas tran tfirst when v(out)=$&vhalf rise=1  td=260n
  meas tran tlast  when v(out)=$&vhalf rise=11 td=260n
  let ring_mhz = 10/(tlast - tfirst)/1e6
  echo ring_mhz = $&ring_mhz
  meas tran tstart when v(out)=$&vhalf rise=1
  let start_ns = tstart*1e9
  echo ring starts at $&start_ns ns
else
  echo ring has $&count rising edges after 260 ns, so no frequency is printed
end
.endc

.end
