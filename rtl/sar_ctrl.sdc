# sar_ctrl at 7 MHz

set clk_period 142.857
set half_period [expr {$clk_period / 2}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive
# comp comes straight from the comparator's set-reset latch, NOR gates of about a nor2_1's size.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n cal}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports comp]

# Load
# The analog core's input buffers and about 15 fF of wire; track drives a buf_16 and an inv_16.
set_load 0.065 [get_ports track]
set_load 0.025 [get_ports {track_top strobe dac[*] trim[*]}]
set_load 0.015 [get_ports {data[*] valid sampled calibrated}]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Comparator decision
# comp holds in the comparator's latch from one decision to the next, 0.3 ns to 30 ns after the
# strobe rises on the falling clock edge; 5 ns more for the strobe to reach the latch.
set_input_delay {*}$outside -clock_fall -max 35.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.3 [get_ports comp]

# Reset
# Asserted asynchronously and released through the two-stage synchroniser, so it keeps a bound
# into the synchroniser and no hold check. The input delay only gives it a clock.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Calibration request
# Asynchronous from the host and taken through its own two-stage synchroniser, so it is bounded
# into the first stage like rst_n.
set_input_delay {*}$outside 0.0 [get_ports cal]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cal]
set_false_path -hold -from [get_ports cal]

# Outputs
# Each settles within 3 ns of the clock edge that launches it, rising or falling: the plates
# settle in the rest of the half period, before the strobe.
set outputs [get_ports {track_top track dac[*] strobe data[*] valid sampled calibrated trim[*]}]
set output_late [expr {$half_period - 3.0}]
set_output_delay {*}$outside -max $output_late $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -max $output_late -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs
