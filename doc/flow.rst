Calibration logic flow
======================

The calibration logic (``sacora_cal``) goes from RTL to GDS through the PDK's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2). The flow is used as installed. Its settings live in
``flow/``, and the bench ``flow`` (``python3 -m sacora.flow``) runs it in its own run folder and prints the
routed layout's figures. ``make flow`` runs the bench by hand through ``signoff sim``.

============================ ==========================================================================
File                         Contents
============================ ==========================================================================
``flow/config.mk``           Design, corners, floorplan, clock tree, routing and hook settings
``flow/constraint.sdc``      Clock, derate, port electrics and the front end's port timing
``flow/tracks.tcl``          Routing tracks on the cell grid
``flow/fastroute.tcl``       Global routing layers and their adjustment
``flow/post_cts.tcl``        Constraints read again on the built tree, then timing repair
``flow/final.tcl``           Slack of each path group at each corner, and the SDC as the timer holds it
``sacora/flow.py``           The bench: runs the flow, reads its reports and prints the figures
============================ ==========================================================================

Constraints
-----------

The clock is the front end's CLK, 100 ns at 50 % duty. A derate of 5 % (``set_timing_derate -early 0.95
-late 1.05``) applies to cell and net delays of data and clock. Every input is driven by ``sg13g2_buf_4``
and every output carries 10 fF, which covers the kit buffer through which each output enters the front end.

Port delays count from the mean clock arrival at the registers once the tree is built (signoff's
``at_mean_arrival``), so ``post_cts.tcl`` reads the SDC again before timing repair.

=============================== =========== ======================== ===========================================
Port                            Edge        Delay (ns)               Reason
=============================== =========== ======================== ===========================================
``b[11:0]``, ``d1[1:0]``        fall        0 to 10                  change within 10 ns of the fall, taken on the rise
``d2[1:0]``                     rise        0 to 10                  changes within 10 ns of the rise, taken on the fall
``rst_n``                       rise        0 to 20                  asserts asynchronously, released by the user's synchroniser
``avg[3:0]``                    rise        0 to 50                  held while a calibration runs, read once as it starts
``calhold``, ``f1en``, ``f1d``  fall        20 (hold 0)              leave on the rise, used by stage 1 at the fall
``f2en``, ``f2d``               rise        20 (hold 0)              leave on the fall, used by stage 2 at the rise
``y``, ``dout``, ``w1``,        rise        20 (hold 0)              taken by the user's logic on the rise
``w2``, ``ready``
=============================== =========== ======================== ===========================================

The release of ``rst_n`` is timed, so recovery and removal are checked at the registers of both edges.
``avg`` is timed rather than cut, so its paths stay sized and buffered like every other input.

Flow settings
-------------

Most settings answer a known trap between the stock flow and sign-off:

- ``CORNERS = slow fast`` with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and a
  ``HOLD_SLACK_MARGIN`` of 0.1 ns, so that repair sees both corners.
- ``SKIP_CTS_REPAIR_TIMING = 1`` with ``post_cts.tcl``, which sets ``::clock_tree_built``, sources the SDC
  (under ``SACORA_SDC``, because ``SDC_FILE`` is unset by then), repairs timing and legalises.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because Liberty's fanout limit of 8 binds the
  clock nets too.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a layer adjustment of 0.3. With the
  platform's own tracks, pin access alone took 11 CPU-minutes on the first netlist.
- ``FILL_CELLS`` holds fill cells only, because decap cells break rule M1.b.
- A die of 300 x 300 um with the core 20 um inside it, since the power ring needs a core of 100 um or more.
- ``OR_SEED = 7`` and ``NUM_CORES = 1``. One thread gives the lowest CPU total and the same one on any host.
- ``ABC_AREA = 1``. With 28 ns of setup slack, area mapping takes the synthesised netlist from 3332 to
  2584 cells.
- One free site beside every cell. It made the router's pin access about three times faster (61 s against
  22 s of CPU in global routing).

The bench takes the slack from ``final.tcl``'s report, written by OpenSTA in the flow's last session after
OpenRCX extraction of the routed layout, and takes the derate from ``write_sdc`` in that same session. It
checks that the slow and fast corners were read from the matching Liberty files. The routing violations are
the detailed router's final count. A missing report, corner, metric or Liberty file, or a line that it
can't read, fails the bench.

Results
-------

The figures below come from the extracted layout (OpenRCX with the platform's rules) in the clean-clone CI
run of commit 19835dd, where ``signoff run signoff/sacora.toml`` ran the flow bench:

=============================== ============ ====================
Figure                          Value        Specification
=============================== ============ ====================
Routing violations              0            at most 0
Worst setup slack (slow)        28.7 ns      at least 0
Worst hold slack (fast)         0.11 ns      at least 0
Derate                          5 %          at least 5 %
Cells (fill cells aside)        2498
Cell area                       27648 um²
=============================== ============ ====================

The setup slack is 29.5 ns at the fast corner and the hold slack 0.27 ns at the slow one. The hold slack
sits near the flow's hold margin of 0.1 ns, because the repair stops once that margin is met.

In the clean-clone CI run of commit 80a24fb the bench took 243 CPU-seconds while it shared 8 cores with
the other benches, within the plan's 6 CPU-minutes for the flow. On the slower machine of the earlier runs
it was over: 405 s alone (392 s user and 16 s system, 403 s wall, commit 978d29f's logic with the same
settings), 283 s of it in detailed routing, and 561 to 699 s in CI runs. Detailed routing's first pass
leaves 572 violations and needs three more. ``doc/design_failures.rst`` lists the settings that were tried
to shorten it.

Before the logic lost its negating adders (commit 978d29f), the same flow gave 2708 cells, 28805 um², 29.46
ns of setup and 0.09 ns of hold slack in 400 s of CPU (commit 7ed23ac).

What is not covered
-------------------

- The figures are the flow's own, from OpenRCX and OpenSTA in one session with both corners loaded.
  signoff's block checks (KLayout DRC, LVS, its own extraction and timing) are not run on this layout,
  because the logic has no configuration of kind block.
- The GDS is not checked with the kit's DRC deck, and the netlist is not proven equal to the RTL.
