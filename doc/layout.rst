Stage-1 MDAC layout
===================

The stage-1 MDAC (``sacora_mdac1``) is drawn whole by ``layout/sacora_mdac1.tcl``, which sources one
script per part and joins the parts itself. ``make layout`` runs Magic in batch and writes
``build/layout/sacora_mdac1.gds``; no GDS is committed. Every device comes from the PDK's Magic device
generators, and every wire is a rectangle that the scripts place.

.. image:: sacora_mdac1.png

Floorplan
---------

Four parts sit side by side, 4 um apart, with their pins on Metal2 along their top edges:

================== ================= ==================================================================
Part               Size (um)         Contents
================== ================= ==================================================================
``mdac1_switches`` 124.9 x 32.3      Input, hold, DAC, feedback, top-plate and reset switches, and the
                                     sampling drivers (kit standard cells)
``mdac1_caps``     87.1 x 83.7       Cs and Cf of both sides, 16 units of 125 fF, with a ring of dummies
``mdac1_ota``      62.0 x 74.0       OTA1 with its Miller and neutralization capacitors
``mdac1_cmfb``     74.4 x 39.6       Both switched-capacitor common-mode loops of OTA1
================== ================= ==================================================================

A channel above the parts joins them. Each net has one Metal3 track, and Metal2 rises from every pin to its
track. The track of every port runs on to the cell's left edge, where the port is labelled. The summing
nodes take the lowest signal tracks, between VSS and VDD, and the clocks the highest. VINP and VINN stay
out of the channel, where they would cross the summing nodes' tracks, and are labelled on the switch part's
own pins. The whole cell is 360.4 x 125.5 um in the GDS (45,223 um² by signoff's area figure).

Matching
--------

The capacitor array is 6 x 6 units. The 16 active units fill the inner 4 x 4, and every group's centroid
is the array's centre, so a linear gradient cancels between Cs and Cf and between the two sides:

====== ============================
Row    Units (bottom-plate nets)
====== ============================
4      BFP BSP BFP BSP
3      BFN BSN BFN BSN
2      BSN BFN BSN BFN
1      BSP BFP BSP BFP
====== ============================

Each row's top plates share one TopMetal1 strip, so rows 1 and 4 are SUMP and rows 2 and 3 are SUMN. The
dummies at the row ends carry the row's net on both plates, and those of rows 0 and 5 are tied to VSS, so
LVS drops all of them as shorted. Each active unit's bottom plate drops by a Metal5 tab to its net's Metal4
track in the gap below the row. Via4 stays 0.81 um from the capacitor.

The input switches keep the input away from everything that stage 1 holds while CALHOLD is high. In each
input PMOS the sources are strapped on Metal2 along the top of the strips and the drains along the bottom,
and each strap leaves on a single riser, so the input meets the bottom plates only in the strips themselves.
The input's riser falls outside the Cs switch, clear of its gate tap. The input track lies lowest in the
switch part's channel, so the NMOS input strips' risers end after about 1.3 um, and the top-plate switch
sits outside the input switches, so that no summing-node riser crosses that track. The summing node's port
drops over the strapped Cf hold switch, whose own risers stand at its ends.

OTA1's input pair is 14 single fingers of 10 um in the order dummy, ABBAABBAABBA, dummy, in an N-well of its
own tied to TAIL. The first-stage loads and the second stage are mirrored about the pair's axis, P side on
the left. CMFB1 and the switch cell are mirrored about their own axes in the same way. The four input-switch
PMOS share an N-well tied to VCM, apart from the VDD wells of the other PMOS.

Checks and extraction
---------------------

``signoff run signoff/sacora_mdac1.toml`` runs the kit's KLayout DRC deck, LVS (Magic and netgen, flat)
against ``build/layout/sacora_mdac1.spice`` (the MDAC with OTA1 and CMFB1 as plain subcircuits), and
capacitance-only extraction. Its own row bounds the difference in wiring capacitance between the summing
nodes, read from the extraction by ``sacora/wiring.py``. The clean-clone run of commit 430f01e gives:

============================================ ======================
Figure                                       Value
============================================ ======================
DRC                                          no violation
LVS                                          162 devices and 34 ports match
Wiring capacitance, whole cell               2252 fF
Wiring on SUMP, SUMN                         110.0 fF, 104.9 fF
Summing-node imbalance                       5.0 fF (at most 10)
VINP to BSP and to BFP (VINN to BSN, BFN)    11.7 fF, 11.9 fF
VINP to SUMP (VINN to SUMN)                  0.03 fF
============================================ ======================

The summing nodes carry seven times the 15 fF that the schematic's estimate gave them. Of SUMP's 110 fF,
47 fF go to VSS, 27 fF to SUMN (the two tracks run side by side through the channel) and 15 fF to Cs and Cf's
own bottom plates. SUMN has 24 fF to VSS and 18 fF to VDD. SUMP sees more ground because its rows lie next
to the VSS dummy rows. Most of each input's 12 fF to a bottom plate lies between the strips of the input
switches themselves: Magic's extraction of a lone input PMOS and NMOS, as the kit's generator draws them,
gives 8.4 fF and 2.0 fF between source and drain. ``signoff/sacora.toml`` simulates this extraction in every bench that holds stage 1,
and keeps the estimated loads on the routes between cells (outputs and inputs) until the stage is drawn.

Joined fingers
--------------

Magic extracts every finger as a transistor of its own, so the drawn MDAC has 464 transistors where joined
fingers leave 131, and convert took about 40 % more CPU time. ``make layout``
therefore passes Magic's extraction through ``sacora/merge.py``, which joins fingers in parallel (same
model, gate, bulk, length and finger width, drain and source either way round) into one device with
``ng`` fingers and the summed width and junction areas. That is the form in which the kit's own LVS
extraction gives a multi-finger device, and the kit's model takes the areas as given. Every capacitor of
the extraction is kept. ``signoff/sacora.toml`` simulates this netlist (its ``extracted`` key), and signoff
checks that it matches the schematic.

