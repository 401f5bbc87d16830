current_design sacora_cal

# CLOCK
# The front end's CLK, 10 MHz at 50 % duty
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]

# On-chip variation, on cell and net delays of data and clock alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICS
# Every output enters the front end through one kit buffer, so 10 fF covers its input and the wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set edge [at_mean_arrival clk]

# FRONT END INPUTS
# b and d1 change within 10 ns after the fall and are taken on the rise.
set_input_delay {*}$edge -clock_fall -max 10 [get_ports {b[*] d1[*]}]
set_input_delay {*}$edge -clock_fall -min 0 [get_ports {b[*] d1[*]}]

# d2 changes within 10 ns after the rise and is taken on the fall.
set_input_delay {*}$edge -max 10 [get_ports {d2[*]}]
set_input_delay {*}$edge -min 0 [get_ports {d2[*]}]

# USER INPUTS
# rst_n asserts asynchronously. Its release comes from the user's synchroniser on the rising edge, at most
# 20 ns after it and at the earliest on it, so recovery and removal are checked at both edges.
set_input_delay {*}$edge -max 20 [get_ports rst_n]
set_input_delay {*}$edge -min 0 [get_ports rst_n]

# avg is held while a calibration runs and read once as it starts. It is timed as an input from the
# user's logic with half a period, rather than cut, so its paths stay sized and buffered.
set_input_delay {*}$edge -max 50 [get_ports {avg[*]}]
set_input_delay {*}$edge -min 0 [get_ports {avg[*]}]

# FORCES
# calhold, f1en and f1d leave on the rise and must be stable 20 ns before stage 1 uses them at the fall.
set_output_delay {*}$edge -clock_fall -max 20 [get_ports {calhold f1en f1d[*]}]
set_output_delay {*}$edge -clock_fall -min 0 [get_ports {calhold f1en f1d[*]}]

# f2en and f2d leave on the fall and must be stable 20 ns before stage 2 uses them at the rise.
set_output_delay {*}$edge -max 20 [get_ports {f2en f2d[*]}]
set_output_delay {*}$edge -min 0 [get_ports {f2en f2d[*]}]

# RESULTS
# The user's logic takes y, dout, the weights and ready on the rise. Its register and wiring get 20 ns,
# and its hold time is taken as 0.
set_output_delay {*}$edge -max 20 [get_ports {y[*] dout[*] w1[*] w2[*] ready}]
set_output_delay {*}$edge -min 0 [get_ports {y[*] dout[*] w1[*] w2[*] ready}]
