Comparator
==========

Design
------

``sacora_cmp`` is a StrongARM latch behind a switched-capacitor threshold network, after the
C_IN and C_REF branches of Fig. 5 in "A Reconfigurable 10-12b 0.4-44MS/s Pipelined ADC with
0.35-0.5pJ/step in 1.2V 90nm Digital CMOS" (Section III.B). Each gate carries C_IN = 4 units
from its own input and C_REF = 1 unit from the opposite side's reference, so the trip point is
C_REF / C_IN times Vref, which is Vref / 4. The same cell serves both signs, because swapping
REFH and REFL moves the trip point to -Vref / 4. The figure's C_X branch only adds common-mode
charge, so we leave it out. Without it the gates see 4 / 5 of the input instead of 4 / 7, less
the gate load of the input pair.

We sample on the top plates. While the stage tracks (RST and LATCH both low) the gates gp and gn
are held at VDD, the C_IN bottom plates follow VIP and VIN, and the reference bottom plates refa
and refb sit at REFH and REFL. The comparison runs as follows:

- LATCH rises and opens the gate switches at once. The charge on gp and gn is frozen at a fixed
  level, so their charge injection is the same on both sides and does not depend on the input.
- One NOR delay later ``trk`` falls and opens the input and reference switches.
- One inverter delay after that ``clk`` rises and pulls every bottom plate to VSS. The C_IN
  plates and the C_REF plates fall with about the same time constant (MDP is four times MDA on
  four times the capacitance).
- About 0.2 ns later ``fire`` rises, through a weak inverter and an ``inv_1``. It turns off the
  precharge devices and turns on the tail, and the StrongARM compares gates that have settled.
- The StrongARM holds its decision through the amplify phase. Two inverters buffer outa and
  outb into a NOR SR latch, which holds Q and QB until the next evaluation.

When ``trk`` rises again every node is reset: gp and gn to VDD, the bottom plates to their
inputs and references, outa, outb, xp and xn to VDD. The tail is left to the input pair, whose
gates are at VDD. The gates only move down from VDD, to between about 0.35 and 0.6 V at tt once
the latch has fired, and float only from LATCH until the next tracking phase.

The cell contains 47 transistors: 27 of its own, three ``sg13g2_nor2_1`` (12) and four
``sg13g2_inv_1`` (8). It uses no delay cells.

========= ========= ===================================================================
Port      Direction Use
========= ========= ===================================================================
VDD, VSS  supply
VIP, VIN  in        residue, sampled on C_IN while tracking
REFH      in        reference on the C_REF units of gn (REFP for +Vref / 4, REFN for -Vref / 4)
REFL      in        reference on the C_REF units of gp
VCM       in        not used
LATCH     in        decision on its rising edge (P1EB in stage 1, P2EB in stage 2)
RST       in        held decision while high (P2 in stage 1, P1 in stage 2)
RSTB      in        not used
Q, QB     out       Q high when VIP - VIN is above the trip point, held until the next LATCH
========= ========= ===================================================================

Sizes
-----

Switches use the minimum length, because every one of them either sees a fixed level or has
the whole 48 ns tracking phase to settle.

========================= ============ ======================================================
Device                    W / L (um)   Purpose
========================= ============ ======================================================
MGRP, MGRN (PMOS)         0.5 / 0.13   gates to VDD while LATCH is low
MTPN, MTNN (NMOS)         0.5 / 0.13   input switches, gate ``trk``
MTPP, MTNP (PMOS)         1 / 0.13     input switches, gate ``clk``
MDP, MDN (NMOS)           2 / 0.13     C_IN bottom plates to VSS
MRAN, MRBN (NMOS)         0.5 / 0.13   reference switches, gate ``trk``
MRAP, MRBP (PMOS)         0.5 / 0.13   reference switches, gate ``clk``
MDA, MDB (NMOS)           0.5 / 0.13   C_REF bottom plates to VSS, a quarter of MDP
MT (NMOS)                 1 / 0.13     StrongARM tail
MIP, MIN (NMOS)           4 / 1        input pair, 4 um2 for matching
MCNP, MCNN (NMOS)         2 / 0.3      cross pair, L = 0.3 um against length mismatch
MCPP, MCPN (PMOS)         2 / 0.3      cross pair
MRP, MRN (PMOS)           0.5 / 0.13   output precharge
MXP, MXN (PMOS)           0.5 / 0.13   xp and xn precharge
MFN (NMOS)                0.3 / 1      weak pull-down that delays ``fire``
MFP (PMOS)                0.5 / 0.13   pull-up that ends the evaluation at once
C_IN, C_REF units         2.5 x 2.5    cap_cmim, about 9.4 fF each, one device per unit
========================= ============ ======================================================

