* Differential loops of both stages, cut where each MDAC brings them out, by voltage and then current
* injection. Each file holds the driving and the driven side's voltage, or the current into each side.
* Included after the circuit of benches/amplify.sp by the decks that need these loops.
.control
alter @v1dp[acmag] = 0.5
alter @v1dn[acmag] = 0.5
alter @v2dp[acmag] = 0.5
alter @v2dn[acmag] = 0.5
ac dec 30 100k 3G
let vdrive = v(OUT1P) - v(OUT1N)
let vdriven = v(FB1P) - v(FB1N)
wrdata loop_stage1_v.txt vdrive vdriven
let vdrive = v(OUT2P) - v(OUT2N)
let vdriven = v(FB2P) - v(FB2N)
wrdata loop_stage2_v.txt vdrive vdriven
alter @v1dp[acmag] = 0
alter @v1dn[acmag] = 0
alter @i1dp[acmag] = 0.5
alter @i1dn[acmag] = 0.5
alter @v2dp[acmag] = 0
alter @v2dn[acmag] = 0
alter @i2dp[acmag] = 0.5
alter @i2dn[acmag] = 0.5
ac dec 30 100k 3G
let through = i(v1dp) - i(v1dn)
let idrive = 1 + through
let idriven = -through
wrdata loop_stage1_i.txt idrive idriven
let through = i(v2dp) - i(v2dn)
let idrive = 1 + through
let idriven = -through
wrdata loop_stage2_i.txt idrive idriven
alter @i1dp[acmag] = 0
alter @i1dn[acmag] = 0
alter @i2dp[acmag] = 0
alter @i2dn[acmag] = 0
.endc
