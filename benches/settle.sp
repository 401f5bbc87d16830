* Stage-1 settling 40 ns into the amplify phase

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include sacora_load3.sp
.include sources.sp
.param vdd=1.2

* LENGTHENED PHASE
* The clock starts in stage 1's sampling phase, runs two cycles, then stays low from 250 ns: the third
* amplify phase lasts 1 us.
vclk CLK_S 0 PULSE({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vgate GATE 0 PWL(0 1 0.252u 1 0.253u 0)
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

* COMMON-MODE STATE
* The CMFB control nodes hold charge only, so the operating point would leave them at their leakage level
* and the loops would need some 20 cycles to recover. 10 kH from the level that each switched-capacitor
* loop holds in steady state sets them at the operating point and adds under 1 fA in the transient.
bfirst1 QFIRST1 0 V = (v(xs1.xmdac.ap) + v(xs1.xmdac.an)) / 2 + v(VBN0) - v(VA0)
lfirst1 xs1.vbn QFIRST1 10k
bout1 QOUT1 0 V = (v(RES1P) + v(RES1N)) / 2 + v(VBP0) - v(VCM)
lout1 xs1.vcmfb QOUT1 10k
bfirst2 QFIRST2 0 V = (v(xs2.xmdac.ap) + v(xs2.xmdac.an)) / 2 + v(VBN0) - v(VA0)
lfirst2 xs2.vbn QFIRST2 10k
bout2 QOUT2 0 V = (v(RESP) + v(RESN)) / 2 + v(VBP0) - v(VCM)
lout2 xs2.vcmfb QOUT2 10k

.tran 1n 1.25u
.save v(RES1P) v(RES1N) v(P2) v(CLK_D)

.control
* Plain Newton from zero leaves the ss_cold operating point where gmin stepping cannot rescue it, so
* stepping starts at once.
option noopiter
run
let residue = v(RES1P) - v(RES1N)
meas tran tamp when v(P2)=0.6 rise=last from=0.2u to=0.3u
let t40 = tamp + 40n
meas tran r40 find residue at=$&t40
meas tran rlong find residue at=1.249u
let residue_error_mv = abs(r40 - rlong) * 1000
print residue_error_mv
let residue_mv = rlong * 1000
print residue_mv
.endc
.end
