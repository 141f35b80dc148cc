set clk_period 500

create_clock -name clk2g -period $clk_period [get_ports clk2g]
set_clock_uncertainty -setup 20 [get_clocks clk2g]
set_clock_uncertainty -hold 10 [get_clocks clk2g]

# on-chip variation on every cell and net, data and clock alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set synchronous_inputs [get_ports {word[*] reg_we reg_addr[*] reg_wdata[*]}]
set asynchronous_inputs [get_ports {det_out swing_cmp rst_n}]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [concat $synchronous_inputs $asynchronous_inputs]
set_load 2 [all_outputs]

# port budgets
# the gearbox output flops and the analog blocks sit beside the logic on the same clk2g tree, so 20% of the
# period (100 ps) is left outside for the wire and the far flop, and an input changes no sooner than a kit
# DFFHQNx1's clock-to-output at ff (32 ps or more)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk2g]
set port_budget [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $port_budget $synchronous_inputs
set_input_delay {*}$outside -min [expr {0.05 * $clk_period}] $synchronous_inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# det_out and swing_cmp pass two flops in chop_search and rst_n passes reset_sync, so they are bounded to
# half a period into the first flop and left out of hold
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
