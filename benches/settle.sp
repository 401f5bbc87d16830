* Stage-1 settling 40 ns into the amplify phase

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include sacora_load3.sp
.include sources.sp
.param vdd=1.2

* LENGTHENED PHASE
vclk CLK_S 0 PULSE(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
* The clock runs normally, then stays low from 1.85 us to 2.9 us: one amplify phase of about 1 us.
vgate GATE 0 PWL(0 1 1.852u 1 1.853u 0 2.852u 0 2.853u 1)
bclk CLK_L 0 V = v(CLK_S) * v(GATE)
rclkl CLK_L CLK_D 50
xclk VDD 0 CLK_D P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen

* INPUT
* Differential 0.49 V with D1 forced to +1: a 0.48 V residue step from the reset level every cycle.
vinp VINP_S 0 0.845
vinn VINN_S 0 0.355
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CIRCUIT
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xs1 VDD 0 VINP VINN REFP REFN VCM VCMI RES1P RES1N
+ P1 P1B P1E P1EB P2 P2B 0 VDD VDD VDD D1_1 D1_0 VBP VBN0 VA0 VBP0 sacora_stage1
xs2 VDD 0 RES1P RES1N REFP REFN VCM VCMI RESP RESN
+ P1 P1B P2 P2B P2E P2EB 0 0 0 D2_1 D2_0 VBP VBN0 VA0 VBP0 sacora_stage2
xs3 VDD 0 RESP RESN REFP REFN VCM BCLK sacora_load3

.tran 1n 2.92u
.save v(RES1P) v(RES1N) v(P2) v(CLK_D)

.control
run
let residue = v(RES1P) - v(RES1N)
meas tran tamp when v(P2)=0.6 rise=last from=1.7u to=1.8u
let t40 = tamp + 40n
meas tran r40 find residue at=$&t40
meas tran rlong find residue at=2.89u
let residue_error_mv = abs(r40 - rlong) * 1000
print residue_error_mv
let residue_mv = rlong * 1000
print residue_mv
.endc
.end
