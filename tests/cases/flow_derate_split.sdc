current_design sacora_cal
set_timing_derate -net_delay -early 0.9700
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_check -late 1.0100
