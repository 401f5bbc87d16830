* Differential loop gain and noise of both stages in their amplify phase

.include amplify.sp
.param vdd=1.2

* The model takes each stage's crossover and low-frequency loop gain from the differential loops, cut and
* injected as in the loop-gain deck, and its amplify-phase noise with every probe closed. The noise figures
* are estimates, because ngspice has no periodic noise analysis and .noise sees the amplify phase as a
* static circuit. Every analysis finds the operating point again, so the deck leaves out the loop-gain
* deck's common-mode loops.
.control
* Sparse 1.3 stays the solver, because KLU breaks .noise.
set wr_singlescale
option noopiter
.endc

* DIFFERENTIAL LOOPS
.include differential_loops.sp

.control
* STAGE 1
* The analysis needs an input source, and a probe in the stage's own loop serves. Only the output noise
* is used.
noise v(OUT1P, OUT1N) v1dp dec 30 1k 10G
let s1_noise_v2 = onoise_total^2
echo "s1_noise_v2 = $&s1_noise_v2" > noise.txt

* STAGE 2
noise v(OUT2P, OUT2N) v2dp dec 30 1k 10G
let s2_noise_v2 = onoise_total^2
echo "s2_noise_v2 = $&s2_noise_v2" >> noise.txt
.endc
.end
