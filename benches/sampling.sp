* Stage-1 sampling network: tracking delay against input level

.include sources.sp
.param vdd=1.2

* STATIC TRACKING PHASE
* The MDAC is held in phase 1 with every DAC select off, so only the input switches and capacitors move.
vp1 P1 0 {vdd}
vp1b P1B 0 0
vp1e P1E 0 {vdd}
vp2 P2 0 0
vp2b P2B 0 {vdd}
vsel SEL 0 0
vselb SELB 0 {vdd}

* INPUT
* Full-scale triangle, 0.35 to 0.85 V per side at 5 mV/ns, through 50 ohm.
vinp VINP_S 0 PWL(0 0.6 50n 0.85 150n 0.35 250n 0.85 350n 0.35 400n 0.6)
vinn VINN_S 0 PWL(0 0.6 50n 0.35 150n 0.85 250n 0.35 350n 0.85 400n 0.6)
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CIRCUIT
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xmdac VDD 0 VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P1E P2 P2B SEL SELB SEL SELB SEL SELB 0 VBP VBN0 VA0 VBP0
+ OUTP OUTN VCMFB VCMFB VBN VBN sacora_mdac1

.tran 0.02n 400n
.save v(VINP_S) v(xmdac.bsp) v(VINN_S) v(xmdac.bsn)

* DELAY AT FIVE LEVELS, BOTH SLOPES
* After 151 ns the input rises through every level once, then falls through every level once.
.control
run
meas tran rise36 trig v(VINP_S) val=0.36 td=151n rise=1 targ v(xmdac.bsp) val=0.36 td=151n rise=1
meas tran rise48 trig v(VINP_S) val=0.48 td=151n rise=1 targ v(xmdac.bsp) val=0.48 td=151n rise=1
meas tran rise60 trig v(VINP_S) val=0.60 td=151n rise=1 targ v(xmdac.bsp) val=0.60 td=151n rise=1
meas tran rise72 trig v(VINP_S) val=0.72 td=151n rise=1 targ v(xmdac.bsp) val=0.72 td=151n rise=1
meas tran rise84 trig v(VINP_S) val=0.84 td=151n rise=1 targ v(xmdac.bsp) val=0.84 td=151n rise=1
meas tran fall36 trig v(VINP_S) val=0.36 td=151n fall=1 targ v(xmdac.bsp) val=0.36 td=151n fall=1
meas tran fall48 trig v(VINP_S) val=0.48 td=151n fall=1 targ v(xmdac.bsp) val=0.48 td=151n fall=1
meas tran fall60 trig v(VINP_S) val=0.60 td=151n fall=1 targ v(xmdac.bsp) val=0.60 td=151n fall=1
meas tran fall72 trig v(VINP_S) val=0.72 td=151n fall=1 targ v(xmdac.bsp) val=0.72 td=151n fall=1
meas tran fall84 trig v(VINP_S) val=0.84 td=151n fall=1 targ v(xmdac.bsp) val=0.84 td=151n fall=1
let delays = vector(10)
let delays[0] = rise36
let delays[1] = rise48
let delays[2] = rise60
let delays[3] = rise72
let delays[4] = rise84
let delays[5] = fall36
let delays[6] = fall48
let delays[7] = fall60
let delays[8] = fall72
let delays[9] = fall84
let tau_min_ns = minimum(delays) * 1e9
let tau_max_ns = maximum(delays) * 1e9
let tau_spread_ns = tau_max_ns - tau_min_ns
print tau_min_ns
print tau_max_ns
print tau_spread_ns
.endc
.end