A larger input pair lowers its own offset but loads the gates. With about 6 fF of gate load per
um2, our estimate of the pair's input-referred offset falls only from 3.8 to 3.6 mV between 4 and
8 um2, so we stopped at 4 um2.

The input capacitance per side while tracking, from an AC run of the cell at 10 MHz with LATCH
and RST low, is given below. Stage 3's two comparators stand in ``benches/sacora_load3.sp`` as
48 fF per side.

========== ======================= ==============================
Corner     VIP = VIN = 0.6 V (fF)  VIP = 0.85 V, VIN = 0.35 V (fF)
========== ======================= ==============================
tt         44.2                    44.1
ss_cold    44.8                    47.9
ff_hot     40.6                    40.4
========== ======================= ==============================

C_IN itself is 37.6 fF, and the switches' junctions and overlaps add the rest. Two comparators
therefore put about 88 fF on each side of stage 2's output, not 48 fF.

Threshold error
---------------

Where the error comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

We split the error by device before resizing. One comparator (+Vref / 4, stage-1 clocking,
ideal references) was copied once per device into a deck under ``build/``, and in each copy one
device got a one-sigma shift: its threshold voltage by sigma = A / sqrt(W L) with the kit's
mismatch parameters (A = 3.9 mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos), applied as a
DC source in series with its gate, or its length by the kit's 2 nm. Each copy found its trip
point with a ten-step binary search (0.125 mV resolution) at ss_cold. The table gives the shift
of the trip point for one device, so a matched pair contributes sqrt(2) times as much.

The committed cell could not be split this way, because its memory (next section) moved the
search by whole steps: the input pair and the NMOS cross pair both gave exactly 8 mV. The split
was therefore made on the cell with the memory removed, first at the old sizes (C_IN = 4,
C_REF = 2, C_X = 1, input pair 2 / 0.5, cross pairs 2 / 0.13) and then at the new ones.

==================== ========== ================ ========== ================
Device and shift     Sigma      Old sizes (mV)   Sigma      New sizes (mV)
==================== ========== ================ ========== ================
MIP threshold        3.90 mV    8.0              1.95 mV    2.75
MCNP threshold       7.65 mV    4.0              5.03 mV    1.75
MCPP threshold       4.31 mV    4.75             2.84 mV    0.5
MCNP length          2 nm       4.75             2 nm       0.25
MCPP length          2 nm       below 0.125      2 nm       0.5
MIP length           2 nm       below 0.125      2 nm       below 0.125
MRP length           2 nm       below 0.125      2 nm       0.25
Every switch, MRP    6.1 to     below 0.125      6.1 to     below 0.125
and MXP threshold    15.3 mV                     15.3 mV
MT, MFN threshold    10.8, 7.1  not run          10.8, 7.1  below 0.125
                     mV                          mV
==================== ========== ================ ========== ================

At the old sizes the input pair gave 11 mV per comparator, and the cross pairs 5.7 (NMOS
threshold), 6.7 (NMOS length) and 6.7 mV (PMOS threshold). Together that is about 15.5 mV. The
worst of 120 to 180 comparators lies near three sigma, about 45 mV, and the memory came on top
of that in the committed cell's 64 mV. Each gate volt was worth two input volts, because the
gates saw only about 4 / 8 of the input (C_X and the gate load). The switches and the
precharge devices contribute nothing measurable, and the unit capacitors' 0.4 % mismatch moves
the trip point by about 0.5 mV.

