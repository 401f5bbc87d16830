* Sacora front end: two 1.5-bit stages, bias and clock generator

.include sacora_stage1.sp
.include sacora_stage2.sp

.subckt sacora_fe VDD VSS VINP VINN REFP REFN VCM IBIAS CLK CALHOLD
+ F1EN F1D_1 F1D_0 F2EN F2D_1 F2D_0 D1_1 D1_0 D2_1 D2_0 RESP RESN BCLK

xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xclk VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen

xs1 VDD VSS VINP VINN REFP REFN VCM VCMI RES1P RES1N
+ P1 P1B P1E P1EB P2 P2B CALHOLD F1EN F1D_1 F1D_0 D1_1 D1_0 VBP VBN0 VA0 VBP0 sacora_stage1
xs2 VDD VSS RES1P RES1N REFP REFN VCM VCMI RESP RESN
+ P1 P1B P2 P2B P2E P2EB F2EN F2D_1 F2D_0 D2_1 D2_0 VBP VBN0 VA0 VBP0 sacora_stage2
.ends sacora_fe
