* Front-end power at 10 MS/s with a full-scale sine

.include ../spice/sacora_fe.sp
.include sacora_load3.sp
.include sources.sp
.param vdd=1.2

* CLOCK
vclk CLK_S 0 PULSE(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk CLK_S CLK 50

* INPUT
* Full scale, 1 V peak-to-peak differential at 0.97 MHz.
vinp VINP_S 0 SIN(0.6 0.25 0.97meg)
vinn VINN_S 0 SIN(0.6 -0.25 0.97meg)
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CIRCUIT
* Calibration inputs held low. The stage-3 load has its own supply, so it is not counted.
xfe VDD 0 VINP VINN REFP REFN VCM IBIAS CLK 0 0 0 0 0 0 0
+ D1_1 D1_0 D2_1 D2_0 RESP RESN BCLK sacora_fe
vdd3 VDD3 0 {vdd}
xs3 VDD3 0 RESP RESN REFP REFN VCM BCLK sacora_load3

* Trapezoidal integration stopped on "timestep too small" at node refp 150 ns into the run at tt.
* From the operating point the average over 1.0 to 2.0 us is within 0.002 % of that over 1.5 to 2.5 us.
.option method=gear
.tran 1n 2.02u
.save v(VDD) i(vdd) v(REFP) i(vrefp) v(REFN) i(vrefn) v(VCM) i(vvcm)

.control
run
let psupply = -v(VDD) * i(vdd)
let preference = -0.85 * i(vrefp) - 0.35 * i(vrefn) - 0.6 * i(vvcm)
meas tran supply_avg avg psupply from=1.0u to=2.0u
meas tran reference_avg avg preference from=1.0u to=2.0u
let power_mw = (supply_avg + reference_avg + 1.2 * 20u) * 1000
print power_mw
let reference_mw = reference_avg * 1000
print reference_mw
.endc
.end
