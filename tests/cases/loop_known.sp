* Two-pole loop with loaded sides at its cut, for the double-injection measurement

* FORWARD PATH
g1 b 0 in 0 1m
r1 b 0 1meg
c1 b 0 1p
g2 0 x b 0 5u
rx x 0 100k
cx x 0 20f

* FEEDBACK PATH
* The driven side loads the cut with ry in series with rin||cin, so a voltage ratio alone is wrong.
ry y in 10k
rin in 0 100k
cin in 0 0.1p

* PROBE
vt y x dc 0 ac 0
it 0 x dc 0 ac 0

.control
set wr_singlescale
alter @vt[acmag] = 1
ac dec 400 1k 10G
let vdrive = v(x)
let vdriven = v(y)
wrdata loop_known_v.txt vdrive vdriven
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 400 1k 10G
let through = i(vt)
let idrive = 1 + through
let idriven = -through
wrdata loop_known_i.txt idrive idriven
.endc
.end
