Opamps and common-mode feedback
===============================

Both opamps are two-stage, fully differential designs with pseudo-cascode
compensation. A PMOS input pair with a PMOS tail drives NMOS loads made of a
cascode device (M1) over a second device (M2), with both gates on VBN. The
compensation capacitor runs from each output to the M1/M2 node of its own side.
The second stage is an NMOS common source with PMOS loads on VCMFB. Two small
capacitors cross-couple each first-stage output to the opposite input gate, so
that the input pair's gate-drain overlap no longer pulls charge off Cf. OTA2
is OTA1 at half width, half current and half capacitance, so both run at the
same current densities and share one bias cell.

.. list-table:: Device sizes of sacora_ota1 (OTA2 halves every W and capacitor)
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current or value (tt, see below)
   * - MTAIL
     - 160 / 0.5
     - 16
     - 155 uA
   * - MINP, MINN
     - 60 / 0.75
     - 6
     - 78 uA each
   * - M1P, M1N
     - 64 / 1
     - 8
     - 78 uA each
   * - M2P, M2N
     - 12 / 2
     - 4
     - 78 uA each
   * - M3P, M3N
     - 48 / 1
     - 20
     - 400 uA each
   * - M4P, M4N
     - 160 / 0.5
     - 20
     - 400 uA each
   * - CCP, CCN
     - 25.75 x 25.75
     -
     - 1.0 pF
   * - CNP, CNN
     - 3.6 x 3.6
     -
     - 20 fF

The currents in the table come from an operating point of OTA1 on the schematic whose output was not kept,
so they were not read again here. Every device except the input pair runs at the current density of its copy in
the bias cell, because the common-mode levels follow those copies. The first
stage's output level is VA0, a diode copy of M3, and VBP0 comes from a copy of
M3 on VA0 feeding a diode copy of M4. The input pair keeps the W/L of its copy
(which sets VCMI so that the tail keeps about 0.25 V), at a shorter length.

Each CMFB cell senses its outputs on one pair of capacitors and refreshes them
from two pairs that alternate between the outputs and the references (VCM and
VBP0 for the output loop, VA0 and VBN0 for the first-stage loop). The refresh
capacitors are as large as the sense capacitors (150 fF and 100 fF in CMFB1).

Gain error of the stage
-----------------------

The first landing had a 120/1.5 um input pair and an uncalibrated gain error of
-0.63 % in both stages. We confirmed the cause with the static transfer of
stage 1 in the gain bench: D1 is forced to 0, four inputs are converted in turn
with a 400 ns amplify phase each, and the residue, the first-stage difference
(AP - AN) and the summing-node difference are read 1 ns before each phase ends.
The input pair's capacitances are read at the stage's own operating point as
``@n.xs1.xmdac.xota.xminp.nsg13_lv_pmos[cgg]``, ``[cgsol]``, ``[cgdol]`` and
``[cgd]``.

The error has two parts:

- The summing node, loaded by the input pair, lowers the feedback factor. The
  part is (Cs + Cf + Cin) / Cf times the summing-node difference over the
  residue, that is 1/(A·beta).
