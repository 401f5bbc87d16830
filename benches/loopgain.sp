* Loop gains of both MDACs in their amplify configuration, by double injection

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include sacora_load3.sp
.include sources.sp
.param vdd=1.2

* BIAS
* Each stage has a bias cell of its own, so that a probe in one stage reaches the other through no bias
* line and both stages can be measured in one analysis.
xbias1 VDD 0 IBIAS VBP1 VBN01 VA01 VBP01 VCMI1 sacora_bias
xbias2 VDD 0 IBIAS2 VBP2 VBN02 VA02 VBP02 VCMI2 sacora_bias
ibias2 VDD IBIAS2 20u
cibias2 IBIAS2 0 1p

* STAGE 1 AMPLIFYING
* P2 high, decision 0 (Cs on VCM), stage 2 sampling its output as in phase 2.
x1 VDD 0 VCM VCM REFP REFN VCM VCMI1 OUT1P OUT1N SUM1P SUM1N
+ 0 VDD 0 VDD 0 0 VDD VDD 0 0 VDD 0 VBP1 VBN01 VA01 VBP01
+ FB1P FB1N CMC1 CMA1 BNC1 BNA1 sacora_mdac1
xw1 0 VCM VCM OUT1P OUT1N sacora_wires1
x1load VDD 0 OUT1P OUT1N REFP REFN VCM VCMI1 LOAD1P LOAD1N
+ 0 VDD VDD 0 VDD 0 0 0 0 LOAD1D1 LOAD1D0 VBP1 VBN01 VA01 VBP01 sacora_stage2

* STAGE 2 AMPLIFYING
* P1 high, decision 0, the stage-3 network tracking with BCLK high.
x2 VDD 0 VCM VCM REFP REFN VCM VCMI2 OUT2P OUT2N SUM2P SUM2N
+ VDD 0 0 VDD 0 0 VDD VDD 0 0 VDD VBP2 VBN02 VA02 VBP02
+ FB2P FB2N CMC2 CMA2 BNC2 BNA2 sacora_mdac2
xw2 0 OUT2P OUT2N SUM2P SUM2N sacora_wires2
x2load VDD 0 OUT2P OUT2N REFP REFN VCM VDD sacora_load3

* PROBES
* Each loop is cut where the cell brings it out. A voltage source in series and a current source into the
* driving side (OUT, CMC, BNC) inject in turn; both sides keep their loads, and the post script combines
* the two ratios. The differential probes are driven in antiphase, so they excite the differential loop
* alone.
v1dp FB1P OUT1P dc 0 ac 0
v1dn FB1N OUT1N dc 0 ac 0 180
i1dp 0 OUT1P dc 0 ac 0
i1dn 0 OUT1N dc 0 ac 0 180
v1o CMA1 CMC1 dc 0 ac 0
i1o 0 CMC1 dc 0 ac 0
v1a BNA1 BNC1 dc 0 ac 0
i1a 0 BNC1 dc 0 ac 0
v2dp FB2P OUT2P dc 0 ac 0
v2dn FB2N OUT2N dc 0 ac 0 180
i2dp 0 OUT2P dc 0 ac 0
i2dn 0 OUT2N dc 0 ac 0 180
v2o CMA2 CMC2 dc 0 ac 0
i2o 0 CMC2 dc 0 ac 0
v2a BNA2 BNC2 dc 0 ac 0
i2a 0 BNC2 dc 0 ac 0

* DC CLOSURE
* In the amplify phase the summing nodes and the CMFB control nodes hold charge only. Each is tied through
* 1 GH, open at every frequency that the margins depend on, to the level that the switched-capacitor
* circuit holds in periodic steady state: VCMI for a summing node and, for a control node, the sensed
* common mode plus the refresh charge's offset (control reference less sense reference). These bench
* sources carry no AC.
l1sp SUM1P VCMI1 1G
l1sn SUM1N VCMI1 1G
b1o Q1O 0 V = (v(OUT1P) + v(OUT1N)) / 2 + v(VBP01) - v(VCM)
l1o CMC1 Q1O 1G
b1a Q1A 0 V = (v(x1.ap) + v(x1.an)) / 2 + v(VBN01) - v(VA01)
l1a BNC1 Q1A 1G
l2sp SUM2P VCMI2 1G
l2sn SUM2N VCMI2 1G
b2o Q2O 0 V = (v(OUT2P) + v(OUT2N)) / 2 + v(VBP02) - v(VCM)
l2o CMC2 Q2O 1G
b2a Q2A 0 V = (v(x2.ap) + v(x2.an)) / 2 + v(VBN02) - v(VA02)
l2a BNC2 Q2A 1G

