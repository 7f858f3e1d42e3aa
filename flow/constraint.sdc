# ============================================================================
# constraint.sdc    clocks, ports and crossings of the control logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# FBCLK runs at the pattern rate, 20 MHz in lock. Its fastest case is band
# search in the 720 MHz pattern with the VCO at its clamp in the fastest band
# (1.9 GHz at ff_cold, 19 ns), so 15 ns covers it.
set ref0_period  50.0
set fbclk_period 15.0
set half_period  50.0
set sck_period   100.0

create_clock -name ref0  -period $ref0_period  [get_ports ref0]
create_clock -name fbclk -period $fbclk_period [get_ports fbclk]
create_clock -name high  -period $half_period  [get_ports high]
create_clock -name low   -period $half_period  [get_ports low]
create_clock -name sck   -period $sck_period   [get_ports sck]

set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition  0.2 [all_clocks]

# 5% on every cell and wire delay, late paths slower and early ones faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# Port loads and slews
# ----------------------------------------------------------------------------

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs from the transistors, against REF0's rise at the ref0 pin
# ----------------------------------------------------------------------------

# Sampler signs 0 to 2 settle by edge 2 and are taken on REF0's fall, signs 3
# to 5 by edge 5 and taken on the next rise. The latest edges come from the
# reset trims at 0.96 Vpp with a 3-sigma offset (edge 2 at 21.7 ns, edge 5 at
# 46.7 ns), and the sampler adds up to 0.8 ns.
set_input_delay -clock ref0 -max 22.5 [get_ports {bb[0] bb[1] bb[2]}]
set_input_delay -clock ref0 -min  0.0 [get_ports {bb[0] bb[1] bb[2]}]
set_input_delay -clock ref0 -max 47.5 [get_ports {bb[3] bb[4] bb[5]}]
set_input_delay -clock ref0 -min 25.0 [get_ports {bb[3] bb[4] bb[5]}]

# The alignment check samples FBCLK at every REF0 rise, and in lock FBCLK is
# high across it. The divider's budget is to raise FBCLK at least 0.5 ns before
# REF0's rise and lower it at least 2.0 ns after (rows fbclk_window_before and
# fbclk_window_after), so the rise is timed as data from the REF0 rise before
# and the fall as data from the same rise.
set_input_delay -clock ref0 -max [expr {$ref0_period - 0.5}] [get_ports fbclk]
set_input_delay -clock ref0 -min 2.0 [get_ports fbclk]

# ----------------------------------------------------------------------------
# Outputs to the transistors, against REF0's rise at the ref0 pin
# ----------------------------------------------------------------------------

# Static levels settle within half a REF0 period. The divider takes sync on
# REF0's next rise, and both sync and rstb reach the divider's REF0 flop at
# least 0.3 ns after the rise that launched them, past its hold and removal.
set static_outputs [get_ports {mode sync rstb pfd_arm band[*] tap[*] trim_zero[*] trim_high[*]
                               trim_low[*] icp[*] lock ref_lost}]
set_max_delay [expr {$ref0_period / 2}] -to $static_outputs
set_min_delay 0.3 -to [get_ports {sync rstb}]

# The preset switch must be open before the first pump pulse after a
# restart, which comes with REFM edge 1 at 3.3 ns at the earliest (reset trims,
# 0.96 Vpp, 3-sigma offset), so it opens 0.5 ns ahead of that.
set_max_delay 2.8 -to [get_ports preset]

# ----------------------------------------------------------------------------
# SPI, mode 0 (the master drives on SCK falls and samples on rises)
# ----------------------------------------------------------------------------

set_input_delay  -clock sck -clock_fall -max 5.0 [get_ports {mosi csn}]
set_input_delay  -clock sck -clock_fall -min 0.0 [get_ports {mosi csn}]

# CSN moves only while SCK idles low, half a period or more from its first
# and last edges, so its release has no clock edge to be removed against and
# only recovery is timed.
set_false_path -hold -from [get_ports csn]
set_output_delay -clock sck -max 10.0 [get_ports miso]
set_output_delay -clock sck -min  0.0 [get_ports miso]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Reset asserts at once everywhere and is released by each domain's own
# synchroniser. It also clears the divider through rstb with no clock.
set_false_path -from [get_ports rst_n]

# Loss of reference asserts the REF0 core reset at once
set_false_path -from [get_clocks fbclk] -to [get_cells u_core_reset.*]

# Gray counts: the skew across the bus stays under the source's fastest
# period. Synthesis merges each count's top Gray bit with its binary bit, so
# the source is named by its clock.
proc bus_crossing {from to limit} {
  set_max_delay $limit -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}
bus_crossing [get_clocks fbclk] [get_cells u_sequencer.u_gray.stage*] $fbclk_period
bus_crossing [get_clocks {high low}] [get_cells u_fbclk.u_toggles.stage*] $fbclk_period

# Settings word: held by SCK for a frame and taken when two REF0 samples
# agree, so each bit reaches the first stage within one REF0 period
bus_crossing [get_clocks sck] [get_cells u_settings.u_stages.stage*] [expr {$ref0_period - 5.0}]

# Status into SCK: each bit is one flop's output, read as quasi-static
set_false_path -to [get_cells u_registers.u_status.stage*]

# FBCLK's level is timed above as data from REF0, not as its own clock edge
set_false_path -from [get_clocks fbclk] -to [get_cells u_sequencer.u_fbclk.stage*]
