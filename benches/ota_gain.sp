* Opamp DC gain against differential output level, and stage 1's static transfer

.include ../spice/sacora_stage1.sp
* The device probes below need --schematic.
.include opamps.sp

* STAGE 1 WITH LENGTHENED AMPLIFY PHASES
* D1 is forced to 0 and four inputs are converted in turn (full and half residue swing, both signs),
* each sampled for 50 ns and amplified for 400 ns. The stage's own bias cell and references are used.
vrefp REFP_S 0 0.85
vrefn REFN_S 0 0.35
rrefp REFP_S REFP 10
rrefn REFN_S REFN 10
crefp REFP 0 100p
crefn REFN 0 100p
ibias VDD IBIAS 20u
vclk CLK_S 0 PWL(0 {vdd} 50n {vdd} 50.2n 0 450n 0 450.2n {vdd} 500n {vdd} 500.2n 0 900n 0 900.2n {vdd}
+ 950n {vdd} 950.2n 0 1350n 0 1350.2n {vdd} 1400n {vdd} 1400.2n 0 1800n 0 1800.2n {vdd})
rclk CLK_S CLK 50
xclk VDD 0 CLK P1 P1B P1E P1EB P2 P2B P2E P2EB BCLK sacora_clkgen
vdiff DIFF 0 PWL(0 -0.245 460n -0.245 461n -0.125 910n -0.125 911n 0.125 1360n 0.125 1361n 0.245)
binp VINP_S 0 V = 0.6 + v(DIFF) / 2
binn VINN_S 0 V = 0.6 - v(DIFF) / 2
rinp VINP_S VINP 50
rinn VINN_S VINN 50
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xs1 VDD 0 VINP VINN REFP REFN VCM VCMI RES1P RES1N
+ P1 P1B P1E P1EB P2 P2B 0 VDD 0 VDD D1_1 D1_0 VBP VBN0 VA0 VBP0 sacora_stage1
xlp1 RES1P VCM cap_cmim w=13.4u l=13.4u m=1
xlp2 RES1P VCM cap_cmim w=13.4u l=13.4u m=1
xln1 RES1N VCM cap_cmim w=13.4u l=13.4u m=1
xln2 RES1N VCM cap_cmim w=13.4u l=13.4u m=1
* Common-mode state at the operating point, as in the settle bench
bsfirst SFIRST 0 V = (v(xs1.xmdac.ap) + v(xs1.xmdac.an)) / 2 + v(VBN0) - v(VA0)
lsfirst xs1.vbn SFIRST 10k
bsout SOUT 0 V = (v(RES1P) + v(RES1N)) / 2 + v(VBP0) - v(VCM)
lsout xs1.vcmfb SOUT 10k

* The sweep's first point, with both opamps driven to full swing, found no operating point at ss_cold
* (plain Newton, gmin and source stepping all failed) until each bias cell's VCMI output had a start.
.nodeset v(x1.vcmi)=0.34 v(x2.vcmi)=0.34 v(VCMI)=0.34

.control
* Differential input swept across the whole output range
dc vid -6m 6m 5u
let vod1 = v(O1P) - v(O1N)
let vod2 = v(O2P) - v(O2N)
let gain1 = db(deriv(vod1) / deriv(v(ID)))
let gain2 = db(deriv(vod2) / deriv(v(ID)))

* A measure that fails keeps its old value, so each starts from a marker that is checked afterwards
foreach name g1_mid g1_top g1_bottom g2_mid g2_top g2_bottom
  let $name = -999
end
meas dc g1_mid find gain1 when vod1=0
meas dc g1_top find gain1 when vod1=0.5
meas dc g1_bottom find gain1 when vod1=-0.5
meas dc g2_mid find gain2 when vod2=0
meas dc g2_top find gain2 when vod2=0.5
meas dc g2_bottom find gain2 when vod2=-0.5
let failed = 0
foreach name g1_mid g1_top g1_bottom g2_mid g2_top g2_bottom
  if $name = -999
    echo "measure $name failed"
    let failed = 1
  end
end

