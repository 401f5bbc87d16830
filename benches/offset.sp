* Stage-1 input-referred offset with D1 forced to 0

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include sacora_load3.sp
.include sources.sp
.param vdd=1.2

* CLOCK
vclk CLK_S 0 PULSE(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk CLK_S CLK 50
xclk VDD 0 CLK P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen

* INPUT
* -10 mV differential, then +10 mV from 2.42 us. The residue's zero lies between the two.
vinp VINP_S 0 PWL(0 0.595 2.42u 0.595 2.421u 0.605)
vinn VINN_S 0 PWL(0 0.605 2.42u 0.605 2.421u 0.595)
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CIRCUIT
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xs1 VDD 0 VINP VINN REFP REFN VCM VCMI RES1P RES1N
+ P1 P1B P1E P1EB P2 P2B 0 VDD 0 VDD D1_1 D1_0 VBP VBN0 VA0 VBP0 sacora_stage1
xs2 VDD 0 RES1P RES1N REFP REFN VCM VCMI RESP RESN
+ P1 P1B P2 P2B P2E P2EB 0 0 0 D2_1 D2_0 VBP VBN0 VA0 VBP0 sacora_stage2
xs3 VDD 0 RESP RESN REFP REFN VCM BCLK sacora_load3

.tran 0.1n 2.82u
.save v(RES1P) v(RES1N)

.control
run
meas tran rlow find v(RES1P,RES1N) at=2.399u
meas tran rhigh find v(RES1P,RES1N) at=2.799u
let zero = -10m - rlow * 20m / (rhigh - rlow)
let offset_mv = abs(zero) * 1000
print offset_mv
let residue_gain = (rhigh - rlow) / 20m
print residue_gain
.endc
.end