* OPERATING POINT
* The sampling stage 2's own CMFB nodes and every comparator's input gates hold charge only, so every node
* gets a 1 TOhm shunt and the operating point a start near the real one. Plain Newton runs away on the
* bias cell from the ideal bias current's first iteration, so every operating point starts with gmin
* stepping. Without a start for two outputs of each bias cell (VCMI and VA0), gmin stepping failed at
* ss_hot and each of the run's operating points went on to source stepping (157 s in all, against 12 to
* 27 s at the other corners; now 14 to 24 s at all four, with the same figures). A start for all six
* outputs made ff_hot five times slower.
.option rshunt=1e12
.nodeset v(SUM1P)=0.3 v(SUM1N)=0.3 v(OUT1P)=0.6 v(OUT1N)=0.6 v(CMC1)=0.7 v(BNC1)=0.55
.nodeset v(SUM2P)=0.3 v(SUM2N)=0.3 v(OUT2P)=0.6 v(OUT2N)=0.6 v(CMC2)=0.7 v(BNC2)=0.55
.nodeset v(VCMI1)=0.34 v(VCMI2)=0.34 v(VA01)=0.52 v(VA02)=0.52

.control
set wr_singlescale
option noopiter
op
echo "out_cm_stage1 = $&v(OUT1P)"
echo "out_cm_stage2 = $&v(OUT2P)"
echo "first_stage_cm_stage1 = $&v(x1.ap)"
echo "summing_stage1 = $&v(SUM1P)"

* For each pair of loops (one in each stage), voltage injection and then current injection. The first
* file of a loop holds the driving side's and the driven side's voltage, the second the current into
* each side.

alter @v1dp[acmag] = 0.5
alter @v1dn[acmag] = 0.5
alter @v2dp[acmag] = 0.5
alter @v2dn[acmag] = 0.5
ac dec 30 100k 3G
let vdrive = v(OUT1P) - v(OUT1N)
let vdriven = v(FB1P) - v(FB1N)
wrdata loop_stage1_v.txt vdrive vdriven
let vdrive = v(OUT2P) - v(OUT2N)
let vdriven = v(FB2P) - v(FB2N)
wrdata loop_stage2_v.txt vdrive vdriven
alter @v1dp[acmag] = 0
alter @v1dn[acmag] = 0
alter @i1dp[acmag] = 0.5
alter @i1dn[acmag] = 0.5
alter @v2dp[acmag] = 0
alter @v2dn[acmag] = 0
alter @i2dp[acmag] = 0.5
alter @i2dn[acmag] = 0.5
ac dec 30 100k 3G
let through = i(v1dp) - i(v1dn)
let idrive = 1 + through
let idriven = -through
wrdata loop_stage1_i.txt idrive idriven
let through = i(v2dp) - i(v2dn)
let idrive = 1 + through
let idriven = -through
wrdata loop_stage2_i.txt idrive idriven
alter @i1dp[acmag] = 0
alter @i1dn[acmag] = 0
alter @i2dp[acmag] = 0
alter @i2dn[acmag] = 0

alter @v1o[acmag] = 1
alter @v2o[acmag] = 1
ac dec 30 100k 3G
let vdrive = v(CMC1)
let vdriven = v(CMA1)
wrdata loop_cm_out1_v.txt vdrive vdriven
let vdrive = v(CMC2)
let vdriven = v(CMA2)
wrdata loop_cm_out2_v.txt vdrive vdriven
alter @v1o[acmag] = 0
alter @i1o[acmag] = 1
alter @v2o[acmag] = 0
alter @i2o[acmag] = 1
ac dec 30 100k 3G
let through = i(v1o)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_out1_i.txt idrive idriven
let through = i(v2o)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_out2_i.txt idrive idriven
alter @i1o[acmag] = 0
alter @i2o[acmag] = 0

alter @v1a[acmag] = 1
alter @v2a[acmag] = 1
ac dec 30 100k 3G
let vdrive = v(BNC1)
let vdriven = v(BNA1)
wrdata loop_cm_first1_v.txt vdrive vdriven
let vdrive = v(BNC2)
let vdriven = v(BNA2)
wrdata loop_cm_first2_v.txt vdrive vdriven
alter @v1a[acmag] = 0
alter @i1a[acmag] = 1
alter @v2a[acmag] = 0
alter @i2a[acmag] = 1
ac dec 30 100k 3G
let through = i(v1a)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_first1_i.txt idrive idriven
let through = i(v2a)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_first2_i.txt idrive idriven
alter @i1a[acmag] = 0
alter @i2a[acmag] = 0
.endc
.end