The fix is therefore in the latch and in the divider. Dropping C_X and C_REF's second unit raises
the gates' share of the input, the input pair has four times the area, and the cross pairs
use L = 0.3 um. At the new sizes the split adds up to about 4.7 mV per comparator, against a
sigma of 4.1 to 5.3 mV in the mismatch run below. The old sizes were split on the cell with
the latch delay made by a ``dlygate4sd1_1``, the new ones on the cell as drawn.

Memory between decisions
~~~~~~~~~~~~~~~~~~~~~~~~

Two copies of the committed cell, fed the same input exactly at the threshold after decisions
of opposite sign, diverged 0.3 ns into the evaluation, each towards its own last decision, while
every internal node had reset to the same level within 10 uV. The memory was in the NAND SR latch
on outa and outb. A NAND input's capacitance depends on the state of the other input, so outa
and outb carried different loads depending on what the latch held.
Two inverters now load outa and outb equally whatever the latch holds, and the latch is made of
NOR gates on their outputs. With that change the two copies decide identically at the threshold.

The same run showed the gate difference swinging by about 12 mV while the bottom plates fell,
because the input and reference plates fell with different time constants, and the committed
cell fired on that edge. The latch now fires about 0.2 ns after the plates are pulled down and
the C_REF pull-downs are scaled to their capacitance. With an input exactly at the threshold the
gate difference is then within 0.25 mV of its final value when ``fire`` crosses VDD / 2, at tt
and at ss_cold, and two copies with opposite last decisions decide alike.

Wrong decision at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~

The first comparator reset its gates to VSS through NMOS switches. The gates then sat slightly
below VSS while floating, and junction leakage at ff_hot moved one of them enough to decide 0 V
wrongly. This cell resets the gates to VDD and they only fall from there, so no junction on them
is forward biased. Every comparator of the threshold bench decides 0 V first, and none decided
it wrongly at any corner below.

Measurements
------------

``benches/threshold.sp`` runs the four comparators of both stages as they are wired and clocked
in the stages, with the supplies, clocks and search input of ``benches/search.sp``. Each decides 0 V first, which lies 125 mV on a known side of its threshold, and
then searches its trip point from the nominal threshold in five decisions, with steps of 24 mV
halving to 3 mV. That covers +-45 mV and brackets the trip point to 3 mV. The search input moves
as LATCH falls and the comparator starts to track, and every decision is read 49 ns after its
LATCH edge, just before the comparator's amplify phase ends. P2 first rises at 56.9 ns, so the
operating point holds all four comparators in their tracking phase with no latch to resolve,
and stage 2's first edge at 5 ns decides on a full sample. Stage 1 first decides at 55 ns. The
run ends at 605 ns.

The model's comparator deck, ``benches/comparators.sp``, uses the same search on the comparator pairs
that the stages instantiate (``sacora_cmps1`` and ``sacora_cmps2``), with nominal devices and two instances
of each pair, because the two comparators of a pair share their input. A pair wired with the wrong
reference order therefore shows up as a moved trip point. It integrates with gear, because trapezoidal
integration stopped on "timestep too small" at refp at tt with one comparator so wired.
``python3 -m sacora.thresholds`` prints its four trip points.

``python3 -m sacora.comparator`` prints the trip points, the number of wrong 0 V decisions
(``check_errors``), the slowest LATCH-to-output delay over the decisions that flip a latch
(``decision_ns``), the kickback at VIP of the stage-1 +Vref / 4 comparator (``kick_mv``) and
``error_mv``. A wrong 0 V decision puts the trip point at least 125 mV away, and ``error_mv`` is
the larger of that and the worst search result.

Nearly all of the CPU time goes into the device models at the clock edges, about 25 time steps
for each decision and each reset. We kept the cost down as follows:

- four comparators and six decisions each, against six comparators and ten judged decisions
  each before
- the search input moves during a reset, whose short time steps it shares, instead of in a
  window of its own
- P2EB stays high after stage 2's last decision, and P2 stays low until 56.9 ns, which saves
  two resets that nothing reads
