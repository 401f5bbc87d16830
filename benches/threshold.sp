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
* The first LATCH edge of each stage follows no full reset and track, so the searches begin
* one edge later and the measurement leaves the edges before 100 ns out.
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
* Each comparator's differential input is a binary search around its nominal threshold.
* An update window after every decision moves the input by +-64 mV, halved each cycle,
* against the sign of the decision. The windows fall in the comparator's reset phase.
Vwin1 win1 0 pwl(
+ 160n 0 160.01n 64m 161n 64m 161.01n 0
+ 260n 0 260.01n 32m 261n 32m 261.01n 0
+ 360n 0 360.01n 16m 361n 16m 361.01n 0
+ 460n 0 460.01n 8m 461n 8m 461.01n 0
+ 560n 0 560.01n 4m 561n 4m 561.01n 0
+ 660n 0 660.01n 2m 661n 2m 661.01n 0
+ 760n 0 760.01n 1m 761n 1m 761.01n 0
+ 860n 0 860.01n 0.5m 861n 0.5m 861.01n 0
+ 960n 0 960.01n 0.25m 961n 0.25m 961.01n 0
+ 1060n 0 1060.01n 0.125m 1061n 0.125m 1061.01n 0)
Vwin2 win2 0 pwl(
+ 110n 0 110.01n 64m 111n 64m 111.01n 0
+ 210n 0 210.01n 32m 211n 32m 211.01n 0
+ 310n 0 310.01n 16m 311n 16m 311.01n 0
+ 410n 0 410.01n 8m 411n 8m 411.01n 0
+ 510n 0 510.01n 4m 511n 4m 511.01n 0
+ 610n 0 610.01n 2m 611n 2m 611.01n 0
+ 710n 0 710.01n 1m 711n 1m 711.01n 0
+ 810n 0 810.01n 0.5m 811n 0.5m 811.01n 0
+ 910n 0 910.01n 0.25m 911n 0.25m 911.01n 0
+ 1010n 0 1010.01n 0.125m 1011n 0.125m 1011.01n 0)

.subckt search vdd q win vip vin nominal=0
* 1 nF integrator, so 1 A for 1 ns moves the input by 1 V
Bstep 0 offset i = v(win) * (v(q) > v(vdd)/2 ? -1 : 1)
Coffset offset 0 1n
Roffset offset 0 1e12
Bdiff diff 0 v = {nominal} + v(offset)
Bp vip_source 0 v = 0.6 + v(diff)/2
Bn vin_source 0 v = 0.6 - v(diff)/2
Rp vip_source vip 50
Rn vin_source vin 50
Cp vip 0 1p
Cn vin 0 1p
.ends

* RANGE
* Two more stage-1 comparators see fixed inputs over the full range, at least 10 mV from
* their thresholds, alternating above and below so that every decision flips the latch.
Vrangeh range_h 0 pwl(0 0.5 160n 0.5 161n -0.5 260n -0.5 261n 0.135 360n 0.135 361n 0.115
+ 460n 0.115 461n 0.25 560n 0.25 561n -0.125 660n -0.125 661n 0.135 760n 0.135 761n 0
+ 860n 0 861n 0.4 960n 0.4 961n -0.25)
Vrangel range_l 0 pwl(0 -0.115 160n -0.115 161n -0.5 260n -0.5 261n 0.5 360n 0.5 361n -0.135
+ 460n -0.135 461n 0 560n 0 561n -0.25 660n -0.25 661n -0.115 760n -0.115 761n -0.4
+ 860n -0.4 861n 0.125 960n 0.125 961n -0.135)

.subckt drive diff vip vin
Bp vip_source 0 v = 0.6 + v(diff)/2
Bn vin_source 0 v = 0.6 - v(diff)/2
Rp vip_source vip 50
Rn vin_source vin 50
Cp vip 0 1p
Cn vin 0 1p
.ends

* COMPARATORS
* Stage 1 latches as P1E falls and resets in P2, stage 2 the other way round.
xcmp1h vdd vss vip1h vin1h refp refn vcm p1eb p2 p2b q1h qb1h sacora_cmp
xcmp1l vdd vss vip1l vin1l refn refp vcm p1eb p2 p2b q1l qb1l sacora_cmp
xcmp2h vdd vss vip2h vin2h refp refn vcm p2eb p1 p1b q2h qb2h sacora_cmp
xcmp2l vdd vss vip2l vin2l refn refp vcm p2eb p1 p1b q2l qb2l sacora_cmp
xcmprh vdd vss viprh vinrh refp refn vcm p1eb p2 p2b qrh qbrh sacora_cmp
xcmprl vdd vss viprl vinrl refn refp vcm p1eb p2 p2b qrl qbrl sacora_cmp
xdrh range_h viprh vinrh drive
xdrl range_l viprl vinrl drive
xs1h vdd q1h win1 vip1h vin1h search nominal=0.125
xs1l vdd q1l win1 vip1l vin1l search nominal=-0.125
xs2h vdd q2h win2 vip2h vin2h search nominal=0.125
xs2l vdd q2l win2 vip2l vin2l search nominal=-0.125

.control
set num_threads=1
* The latches leave the operating point without a solution at ss_cold unless Newton starts
* from gmin stepping and every node has a 1 Tohm shunt. The shunt moves a floating gate
* by about 1 uV in a phase. Trapezoidal integration rang on the reference node until the
* time step collapsed in one mismatch sample, so this deck uses gear.
option noopiter rshunt=1e12 method=gear
tran 0.5n 1062n
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(p1eb) v(p2eb) v(xs1h.diff) v(xs1l.diff) v(xs2h.diff) v(xs2l.diff) v(q1h) v(q1l) v(q2h) v(q2l) v(vip1h) v(xs1h.vip_source)
+ v(range_h) v(range_l) v(qrh) v(qbrh) v(qrl) v(qbrl)
.endc
.end
