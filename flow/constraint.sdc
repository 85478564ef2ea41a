# burst_seq at 32 MHz (doc/design.md, Burst sequencer)
current_design burst_seq

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every delay, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en, burst_req and carrier: asynchronous, two-flop synchronisers
set_false_path -from [get_ports {en burst_req carrier}]

# rst_n: released in the clock's domain
set_input_delay [expr 0.2 * $clk_period] -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n en burst_req carrier}]

# enables: into the core's hv drivers
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {bias_en inj_en tail_en ready}]
set_load 0.02 [get_ports {bias_en inj_en tail_en ready}]
