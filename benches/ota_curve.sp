* Opamp input against differential output level, both OTAs open loop

* OTA1 and CMFB1 are drawn inside the MDAC and not listed as cells. This file holds them alone, so that the
* deck can be included into another with the extracted MDAC beside it.
.include ../build/layout/sacora_ota1.spice

* SUPPLY AND REFERENCES
vvdd VDD 0 {vdd}
vcm_s VCM_S 0 0.6
rcm VCM_S VCM 10
ccm VCM 0 100p
vid ID 0 0

* OPAMPS WITH THEIR BIAS AND CMFB
* The CMFB control nodes hold charge only. At DC they are tied through 10 kH to the level that the
* switched-capacitor loops hold in steady state: sensed common mode plus control reference minus
* sense reference.
.subckt curve1 VDD VSS VCM ID OUTP OUTN
iib VDD IBIAS 20u
xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xota VDD VSS INP INN OUTP OUTN AP AN VBN VBP VCMFB sacora_ota1
xcmfb VDD VSS OUTP OUTN AP AN VBN VCMFB VCM VA0 VBN0 VBP0 VSS VDD VDD VSS sacora_cmfb1
einp INP VCMI ID 0 0.5
einn INN VCMI ID 0 -0.5
bout QOUT 0 v = (v(OUTP) + v(OUTN)) / 2 + v(VBP0) - v(VCM)
lout VCMFB QOUT 10k
bfirst QFIRST 0 v = (v(AP) + v(AN)) / 2 + v(VBN0) - v(VA0)
lfirst VBN QFIRST 10k
.ends curve1

.subckt curve2 VDD VSS VCM ID OUTP OUTN
iib VDD IBIAS 20u
xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xota VDD VSS INP INN OUTP OUTN AP AN VBN VBP VCMFB sacora_ota2
xcmfb VDD VSS OUTP OUTN AP AN VBN VCMFB VCM VA0 VBN0 VBP0 VDD VSS VSS VDD sacora_cmfb2
einp INP VCMI ID 0 0.5
einn INN VCMI ID 0 -0.5
bout QOUT 0 v = (v(OUTP) + v(OUTN)) / 2 + v(VBP0) - v(VCM)
lout VCMFB QOUT 10k
bfirst QFIRST 0 v = (v(AP) + v(AN)) / 2 + v(VBN0) - v(VA0)
lfirst VBN QFIRST 10k
.ends curve2

x1 VDD 0 VCM ID O1P O1N curve1
x2 VDD 0 VCM ID O2P O2N curve2

* The gain bench's sweep from -6 mV found no operating point at ss_cold until each bias cell's VCMI output
* had a start. This sweep from -3 mV converged without it at the four corners, and the start is kept.
.nodeset v(x1.vcmi)=0.34 v(x2.vcmi)=0.34

.control
set wr_singlescale
set wr_vecnames
* At +-3 mV the slope has fallen to 3 to 6 % of its value at zero at every corner, so the sweep covers the
* whole output swing. 10 uV steps leave some 80 points inside +-0.5 V at tt.
dc vid -3m 3m 10u
let vid = v(ID)
let vod1 = v(O1P) - v(O1N)
let vod2 = v(O2P) - v(O2N)
wrdata ota_curve.txt vid vod1 vod2
.endc
.end
