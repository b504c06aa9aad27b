# Conversion control timing
current_design conversion_control

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Five percent on every delay, both ways
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Flash side
# DONE settles by 2 ns after CLK rise. Every comparator decides at least 3 Tu (240 ps) before
# the flash's last tap, less one arbiter delay, and DONE follows the last tap through its latch,
# so we take TH as settled 0.2 ns ahead of DONE. CRST clears both from CLK fall, so they can
# move 0.1 ns after the fall, the same edge that registers D.
set done_settled 2.0
set code_settled 1.8
set flash_cleared 0.1
set flash_inputs [get_ports {done th[*]}]
set_input_delay -max $done_settled -clock clk [get_ports done]
set_input_delay -max $code_settled -clock clk [get_ports {th[*]}]
set_input_delay -min $flash_cleared -clock clk -clock_fall -add_delay $flash_inputs
set_input_delay -max 1.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.1 -clock clk [get_ports rst_n]
set_input_transition 0.1 [all_inputs]

# CDAC drive and code
set_output_delay 0.0 -clock clk [get_ports {hi[*] lo[*]}]
set_output_delay -max 2.0 -clock clk [get_ports {d[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {d[*]}]
set_load 0.02 [all_outputs]

# DONE to the unit switches
# set_max_delay counts the input delay above, so the 0.5 ns after DONE sits on top of it.
set_max_delay [expr {$done_settled + 0.5}] -from $flash_inputs -to [get_ports {hi[*] lo[*]}]
