current_design dp_controller

# CLOCK
set clk_period 96.15                                   ;# 10.4 MHz bunch-crossing clock, ns
create_clock -name SCLK -period $clk_period [get_ports SCLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports SCLK] ;# stands for the channel clock buffer

# INPUTS
# Both inputs come from logic on the rising edge of SCLK. RST_N may be asserted at any time, but
# its release follows that edge, so the release is timed as recovery and removal.
set inputs [get_ports {TRIGGER RST_N}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs ;# a small kit buffer drives each line
set_input_delay -clock SCLK -max [expr {$clk_period / 2}] $inputs ;# settled half a crossing ahead of the edge that samples it
set_input_delay -clock SCLK -min 0.0 $inputs           ;# may change right at the launching edge

# OUTPUTS
# Every line leaves a flop and drives a kit sg13g2 buffer in the channel. WSEL must settle before
# SCLK_D closes the sample switches, at least 3 ns after the rising edge, and the write bench
# checks the previous cell with WSEL up to 2 ns late. Every output must therefore arrive within
# 1.8 ns of the rising edge, which leaves 0.2 ns for the channel's buffer.
set outputs [all_outputs]
set_load 0.010 $outputs                                ;# buf_2 input (2.6 fF) and about 50 um of wire
set_output_delay -clock SCLK -max [expr {$clk_period - 1.8}] $outputs
set_output_delay -clock SCLK -min 0.0 $outputs
