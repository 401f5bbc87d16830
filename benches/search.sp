* Supplies, stage clocks and search inputs of the comparator benches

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
* P2 first rises at 56.9 ns, so the operating point holds every comparator in its tracking
* phase with no latch to resolve, and stage 2's first LATCH edge at 5 ns already decides on a
* full sample. P2EB stays high after stage 2's last decision, which saves a reset that nothing
* reads.
Vlatch1 latch1_source 0 pulse(0 {vdd} 55n 200p 200p 51.3n 100n)
Rlatch1 latch1_source p1eb 50
Vrst1 rst1_source 0 pulse(0 {vdd} 56.9n 200p 200p 48.3n 100n)
Rrst1 rst1_source p2 50
Vrstb1 rstb1_source 0 pulse({vdd} 0 56.9n 200p 200p 48.3n 100n)
Rrstb1 rstb1_source p2b 50
Vlatch2 latch2_source 0 pwl(0 0 5n 0 5.2n {vdd} 56.5n {vdd} 56.7n 0
+ 105n 0 105.2n {vdd} 156.5n {vdd} 156.7n 0 205n 0 205.2n {vdd}
+ 256.5n {vdd} 256.7n 0 305n 0 305.2n {vdd} 356.5n {vdd} 356.7n 0
+ 405n 0 405.2n {vdd} 456.5n {vdd} 456.7n 0 505n 0 505.2n {vdd})
Rlatch2 latch2_source p2eb 50
Vrst2 rst2_source 0 pulse(0 {vdd} 6.9n 200p 200p 48.3n 100n)
Rrst2 rst2_source p1 50
Vrstb2 rstb2_source 0 pulse({vdd} 0 6.9n 200p 200p 48.3n 100n)
Rrstb2 rstb2_source p1b 50

* SEARCH
* Every comparator first decides 0 V and then searches from 125 mV on the side that the
* decision gives, which is its nominal threshold unless its reference pins are swapped. A 1 ns
* triangle moves the input against the held decision as LATCH falls and the comparator starts
* to track: by 125 mV after the 0 V decision, then by 24 mV, halved each cycle, which covers
* +-45 mV in 3 mV steps. The triangle rides on the time steps of the reset, because a window of
* its own cost about a tenth of the time steps.
Vwin1 win1 0 pwl(
+ 106.5n 0 107n 250m 107.5n 0
+ 206.5n 0 207n 48m 207.5n 0
+ 306.5n 0 307n 24m 307.5n 0
+ 406.5n 0 407n 12m 407.5n 0
+ 506.5n 0 507n 6m 507.5n 0)
Vwin2 win2 0 pwl(
+ 56.5n 0 57n 250m 57.5n 0
+ 156.5n 0 157n 48m 157.5n 0
+ 256.5n 0 257n 24m 257.5n 0
+ 356.5n 0 357n 12m 357.5n 0
+ 456.5n 0 457n 6m 457.5n 0)

* INPUT OF ONE COMPARATOR
* A 1 nF integrator, so a triangle of 2 A peak and 1 ns base moves the input by 1 V.
.subckt search vdd q win vip vin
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
