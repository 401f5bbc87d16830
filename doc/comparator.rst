Comparator
==========

Design
------

``sacora_cmp`` is a StrongARM latch behind a switched-capacitor threshold network with the
C_IN, C_REF and C_X branches of Fig. 5 in "A Reconfigurable 10-12b 0.4-44MS/s Pipelined ADC
with 0.35-0.5pJ/step in 1.2V 90nm Digital CMOS" (Section III.B). The trip point is
(C_REF - C_X) / C_IN times Vref, so with C_IN = 4, C_REF = 2 and C_X = 1 units it sits at
Vref / 4. The same cell serves both signs, because swapping REFH and REFL moves the trip point
to -Vref / 4.

We sample on the top plates. While the stage tracks (RST and LATCH both low) the gates gp and gn
are held at VDD, the C_IN bottom plates follow VIP and VIN, and the reference bottom plates refa
and refb sit at REFH and REFL. Each side's C_REF hangs on the other side's reference, so a larger
VIP pulls gp below gn. The sequence at the comparison instant is:

- LATCH rises and opens the gate switches at once, which freezes the charge on gp and gn at a
  fixed level, so their charge injection is the same on both sides and does not depend on the input.
- One NOR delay later ``trk`` falls and opens the input and reference switches.
- One inverter delay after that ``clk`` rises. It pulls every bottom plate to VSS and fires the
  StrongARM, which then compares held charge. The latch kick meets a floating, symmetric network
  and stays common mode.

The gates only move down from VDD, to between roughly 0.5 and 1.0 V, and they float only from
LATCH until the next tracking phase. No junction on the gate nodes is ever forward biased, and the
gates no longer float near VSS for a whole tracking phase, so the leakage that upset the
-Vref / 4 comparator at ff_hot is gone.

The StrongARM holds its decision through the amplify phase, and a NAND SR latch holds Q and QB
until the next evaluation. VCM and RSTB are not used by this cell. The cell contains 37
transistors: 23 of its own, two ``sg13g2_nand2_1`` (8), one ``sg13g2_nor2_1`` (4) and one
``sg13g2_inv_1`` (2). It uses no delay cells.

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
MDA, MDB (NMOS)           1 / 0.13     reference bottom plates to VSS
MT (NMOS)                 1 / 0.13     StrongARM tail
MIP, MIN (NMOS)           2 / 0.5      input pair, long for matching
MCNP, MCNN (NMOS)         2 / 0.13     cross pair
MCPP, MCPN (PMOS)         2 / 0.13     cross pair
MRP, MRN (PMOS)           0.5 / 0.13   output precharge
C_IN, C_REF, C_X units    2.5 x 2.5    cap_cmim, about 9.4 fF each, one device per unit
========================= ============ ======================================================

C_IN is about 37 fF per side, which is the load the comparator puts on the residue.

Measurements
------------

``benches/threshold.sp`` runs six comparators. Four of them search their trip points at both
stage clockings with a binary search around +-125 mV. Two more, with stage-1 clocking, take
fixed inputs over the whole +-0.5 V range, alternating above and below the threshold and never
closer to it than 10 mV. ``python3 -m sacora.comparator`` prints the trip points, the number of
wrong range decisions (``range_errors``), the slowest LATCH-to-output delay (``decision_ns``), the
kickback at VIP (``kick_mv``) and ``error_mv``. A wrong range decision at input x puts the trip
point at least |x - threshold| away, and ``error_mv`` is the larger of that distance and the
worst search result.

The nominal figures below come from ngspice runs of the same deck and netlist with each corner's
models, supply and temperature (gear, reltol 1e-4).

========== ============ ============== ================ =============== ==========
Corner     error (mV)   range errors   decision (ns)    kickback (mV)   search (mV)
========== ============ ============== ================ =============== ==========
tt         10.0         2 of 20        0.65             0.20            125.1
ss_cold    10.0         2 of 20        0.95             0.20            125.1
ss_hot     10.0         2 of 20        0.92             0.18            125.1
ff_hot     10.0         5 of 20        0.35             0.18            125.1
========== ============ ============== ================ =============== ==========

At every corner each range input 125 mV or more from its threshold was decided correctly,
including 0 V on the -Vref / 4 comparator at ff_hot. Every wrong decision was an input exactly
10 mV from the threshold. Inputs between 10 and 125 mV from the threshold are not in the range
set.

The mismatch row was run with ``signoff sim CONFIG threshold --corner ss_cold -j 2`` on a
configuration that differs from ``signoff/sacora.toml`` only by
``post = "python3 -m sacora.comparator"`` on the threshold bench. It misses the 40 mV limit.

================ ============== ==================
Figure           Worst          Range over samples
================ ============== ==================
error_mv         64.1 mV        10.0 to 64.1 mV
range_errors     6 of 20        2 to 6
decision_ns      1.07 ns        0.67 to 1.07 ns
kick_mv          0.10 mV        0.095 to 0.104 mV
================ ============== ==================

Three of the 30 samples exceed 40 mV, each through one search that ended far from its threshold
(for example ``trip_2l_mv`` = -60.9 mV). We have not separated mismatch offset from the memory
effect below in those samples.

Open problem
------------

The decisions near the threshold lean towards the previous decision. After a decision of one
sign, an input 10 mV on the other side of the threshold can be decided with the old sign, while
the same input after a decision of its own sign is decided correctly. We have not yet found the
node that carries this memory. A buffered NOR latch in place of the NAND latch, precharge devices
on xp and xn, and an RC delay on the tail gate did not remove it.

The searches approach each threshold from one side, so on their own they would hide this, which
is why ``error_mv`` also takes the range decisions into account.
