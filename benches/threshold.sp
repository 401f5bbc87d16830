Sacora comparator thresholds against +-Vref/4, both stage clockings

.include search.sp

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
tran 0.5n 605n 0 10n
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(p1eb) v(p2eb) v(xs1h.diff) v(xs1l.diff) v(xs2h.diff) v(xs2l.diff)
+ v(q1h) v(qb1h) v(q1l) v(qb1l) v(q2h) v(qb2h) v(q2l) v(qb2l) v(vip1h) v(xs1h.vip_source)
.endc
.end
