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
* One full-scale rise and one fall per side at 5 mV/ns through 50 ohm, between 0.35 and 0.85 V. The
* operating point holds the input at 0.40 V, and 10 ns of falling input lead into the rise, so that
* 0.36 V on the rise follows a turn as 0.84 V on the fall does. From an input at rest at 0.35 V the delay
* at 0.36 V came out 2.7 ps longer.
vinp VINP_S 0 PWL(0 0.40 10n 0.35 110n 0.85 210n 0.35)
vinn VINN_S 0 PWL(0 0.80 10n 0.85 110n 0.35 210n 0.85)
rinp VINP_S VINP 50
rinn VINN_S VINN 50

* CIRCUIT
xbias VDD 0 IBIAS VBP VBN0 VA0 VBP0 VCMI sacora_bias
xmdac VDD 0 VINP VINN REFP REFN VCM VCMI OUTP OUTN SUMP SUMN
+ P1 P1B P1E P2 P2B SEL SELB SEL SELB SEL SELB 0 VBP VBN0 VA0 VBP0
+ OUTP OUTN VCMFB VCMFB VBN VBN sacora_mdac1

* DELAY AT FIVE LEVELS, BOTH SLOPES
* A 1 ns largest step gives the ten delays within 0.2 ps of a 0.02 ns step at tt and ss_cold, while a
* 2 ns step moved those at 0.36 and 0.84 V by 3 ps. Faster slopes moved the same two by 8 ps (7.8 mV/ns)
* and 25 ps (10 mV/ns), because 10 mV after a turn the lag has not settled yet.
.control
save v(VINP_S) v(xmdac.bsp)
tran 1n 210n 0 1n
set wr_singlescale
set wr_vecnames
wrdata sampling.txt v(VINP_S) v(xmdac.bsp)
.endc
.end
