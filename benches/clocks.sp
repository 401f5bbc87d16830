Sacora clock generator and decision logic timing

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Bhalf half 0 v = v(vdd)/2
Vrefp refp_source 0 0.85
Rrefp refp_source refp 10
Crefp refp 0 100p
Vrefn refn_source 0 0.35
Rrefn refn_source refn 10
Crefn refn 0 100p
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10
Cvcm vcm 0 100p

* CLOCK GENERATOR
Vclk clk_source 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
xclkgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb bclk sacora_clkgen

* MDAC SWITCH GATES AND WIRING
Cp1 p1 0 150f
Cp1b p1b 0 150f
Cp1e p1e 0 150f
Cp1eb p1eb 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 150f
Cp2e p2e 0 150f
Cp2eb p2eb 0 150f
Cbclk bclk 0 150f

* INPUT
* +0.3 V, 0 and -0.3 V in turn, so each stage decides +1, 0 and -1
Vdiff diff 0 pwl(0 0.3 130n 0.3 130.2n 0 230n 0 230.2n -0.3)
Bp vip_source 0 v = 0.6 + v(diff)/2
Bn vin_source 0 v = 0.6 - v(diff)/2
Rp vip_source vip 50
Rn vin_source vin 50
Cvip vip 0 1p
Cvin vin 0 1p

* STAGE 1 DECISION
xcmp1h vdd vss vip vin refp refn vcm p1eb p2 p2b q1h qb1h sacora_cmp
xcmp1l vdd vss vip vin refn refp vcm p1eb p2 p2b q1l qb1l sacora_cmp
xdec1 vdd vss q1h q1l vss vss vss p2 d11 d10 sp1 spb1 sz1 szb1 sn1 snb1 sacora_dec
Csp1 sp1 0 50f
Cspb1 spb1 0 50f
Csz1 sz1 0 50f
Cszb1 szb1 0 50f
Csn1 sn1 0 50f
Csnb1 snb1 0 50f

* STAGE 2 DECISION
xcmp2h vdd vss vip vin refp refn vcm p2eb p1 p1b q2h qb2h sacora_cmp
xcmp2l vdd vss vip vin refn refp vcm p2eb p1 p1b q2l qb2l sacora_cmp
xdec2 vdd vss q2h q2l vss vss vss p1 d21 d20 sp2 spb2 sz2 szb2 sn2 snb2 sacora_dec
Csp2 sp2 0 25f
Cspb2 spb2 0 25f
Csz2 sz2 0 25f
Cszb2 szb2 0 25f
Csn2 sn2 0 25f
Csnb2 snb2 0 25f

.control
set num_threads=1
* The latches leave the operating point without a solution at ss_cold unless Newton starts
* from gmin stepping and every node has a 1 Tohm shunt. The shunt moves a floating gate
* by about 1 uV in a phase.
option noopiter rshunt=1e12
tran 0.5n 320n

* PHASE EDGES
meas tran p1_fall when v(p1)=v(half) fall=1 td=40n
meas tran p1e_fall when v(p1e)=v(half) fall=1 td=40n
meas tran p1eb_rise when v(p1eb)=v(half) rise=1 td=40n
meas tran bclk_fall when v(bclk)=v(half) fall=1 td=40n
meas tran p2_rise when v(p2)=v(half) rise=1 td=40n
meas tran p2e_rise when v(p2e)=v(half) rise=1 td=40n
meas tran p2_fall when v(p2)=v(half) fall=1 td=90n
meas tran p2e_fall when v(p2e)=v(half) fall=1 td=90n
meas tran p1_rise when v(p1)=v(half) rise=1 td=90n
meas tran p1e_rise when v(p1e)=v(half) rise=1 td=90n
meas tran p1b_rise when v(p1b)=v(half) rise=1 td=40n
meas tran p2b_fall when v(p2b)=v(half) fall=1 td=40n
meas tran p2b_rise when v(p2b)=v(half) rise=1 td=90n
meas tran p1b_fall when v(p1b)=v(half) fall=1 td=90n

