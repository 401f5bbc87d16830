* Both opamps open loop, each with a bias cell of its own, driven by the differential input ID

* OTA1 and CMFB1 are drawn inside the MDAC and not listed as cells. This file holds them alone, so that a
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
.subckt opamp1 VDD VSS VCM ID OUTP OUTN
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
.ends opamp1

.subckt opamp2 VDD VSS VCM ID OUTP OUTN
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
.ends opamp2

x1 VDD 0 VCM ID O1P O1N opamp1
x2 VDD 0 VCM ID O2P O2N opamp2
