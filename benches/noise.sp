* Amplify-phase noise of both stages at their differential outputs

.include amplify.sp
.param vdd=1.2

* Every probe stays closed, so each stage amplifies inside its own loops. The figures are estimates,
* because ngspice has no periodic noise analysis and .noise sees the amplify phase as a static circuit.
.control
* Sparse 1.3 stays the solver, because KLU breaks .noise.
option noopiter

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
