* Loop gains of both stages in their amplify configuration

* SUPPLY AND REFERENCES
vvdd VDD 0 {vdd}
vcm_s VCM_S 0 0.6
rcm VCM_S VCM 10
ccm VCM 0 100p
vrefp_s REFP_S 0 0.85
rrefp REFP_S REFP 10
crefp REFP 0 100p
vrefn_s REFN_S 0 0.35
rrefn REFN_S REFN 10
crefn REFN 0 100p

* STAGE 1 IN ITS AMPLIFY PHASE
* With P2 high, Cf closes around the opamp, Cs sits on VCM (decision 0) and stage 2 samples the output.
.subckt amp1 VDD VSS VCM REFP REFN SUMP SUMN GP GN OUTP OUTN CFO CFC BNO BNC AP AN VCMI VBP0 VA0 VBN0
iib VDD IBIAS 20u
xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xota VDD VSS GN GP OUTP OUTN AP AN BNO VBP CFO sacora_ota1
xcmfb VDD VSS OUTP OUTN AP AN BNC CFC VCM VA0 VBN0 VBP0 VSS VDD VDD VSS sacora_cmfb1

* MDAC capacitors, 0.5 pF each
xcsp SUMP BSP cap_cmim w=18.26u l=18.26u m=1
xcfp SUMP BFP cap_cmim w=18.26u l=18.26u m=1
xcsn SUMN BSN cap_cmim w=18.26u l=18.26u m=1
xcfn SUMN BFN cap_cmim w=18.26u l=18.26u m=1

* feedback switches
xmfbp BFP VDD OUTP VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpfbp BFP VSS OUTP VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmfbn BFN VDD OUTN VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpfbn BFN VSS OUTN VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1

* DAC switches on VCM
xmdzp BSP VDD VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpdzp BSP VSS VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
xmdzn BSN VDD VCM VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xpdzn BSN VSS VCM VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1

* top-plate switches, open
xmtp SUMP VSS VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xmtn SUMN VSS VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1

* stage-2 sampling network, tracking
xl2sp T2P L2SP cap_cmim w=12.91u l=12.91u m=1
xl2fp T2P L2FP cap_cmim w=12.91u l=12.91u m=1
xl2sn T2N L2SN cap_cmim w=12.91u l=12.91u m=1
xl2fn T2N L2FN cap_cmim w=12.91u l=12.91u m=1
xml2sp L2SP VDD OUTP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpl2sp L2SP VSS OUTP VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xml2fp L2FP VDD OUTP VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpl2fp L2FP VSS OUTP VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xml2sn L2SN VDD OUTN VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpl2sn L2SN VSS OUTN VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xml2fn L2FN VDD OUTN VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
xpl2fn L2FN VSS OUTN VDD sg13_lv_pmos w=10u l=0.3u ng=2 m=1
xml2tp T2P VDD VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xml2tn T2N VDD VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* next-stage comparators, tracking with the latch in reset
xkh VDD VSS OUTP OUTN REFP REFN VCM VSS VSS VDD QH QHB sacora_cmp
xkl VDD VSS OUTP OUTN REFN REFP VCM VSS VSS VDD QL QLB sacora_cmp

* wiring, 50 fF per side
xwp OUTP VSS cap_cmim w=5.7u l=5.7u m=1
xwn OUTN VSS cap_cmim w=5.7u l=5.7u m=1
.ends amp1

* STAGE 2 IN ITS AMPLIFY PHASE
* With P1 high. Capacitors and switches are half scale, and the stage-3 sampling network is the load.
.subckt amp2 VDD VSS VCM REFP REFN SUMP SUMN GP GN OUTP OUTN CFO CFC BNO BNC AP AN VCMI VBP0 VA0 VBN0
iib VDD IBIAS 20u
xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xota VDD VSS GN GP OUTP OUTN AP AN BNO VBP CFO sacora_ota2
xcmfb VDD VSS OUTP OUTN AP AN BNC CFC VCM VA0 VBN0 VBP0 VDD VSS VSS VDD sacora_cmfb2

