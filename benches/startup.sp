* Front-end start-up from a dead supply

.include ../spice/sacora_fe.sp
.include sacora_load3.sp
.param vdd=1.2

* RAMPED SOURCES
* Every node starts at zero (uic). Supply, references, input common mode and bias current ramp together in 1 us.
vdd VDD 0 PWL(0 0 1u {vdd})
vrefp REFP_S 0 PWL(0 0 1u 0.85)
vrefn REFN_S 0 PWL(0 0 1u 0.35)
vvcm VCM_S 0 PWL(0 0 1u 0.6)
rrefp REFP_S REFP 10
rrefn REFN_S REFN 10
rvcm VCM_S VCM 10
crefp REFP 0 100p
crefn REFN 0 100p
cvcm VCM 0 100p
ibias VDD IBIAS PWL(0 0 1u 20u)
cibias IBIAS 0 1p
vinp VINP_S 0 PWL(0 0 1u 0.6)
vinn VINN_S 0 PWL(0 0 1u 0.6)
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CLOCK
* Running from the start, its high level following the supply.
vpulse PULSE_S 0 PULSE(0 1 0 0.2n 0.2n 49.8n 100n)
bclk CLK_S 0 V = v(PULSE_S) * v(VDD)
rclk CLK_S CLK 50

* CIRCUIT
xfe VDD 0 VINP VINN REFP REFN VCM IBIAS CLK 0 0 0 0 0 0 0
+ D1_1 D1_0 D2_1 D2_0 RESP RESN BCLK sacora_fe
xs3 VDD 0 RESP RESN REFP REFN VCM BCLK sacora_load3

* Trapezoidal integration stopped on "timestep too small" at node refp during the ramp (ss_cold at
* 1.26 V), so this bench integrates with gear. With a largest step of 5 ns, gear accepted a 4.1 ns step
* across a transition of the clock generator's delay gates at a 0.51 V supply (ss, 1.26 V, -40 C) and
* Newton found no next point from there; the largest step is 2 ns.
.option method=gear
.tran 2n 2.2u uic
.save v(xfe.res1p) v(xfe.res1n) v(RESP) v(RESN) v(xfe.p2e) v(BCLK)

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(xfe.res1p) v(xfe.res1n) v(RESP) v(RESN) v(xfe.p2e) v(BCLK)
.endc
.end
