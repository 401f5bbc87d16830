* Loop gains of both MDACs in their amplify configuration, by double injection

.include amplify.sp
.param vdd=1.2

.control
set wr_singlescale
option noopiter
op
echo "out_cm_stage1 = $&v(OUT1P)"
echo "out_cm_stage2 = $&v(OUT2P)"
echo "first_stage_cm_stage1 = $&v(x1.ap)"
echo "summing_stage1 = $&v(SUM1P)"

.endc

* DIFFERENTIAL LOOPS
.include differential_loops.sp

* COMMON-MODE LOOPS
* Each loop in turn, voltage injection and then current injection, as for the differential loops.
.control

alter @v1o[acmag] = 1
alter @v2o[acmag] = 1
ac dec 30 100k 3G
let vdrive = v(CMC1)
let vdriven = v(CMA1)
wrdata loop_cm_out1_v.txt vdrive vdriven
let vdrive = v(CMC2)
let vdriven = v(CMA2)
wrdata loop_cm_out2_v.txt vdrive vdriven
alter @v1o[acmag] = 0
alter @i1o[acmag] = 1
alter @v2o[acmag] = 0
alter @i2o[acmag] = 1
ac dec 30 100k 3G
let through = i(v1o)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_out1_i.txt idrive idriven
let through = i(v2o)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_out2_i.txt idrive idriven
alter @i1o[acmag] = 0
alter @i2o[acmag] = 0

alter @v1a[acmag] = 1
alter @v2a[acmag] = 1
ac dec 30 100k 3G
let vdrive = v(BNC1)
let vdriven = v(BNA1)
wrdata loop_cm_first1_v.txt vdrive vdriven
let vdrive = v(BNC2)
let vdriven = v(BNA2)
wrdata loop_cm_first2_v.txt vdrive vdriven
alter @v1a[acmag] = 0
alter @i1a[acmag] = 1
alter @v2a[acmag] = 0
alter @i2a[acmag] = 1
ac dec 30 100k 3G
let through = i(v1a)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_first1_i.txt idrive idriven
let through = i(v2a)
let idrive = 1 + through
let idriven = -through
wrdata loop_cm_first2_i.txt idrive idriven
alter @i1a[acmag] = 0
alter @i2a[acmag] = 0
.endc
.end