* MDAC capacitors, 0.25 pF each
xcsp SUMP BSP cap_cmim w=12.91u l=12.91u m=1
xcfp SUMP BFP cap_cmim w=12.91u l=12.91u m=1
xcsn SUMN BSN cap_cmim w=12.91u l=12.91u m=1
xcfn SUMN BFN cap_cmim w=12.91u l=12.91u m=1

* feedback switches
xmfbp BFP VDD OUTP VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpfbp BFP VSS OUTP VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmfbn BFN VDD OUTN VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpfbn BFN VSS OUTN VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1

* DAC switches on VCM
xmdzp BSP VDD VCM VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdzp BSP VSS VCM VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
xmdzn BSN VDD VCM VSS sg13_lv_nmos w=10u l=0.3u ng=2 m=1
xpdzn BSN VSS VCM VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1

* top-plate switches, open
xmtp SUMP VSS VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmtn SUMN VSS VCMI VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* stage-3 sampling network, tracking
xl3sp T3P L3SP cap_cmim w=9.08u l=9.08u m=1
xl3fp T3P L3FP cap_cmim w=9.08u l=9.08u m=1
xl3sn T3N L3SN cap_cmim w=9.08u l=9.08u m=1
xl3fn T3N L3FN cap_cmim w=9.08u l=9.08u m=1
xml3sp L3SP VDD OUTP VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpl3sp L3SP VSS OUTP VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xml3fp L3FP VDD OUTP VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpl3fp L3FP VSS OUTP VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xml3sn L3SN VDD OUTN VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpl3sn L3SN VSS OUTN VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xml3fn L3FN VDD OUTN VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1
xpl3fn L3FN VSS OUTN VDD sg13_lv_pmos w=5u l=0.3u ng=1 m=1
xml3tp T3P VDD VCMI VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xml3tn T3N VDD VCMI VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* next-stage comparators, tracking with the latch in reset
xkh VDD VSS OUTP OUTN REFP REFN VCM VSS VSS VDD QH QHB sacora_cmp
xkl VDD VSS OUTP OUTN REFN REFP VCM VSS VSS VDD QL QLB sacora_cmp

* wiring, 50 fF per side
xwp OUTP VSS cap_cmim w=5.7u l=5.7u m=1
xwn OUTN VSS cap_cmim w=5.7u l=5.7u m=1
.ends amp2

* DC CLOSURE
* The summing nodes and both CMFB control nodes hold charge only and have no DC path. Each is tied
* through 1 GH, open at the frequencies of interest, to the level that the switched-capacitor circuit
* holds in periodic steady state. That is VCMI for a summing node and, for a control node, the sensed
* common mode plus the control reference minus the sense reference. The behavioural sources belong to
* the bench and carry no AC.

* DIFFERENTIAL LOOP, STAGE 1
* Broken at the opamp gates by 1 GH from each summing node, with the test signal through 1 F.
x1d VDD 0 VCM REFP REFN S1DP S1DN G1DP G1DN O1DP O1DN C1D C1D B1D B1D A1DP A1DN VCMI1D VBP01D VA01D VBN01D amp1
l1dp S1DP G1DP 1G
l1dn S1DN G1DN 1G
l1dcp G1DP VCMI1D 1G
l1dcn G1DN VCMI1D 1G
c1dip G1DP I1DP 1
c1din G1DN I1DN 1
v1dip I1DP 0 dc 0 ac 0.5
v1din I1DN 0 dc 0 ac 0.5 180
b1do Q1DO 0 v = (v(O1DP) + v(O1DN)) / 2 + v(VBP01D) - v(VCM)
l1do C1D Q1DO 1G
b1da Q1DA 0 v = (v(A1DP) + v(A1DN)) / 2 + v(VBN01D) - v(VA01D)
l1da B1D Q1DA 1G

