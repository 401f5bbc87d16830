* Comparator trip points as wired in each stage

.include ../spice/sacora_stage1.sp
.include ../spice/sacora_stage2.sp
.include search.sp

* COMPARATOR PAIRS
* The two comparators of a pair share their input, so each stage has one pair to search its high
* comparator and one to search its low comparator. The other comparator of each pair loads the input
* as it does in the stage.
xpair1h vdd vss vip1h vin1h refp refn vcm p1eb p2 p2b q1h qb1h spare1hq spare1hqb sacora_cmps1
xpair1l vdd vss vip1l vin1l refp refn vcm p1eb p2 p2b spare1lq spare1lqb q1l qb1l sacora_cmps1
xpair2h vdd vss vip2h vin2h refp refn vcm p2eb p1 p1b q2h qb2h spare2hq spare2hqb sacora_cmps2
xpair2l vdd vss vip2l vin2l refp refn vcm p2eb p1 p1b spare2lq spare2lqb q2l qb2l sacora_cmps2
xs1h vdd q1h win1 vip1h vin1h search
xs1l vdd q1l win1 vip1l vin1l search
xs2h vdd q2h win2 vip2h vin2h search
xs2l vdd q2l win2 vip2l vin2l search

.control
set num_threads=1
* Gmin stepping and a 10 ns largest step, as in benches/threshold.sp, but with gear. With trapezoidal
* integration the run stopped at tt on refp, with a time step too small, once a stage-2 comparator was
* wired with the other one's reference order. Gear ran that case and the stages as drawn at all four
* corners, for about a fifth more time steps.
option noopiter rshunt=1e12 method=gear
tran 0.5n 605n 0 10n
set wr_singlescale
set wr_vecnames
wrdata comparators.txt v(p1eb) v(p2eb) v(xs1h.diff) v(xs1l.diff) v(xs2h.diff) v(xs2l.diff)
+ v(q1h) v(qb1h) v(q1l) v(qb1l) v(q2h) v(qb2h) v(q2l) v(qb2l)
.endc
.end