- The first stage swings by vout/A2 at the end of the phase (A2 is the second
  stage's gain), and the input pair's gate-drain capacitance takes
  Cgd·(AP - AN) from the charge on Cf.

The weight split is the mean error at full residue swing (±0.49 V, which
calibration uses) less the mean error at half swing (±0.25 V, where
conversion works). It is what the digital weights cannot follow.

.. list-table:: Stage 1 static transfer at tt (schematic)
   :header-rows: 1

   * - Quantity
     - 120/1.5 um pair
     - 60/0.75 um pair with neutralization, M2 at 12/2 um
   * - Cgg, Cgs overlap, Cgd overlap (fF)
     - 1313, 51, 47.5
     - 314, 26, 24.2
   * - Input pair gm (uS)
     - 883
     - 873
   * - Static feedback factor
     - 0.21
     - 0.36
   * - Residue over (AP - AN)
     - 20.7
     - 20.9
   * - Residue over summing-node difference
     - 1930
     - 1278
   * - Summing-node part (%)
     - 0.24
     - 0.22
   * - Gate-drain part (%)
     - 0.45
     - 0.04
   * - Gain error, half swing / full swing (%)
     - -0.68 / -0.74
     - -0.252 / -0.261
   * - Weight split (%)
     - 0.055
     - 0.009

The new column comes from ``signoff sim signoff/sacora.toml ota_gain --corner
tt --schematic -j 1`` on the present circuit (commit ef37e25, whose circuit is that of 8006e37), which took
91 s of CPU. An earlier run of the same bench, whose commit was not recorded and whose output was not kept,
gave 1435, 0.19 %, -0.230 / -0.239 % and 0.008 % in the rows that now read 1278, 0.22 %, -0.252 / -0.261 %
and 0.009 %, and the same figures in the others. The old column was made on the first landing's sizes
with a deck of the same construction (four inputs, 600 ns amplify phases),
run under build/ before the gain bench carried it. Its half-swing point is
±0.16 V rather than ±0.25 V, and its common-mode loops had not fully settled,
so its weight split is an upper bound. Both confirm the account of the error: the first stage swings by
vout/21, and with 47.5 fF of overlap on 0.5 pF that alone is 0.45 %.

The second stage's gain cannot be raised much in this process within the bias
scheme. With M3 at L = 2 um (its width set for the same current at tt) the
second stage's gain rose only from 21.8 to 24.1 at tt, and the output common
mode spread from 0.590 V (ss_cold) to 0.620 V (ff_hot), because the longer
device no longer draws its copy's current at VA0. With M4 also at 1 um the gain
reached 28.3 at tt. Neither was taken. These were DC operating points of OTA1
with the gain bench's CMFB model, run under build/ and not committed. The fix
was therefore made at the other two
factors: the input pair was shortened to 0.75 um at the W/L of its copy, which
brings Cgg down to a third of Cs + Cf, and 20 fF of cross-coupled
neutralization cancels about 80 % of the remaining gate-drain overlap. The
neutralization is kept under the overlap at every corner (23.6 to 24.5 fF of
cgdol against 20 fF), so the first stage never sees net positive feedback.

Gain against output level
-------------------------

Each OTA runs open loop in the gain bench with its own bias cell and CMFB
cell, and the CMFB control nodes are held at their switched-capacitor steady
state through 10 kH (1 GH stopped the bench's transient part at ss_cold). The
differential input is swept and the gain is the slope of the differential
output at 0 V and at ±0.5 V differential. The droop is the drop from the
centre to the lower end.

``make ota-gain`` runs ``signoff sim signoff/sacora.toml ota_gain --corner C
-j 1`` for every corner and keeps the output in build/records.

.. list-table:: DC gain and static transfer of both opamps (schematic, the circuit of commit cec99d1, the
   bench as it now stands)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Droop (dB)
     - Output common mode (V)
     - Stage-1 gain error, full swing (%)
     - Weight split (%)
     - Wall time (s)
   * - tt
     - 62.6
     - 1.30
     - 0.601
     - -0.26
     - 0.009
     - 70
   * - ss_cold
     - 60.9
     - 1.47
     - 0.598
     - -0.29
     - 0.012
     - 87
   * - ss_hot
     - 58.4
     - 2.53
     - 0.595
     - -0.39
     - 0.025
     - 73
   * - ff_hot
     - 61.8
     - 1.68
     - 0.605
     - -0.31
     - 0.013
     - 85

OTA1 and OTA2 give the same figures. No corner reaches the 70 dB of the gain budget. The figures are those of
the present sizes, with M2 at four times its first area; before that change the gain was about 1 dB higher
(63.6 dB at tt, 59.1 dB at ss_hot). Less gain serves here. The weight split is 0.025 % or less at every
corner, against 0.1 % for each weight, because the feedback factor rose from 0.21 to 0.36 and the
neutralization removed most of the part that followed the second stage's droop. The convert bench, with
these sizes and stage 1 extracted, gives weight errors of 0.054 % or less at every corner in the clean-clone
run of commit 8006e37. The tt row was run again on commit ef37e25 (same circuit), and its figures agree within
the last digit shown (62.57 dB, 1.299 dB, 0.6015 V, -0.261 %, 0.0095 %, 92 s of wall time), and the gains at the other corners agree with the opamp curves (``ota1_gain_db``) that
convert measured in the clean-clone run of 8006e37.

Until the start values and gear were added (``doc/design_failures.rst``, "Time step failures with
trapezoidal integration"), the bench found no operating point for its gain sweep at ss_cold, and the
static-transfer run stopped at 500 ns there.

Settling
--------

The first landing's residue crept by 0.42 mV between 40 ns and 49.5 ns of the
amplify phase at tt. We followed a 0.48 V step of stage 1 (capacitor load in
place of stage 2) through a 600 ns amplify phase at tt, in the static-transfer
deck under build/. The error fell as a single exponential with a time constant
of 5.4 ns from 10 ns to 50 ns (86.6 mV off at 10 ns, 0.32 mV at 40 ns, 0.06 mV
at 49.5 ns), with no slower part above 10 uV. It is not a tail but the loop's
own crossover, 28.7 MHz with the real feedback factor of 0.21, so the cause is
the same input capacitance. With the new pair the same deck gives a time
constant of 3.4 ns (crossover 40 to 52 MHz) and no ringing: the error passes
zero once, by 5 uV, near 40 ns, and a drift of under 10 uV follows.

.. list-table:: Residue 40 ns into a 1 us amplify phase, against its final value (schematic, earlier
   circuit)
   :header-rows: 1

   * - Corner
     - residue_error_mv
     - CPU (s)
   * - tt
     - 0.0041
     - 51
   * - ss_cold
     - 0.0039
     - 50
   * - ss_hot
     - 0.0392
     - 59
   * - ff_hot
     - 0.0016
     - 48
   * - ss_cold at 1.26 V
     - 0.0032
     - 50
   * - ff_hot at 1.14 V
     - 0.0074
     - 45
   * - tt at 1.14 V, 105 C
     - 0.0149
     - 49

Each run is ``signoff sim signoff/sacora.toml settle --corner C``, with
``--at vdd=1.26``, ``--at vdd=1.14`` or ``--at vdd=1.14 --at temp=105`` for the
crossed corners (``make ota-settle``, ``make ota-crossed``). Those runs were made on the schematic of an earlier
circuit, and their output was not kept, so the table was not read again. With stage 1 extracted, the clean-clone run of commit
8006e37 gives 0.0015, 0.0089, 0.0161 and 0.0005 mV at tt, ss_cold, ss_hot and ff_hot, and the crossed
corners on the present circuit are in ``doc/corners.rst``. The bench
starts in stage 1's sampling phase, runs two clock cycles and then holds the
clock low for 1 us. Note that signoff reports every figure here except
ss_hot's as "not measured", because they lie so far under the limit that they
look like a missing unit prefix. The settle bench needs
``as_printed = ["residue_error_mv"]`` in its [[bench]] entry.

Loop gain with the real feedback factor
---------------------------------------

When this check was made, the loop-gain bench of the project broke the loop where the summing node
lost the opamp's input capacitance. We checked the margins with a short AC
deck that is not committed, on the schematic of an earlier circuit: sacora_stage1 in its amplify phase (static phases,
D1 = 0) with stage 2 sampling as its load, and OTA1 wrapped in a cell that puts
a voltage and a current injection at its input gates, at VCMFB and at VBN.
The loop gain was formed from the two injections (Middlebrook), and each
common-mode loop was broken with the other one closed.

.. list-table:: Loop gain of stage 1 with the real feedback factor (schematic)
   :header-rows: 1

   * - Corner
     - Differential crossover (MHz)
     - Differential margin (deg)
     - VCMFB loop margin (deg)
     - VBN loop margin (deg)
   * - tt
     - 50.5
     - 90.7
     - 115.1
     - 106.1
   * - ss_cold
     - 51.7
     - 91.0
     - 111.2
     - 102.7
   * - ss_hot
     - 40.5
     - 91.5
     - 115.5
     - 107.3
   * - ff_hot
     - 49.2
     - 88.3
     - 117.4
     - 119.5

The first landing gave 28.7 MHz and 85.9 degrees at tt in the same deck.
Stage 2 was not checked this way. Its loop is a half-scale copy with a
half-scale load. The loop-gain bench now cuts both stages' loops at pins that each MDAC brings out, with the
real feedback factor and the next stage as load, and the datasheet gives its margins from the clean-clone
run of commit 8006e37.

Noise
-----

ngspice has no periodic noise analysis, so the opamp's sampled noise is an
estimate: ``.noise`` of the same amplify configuration at 105 C, integrated
from 1 kHz to 10 GHz at the stage output and divided by the stage gain squared.

.. list-table:: Input-referred noise of the stage-1 amplify phase (estimate, schematic)
   :header-rows: 1

   * - Corner
     - 120/1.5 um pair (V^2)
     - 60/0.75 um pair (V^2)
   * - tt (27 C, for reference)
     -
     - 2.6e-8
   * - ss_hot
     - 4.1e-8
     - 3.1e-8
   * - ff_hot
     -
     - 3.7e-8

The noise budget (Sacora front end: architecture, Budgets) gives the opamp about
1.0e-8 V^2, the same as the stage's 2kT/C. Neither design meets it. The input pair gives 71 % of the noise and M2 23 %, the
switches the rest. The noise of the amplify phase goes as kT/(beta·Cc), and at a
fixed crossover Cc goes as beta·gm, so it falls as 1/(beta^2·gm). Reaching
1.0e-8 V^2 needs about three times the input gm at the same feedback factor,
that is about four times the first-stage current, which the bias copies and the
tail's 0.25 V of headroom do not allow with this input pair.

These estimates were made on the schematic before M2 grew to four times its area. The model now takes
each stage's amplify-phase noise from ``benches/noise.sp`` at its corner, with stage 1 extracted and every
probe of the loop-gain cut closed, integrated from 1 kHz to 10 GHz at the stage output. From
``signoff sim signoff/sacora.toml noise --corner C`` at each corner (estimates):

.. list-table:: Amplify-phase noise at the stage output, and referred to the stage input (/4)
   :header-rows: 1

   * - Corner
     - Stage 1 (V^2)
     - Stage 1, input (V^2)
     - Stage 2 (V^2)
     - Stage 2, input (V^2)
   * - tt
     - 9.20e-8
     - 2.30e-8
     - 1.95e-7
     - 4.86e-8
   * - ss_cold
     - 7.41e-8
     - 1.85e-8
     - 1.66e-7
     - 4.16e-8
   * - ss_hot
     - 1.09e-7
     - 2.72e-8
     - 2.35e-7
     - 5.89e-8
   * - ff_hot
     - 1.31e-7
     - 3.27e-8
     - 2.78e-7
     - 6.95e-8

Stage 1 is still two to three times the budget, and the SNDR row is met with it (``doc/model.rst``).

Offset
------

The offset bench measures the differential input at which stage 1's residue,
with D1 forced to 0, is zero. It converts -10 mV and then +10 mV, one clock
cycle each, from an operating point in the sampling phase. We split the first
landing's offset by running the same mismatch seeds with mismatch switched on
for one group of devices at a time (instances given ``mm_ok=0`` elsewhere):

.. list-table:: Offset contributions at tt, first landing (schematic, seeds 1 to 8)
   :header-rows: 1

   * - Group
     - Largest offset of 8 seeds (mV)
   * - OTA1, all devices
     - 5.59
   * - OTA1, M2P and M2N alone (seeds 2, 3, 6)
     - 3.83
   * - OTA1, input pair alone (seeds 2, 3, 6)
     - 0.90
   * - MDAC switches and their drivers
     - 0.07
   * - MDAC capacitors
     - 0.004
   * - Comparators and decision logic
     - 0.0001
   * - CMFB1, clock generator, bias cell
     - under 0.0001

The dominant contributor is M2 (then 6/1 um), whose threshold mismatch reaches the
input through its transconductance (0.52 of the input pair's). The opamp's own
offset is then amplified by 1/beta at the output. With a feedback factor of
0.21 the stage's input-referred offset was 2.3 times the opamp's, which is why
the sum reached 7.21 mV. M2 was left at the size of its copy in the bias
cell, and the shorter input pair brought the factor down to 1.4. M2 has since grown to 12/2 um
(``doc/design_failures.rst``).

.. list-table:: Offset, 30 mismatch samples at tt (schematic)
   :header-rows: 1

   * - Sizes
     - Worst (mV)
     - CPU (s)
   * - 120/1.5 um pair, 22 cycles a sample (whole run of the first landing)
     - 7.21
     - 1560
   * - 60/0.75 um pair, M2 at 6/1 um, 2 cycles a sample
     - 4.40
     - 350
   * - 60/0.75 um pair, M2 at 12/2 um (clean-clone run of commit 8006e37)
     - 2.33
     - 229

The run is ``signoff sim signoff/sacora.toml offset --corner tt --samples 30
-j 2`` (``make ota-offset``). The 30 offsets of the 4.40 mV run have a standard deviation of
1.7 mV (signed), against 2.8 mV estimated for the first landing. The CI run keeps the offsets' magnitudes
only, so no standard deviation was taken from it. About 5 s of
each sample's 11.7 s is ngspice reading the models and finding the operating
point.

Common-mode start-up
--------------------

The start-up bench ramps the supply, references, input and bias current from
zero in 1 us with the clock running, and reads each stage's output common mode
1 ns before the end of every amplify phase. The first landing's "15 to 23 mV
off" came from reading it on the phase edge, where the edge kicks the outputs.
Read before the edge, the common mode sat 3 mV above 0.6 V at tt, but came
within 10 mV only at 1.8 us (2.0 us at ff_hot), because each refresh restored
only about a sixth of the sense charge. With refresh capacitors equal to the
sense capacitors the loops recover in about half the time.

.. list-table:: Start-up of the output common mode (schematic, earlier circuit)
   :header-rows: 1

   * - Corner
     - settle_ns
     - Final common mode, stage 1 / stage 2 (V)
     - CPU (s)
   * - tt
     - 1400
     - 0.604 / 0.603
     - 162
   * - ss_cold
     - 1300
     - 0.598 / 0.597
     - 147
   * - ss_hot
     - 1351
     - 0.597 / 0.604
     - 148
   * - ff_hot
     - 1600
     - 0.608 / 0.607
     - 167
   * - ss_cold at 1.26 V
     - 1400
     - 0.605 / 0.605
     - 167
   * - ff_hot at 1.14 V
     - 1400
     - 0.602 / 0.602
     - 151
   * - tt at 1.14 V, 105 C
     - not settled
     - 0.600 / 0.584
     - 156

The runs are ``signoff sim signoff/sacora.toml startup --corner C`` and, for
the crossed corners, ``--at vdd=1.26``, ``--at vdd=1.14`` and ``--at vdd=1.14
--at temp=105``, on the schematic of an earlier circuit, and their output was not kept. With stage 1
extracted the clean-clone run of commit 8006e37 gives 1400, 1401, 1351 and 1500 ns at tt, ss_cold, ss_hot
and ff_hot. On the present circuit tt at 1.14 V and 105 C settles, and ff at 1.14 V and 105 C does not
(``doc/corners.rst``). The bench runs to 2.2 us at steps of up to 5 ns, which gave
the same common mode within 0.1 mV as 1 ns steps at ss_hot and saved 20 % of
the CPU. It integrates with gear, because trapezoidal integration stopped with
"timestep too small" on node refp at 0.42 us at ss_cold and 1.26 V. Gear costs
about 25 % more CPU (162 s against 127 s at tt).

At tt, 1.14 V and 105 C stage 2's common mode settles at 0.584 V, 16 mV low,
while stage 1 sits at 0.600 V. At the end of the amplify phase OTA2's VBN is
17.5 mV under VBN0 and AP 11 mV under VA0, and the output loop's sense
capacitors hold 12.8 mV less than VCM - VBP0. The gain bench at the same
corner, with the CMFB held at its steady state and no switch moving, gives
0.601 V for OTA2 (``signoff sim signoff/sacora.toml ota_gain --corner tt --at
vdd=1.14 --at temp=105``, 116 s of CPU), so the offset comes from the switched
operation of stage 2, not from the bias cell. Three attempts left it in place:

- refresh capacitors equal to the sense capacitors (the figure above),
- CMFB2 switches halved to 0.25/0.5 um (0.5836 V, not kept),
- gear at reltol 1e-4 instead of 1e-3 (0.583 V), which rules out the
  integration.

The cause has not been found. At ss_hot, also at 1.14 V and 105 C, stage 2
sits at 0.604 V.

The static error at ff_hot (8 mV on stage 1) is the bias cell's copies: the
gain bench, with no switch at all, gives 0.604 V at tt and 0.609 V at ff_hot.

Benches and their operating points
----------------------------------

The CMFB control nodes hold charge only, so an operating point leaves them at
their leakage level and the loops need about 20 cycles to come back. The
settle and offset benches therefore tie each control node through 10 kH to a
source at the level that its switched-capacitor loop holds in steady state
(sensed common mode plus control reference minus sense reference). The
inductor is a short at the operating point and carries its operating-point
current, the nodes' leakage (0.1 to 0.3 nA at tt), unchanged through the
transient. The offset bench gave the same figure from this start in two cycles
as the first landing's bench after 22 cycles (4.6613 mV against 4.6611 mV for
one seed, 8 s of CPU against 91 s). The start-up bench shows the loops'
recovery from a dead supply.