* OUTPUT COMMON-MODE LOOP, STAGE 1
* Broken between the CMFB output and the load gates (VCMFB).
x1o VDD 0 VCM REFP REFN S1OP S1ON S1OP S1ON O1OP O1ON C1OG C1OC B1O B1O A1OP A1ON VCMI1O VBP01O VA01O VBN01O amp1
l1ocp S1OP VCMI1O 1G
l1ocn S1ON VCMI1O 1G
l1o C1OC C1OG 1G
c1oi C1OG I1O 1
v1oi I1O 0 dc 0 ac 1
b1oo Q1OO 0 v = (v(O1OP) + v(O1ON)) / 2 + v(VBP01O) - v(VCM)
l1oo C1OG Q1OO 1G
b1oa Q1OA 0 v = (v(A1OP) + v(A1ON)) / 2 + v(VBN01O) - v(VA01O)
l1oa B1O Q1OA 1G

* FIRST-STAGE COMMON-MODE LOOP, STAGE 1
* Broken between the CMFB output and the load gates (VBN).
x1a VDD 0 VCM REFP REFN S1AP S1AN S1AP S1AN O1AP O1AN C1A C1A B1AG B1AC A1AP A1AN VCMI1A VBP01A VA01A VBN01A amp1
l1acp S1AP VCMI1A 1G
l1acn S1AN VCMI1A 1G
l1a B1AC B1AG 1G
c1ai B1AG I1A 1
v1ai I1A 0 dc 0 ac 1
b1ao Q1AO 0 v = (v(O1AP) + v(O1AN)) / 2 + v(VBP01A) - v(VCM)
l1ao C1A Q1AO 1G
b1aa Q1AA 0 v = (v(A1AP) + v(A1AN)) / 2 + v(VBN01A) - v(VA01A)
l1aa B1AG Q1AA 1G

* DIFFERENTIAL LOOP, STAGE 2
x2d VDD 0 VCM REFP REFN S2DP S2DN G2DP G2DN O2DP O2DN C2D C2D B2D B2D A2DP A2DN VCMI2D VBP02D VA02D VBN02D amp2
l2dp S2DP G2DP 1G
l2dn S2DN G2DN 1G
l2dcp G2DP VCMI2D 1G
l2dcn G2DN VCMI2D 1G
c2dip G2DP I2DP 1
c2din G2DN I2DN 1
v2dip I2DP 0 dc 0 ac 0.5
v2din I2DN 0 dc 0 ac 0.5 180
b2do Q2DO 0 v = (v(O2DP) + v(O2DN)) / 2 + v(VBP02D) - v(VCM)
l2do C2D Q2DO 1G
b2da Q2DA 0 v = (v(A2DP) + v(A2DN)) / 2 + v(VBN02D) - v(VA02D)
l2da B2D Q2DA 1G

* OUTPUT COMMON-MODE LOOP, STAGE 2
x2o VDD 0 VCM REFP REFN S2OP S2ON S2OP S2ON O2OP O2ON C2OG C2OC B2O B2O A2OP A2ON VCMI2O VBP02O VA02O VBN02O amp2
l2ocp S2OP VCMI2O 1G
l2ocn S2ON VCMI2O 1G
l2o C2OC C2OG 1G
c2oi C2OG I2O 1
v2oi I2O 0 dc 0 ac 1
b2oo Q2OO 0 v = (v(O2OP) + v(O2ON)) / 2 + v(VBP02O) - v(VCM)
l2oo C2OG Q2OO 1G
b2oa Q2OA 0 v = (v(A2OP) + v(A2ON)) / 2 + v(VBN02O) - v(VA02O)
l2oa B2O Q2OA 1G

