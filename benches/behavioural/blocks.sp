* ============================================================================
* blocks.sp    behavioural stand-ins for loop bring-up
* ============================================================================
* Same ports as the transistor blocks. The divider runs in Verilator through
* d_cosim, from digital.v compiled into the run folder. The wrapper lists
* vector bits MSB first, and a process holds one Verilator model only.

.model to_digital adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40e-12 t_fall=40e-12 input_load=1e-15)

* ----------------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------------

.subckt refbias refin sig vcm zlo zhi hlo hhi llo lhi tap1 tap0 vpreset vref_cp vdd vss
Cc   refin sig 5p
Rb   sig vcm 200k
Bvcm vcm vss V = v(vdd,vss)*0.5
Bzlo zlo vss V = v(vdd,vss)*(0.5 - 0.064/1.8)
Bzhi zhi vss V = v(vdd,vss)*(0.5 + 0.064/1.8)
Bhlo hlo vss V = v(vdd,vss)*(0.5 + (0.201 - 0.064)/1.8)
Bhhi hhi vss V = v(vdd,vss)*(0.5 + (0.201 + 0.064)/1.8)
Bllo llo vss V = v(vdd,vss)*(0.5 - (0.201 + 0.064)/1.8)
Blhi lhi vss V = v(vdd,vss)*(0.5 - (0.201 - 0.064)/1.8)
Bvp  vpreset vss V = v(vdd,vss)*(0.65 + 0.3*(v(tap1) > 0.9) + 0.15*(v(tap0) > 0.9))/1.8
Bref vref_cp vss V = v(vdd,vss)*0.25
.ends refbias

.subckt bias ib0 ib1 ib2 vdd vss
I0 vdd ib0 20u
I1 vdd ib1 20u
I2 vdd ib2 20u
.ends bias

.subckt comparator in rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ibias out vdd vss
Bthr thr vss V = v(rail_lo) + (v(rail_hi) - v(rail_lo))*(64*(v(t6) > 0.9) + 32*(v(t5) > 0.9)
+ + 16*(v(t4) > 0.9) + 8*(v(t3) > 0.9) + 4*(v(t2) > 0.9) + 2*(v(t1) > 0.9) + (v(t0) > 0.9))/128
Bout raw vss V = v(vdd,vss)*0.5*(1 + tanh((v(in) - v(thr))*2000))
Rout raw out 200
Cout out vss 20f
Rib  ibias vss 30k
.ends comparator

.subckt edge_combiner cz ch cl refm ref0 vdd vss
ain   [cz ch cl] [czd chd cld] to_digital
adz   czd czl pulse_width
adh   chd chl pulse_width
adl   cld cll pulse_width
axz   [czd czl] xz exclusive
axh   [chd chl] xh exclusive
axl   [cld cll] xl exclusive
aor   [xz xh xl] refmd either
aout  [refmd czd] [refm ref0] to_analog
.model pulse_width d_buffer(rise_delay=600e-12 fall_delay=600e-12)
.model exclusive   d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model either      d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends edge_combiner

* ----------------------------------------------------------------------------
* Phase detection and filter
* ----------------------------------------------------------------------------

.subckt pfd ref div en up upb dn dnb vdd vss
ain   [ref div en] [refd divd end] to_digital
aone  one high_level
aup   one refd null clear upd upbd edge_flop
adn   one divd null clear dnd dnbd edge_flop
aboth [upd dnd] both reset_delay
aoff  end enb invert
aclr  [both enb] clear either
aout  [upd upbd dnd dnbd] [up upb dn dnb] to_analog
.model high_level  d_pullup
.model edge_flop   d_dff(clk_delay=1e-12 reset_delay=1e-12 set_delay=1e-12)
.model reset_delay d_and(rise_delay=200e-12 fall_delay=1e-12)
.model invert      d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model either      d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends pfd

.subckt chargepump up upb dn dnb vref_cp icp1 icp0 preset vpreset vctrl vdd vss
Bpump vctrl vss I = v(vref_cp,vss)/9k*(1 + 2*(v(icp1) > 0.9) + (v(icp0) > 0.9))
+ *(0.5*(1 + tanh((v(dn) - 0.9)*20)) - 0.5*(1 + tanh((v(up) - 0.9)*20)))
Bpreset vctrl vpreset I = (v(vctrl) - v(vpreset))/1k*(v(preset) > 0.9)
.ends chargepump

.subckt loopfilter vctrl vss
R1 vctrl zero 5.7k
C1 zero vss 55p
C2 vctrl vss 1.5p
.ends loopfilter

.subckt bbflops refm div i0 i1 i2 i3 i4 i5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss
ain  [refm div i0 i1 i2 i3 i4 i5] [rd dd d0 d1 d2 d3 d4 d5] to_digital
ag0  [rd d0] c0 gate
ag1  [rd d1] c1 gate
ag2  [rd d2] c2 gate
ag3  [rd d3] c3 gate
ag4  [rd d4] c4 gate
ag5  [rd d5] c5 gate
af0  dd c0 null null b0 n0 sampler
af1  dd c1 null null b1 n1 sampler
af2  dd c2 null null b2 n2 sampler
af3  dd c3 null null b3 n3 sampler
af4  dd c4 null null b4 n4 sampler
af5  dd c5 null null b5 n5 sampler
aout [b0 b1 b2 b3 b4 b5] [bb0 bb1 bb2 bb3 bb4 bb5] to_analog
.model gate    d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sampler d_dff(clk_delay=1e-12)
.ends bbflops

* ----------------------------------------------------------------------------
* Oscillator, divider and output
* ----------------------------------------------------------------------------

* K/f of 0.5 per volt and band steps of 1.12, 960 MHz in band 4 at 0.85 V
.subckt vco vctrl b2 b1 b0 out vdd vss
Beff effective vss V = v(vctrl) + 0.2267*(4*(v(b2) > 0.9) + 2*(v(b1) > 0.9) + (v(b0) > 0.9) - 4)
aosc effective clock ring
aout [clock] [out] to_analog
.model ring d_osc(cntl_array=[-1.50 -1.25 -1.00 -0.75 -0.50 -0.25 0.00 0.25 0.50 0.75 1.00 1.25 1.50 1.75 2.00 2.25 2.50 2.75 3.00 3.25 3.50]
+ freq_array=[2.9647e+08 3.3594e+08 3.8067e+08 4.3136e+08 4.8879e+08 5.5387e+08 6.2762e+08 7.1119e+08 8.0588e+08 9.1318e+08 1.0348e+09 1.1725e+09 1.3287e+09 1.5056e+09 1.706e+09 1.9332e+09 2.1906e+09 2.4823e+09 2.8128e+09 3.1873e+09 3.6117e+09]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.ends vco

* pfd_en follows the arm level at once, where the divider releases at its restart window's end
.subckt divider clk mode sync ref0 rstb pfd_arm div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd vss
Bpfd_en pfd_en vss V = v(pfd_arm,vss)
ain  [rstb ref0 sync mode clk] [nd rd sd md ckd] to_digital
adiv [nd rd sd md ckd] [fb x5 x4 x3 x2 x1 x0 dv] pattern
aout [fb x5 x4 x3 x2 x1 x0 dv] [fbclk i5 i4 i3 i2 i1 i0 div] to_analog
.model pattern d_cosim simulation="./divider_model.so"
.ends divider

.subckt outdrv in clkout vdd vss
Bout clkout vss V = v(vdd,vss)*0.5*(1 + tanh((v(in) - 0.9)*20))
.ends outdrv