if failed = 0
  let low1 = g1_top
  if g1_bottom < g1_top
    let low1 = g1_bottom
  end
  let droop1 = g1_mid - low1
  let low2 = g2_top
  if g2_bottom < g2_top
    let low2 = g2_bottom
  end
  let droop2 = g2_mid - low2
  echo "gain_ota1_db = $&g1_mid"
  echo "gain_ota1_top_db = $&g1_top"
  echo "gain_ota1_bottom_db = $&g1_bottom"
  echo "droop_ota1_db = $&droop1"
  echo "gain_ota2_db = $&g2_mid"
  echo "gain_ota2_top_db = $&g2_top"
  echo "gain_ota2_bottom_db = $&g2_bottom"
  echo "droop_ota2_db = $&droop2"
end

* The clock generator's latches leave Newton without a solution at ss_cold unless it starts from gmin
* stepping, while the gain sweep above needs plain Newton there, so it runs first.
option noopiter
op
echo "ota1_output_cm = $&v(O1P)"
echo "ota2_output_cm = $&v(O2P)"

* Input pair of OTA1 inside stage 1, at the stage's own operating point (sampling phase)
let cgg_ff = @n.xs1.xmdac.xota.xminp.nsg13_lv_pmos[cgg] * 1e15
let cgsol_ff = @n.xs1.xmdac.xota.xminp.nsg13_lv_pmos[cgsol] * 1e15
let cgdol_ff = @n.xs1.xmdac.xota.xminp.nsg13_lv_pmos[cgdol] * 1e15
let cgd_ff = @n.xs1.xmdac.xota.xminp.nsg13_lv_pmos[cgd] * 1e15
let gm_input_us = @n.xs1.xmdac.xota.xminp.nsg13_lv_pmos[gm] * 1e6
let second_stage_gain = @n.xs1.xmdac.xota.xm3p.nsg13_lv_nmos[gm] / (@n.xs1.xmdac.xota.xm3p.nsg13_lv_nmos[gds] + @n.xs1.xmdac.xota.xm4p.nsg13_lv_pmos[gds])
* Static feedback factor with Cs = Cf = 500 fF and 15 fF of summing-node wiring; the gate-drain part
* acts through the first-stage swing and is counted apart.
let feedback_factor = 500 / (1015 + cgg_ff + cgsol_ff + cgdol_ff)
print cgg_ff cgsol_ff cgdol_ff cgd_ff gm_input_us second_stage_gain feedback_factor
let summing_capacitance = 1015 + cgg_ff + cgsol_ff + cgdol_ff
set summing_capacitance = $&summing_capacitance

* Static transfer, read 1 ns before each lengthened amplify phase ends
* Trapezoidal integration stopped on "timestep too small" at the clock edge 500 ns into this run at
* ss_cold; gear runs it to the end at every corner.
option method=gear
tran 1n 1.8u
let residue = v(RES1P) - v(RES1N)
let first = v(xs1.xmdac.ap) - v(xs1.xmdac.an)
let summing = v(xs1.sump) - v(xs1.sumn)
foreach at 449n 899n 1349n 1799n
  meas tran r_$at find residue at=$at
  meas tran a_$at find first at=$at
  meas tran s_$at find summing at=$at
  meas tran v_$at find v(DIFF) at=$at
end
let error_full_neg_pct = (r_449n / (2 * v_449n) - 1) * 100
let error_half_neg_pct = (r_899n / (2 * v_899n) - 1) * 100
let error_half_pos_pct = (r_1349n / (2 * v_1349n) - 1) * 100
let error_full_pos_pct = (r_1799n / (2 * v_1799n) - 1) * 100
let weight_split_pct = (error_full_neg_pct + error_full_pos_pct - error_half_neg_pct - error_half_pos_pct) / 2
let first_stage_ratio = (r_1799n - r_449n) / (a_1799n - a_449n)
let summing_ratio = (r_1799n - r_449n) / (s_1799n - s_449n)
* The error splits into the summing-node part, 1/(A beta), and the rest, which the first-stage swing
* leaves through the input pair's gate-drain capacitance.
let error_mean_pct = (error_full_neg_pct + error_full_pos_pct + error_half_neg_pct + error_half_pos_pct) / 4
let split_summing_pct = 100 * $summing_capacitance / 500 / abs(summing_ratio)
let split_rest_pct = abs(error_mean_pct) - split_summing_pct
print error_full_neg_pct error_half_neg_pct error_half_pos_pct error_full_pos_pct weight_split_pct
print first_stage_ratio summing_ratio split_summing_pct split_rest_pct
.endc
.end
