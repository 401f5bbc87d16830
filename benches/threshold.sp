Sacora comparator thresholds against +-Vref/4, both stage clockings

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refp_source 0 0.85
Rrefp refp_source refp 10
Crefp refp 0 100p
Vrefn refn_source 0 0.35
Rrefn refn_source refn 10
Crefn refn 0 100p
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10
Cvcm vcm 0 100p

* CLOCKS
* Phases as the clock generator gives them at 10 MHz: the early phase falls 0.4 ns before
* its phase, and the other phase rises 1.5 ns later. Each comes through 50 ohm with 200 ps edges.
* The operating point holds stage 2 in its track phase, so its first LATCH edge at 5 ns already
* decides on a full sample. Stage 1 starts in its amplify phase and tracks from 5.6 ns.
Vlatch1 latch1_source 0 pulse(0 {vdd} 55n 200p 200p 51.3n 100n)
Rlatch1 latch1_source p1eb 50
Vrst1 rst1_source 0 pulse({vdd} 0 5.4n 200p 200p 51.3n 100n)
Rrst1 rst1_source p2 50
Vrstb1 rstb1_source 0 pulse(0 {vdd} 5.4n 200p 200p 51.3n 100n)
Rrstb1 rstb1_source p2b 50
Vlatch2 latch2_source 0 pulse(0 {vdd} 5n 200p 200p 51.3n 100n)
Rlatch2 latch2_source p2eb 50
Vrst2 rst2_source 0 pulse(0 {vdd} 6.9n 200p 200p 48.3n 100n)
Rrst2 rst2_source p1 50
Vrstb2 rstb2_source 0 pulse({vdd} 0 6.9n 200p 200p 48.3n 100n)
Rrstb2 rstb2_source p1b 50

* SEARCH
* Every comparator first decides 0 V, which lies 125 mV on the known side of its threshold,
* and then searches from its nominal threshold. A 2 ns triangle 4 ns after each LATCH edge,
* inside the comparator's own amplify phase, moves the input against the decision: by the
* nominal threshold after the 0 V check, then by 24 mV, halved each cycle, which covers
* +-46.5 mV in 1.5 mV steps. The slow triangle keeps the time step long.
Vwin1 win1 0 pwl(
+ 59n 0 60n 125m 61n 0
+ 159n 0 160n 24m 161n 0
+ 259n 0 260n 12m 261n 0
+ 359n 0 360n 6m 361n 0
+ 459n 0 460n 3m 461n 0
+ 559n 0 560n 1.5m 561n 0)
Vwin2 win2 0 pwl(
+ 9n 0 10n 125m 11n 0
+ 109n 0 110n 24m 111n 0
+ 209n 0 210n 12m 211n 0
+ 309n 0 310n 6m 311n 0
+ 409n 0 410n 3m 411n 0
+ 509n 0 510n 1.5m 511n 0)

.subckt search vdd q win vip vin
* 1 nF integrator, so a triangle of 1 A peak and 2 ns base moves the input by 1 V
Bstep 0 offset i = v(win) * (v(q) > v(vdd)/2 ? -1 : 1)
Coffset offset 0 1n
Roffset offset 0 1e12
Bdiff diff 0 v = v(offset)
Bp vip_source 0 v = 0.6 + v(diff)/2
Bn vin_source 0 v = 0.6 - v(diff)/2
Rp vip_source vip 50
Rn vin_source vin 50
Cp vip 0 1p
Cn vin 0 1p
.ends

* COMPARATORS
* As wired in the stages: stage 1 latches as P1E falls and resets in P2, stage 2 the other way
* round, and the order of the reference pins sets the sign of each threshold.
xcmp1h vdd vss vip1h vin1h refp refn vcm p1eb p2 p2b q1h qb1h sacora_cmp
xcmp1l vdd vss vip1l vin1l refn refp vcm p1eb p2 p2b q1l qb1l sacora_cmp
xcmp2h vdd vss vip2h vin2h refp refn vcm p2eb p1 p1b q2h qb2h sacora_cmp
xcmp2l vdd vss vip2l vin2l refn refp vcm p2eb p1 p1b q2l qb2l sacora_cmp
xs1h vdd q1h win1 vip1h vin1h search
xs1l vdd q1l win1 vip1l vin1l search
xs2h vdd q2h win2 vip2h vin2h search
xs2l vdd q2l win2 vip2l vin2l search

.control
set num_threads=1
* The latches leave the operating point without a solution at ss_cold unless Newton starts
* from gmin stepping and every node has a 1 Tohm shunt. Gear stopped on refp with a time step
* too small in one of 30 mismatch samples, where trapezoidal integration ran through with
* fewer iterations.
option noopiter rshunt=1e12 method=trap
tran 0.5n 705n 0 10n
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(p1eb) v(p2eb) v(xs1h.diff) v(xs1l.diff) v(xs2h.diff) v(xs2l.diff)
+ v(q1h) v(qb1h) v(q1l) v(qb1l) v(q2h) v(qb2h) v(q2l) v(qb2l) v(vip1h) v(xs1h.vip_source)
.endc
.end
