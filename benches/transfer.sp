* Stage transfer: both stages at six DC inputs with forced decisions

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include sacora_load3.sp
.include sources.sp

* CLOCK
* Starts in stage 1's sampling phase. Input point k is sampled when P1E falls near k*100 + 50 ns, its
* stage-1 residue is held when P2E falls a half cycle later and its stage-2 residue when BCLK falls after
* another half cycle.
vclk CLK_S 0 PULSE({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk CLK_S CLK 50
xclk VDD 0 CLK P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen

* INPUT
* One differential level a cycle, changed 1 ns into phase 1 (V). sacora/transfer.py holds the same points
* with their decisions and checks each one it reads.
* -0.475 0.225 -0.1 -0.15 0.025 0.475
vdiff DIFF 0 PWL(0 -0.475 101n -0.475 101.5n 0.225 201n 0.225 201.5n -0.1 301n -0.1 301.5n -0.15
+ 401n -0.15 401.5n 0.025 501n 0.025 501.5n 0.475)
binp VINP_S 0 V = 0.6 + v(DIFF) / 2
binn VINN_S 0 V = 0.6 - v(DIFF) / 2
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* FORCED DECISIONS
* Thermometer bits, FD1 FD0 = 11 for +1, 01 for 0 and 00 for -1. Stage 1 uses its decision while P2 is
* high, so its bits change 25 ns into phase 1. Stage 2 uses its decision while P1 is high, a half cycle
* later, so its bits change 25 ns into phase 2.
* D1: -1 +1 0 -1 0 +1
* D2: -1 -1 0 0 +1 +1
vf1d1 F1D_1 0 PWL(0 0 125n 0 125.2n {vdd} 225n {vdd} 225.2n 0 525n 0 525.2n {vdd})
vf1d0 F1D_0 0 PWL(0 0 125n 0 125.2n {vdd} 325n {vdd} 325.2n 0 425n 0 425.2n {vdd})
vf2d1 F2D_1 0 PWL(0 0 475n 0 475.2n {vdd})
vf2d0 F2D_0 0 PWL(0 0 275n 0 275.2n {vdd})

* CIRCUIT
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xs1 VDD 0 VINP VINN REFP REFN VCM VCMI RES1P RES1N
+ P1 P1B P1E P1EB P2 P2B 0 VDD F1D_1 F1D_0 D1_1 D1_0 VBP VBN0 VA0 VBP0 sacora_stage1
xs2 VDD 0 RES1P RES1N REFP REFN VCM VCMI RESP RESN
+ P1 P1B P2 P2B P2E P2EB VDD F2D_1 F2D_0 D2_1 D2_0 VBP VBN0 VA0 VBP0 sacora_stage2
xs3 VDD 0 RESP RESN REFP REFN VCM BCLK sacora_load3

* COMMON-MODE STATE
* The CMFB control nodes hold charge only. 10 kH from the level that each switched-capacitor loop holds
* in steady state sets them at the operating point and adds under 1 fA in the transient.
bfirst1 QFIRST1 0 V = (v(xs1.xmdac.ap) + v(xs1.xmdac.an)) / 2 + v(VBN0) - v(VA0)
lfirst1 xs1.vbn QFIRST1 10k
bout1 QOUT1 0 V = (v(RES1P) + v(RES1N)) / 2 + v(VBP0) - v(VCM)
lout1 xs1.vcmfb QOUT1 10k
bfirst2 QFIRST2 0 V = (v(xs2.xmdac.ap) + v(xs2.xmdac.an)) / 2 + v(VBN0) - v(VA0)
lfirst2 xs2.vbn QFIRST2 10k
bout2 QOUT2 0 V = (v(RESP) + v(RESN)) / 2 + v(VBP0) - v(VCM)
lout2 xs2.vcmfb QOUT2 10k
* Stage 2 amplifies at the operating point, so its summing nodes hold charge only. Left to their leakage
* they sat at 0.79 V at tt, stage 2's output common mode started at 0.73 V, and its first residue came
* out 12 mV off while the CMFB recovered. Each sampling phase returns them to VCMI, and 10 kH holds them
* there at the operating point.
lsum2p xs2.sump VCMI 10k
lsum2n xs2.sumn VCMI 10k

* The sixth point's stage-2 residue is held when BCLK falls near 650 ns. A largest step of 2 ns took
* 18 % fewer time points than 1 ns at tt and moved neither gain by more than 2e-5; 5 ns moved stage 2's
* gain by 4e-4.
.tran 1n 660n 0 2n
.save v(VINP) v(VINN) v(RES1P) v(RES1N) v(RESP) v(RESN) v(P1E) v(P2E) v(BCLK)
+ v(D1_1) v(D1_0) v(D2_1) v(D2_0)

.control
set wr_singlescale
set wr_vecnames
option noopiter
run
wrdata transfer.txt v(VINP) v(VINN) v(RES1P) v(RES1N) v(RESP) v(RESN) v(P1E) v(P2E) v(BCLK) v(D1_1) v(D1_0) v(D2_1) v(D2_0)
.endc
.end
