Design failures
===============

Each note gives what failed, its cause and the fix, or why there is none yet. The figures come from the
schematic.

Whole-circuit simulation ten times slower than planned
-------------------------------------------------------

The plan budgeted the front end at about 37 s of CPU per simulated microsecond. The first whole-circuit run
took about 600 s per microsecond, so convert would have needed three hours a corner.

- The decks asked for a 0.1 ns print step, which ngspice also takes as the largest time step, so every quiet
  stretch of a cycle was cut into 1000 steps. The benches now ask for 1 ns.
- The bench's back-end quantizer computed its bits from the moving residue, and each bit toggle is a digital
  event that cuts the analog step. A bench track-and-hold now follows the residue only in the last 2.5 ns
  before BCLK falls.
- Gear integration at reltol 1e-4 took three times as long as trapezoidal integration at 1e-3. At 1e-3 the
  two methods gave the same settled residue within 10 uV on a 0.48 V step at tt. A comparison against 1e-4
  was not conclusive, because the two runs started from different operating points. The configuration now
  uses trapezoidal integration at 1e-3.
- The stage-3 load carried two whole comparators. It now carries their input capacitors only.
- The comparator (74 to 37 transistors, 47 since the latch was isolated), the clock generator (124 to 68)
  and the decision logic (64 to 44) were redrawn with fewer cells and no delay chains where none was needed.
- ngspice cuts trtol to 1 when XSPICE parts are present. ``.option xtrtol=7`` restores the default.
- The threshold and offset benches now settle in a few cycles per decision or polarity, the loop-gain bench
  measures both stages in each analysis, and the settle and startup decks are shorter.

What remains is about 8 s of CPU per cycle, 1618 s for the 211 cycles of convert at tt in the clean-clone
run of commit 28f9116, and 2256 s in a run that shared the machine with others. A profile of a
38-cycle copy of the deck (``rusage all``) gave 236 accepted and 42 rejected points a cycle at 4.8 Newton
iterations a point, with 88 % of the time in loading 652 MOS devices (about 13 us per evaluation). Between
the edges ngspice steps at tstep, 1 ns. Each candidate below was run on that copy and compared with the
unchanged deck on the residues read at the edge starts and on every code the logic sees:

- A largest step of 1.5 ns saved 8 % on a whole run at tt but moved two of the 128 ramp codes by one count
  and res1 by 11 uV, so it was not kept. 2 ns moved a code during start-up.
- xtrtol = 14 and chgtol = 1e-13 saved 20 % and more but moved res2 by 47 to 65 uV, and chgtol changed a
  stage-2 decision. A whole run with xtrtol = 14 stopped at 13 us on "timestep too small" at the bench
  quantizer's switch.
- abstol = 1e-10, a later quantizer window and 100 ps logic delays saved nothing. vntol = 1e-4 moved the
  operating point by 7 mV. Removing the kit buffers on the force inputs made the operating point fail.

The unchanged deck is itself good to about 15 uV (trtol 4 against 7), so further savings need a cheaper
circuit or a smoother bench quantizer switch rather than looser settings.

With stage 1 extracted the whole CI run needed 158 and 172 CPU-minutes in two clean-clone runs of commit
dae3a13, against 150. convert took 1856 to 1907 s a corner in the first and 1993 to 2071 s in the second,
and 1601 to 1646 s in a run of commit 318def9. All three wrote the same number of points at tt (49609,
49609 and 49639), so the spread came from the host and not from the circuit. Of those points, 18024 were
steps at the 1 ns bound in the quiet stretches, and about 66 a cycle fell in each of the 5 ns after the two
clock edges. Whole runs at tt, each with one change to the deck of dae3a13, were run side by side on a loaded
machine and compared with the clean-clone run (so their CPU times compare with each other only; the
unchanged deck took 4202 s there):

- KLU: every code, residue and figure the same (weights to 1e-7 %), 4083 s.
- A largest step of 2 ns: every code the same, residues within 4.5 uV (stage 1) and 17.5 uV (stage 2),
  weight errors within 0.0007 %, calibrated error unchanged, 3933 s; with KLU as well, 3806 s.
- KLU and a largest step of 5 ns: 3597 s, but 47 of the ramp's codes moved by one count, stage 2's residue
  by 266 uV, and the calibrated error went from 0.048 to 0.103 LSB. Not kept.
- Gear with a 5 ns largest step was started and stopped after 36 cycles, before it gave any figure; its
  cost was not measured.

