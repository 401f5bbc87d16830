###############################################################################
# Created by write_sdc
###############################################################################
current_design sacora_cal
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