* DAC SELECTS, STAGE 1 (+1, 0, -1)
meas tran amp1a when v(p2)=v(half) rise=1 td=40n
meas tran sp1_rise when v(sp1)=v(half) rise=1 td=40n
meas tran spb1_fall when v(spb1)=v(half) fall=1 td=40n
meas tran amp1b when v(p2)=v(half) rise=1 td=140n
meas tran sz1_rise when v(sz1)=v(half) rise=1 td=140n
meas tran szb1_fall when v(szb1)=v(half) fall=1 td=140n
meas tran amp1c when v(p2)=v(half) rise=1 td=240n
meas tran sn1_rise when v(sn1)=v(half) rise=1 td=240n
meas tran snb1_fall when v(snb1)=v(half) fall=1 td=240n

* DAC SELECTS, STAGE 2 (+1, 0, -1)
meas tran amp2a when v(p1)=v(half) rise=1 td=90n
meas tran sp2_rise when v(sp2)=v(half) rise=1 td=90n
meas tran spb2_fall when v(spb2)=v(half) fall=1 td=90n
meas tran amp2b when v(p1)=v(half) rise=1 td=190n
meas tran sz2_rise when v(sz2)=v(half) rise=1 td=190n
meas tran szb2_fall when v(szb2)=v(half) fall=1 td=190n
meas tran amp2c when v(p1)=v(half) rise=1 td=290n
meas tran sn2_rise when v(sn2)=v(half) rise=1 td=290n
meas tran snb2_fall when v(snb2)=v(half) fall=1 td=290n

* COMPARATOR DECISION AFTER LATCH
meas tran latch1b when v(p1eb)=v(half) rise=1 td=140n
meas tran q1h_reset when v(q1h)=v(half) fall=1 td=140n
meas tran q1l_reset when v(q1l)=v(half) fall=1 td=240n
meas tran latch1c when v(p1eb)=v(half) rise=1 td=240n

let gap12_ns = (p2_rise - p1_fall)*1e9
let gap12e_ns = (p2e_rise - p1_fall)*1e9
let gap21_ns = (p1_rise - p2_fall)*1e9
let gap21e_ns = (p1e_rise - p2_fall)*1e9
let gap12b_ns = (p2b_fall - p1b_rise)*1e9
let gap21b_ns = (p1b_fall - p2b_rise)*1e9
let early1_ns = (p1_fall - p1e_fall)*1e9
let early2_ns = (p2_fall - p2e_fall)*1e9
let bclk_ns = (bclk_fall - p1e_fall)*1e9
let amp2_ns = (p2_fall - p2_rise)*1e9
* worst of each pair as (a + b + |a - b|)/2
let dac_p1 = ((sp1_rise - amp1a) + (spb1_fall - amp1a) + abs(spb1_fall - sp1_rise))/2
let dac_z1 = ((sz1_rise - amp1b) + (szb1_fall - amp1b) + abs(szb1_fall - sz1_rise))/2
let dac_n1 = ((sn1_rise - amp1c) + (snb1_fall - amp1c) + abs(snb1_fall - sn1_rise))/2
let dac_p2 = ((sp2_rise - amp2a) + (spb2_fall - amp2a) + abs(spb2_fall - sp2_rise))/2
let dac_z2 = ((sz2_rise - amp2b) + (szb2_fall - amp2b) + abs(szb2_fall - sz2_rise))/2
let dac_n2 = ((sn2_rise - amp2c) + (snb2_fall - amp2c) + abs(snb2_fall - sn2_rise))/2
let dac_1 = (dac_p1 + dac_z1 + abs(dac_p1 - dac_z1))/2
let dac_1 = (dac_1 + dac_n1 + abs(dac_1 - dac_n1))/2
let dac_2 = (dac_p2 + dac_z2 + abs(dac_p2 - dac_z2))/2
let dac_2 = (dac_2 + dac_n2 + abs(dac_2 - dac_n2))/2
let dac_ns = (dac_1 + dac_2 + abs(dac_1 - dac_2))/2*1e9
let decide_h = q1h_reset - latch1b
let decide_l = q1l_reset - latch1c
let decide_ns = (decide_h + decide_l + abs(decide_h - decide_l))/2*1e9
print gap12_ns gap12e_ns gap12b_ns gap21_ns gap21e_ns gap21b_ns early1_ns early2_ns bclk_ns amp2_ns dac_ns decide_ns
.endc
.end