The joined netlist is not identical to the split one. The kit's model gives a multi-finger device less
gate-drain overlap capacitance than the same fingers apart (23.1 fF against 28.1 fF for OTA1's input device
at tt), which moves the stage-1 loop by about a degree. Both were run (``signoff sim`` at commit b681a93,
the split netlist from a copy of the configuration without the ``extracted`` key):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Split fingers
     - Joined fingers
   * - convert: cal_error_lsb
     - 0.065
     - 0.054
   * - convert: weight1_error_pct, weight2_error_pct
     - 0.030, 0.014
     - 0.032, 0.014
   * - convert: gain1_error_pct
     - -0.214
     - -0.165
   * - convert: weight1 (codes)
     - 3261.5
     - 3263
   * - convert: cpu_s (machine shared)
     - 3039
     - 2073
   * - loopgain: pm_stage1_deg, crossover_stage1_mhz
     - 86.6, 46.1
     - 87.3, 47.1
   * - loopgain: pm_cm_deg
     - 102.1
     - 99.8
   * - settle: residue_error_mv, residue_mv
     - 0.0031, 478.90
     - 0.0027, 479.14

At the other corners (split against joined):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - ff_hot
   * - loopgain: pm_stage1_deg
     - 87.6 against 88.3
     - 87.5 against 88.2
     - 83.4 against 84.1
   * - loopgain: pm_cm_deg
     - 94.5 against 92.1
     - 101.3 against 99.2
     - 112.8 against 109.8
   * - settle: residue_error_mv
     - 0.0119 against 0.0082
     - 0.028 against 0.0276
     - 0.0006 against 0.0007
   * - convert: cal_error_lsb
     - 0.055 against 0.052
     - 0.074 against 0.063
     - 0.067 against 0.051
   * - convert: weight1_error_pct
     - 0.077 against 0.074
     - 0.068 against 0.059
     - 0.014 against 0.024
   * - convert: weight2_error_pct
     - 0.070 against 0.070
     - 0.054 against 0.054
     - 0.0035 against 0.027
   * - convert: gain1_error_pct
     - -0.235 against -0.191
     - -0.335 against -0.283
     - -0.289 against -0.233
   * - convert: cpu_s
     - 2224 against 1615
     - 2187 against 1587
     - 2138 against 1566

The joined convert figures at these corners are those of the clean-clone run of commit e1ea118 (1589 s of
CPU at tt there), which is no slower than the schematic before the layout (1604 to 1657 s a corner). The
split runs went three at a time on an otherwise idle machine. Every row holds either way. The joined netlist gives the stage a gain error about 0.05 % smaller,
which the calibration absorbs, and the weight errors agree within 0.01 % but at ff_hot (0.024 %).

A planted fault (``tests/faults/mdac1_cf_via_missing.patch``) leaves out the Via4 under one Cf unit of the
p side, and LVS catches the floating bottom plate.

Not drawn or not checked
------------------------

- Density fill and antenna rules (signoff runs neither on this cell).
- The stage level: comparators, decision logic and the routes to stage 2 stay schematic.
- The input-switch PMOS sources are forward biased by up to 0.25 V against their VCM well at full scale.
  Latch-up has not been checked.
