* Opamp DC gain against differential output level

* SUPPLY AND REFERENCES
vvdd VDD 0 {vdd}
vcm_s VCM_S 0 0.6
rcm VCM_S VCM 10
ccm VCM 0 100p
vid ID 0 0

* OPAMP WITH ITS BIAS AND CMFB
* The CMFB control nodes hold charge only. At DC they are tied through 1 GH to the level that the
* switched-capacitor loops hold in steady state: sensed common mode plus control reference minus
* sense reference. The behavioural sources belong to the bench.
.subckt gain1 VDD VSS VCM ID OUTP OUTN
iib VDD IBIAS 20u
xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xota VDD VSS INP INN OUTP OUTN AP AN VBN VBP VCMFB sacora_ota1
xcmfb VDD VSS OUTP OUTN AP AN VBN VCMFB VCM VA0 VBN0 VBP0 VSS VDD VDD VSS sacora_cmfb1
einp INP VCMI ID 0 0.5
einn INN VCMI ID 0 -0.5
bout QOUT 0 v = (v(OUTP) + v(OUTN)) / 2 + v(VBP0) - v(VCM)
lout VCMFB QOUT 1G
bfirst QFIRST 0 v = (v(AP) + v(AN)) / 2 + v(VBN0) - v(VA0)
lfirst VBN QFIRST 1G
.ends gain1

.subckt gain2 VDD VSS VCM ID OUTP OUTN
iib VDD IBIAS 20u
xbias VDD VSS IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xota VDD VSS INP INN OUTP OUTN AP AN VBN VBP VCMFB sacora_ota2
xcmfb VDD VSS OUTP OUTN AP AN VBN VCMFB VCM VA0 VBN0 VBP0 VDD VSS VSS VDD sacora_cmfb2
einp INP VCMI ID 0 0.5
einn INN VCMI ID 0 -0.5
bout QOUT 0 v = (v(OUTP) + v(OUTN)) / 2 + v(VBP0) - v(VCM)
lout VCMFB QOUT 1G
bfirst QFIRST 0 v = (v(AP) + v(AN)) / 2 + v(VBN0) - v(VA0)
lfirst VBN QFIRST 1G
.ends gain2

x1 VDD 0 VCM ID O1P O1N gain1
x2 VDD 0 VCM ID O2P O2N gain2

.control
op
echo "ota1_output_cm = $&v(O1P)"
echo "ota2_output_cm = $&v(O2P)"

* Differential input swept across the whole output range
dc vid -6m 6m 2u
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
.endc
.end
