# ORFS reads "set clk_period" for ABC's target (ps = x 1000)
set clk_period 97.65625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets count from the registers' mean clock arrival (once the tree is built)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# bs changes at phi2 fall, half a period after clk rises, plus the
# comparator latch's own delay (up to 10 ns)
set_input_delay {*}$outside -min [expr {$clk_period / 2}] [get_ports bs]
set_input_delay {*}$outside -max [expr {$clk_period / 2 + 10}] [get_ports bs]

# the reader of data and valid samples them on the next rising edge of clk
set_output_delay {*}$outside -max 20 [get_ports {data[*] valid}]
set_output_delay {*}$outside -min 0 [get_ports {data[*] valid}]

# rst_n is asynchronous: it clears the two-flop synchroniser directly and
# its release is synchronised, so it keeps a bound but no hold check
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