- trapezoidal integration with a largest step of 10 ns, which needed 12 to 17 % fewer Newton
  iterations than gear. With gear one mismatch sample in 30 also stopped with "timestep too
  small" on refp during a decision.

A hand run of the deck at ss_cold took 2877 Newton iterations at 699 time points and 5.5 s of
CPU in ngspice, 1.4 s of it reading the netlist. The CPU time of the same work moved by up to a
third with the load of the other work on the machine.

These settings cost accuracy near the trip point. In a deck that fed one +Vref / 4 comparator
pairs of inputs from 120.5 to 129.5 mV in 1.5 mV steps, each after a decision of either sign,
the bench's settings decided some inputs within about 3 mV of the threshold differently from
one cycle to the next. With gear, reltol 1e-4 and a 0.2 ns largest step every decision was the
same in every cycle and after either sign, with the trip point between 125.0 and 126.5 mV at
ss_cold, both at 1.14 and at 1.26 V. The threshold figures therefore carry about 3 mV of
numerical uncertainty, which the 40 mV limit leaves room for. Every run below found its
operating point by gmin stepping, with no transient operating point.

Nominal figures come from ``signoff sim signoff/sacora.toml threshold --corner CORNER --samples 0
-j 1`` on the schematic. The crossed corners add ``--at vdd=V`` and ``--at temp=T``.

========================== ========== ============ ========== ========= ==========
Corner                     error (mV) 0 V errors   decision   kickback  CPU (s)
                                                   (ns)       (mV)
========================== ========== ============ ========== ========= ==========
tt (1.2 V, 27 C)           1.52       0 of 4       1.56       0.113     9.5
ss_cold (1.14 V, -40 C)    1.56       0 of 4       1.30       0.123     7.2
ss_hot (1.14 V, 105 C)     1.55       0 of 4       1.20       0.111     8.2
ff_hot (1.26 V, 105 C)     1.54       0 of 4       1.16       0.134     9.8
ss_cold at 1.26 V          1.54       0 of 4       1.81       0.113     10.5
ff_hot at 1.14 V           1.48       0 of 4       1.65       0.119     9.2
tt at 1.14 V and 105 C     1.57       0 of 4       1.10       0.107     8.8
========================== ========== ============ ========== ========= ==========

Every trip point lies within one 3 mV step of its threshold, so these errors are set by the
search's resolution. The CPU column is the user time of the whole ``signoff sim`` command,
ngspice and the script.

The mismatch row, ``signoff sim signoff/sacora.toml threshold --corner ss_cold --samples 30
-j 2`` on the schematic, meets the 40 mV limit. The clean-clone run of commit 8006e37 gives every figure
in the table below again.

================ ============== ==================================
Figure           Worst          Range over samples
================ ============== ==================================
error_mv         13.5 mV        1.5 to 13.5 mV
trip sigma       5.3 mV         4.1 to 5.3 mV over the comparators
check_errors     0              0 in every sample
decision_ns      1.69 ns        1.30 to 1.69 ns
kick_mv          0.13 mV        0.114 to 0.132 mV
================ ============== ==================================

The 30 runs took 252 s of user and 5 s of system CPU (133 s on two cores) in a run of their own, and 183 s
of wall time in the clean-clone run of 8006e37.

LATCH leads the amplify phase by about 1.9 ns in the stages, so the comparator's output settles
before the amplify phase begins. The clocks bench with the clock generator, both stages'
comparators and the decision logic (``signoff sim signoff/sacora.toml clocks --corner ss_cold
--samples 0``, schematic, 22.9 s, and again on commit ef37e25 with 29.4 s of CPU) gives ``decide_ns`` = 1.09 ns from P1EB to the stage-1
comparator's output and ``dac_ns`` = 0.66 ns from P2 to the slowest DAC select, against 3 ns.

The front end's power with this cell was 1.94 mW at tt (``signoff sim signoff/sacora.toml power
--corner tt --samples 0``, schematic, 237 s of CPU), against 3.0 mW. With stage 1 extracted the clean-clone
run of commit 8006e37 gives 1.93 mW.
