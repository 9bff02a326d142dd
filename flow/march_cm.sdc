# March C- engine beside the macro; clk feeds the macro's CLK straight from the port
current_design march_cm

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_input_transition 0.10 [get_ports clk]

# 5 % on cells and nets
set_timing_derate -late  1.05
set_timing_derate -early 0.95

set macro_in [get_ports {mem_a[*] mem_d[*] mem_we mem_ce mem_speed}]
set soc_in   [get_ports {start rst_n}]
set soc_out  [get_ports {done fail fail_addr[*] fail_speed}]

# the macro's pins: 0.5 ns setup, 0.5 ns hold at its CLK rise
set_output_delay -clock clk -max  0.5 $macro_in
set_output_delay -clock clk -min -0.5 $macro_in
set_load 0.020 $macro_in    ;# pin and wire

# Q from the macro: least to greatest access time after CLK rise
set_input_delay -clock clk -max 4.242 [get_ports {mem_q[*]}]  ;# datasheet, read access: SAFE, sf_cold
set_input_delay -clock clk -min 1.0 [get_ports {mem_q[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {mem_q[*]}]

# ordinary ports of the core's side: 20 % of the period
set_input_delay  -clock clk -max 2.0 $soc_in
set_input_delay  -clock clk -min 0.2 $soc_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $soc_in
set_output_delay -clock clk -max 2.0 $soc_out
set_output_delay -clock clk -min 0.0 $soc_out
set_load 0.010 $soc_out
