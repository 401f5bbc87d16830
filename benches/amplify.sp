* Both stages in their amplify configuration, each with its real load and its loops brought out

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include sacora_load3.sp
.include sources.sp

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
