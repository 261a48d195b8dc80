current_design ginzq_logic
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