The calibration averaged four samples per forced decision (avg = 2, the plan's choice). The run has no
noise, and every sample of a forced decision gave the same code, so one sample (avg = 0) gives the same
weights by the logic's own rounding, (4a + 4) >> 3 = (a + 1) >> 1. The logic then reports ready 18 cycles
sooner and the run has 193 cycles instead of 211.

convert now uses KLU, a 2 ns largest step and avg = 0. Whole runs at the four corners (``signoff sim``, four
at a time on 8 cores) against the clean-clone run of dae3a13:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, before / after
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - cal_error (LSB)
     - 0.0477 / 0.0477
     - 0.0551 / 0.0551
     - 0.0714 / 0.0714
     - 0.0523 / 0.0492
   * - weight1_error (%)
     - 0.0459 / 0.0454
     - 0.0520 / 0.0517
     - 0.0547 / 0.0543
     - 0.0241 / 0.0237
   * - weight2_error (%)
     - 0.0525 / 0.0519
     - 0.0454 / 0.0451
     - 0.0325 / 0.0318
     - 0.0269 / 0.0266
   * - gain1_error (%)
     - -0.1904 / -0.1904
     - -0.2189 / -0.2193
     - -0.3119 / -0.3122
     - -0.2324 / -0.2326
   * - largest residue change, stage 1 / stage 2 (uV)
     - 3.2 / 17.6
     - 7.5 / 7.6
     - 3.5 / 4.3
     - 9.0 / 9.5
   * - ramp codes changed
     - 0
     - 0
     - 0
     - 3, by one count
   * - CPU time (s)
     - 1881 / 1307
     - 1907 / 1364
     - 1870 / 1302
     - 1856 / 1321

Both digital weights and every code the logic saw during calibration are the same at every corner, and so is
every stage decision of the ramp. The residues move by no more than the deck's own accuracy. The CPU times
before come from the clean-clone run, the ones after from runs four at a time on the same machine.

The start-up bench's step went from 5 to 2 ns at the same time (see "Time step failures with trapezoidal
integration"), which adds about 13 % to its points. The loop-gain bench at ss_hot spent 157 s on source
stepping for each of its operating points; a start for two outputs of each bias cell brings it to 14 to 24 s
a corner with the same figures.

Opamp DC gain below 70 dB
-------------------------

The plan asks for at least 70 dB of DC gain with at most 3 dB of droop over ±0.25 V per side, so that the
weights measured at full swing serve at half swing. The opamps give 58.4 to 62.6 dB over the four corners,
with 1.3 to 2.5 dB of droop (``make ota-gain`` on the present sizes, ``doc/ota_gain.rst``). The gain bench also
gives the weight split, the change in stage-1 gain error between full and half swing, which is what the weight
rows see. It is at most 0.025 % (ss_hot) against the 0.1 % limit, so less gain serves. The gain is not what made the first
weight errors (see "Direct weights read on the clock edge"). Three attempts at more second-stage gain were
recorded and not taken: M3 at L = 2 um (21.8 to 24.1 in the second stage, with the output common mode
spreading from 0.590 to 0.620 V over the corners), M4 also at L = 1 um (28.3 at tt), and a variant with longer
input, cascode and second-stage devices (70.5 dB at tt, 63.3 dB at ff_hot with 60.5 degrees of margin).
Longer devices no longer match their replicas in the bias cell.

Gain error from the opamp's input pair
--------------------------------------

Both stages' uncalibrated gain error was -0.63 % at tt. The 120/1.5 um input pair had 1.31 pF of gate
capacitance, more than Cs + Cf, which cut the feedback factor to 0.21, and its 47.5 fF of gate-drain overlap,
with the first stage swinging by vout/21, took 0.45 % of the charge on Cf. The pair is now 60/0.75 um with
20 fF cross-coupled neutralization capacitors (about 80 % of the overlap), which gives a feedback factor of
0.36 and -0.24 % of static gain error at full swing at tt (``doc/ota_gain.rst``).

Comparator threshold error and a wrong decision at ff_hot
---------------------------------------------------------

The first comparator met its threshold at tt without mismatch, but the 30-sample run at ss_cold gave
54.9 mV and later 64.1 mV worst against 40 mV. The latch fired on the same edge that pulled the bottom plates
down, and the plates fell with unequal time constants, so the gate difference swung by about 12 mV during the
decision. The offsets of the input pair and the cross pairs also counted double, because the gates saw only
about half of the input. The latch now fires about 0.2 ns after the plates have fallen, C_X is gone, C_REF is
one unit and the input and cross pairs are larger. A one-sigma shift of one device at a time at ss_cold
gives about 4.7 mV per comparator in all, against 15.5 mV before, and the 30-sample run at ss_cold gives
13.5 mV worst (``doc/comparator.rst``). At ff_hot one comparator had decided wrongly for a 0 V input, through
gates that floated slightly below VSS after an NMOS reset. The gates now reset to VDD, and the bench's 0 V
check finds no wrong decision at any corner.

Comparator memory between decisions
-----------------------------------

The comparator leaned toward its previous decision by about 10 mV. Its NAND SR latch hung directly on the
StrongARM outputs, and a NAND input's capacitance depends on the state of its other input, so the previous
decision unbalanced the outputs. Two inverters now isolate a NOR SR latch, and copies of the cell with
opposite previous decisions decide identically at the threshold.

Operating point of switched-capacitor nodes
-------------------------------------------

The common-mode feedback nodes and the summing nodes have no DC path, so ngspice's operating point failed
with gmin and source stepping and fell back to a transient operating point, leaving the loops far from
their working levels. The configuration now sets rshunt = 1e12, and the loop-gain bench closes its
floating nodes through 1 GH inductors at DC only.

Stage gain 2 % above two
------------------------

Before the reset was mended (next note), both stages' closed-loop gain and DAC step came out about 2 %
high at tt (residue gain 2.036 in the offset bench, stage-2 DAC step 1670.5 back-end codes against
1638.4). With the reset mended the settled residue of the settle bench fell from 489.0 to 476.6 mV for an
ideal 480 mV, which points at the memory as the cause.

Residue memory from a weak opamp reset
--------------------------------------

The first point of the transistor ramp, a 0.5 V step from the idle input, came out 161 back-end codes
(about 12 LSB) off, while every later point stepped evenly by 107 codes. The outputs were shorted while a
stage sampled, but the charge held on the first-stage outputs AP/AN kept the second stage driving, so each
amplify phase started near the previous residue. A residue that depends on the one before is not a gain
error and calibration cannot remove it. The reset now also shorts AP to AN, and the output short is four
times wider. The settle bench, which had measured a step from a half-reset level, now sees the whole 0.48 V
step and gives 1.17 mV 40 ns into the amplify phase at tt, against 0.5 mV. That slow component is not
understood yet: the loop has 86 degrees of margin and a 64 MHz crossover, so linear settling alone would
be complete long before 40 ns.

Slow settling with 1.2 pF of compensation
-----------------------------------------

With the opamp reset mended, the settle bench showed the residue approaching its final value with a
single time constant (24.7 mV off at 20 ns, 1.16 mV at 40 ns, tt), which was first taken for a slow tail
and cut by lowering Cc from 1.2 to 1.0 pF. It was the loop's own main pole: with the real feedback factor of
0.21 the crossover was 28.7 MHz, a 5.4 ns time constant. With the smaller input pair the time constant is
3.4 ns with no ringing, and settle gives 0.0016 to 0.039 mV over the corners (``make ota-settle``).

Offset above 6 mV in two mismatch samples
-----------------------------------------

The 30-sample run at tt gave a worst input-referred offset of 7.21 mV. Reruns with mismatch on one device
group at a time showed M2P/M2N, the triode devices under the cascode, as the main contributor (up to 3.83 mV
alone), with the input pair at up to 0.90 mV and the switches under 0.08 mV. The low feedback factor had
multiplied the opamp's own offset by 2.3 at the stage input. It is now about 1.4, and the worst of 30 samples
is 4.40 mV.

Output common mode off by 15 to 23 mV after the reset change
------------------------------------------------------------

The start-up bench found the output common mode 15 to 23 mV off 0.6 V at tt and ff_hot. It read the common
mode on the edge that ends the amplify phase, and the refresh capacitors were half the sense capacitors, so
the loops settled slowly. It now reads 1 ns before the edge, and refresh equals sense, so the common mode is
within 10 mV after 1.3 to 1.6 us at the four corners. At tt, 1.14 V and 105 C stage 2's common mode still
sits at 0.584 V. Three attempts (refresh equal to sense, CMFB2 switches halved, gear at reltol 1e-4) made no
difference, and the cause is not found. The gain bench at that corner gives 0.601 V for OTA2, so it comes
from stage 2's switched operation, not from the bias cell. With stage 1 extracted the same corner settles
(1350 ns), and ff at 1.14 V and 105 C misses instead, with stage 2 at 0.5895 V (``make ota-crossed`` at
commit b681a93 with the joined fingers). The shortfall sits within a few millivolts of the 10 mV window at
the low supply and 105 C, so small changes upstream move it across.

Time step failures with trapezoidal integration
-----------------------------------------------

The change to trapezoidal integration at reltol 1e-3, made for speed, caused "timestep too small" in the
start-up bench at ss_hot (1.05 us, node refp) and at ss_cold with 1.26 V (0.42 us). The start-up bench now
integrates with gear and runs to the end at every corner. In the threshold bench it was the other way round:
one of 30 samples stopped with gear, and trapezoidal integration ran all of them.

Once stage 1 was extracted, the start-up bench stopped again at ss, 1.26 V and -40 C, with gear, on "timestep
too small" at node refp 408 ns into the ramp (commit dae3a13). The supply was at 0.51 V. Every node written up
to the stop showed that gear had accepted a 4.1 ns step, the largest the 5 ns print step allowed, across a
transition of the clock generator's delay gates (one gate node moved from 0.23 V to 0.47 V within it), and
Newton found no next point from there at any step. With gear, largest steps of 4, 3, 2 and 1 ns, and with
trapezoidal integration, the run went to the end and gave 1400 ns; maxord 2 and gmin 1e-11 stopped at the same
instant. The bench now asks for a 2 ns largest step, half of the step that failed. It writes about 13 % more
points, gives the same start-up times at the four corners (1400, 1401, 1351 and 1500 ns) and 1400 ns at ss,
1.26 V and -40 C.

The gain bench (``make ota-gain``, outside CI) failed at ss_cold once M2 had grown: the first point of its
gain sweep, with both opamps driven to full swing, found no operating point (plain Newton, gmin and source
stepping and the transient fallback all failed, and the bench printed no figure), and its static-transfer run
stopped on "timestep too small" at the clock edge 500 ns in. A start value for each bias cell's VCMI output
lets the sweep converge (starts for VA0 as well, or for the outputs alone, did not), and gear runs the static
transfer to the end. The bench now gives its figures at all four corners.

Direct weights read on the clock edge
-------------------------------------

The first convert runs missed both weight rows (0.14 to 0.23 %), and this record first blamed the opamp
gain's droop over the swing. That does not hold by calculation: 1.3 dB of droop on a 66 dB opamp moves
1/(A*beta) by well under 0.01 % between half and full swing. The direct fits read each residue at the middle of
the falling edge of P2E or BCLK, where the edge already kicks the residue (at tt, 496.296 mV 0.8 ns before the
BCLK crossing and 496.730 mV on it). The kick scales with the residue, so the direct weights came out about
0.09 % high. The fits and the bench's quantizer now read every residue where its edge starts, at 95 % of the
clock's high level. On the waveforms of a convert run at tt (schematic, commit 05ab362) the weight errors
become 0.060 % and 0.028 %. That run's operating point had fallen back to a transient one, so these are design
records and not signed figures.

Loop gain measured with the wrong feedback factor
-------------------------------------------------

The first loop-gain bench rebuilt each MDAC from copies of its devices and broke the loop at the opamp gates,
with the summing node on the far side. The summing node then never saw the input pair's 1.31 pF of gate
capacitance, so the bench measured a feedback factor near 0.45 where the circuit has about 0.2. It reported a
64 MHz crossover at tt. The MDAC cells now bring each loop out on a pair of pins (the outputs against the
feedback switches, and each CMFB output against the opamp gates it drives), the stage joins them, and the
bench instantiates the cells and cuts there by Middlebrook's double injection, so both sides keep their real
loads. The method is tested on a two-pole loop with a loaded cut and a known margin. On the same circuit the
new bench gives a 28.7 MHz crossover and 86 degrees at tt (``signoff sim signoff/sacora.toml loopgain --corner
tt``, schematic, commit 05ab362), which also explains the 6.6 ns settling time constant noted above.

Operating point of the whole front end
--------------------------------------

The convert deck's operating point failed at every corner, and ngspice fell back to a transient operating
point at tt and gave up at ss_cold. The bench quantizer computes ``floor(v(HELD)*4096/1.25 + 2048)``. At the
operating point the residue is zero, so the code sits exactly on a step and all twelve bits flip between 2047
and 2048 from one Newton iteration to the next. Rounding instead of truncating lets the operating point
converge at tt, ss_hot and ff_hot, but at ss_cold it still fails with the quantizer's behavioural sources in
the deck, and the mechanism was not found. The rppd warnings about vmax are not an over-voltage, because the
kit's vmax defaults to 9.9e9 V. They show Newton running away from the ideal 20 uA bias source on its first
iteration. Convert now starts from a power-up that it makes itself (every node at zero, sources ramping in
1 us, as the startup bench does), which needs no operating point and is what the logic's 32-cycle start-up
wait was meant for. Every other bench is refused when its log shows the transient fallback.

Tracking-delay spread at ss_cold and ss_hot
-------------------------------------------

The stage-1 sampling network's delay varied by 0.231 ns over the input range at ss_cold and 0.126 ns at
ss_hot, against 0.1 ns. Widening the switches ran out of effect, because near mid-rail the PMOS body effect
and the channel's transit time at low overdrive set the spread. The PMOS wells of the input switches now sit
on VCM, which halves the PMOS resistance swing, and the PMOS uses L = 0.2 um. The spread is 0.090 ns at
ss_cold and 0.061 ns at ss_hot, and at most 0.055 ns at the crossed corners (``doc/sampling.rst``). The source
junctions are forward biased by at most 0.25 V at full scale, which leaks about 6 nA per device at 105 C.

Bench holders on nets that no longer existed
--------------------------------------------

The first clean-clone run after the MDACs gained their loop pins gave 11.4 mV of offset, with 29 of 30
samples above 6 mV, and a residue gain of 0.29 instead of 2 without mismatch. The settle and offset benches
hold each CMFB control node through 10 kH at its steady-state level, and they named the nodes inside the MDAC
(``xs1.xmdac.vcmfb``). With the pins, those nets are the stage's (``xs1.vcmfb``), and ngspice silently made new
nodes under the old names, so the holders held nothing and the one-conversion offset bench started far from
its operating point. The holders now name the stage's nets, and the offset run gives 4.40 mV worst of 30. The
settle bench, now really held, then failed its ss_cold operating point until stepping was made to start at
once (``option noopiter``).

Power bench stopped on a time step
----------------------------------

After the opamp, comparator and input-switch changes the power bench stopped at tt 150 ns into its run with
"timestep too small" at node refp. It now integrates with gear, gives 1.93 mW and costs 284 s of CPU.

Layout: device cells that overwrote each other
----------------------------------------------

The PDK's Magic generator names each device cell by a short hash of its parameters, and in the switch cell
two different sizes (w 1 nf 1 and w 5 nf 2) got the same name, so the second silently redrew the first. LVS
found the wrong sizes. The switch cell renames every device cell right after generating it. In the same
cell a via computed off the 5 nm grid came out 0.195 um tall, Magic wrote no cut for it, and one net was
open. Every via centre is now snapped to the grid first.

Layout: parts drawn into the wrong cell
---------------------------------------

The first assembly of the four parts left three of them empty ("The box isn't in a window on the edit cell").
The top script had selected a part to read its bounding box, and the selection kept the next part from
becoming the edit cell. The top script clears the selection after reading the box.

Layout: summing-node wiring seven times the estimate
----------------------------------------------------

The schematic carried 15 fF of estimated wiring on each summing node. The extraction gives 109 fF on SUMP
and 104 fF on SUMN, mostly from the long channel tracks (25 fF between the two nodes, which counts twice for
a differential signal) and from the rows next to the VSS dummies. With it, the stage-1 phase margin at tt
went from 90.1 to 86.6 degrees at a 46 MHz crossover, and the residue 40 ns into the amplify phase from
0.0041 to 0.0031 mV, both in ``signoff sim`` runs at tt of commit b681a93.

Offset above 6 mV on the extracted MDAC
---------------------------------------

The first clean-clone run with stage 1 extracted gave 6.13 mV in one of 30 samples (commit e1ea118). The
signed offsets had a mean of -0.16 mV and a sigma of 2.40 mV, so the extraction added no systematic offset.
The extraction draws its mismatch in another order than the schematic, and with a sigma of 2.4 mV one sample
in three runs of 30 lands beyond 6 mV. M2P/M2N, the triode devices under the cascode, were again the cause
(a 30-sample run on the schematic with only their area changed gave a sigma of 1.03 mV). M2 is now 12/2 um
(four times the area of 6/1 at the same W/L) in OTA1, 6/2 um in OTA2, and the bias cell's stack replica uses
one such 3/2 um finger, so VBN0 still matches. With the replica left at 1.5/1 um the output common mode sat
at 0.632 V. On the extraction the worst of 30 samples is now 2.34 mV (sigma 1.16 mV), with the stage-1 phase
margin at 86.8 degrees and start-up at 1400 ns at tt (``signoff sim`` runs at tt). The layout gives XM2 room
by splitting the substrate tap row under it and joining the pieces in Metal2.

Output common mode at ff_hot on the edge of its window
------------------------------------------------------

The clean-clone run after the M2 change (commit 318def9) found stage 1's output common mode at 0.6101 V at
ff_hot, 0.1 mV outside the 10 mV window of the startup row. It had been at 0.6096 V before the change, and
across the corners stage 1 sat between -1.5 mV (ss_hot) and +10.1 mV (ff_hot) from 0.6 V, so the window was
used up on one side. The bias cell's M4 replica (MPR) sets VBP0, to which the output CMFB refers M4's gate.
One micrometre more width moved stage 1 by -13 mV and stage 2 by -11 mV at ff_hot. MPR is now 8.8 um, 10 %
wider than the exact ratio to M4, and the startup runs at the four corners (``signoff sim`` at tt, ss_cold,
ss_hot and ff_hot) give stage 1 between -5.5 and +5.8 mV and stage 2 between -4.3 and +2.3 mV, settled within
1300 to 1500 ns.

Bench track-and-hold stopped convert off the CI ramp
----------------------------------------------------

On an input sequence other than the CI ramp, convert stopped at 19.8 us with "Timestep too small" at the
bench's track-and-hold, an ideal ngspice switch with no hysteresis that opened where BCLK fell through 95 %
of the supply. Whether a corner got its figures depended on where the ramp's points fell. The switch is now a
conductance of 0.1 S that turns off smoothly, as tanh of the clock's distance from the same level, within 1 %
of the supply, so the instant at which it holds stays where it was. With it, convert at tt on a ramp moved
to 0.3 of a step (``SACORA_RAMP_OFFSET=0.3 signoff sim signoff/sacora.toml convert --corner tt``) ran to the
end (``make convert-moved``), with a calibrated error of 0.051 LSB and weight errors of 0.029 % and 0.020 %.
The ideal switch also ran to the end on that ramp (0.056 LSB), so this record shows the new switch running
through, not the old one failing.

Whole convert runs at every corner (``signoff sim``, with the new track-and-hold and the 20-cycle start-up
wait of the next note) against the clean-clone run of b2be57b, which had the ideal switch:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, ideal switch / smooth
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - cal_error_lsb
     - 0.048 / 0.054
     - 0.055 / 0.055
     - 0.071 / 0.071
     - 0.049 / 0.062
   * - weight1_error_pct
     - 0.045 / 0.030
     - 0.052 / 0.051
     - 0.054 / 0.054
     - 0.024 / 0.009
   * - weight2_error_pct
     - 0.052 / 0.021
     - 0.045 / 0.045
     - 0.032 / 0.032
     - 0.027 / 0.004
   * - gain1_error_pct, gain2_error_pct
     - same
     - same
     - same
     - same

The figures are the same at ss_cold and ss_hot and differ at tt and ff_hot, so we looked for the cause.
Runs with the smooth track-and-hold and the old 32-cycle wait gave the same weights as the table's right
column at tt and ff_hot, and 0.054 and 0.061 LSB, so the track-and-hold moved the figures and the shorter
wait moved only ff_hot's calibrated error, by 0.001 LSB. A 36-cycle copy of the tt deck, run once with each track-and-hold and saving the held node, showed why.
The residue at stage 2's output was the same in both runs to 0.2 uV. Both held it about 120 uV from its value
at the crossing, because the simulator steps across the start of BCLK's edge in 38 ps while the edge kicks
the residue, and the two held values differed by 11 uV. In the calibration step that forces D2 to +1 the
residue lies within 12 uV of a back-end code boundary, so the ideal switch gave code 414 and the smooth one
413. W2 moved from 1633.5 to 1634.0 (the direct weight is 1634.3), and the other figures followed. The
difference is below the deck's own resolution at the clock edge, and every row keeps its margin, so the
smooth track-and-hold was kept.

Start-up bench with trapezoidal integration
-------------------------------------------

To take CPU time back for the model, the start-up bench was run with trapezoidal integration and KLU in
place of gear, at the same 2 ns largest step. It needed a third less CPU time (120 to 127 s a corner instead
of 167 to 183 s) and gave the same settle_ns at the four corners, and it ran to the end at the three crossed
corners. It did not give the same settled common mode: stage 2 sat 0.5 mV higher at tt, 3.6 mV higher at
ss_cold (0.5921 V against 0.5957 V, so settle_stage2_ns went from 1350.6 to 1250.5 ns) and 3.1 mV higher at
ff, 1.14 V, 105 C than with gear. A setting that moves a figure is not kept, so the bench still integrates
with gear. KLU alone saved 3 % and was not kept either. The 32-cycle start-up wait of the calibration logic
was shortened to 20 cycles instead, the specification's start-up limit of 2000 ns at 10 MHz, which takes
12 cycles off every convert run.

Stage-2 summing nodes at the transfer deck's operating point
------------------------------------------------------------

The stage transfer starts from an operating point in stage 1's sampling phase, where stage 2 amplifies and
its summing nodes hold charge only. Left to their leakage they sat at 0.79 V at tt, stage 2's output common
mode started at 0.73 V, and the first stage-2 residue came out 12 mV off while the CMFB recovered, which gave
a stage-2 gain of 1.987. The deck now holds each summing node at VCMI through 10 kH, as each sampling phase
does, and the gain is 1.9949, within 0.01 % of the gain fitted over convert's ramp.

Comparator deck with a miswired comparator
------------------------------------------

The model's comparator deck first used trapezoidal integration, as the threshold bench does. With one
stage-2 comparator wired with the other's reference order, it stopped at tt on "timestep too small" at refp,
so the fault would have crashed rather than moved the SNDR. The deck integrates with gear, which costs about
a fifth more time steps and moved some trip points by one 3 mV search step.

Model bench over its CPU budget at ss_hot
-----------------------------------------

The first model bench took its loops from the loop-gain deck, whose eight analyses each find the operating
point again. At ss_hot each took seconds with gmin stepping, 33 s in all, and the bench used 125 s against 2
CPU-minutes. The model now takes the differential loops and the noise from one deck (``benches/noise.sp``)
with four analyses, and the stage transfer has six points instead of eight (each decision still twice per
stage). The model bench took 86 to 94 s a corner, and convert's block simulations 69 s at tt.

Calibration stalled by a change of avg
--------------------------------------

The calibration logic read avg on every cycle, both for the length of a step and for the shift that divides
the sum. The logic bench calibrates the model at avg = 3 and moves the pin halfway through each step, up to 6
in the even steps and down to 0 in the odd ones. On that logic 11 of the 18 checks failed. Raised, a step ran
long and the weight was divided by the wrong count, so W2 came out as 124 sixteenths where 26024 were due.
Lowered, the count was already past the new end of the step, which then lasted until the 16-bit count wrapped
(65,587 cycles for a sequence of 86) and both weights saturated. The logic now latches avg in the last cycle
of the start-up wait, so a change takes effect at the next calibration, and all 18 checks pass.

Start-up read on the early phase's kick
---------------------------------------

Stage 2's output common mode seemed to stay 13 mV low at ff, 1.14 V and 105 C, and earlier at tt, 1.14 V
and 105 C, while the gain bench gave 0.601 V for OTA2 at the same corner. Three changes to the CMFB and the
integration had made no difference, because the circuit was not at fault. The start-up post read each
common mode 1 ns before the mid-swing fall of P1 or P2. P1E leads P1, and at the low supply its fall
began more than 1 ns ahead of P1's mid-swing crossing, so the post read the kick of P1E on the outputs
(0.5868 V, where the value just before the edge is 0.5982 V). Saving the clocks, VCMFB against VBP0 and VBN
against VBN0 in a copy of the deck showed both CMFB loops at their references within 0.4 and 10.5 mV at ff,
1.14 V, 105 C as at tt, so the loops themselves were not the cause. The post now reads stage 1 where P2E
starts to fall and stage 2 where BCLK starts to fall, where stage 2 and the back end hold them, as convert
reads its residues. Both crossings settle in 1350 to 1400 ns (``doc/corners.rst``).

Calibration logic flow over its CPU budget
------------------------------------------

The first pass of the calibration logic through the OpenROAD flow did not place: speed-oriented mapping
gave 37,900 um² of cells, and global placement stopped at 140 % utilisation in a 180 um core. Area-oriented
synthesis (28,200 um²) in a 260 um core placed it, but routing then took 1545 CPU-seconds with 1501
violations after the first pass and a slow pin access on the platform's own tracks. Tracks on the cell grid,
a placement density of 0.5 and one free site beside each cell brought the whole flow to 400 CPU-seconds,
262 of them in detailed routing, against the plan's 6 CPU-minutes. The router's first pass leaves about 550
violations, nearly all spacing and shorts between via pads on Metal2, and needs three more passes.

Further attempts, each a whole run of the flow bench (``signoff sim``), did not bring it under:

- Two free sites beside each cell: about 410 s.
- Routing up to Metal4 only, a placement density of 0.4, and a smaller, denser die: each slower.
- Vias inside Metal1 pins: global routing stops with "No access point" on an ``sg13g2_nand4_1`` input.
- The logic written with one adder less in the weight division and none for negative weight terms (8 %
  fewer cells, the same outputs as before on every cycle of a 2,000,000-cycle random comparison): 405 s,
  with the same four router passes.
- Two threads: 469 s. Routing up to TopMetal1: 510 s. A global-routing layer adjustment of 0.5 or 0.15
  instead of 0.3: 494 s and 563 s. These three ran beside two other flows on the same machine.
- OR_SEED of 1, 3 and 11 instead of 7: the same four router passes with the same violation counts (572,
  169, 189, 0), so the seed does not reach placement or routing here.

The flow keeps one thread, the 0.3 adjustment and the smaller logic. The model bench now drives its sine
only at the two updates before each stage-1 sample, which gives the same codes and figures (59.3376 dB at
tt) in 68 s instead of 75 to 98 s a corner, and takes back the flow's excess over its line at the four
corners and again in the planted comparator fault's rerun.


Calibration moved by a signal on the input
------------------------------------------

With a -1 dBFS sine at 4.375 MHz on VINP and VINN while the logic calibrated at avg = 0, the convert bench at
tt gave weights of 3243.5 and 1614.5 codes at a phase of 90 degrees and 3240.0 and 1632.5 at 0 degrees,
against direct weights of 3262.47 and 1634.34 (``signoff sim`` at commit c96e9fe, stage 1 extracted). The
worse phase of each row gave weight errors of 0.69 % and 1.21 % and a calibrated error of 1.35 LSB, and
phase 90 alone missed all three rows. Whole runs of the bench's deck with the sine switched off 50 ns after
ready and the ramp after it gave the quiet run's 128 ramp codes exactly at both phases, so the error lies
wholly in the weights.

A copy of the transfer deck at tt with CALHOLD high, D1 forced to 0 and the same sine showed the stage-1
residue that stage 2 holds moving by up to 3.05 mV against a quiet input over 14 cycles. The extraction
coupled each input to its own side's bottom plates by 38 fF (Cs) and 35 fF (Cf) and to its summing node by
3.8 fF, where the schematic has none of it:

- Each input switch took every source and drain strip to the channel on a riser of its own, so input and
  bottom-plate risers ran side by side for about 9 um at each strip. While stage 1 samples under CALHOLD the
  bottom plates sit on VCM only through the hold switches (2/0.3 um NMOS with 4/0.3 um PMOS), and the
  coupled current moved the held level. With the summing-node capacitors taken out of the netlist the
  residue still moved by 1.72 mV.
- The switch part's VINP and SUMP ports, and their risers in the channel above, ran 1.2 um apart, so during
  the amplify phase the summing node took 3.8 fF / 500 fF of each input's change. With the bottom-plate
  capacitors taken out the residue moved by 4.03 mV, so the two paths partly cancel.

On the netlist without the summing-node capacitors, hold switches ten times as wide left 0.19 mV, the
bottom-plate capacitors cut to 0.3 times left 0.52 mV, and both together 0.060 mV. The fix does both:

- The input PMOS are strapped on Metal2 at the device, sources along the top and drains along the bottom,
  with one riser a strap. The input track lies lowest, so the NMOS input strips' risers end after 1.3 um.
  Input to bottom plate fell to 11.7 and 11.9 fF, most of it between the devices' own strips.
- The inputs leave the cell at the switch part's pins and never enter the channel, and the top-plate
  switch moved outside the input switches. Input to summing node fell to 0.03 fF.
- The hold switches grew to the size of the DAC's VCM pair (20/0.3 um NMOS, 40/0.3 um PMOS).

The first cut dropped the summing node's port over the Cf hold switch's per-strip risers, which added 3.6 fF
from SUMP to BFP, in parallel with Cf: the quiet W1 fell by 26 codes and the stage-1 gain error went from
-0.19 % to -0.64 %. That switch is now strapped too, with its risers at its ends, which leaves 1.2 fF of
the 3.6 fF.

The residue in the transfer copy now moves by at most 0.067 mV. In the convert bench at tt (``make
convert-busy`` on the circuit of commit a60fd81) the sine at 0 and 90 degrees gave W1 of 3252.5 and 3253.5
codes against 3253.0 from the quiet calibration and a direct 3254.5, and W2 of 1633.5 at both phases, as in
the quiet calibration, against a direct 1634.3: weight errors of at most 0.062 % and 0.051 % and a
calibrated error of 0.071 LSB. What is left is the half-code step of an avg = 0 weight. The larger junctions
on the bottom plates lengthen stage 1's tracking delay by 4 to 9 ps (``doc/sampling.rst``), and the model's
SNDR at ss_cold went from 58.08 to 58.00 dB between the clean-clone runs of d1c2380 and a60fd81.
