Clock generator and decision logic
==================================

Clock generator
---------------

``sacora_clkgen`` is built from sg13g2 standard cells only. Two ``nor2_1`` gates are
cross-coupled through the late phases: the phase-1 NOR sees the inverted CLK and P2, and the
phase-2 NOR sees CLK and P1. Each NOR output passes through two ``dlygate4sd3_1`` cells. The
delayed node drives an ``inv_16`` for the complement (P1B, P2B) and an ``inv_8`` after it for
the late phase (P1, P2). The early phase is the NAND (``nand2_2``) of the NOR output and the
delayed node, driven by an ``inv_8``, so it rises with the late phase and falls as soon as
the NOR output falls.

Because the feedback is taken from the late phase after its drivers, every half loop holds
the NOR, both delay gates and both late drivers. The non-overlap gap therefore follows the
real load on the phases, and a heavier load only widens it. The feedback enters each NOR on
input A (the upper PMOS), which slows the rising edge of the phase a little more. The early
phase leads its late phase by about the two delay gates.

Some orderings matter to the stages:

* P1EB is made from P1E by an ``inv_8``, so the stage-1 comparators latch just after the
  top-plate switch opens. P2EB is made the same way from P2E.
* BCLK comes from the same NAND node as P1E through an ``inv_4`` and falls with it.
* The complements of the late phases switch one inverter ahead of their phase. P1B rises
  before P1 falls, and P2B falls before P2 rises. The bench measures the gap between the
  complements as well as between the phases.

The cell has 68 transistors:

====================== ===== ===========
Cell                   Count Transistors
====================== ===== ===========
``dlygate4sd3_1``      4     32
``nor2_1``             2     8
``nand2_2``            2     8
``inv_16``             2     4
``inv_8``              6     12
``inv_4`` (BCLK)       1     2
``inv_1`` (CLK)        1     2
====================== ===== ===========

Decision logic
--------------

``sacora_dec`` selects the comparator bits or the forced bits with two ``a22oi_1`` gates that
share one inverted FEN. They give the inverted bits, and an ``inv_1`` on each gives D1 and
D0. The selects are decoded from these and gated by AMP:

====== ============================= ======================================
Select Logic                         Gate
====== ============================= ======================================
SPB    not (D1 and AMP)              ``nand2_2`` of D1 and AMP
SZ     not D1 and D0 and AMP         ``nor2_2`` of not D0 and ``low_n``
SN     not D1 and not D0 and AMP     ``nor2_2`` of D0 and ``low_n``
====== ============================= ======================================

``low_n`` is a ``nand2_1`` of AMP and the inverted D1. It is low only while AMP is high and
D1 is low, so a forced 10 selects +1 and never 0 or -1. SPB, SZ and SN drive the DAC switch
gates directly, and SP, SZB and SNB are made from them by ``inv_4`` cells. The cell has 44
transistors (two ``a22oi_1`` at 8, two ``nor2_2`` and two NAND gates at 4, three ``inv_4`` and
three ``inv_1`` at 2).

Timing
------

The clocks bench loads every phase, complement and BCLK with 150 fF, and each DAC select
with 50 fF (stage 1) or 25 fF (stage 2). Two comparators per stage and the decision logic
of both stages hang on the phases as in the stages. The input steps through +0.3 V, 0 and
-0.3 V so that each stage decides +1, 0 and -1 once. The figures are:

* ``gap12_ns``, ``gap21_ns``: P1 falling to P2 rising, and P2 falling to P1 rising.
* ``gap12e_ns``, ``gap21e_ns``: the same gaps to the early phase rising.
* ``gap12b_ns``, ``gap21b_ns``: P1B rising to P2B falling, and P2B rising to P1B falling.
* ``early1_ns``, ``early2_ns``: early phase falling ahead of its phase.
* ``bclk_ns``: P1E falling to BCLK falling.
* ``amp2_ns``: width of P2, the stage-1 amplify phase.
* ``dac_ns``: AMP rising to the slowest DAC select edge (select rising or complement
  falling), over both stages and all three decisions.
* ``decide_ns``: LATCH rising to the stage-1 comparator's output changing.

The budgets are a gap of at least 1 ns at ff_hot and at most 3 ns at ss_cold, an early
phase at least 0.3 ns ahead at every corner, an amplify phase of at least 46 ns, a
decision within 1.5 ns of LATCH and DAC selects set within 3 ns of AMP at ss_cold.

Measured on the schematics (ns):

============== ======= ======= ======= =======
Figure         tt      ss_cold ss_hot  ff_hot
============== ======= ======= ======= =======
``gap12_ns``   1.210   1.452   1.687   1.065
``gap12e_ns``  1.259   1.496   1.744   1.111
``gap12b_ns``  1.194   1.425   1.670   1.055
``gap21_ns``   1.205   1.437   1.660   1.051
``gap21e_ns``  1.289   1.556   1.772   1.111
``gap21b_ns``  1.184   1.434   1.645   1.037
``early1_ns``  0.884   1.042   1.256   0.808
``early2_ns``  0.918   1.101   1.298   0.836
``bclk_ns``    0.043   0.060   0.064   0.035
``amp2_ns``    48.768  48.529  48.274  48.924
``dac_ns``     0.461   0.655   0.654   0.337
``decide_ns``  0.807   1.085   1.220   0.713
============== ======= ======= ======= =======

Every budget is met at the four corners. The smallest gap is 1.037 ns (P2B to P1B at
ff_hot), which leaves 37 ps of margin, and the largest at ss_cold is 1.556 ns. The gap grows
with the load on the late phases, so the feedback and reset switches that the MDACs add to
P1, P1B, P2 and P2B widen it further.

The figures were made with ``signoff sim signoff/sacora.toml clocks --corner CORNER --schematic -j 1``
for each corner, on the schematics of commit ef37e25, whose circuit is that of 8006e37. Each run took 15 to
29 s of CPU. An earlier version of this table, whose commit was not recorded, had ``decide_ns`` between
0.345 and 0.643 ns and every gap within 0.07 ns of these, with the same budgets met.
