* Stage-1 input-referred offset with D1 forced to 0

.include ../spice/sacora_stage1.sp
.include sources.sp
.param vdd=1.2

* CLOCK
* Starts in the sampling phase, so that the operating point holds the summing nodes at VCMI.
vclk CLK_S 0 PULSE({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk CLK_S CLK 50
xclk VDD 0 CLK P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen

* INPUT
* -10 mV differential for the first conversion, +10 mV for the second. The residue's zero lies between the two.
vinp VINP_S 0 PWL(0 0.595 120n 0.595 121n 0.605)
vinn VINN_S 0 PWL(0 0.605 120n 0.605 121n 0.595)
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

* COMMON-MODE STATE
* The CMFB control nodes hold charge only, so the operating point would leave them at their leakage level
* and the loops would need some 20 cycles to recover. 10 kH from the level that each switched-capacitor
* loop holds in steady state sets them at the operating point and adds under 1 fA in the transient.
bfirst QFIRST 0 V = (v(xs1.xmdac.ap) + v(xs1.xmdac.an)) / 2 + v(VBN0) - v(VA0)
lfirst xs1.vbn QFIRST 10k
bout QOUT 0 V = (v(RES1P) + v(RES1N)) / 2 + v(VBP0) - v(VCM)
lout xs1.vcmfb QOUT 10k

.tran 2n 200n
.save v(RES1P) v(RES1N)

.control
run
let residue = v(RES1P) - v(RES1N)
meas tran rlow find residue at=99n
meas tran rhigh find residue at=199n
let zero = -10m - rlow * 20m / (rhigh - rlow)
let offset_mv = abs(zero) * 1000
print offset_mv
let residue_gain = (rhigh - rlow) / 20m
print residue_gain
.endc
.end
