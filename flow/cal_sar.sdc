current_design cal_sar

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_budget [expr {0.2 * $clk_period}]

# cmp comes from the comparator and rst_n from outside, both asynchronous to clk, and each
# ends at a two-stage synchroniser. The budget only keeps their wires short, because the
# synchroniser covers metastability.
set_input_delay {*}$outside -max $io_budget [get_ports {cmp rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {cmp rst_n}]

# code drives the DAC's switches and settles for SETTLE clocks before each comparator sample.
set_output_delay {*}$outside -max $io_budget [get_ports {code[*] cal_done}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] cal_done}]

# tx_en passes to bias_on through one gate with no register, since the bias turn-on must not
# wait for a synchroniser. The clock budgets only keep that path short.
set_input_delay {*}$outside -max $io_budget [get_ports tx_en]
set_input_delay {*}$outside -min 0.0 [get_ports tx_en]
set_output_delay {*}$outside -max $io_budget [get_ports bias_on]
set_output_delay {*}$outside -min 0.0 [get_ports bias_on]