* FIRST-STAGE COMMON-MODE LOOP, STAGE 2
x2a VDD 0 VCM REFP REFN S2AP S2AN S2AP S2AN O2AP O2AN C2A C2A B2AG B2AC A2AP A2AN VCMI2A VBP02A VA02A VBN02A amp2
l2acp S2AP VCMI2A 1G
l2acn S2AN VCMI2A 1G
l2a B2AC B2AG 1G
c2ai B2AG I2A 1
v2ai I2A 0 dc 0 ac 1
b2ao Q2AO 0 v = (v(O2AP) + v(O2AN)) / 2 + v(VBP02A) - v(VCM)
l2ao C2A Q2AO 1G
b2aa Q2AA 0 v = (v(A2AP) + v(A2AN)) / 2 + v(VBN02A) - v(VA02A)
l2aa B2AG Q2AA 1G

* OPERATING POINT
* The comparator input gates hold only charge while they track, so every node gets a 1 TOhm shunt. The
* operating point also needs a start near the real one, since gmin and source stepping fail without it.
.option rshunt=1e12
.nodeset v(S1DP)=0.45 v(S1DN)=0.45 v(G1DP)=0.45 v(G1DN)=0.45 v(O1DP)=0.6 v(O1DN)=0.6
.nodeset v(C1D)=0.7 v(B1D)=0.55 v(A1DP)=0.45 v(A1DN)=0.45
.nodeset v(S1OP)=0.45 v(S1ON)=0.45 v(O1OP)=0.6 v(O1ON)=0.6
.nodeset v(C1OG)=0.7 v(C1OC)=0.7 v(B1O)=0.55 v(A1OP)=0.45 v(A1ON)=0.45
.nodeset v(S1AP)=0.45 v(S1AN)=0.45 v(O1AP)=0.6 v(O1AN)=0.6
.nodeset v(C1A)=0.7 v(B1AG)=0.55 v(B1AC)=0.55 v(A1AP)=0.45 v(A1AN)=0.45
.nodeset v(S2DP)=0.45 v(S2DN)=0.45 v(G2DP)=0.45 v(G2DN)=0.45 v(O2DP)=0.6 v(O2DN)=0.6
.nodeset v(C2D)=0.7 v(B2D)=0.55 v(A2DP)=0.45 v(A2DN)=0.45
.nodeset v(S2OP)=0.45 v(S2ON)=0.45 v(O2OP)=0.6 v(O2ON)=0.6
.nodeset v(C2OG)=0.7 v(C2OC)=0.7 v(B2O)=0.55 v(A2OP)=0.45 v(A2ON)=0.45
.nodeset v(S2AP)=0.45 v(S2AN)=0.45 v(O2AP)=0.6 v(O2AN)=0.6
.nodeset v(C2A)=0.7 v(B2AG)=0.55 v(B2AC)=0.55 v(A2AP)=0.45 v(A2AN)=0.45

.control
op
echo "ota1_out_cm = $&v(O1DP)"
echo "ota1_first_stage_cm = $&v(A1DP)"
echo "ota1_vbn = $&v(B1D)"
echo "ota1_vcmfb = $&v(C1D)"
echo "ota2_out_cm = $&v(O2DP)"
echo "vcmi = $&v(VCMI1D)"

ac dec 40 1k 10G
let t_stage1 = -(v(S1DP) - v(S1DN)) / (v(G1DP) - v(G1DN))
let t_stage2 = -(v(S2DP) - v(S2DN)) / (v(G2DP) - v(G2DN))
let t_cm_out1 = -v(C1OC) / v(C1OG)
let t_cm_first1 = -v(B1AC) / v(B1AG)
let t_cm_out2 = -v(C2OC) / v(C2OG)
let t_cm_first2 = -v(B2AC) / v(B2AG)
wrdata loop_stage1.txt t_stage1
wrdata loop_stage2.txt t_stage2
wrdata loop_cm_out1.txt t_cm_out1
wrdata loop_cm_first1.txt t_cm_first1
wrdata loop_cm_out2.txt t_cm_out2
wrdata loop_cm_first2.txt t_cm_first2
.endc
.end
