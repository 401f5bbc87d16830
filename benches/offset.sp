* Stage-1 input-referred offset with D1 forced to 0

.include ../spice/sacora_stage1.sp
.include sources.sp
.param vdd=1.2

* CLOCK
vclk CLK_S 0 PULSE(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk CLK_S CLK 50
xclk VDD 0 CLK P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen

* INPUT
* -10 mV differential, then +10 mV from 1.82 us. The residue's zero lies between the two.
vinp VINP_S 0 PWL(0 0.595 1.82u 0.595 1.821u 0.605)
vinn VINN_S 0 PWL(0 0.605 1.82u 0.605 1.821u 0.595)
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CIRCUIT
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xs1 VDD 0 VINP VINN REFP REFN VCM VCMI RES1P RES1N
+ P1 P1B P1E P1EB P2 P2B 0 VDD 0 VDD D1_1 D1_0 VBP VBN0 VA0 VBP0 sacora_stage1

* NEXT-STAGE LOAD
* The residue is held at the end of the amplify phase, so stage 2's sampling capacitors and comparator
* inputs (about 0.54 pF per side) stand in for the whole stage.
xlp1 RES1P VCM cap_cmim w=13.4u l=13.4u m=1
xlp2 RES1P VCM cap_cmim w=13.4u l=13.4u m=1
xln1 RES1N VCM cap_cmim w=13.4u l=13.4u m=1
xln2 RES1N VCM cap_cmim w=13.4u l=13.4u m=1

.tran 1n 2.22u
.save v(RES1P) v(RES1N)

.control
run
let residue = v(RES1P) - v(RES1N)
meas tran rlow find residue at=1.799u
meas tran rhigh find residue at=2.199u
let zero = -10m - rlow * 20m / (rhigh - rlow)
let offset_mv = abs(zero) * 1000
print offset_mv
let residue_gain = (rhigh - rlow) / 20m
print residue_gain
.endc
.end
