Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases through it by
calculation. A second reading of the plan and the specification raised two more cases (9 and 10). After the
first whole-circuit runs the plan gained its CPU budget, the sampling instants and the layout, and a further
reading of the plan and of the landed project raised cases 11 to 16. Before the model and the logic's
sign-off were built, a reading of their plan raised cases 17 to 23. Every case below held for the plan or the project as it stood. The table gives the failing case, its severity, the fix, and the run that covers it.
A run named as pending is listed in ``signoff/pending`` and has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA1 with its second pole at 1.7 times the 36 MHz crossover at ss_hot has 59.5 degrees of margin and
       rings, leaving about 1.3 mV of error 40 ns into the amplify phase.
     - high
     - Second pole at least 2.5 times the crossover measured with the real load. Settling is budgeted on the
       two-pole response.
     - ``loopgain`` (pm_stage1_deg, pm_stage2_deg) and ``settle`` at every corner, stage 3 at half scale.
   * - 2
     - Near Nyquist the input switches' level-dependent delay gives third-order distortion that no transistor
       figure sees, because the ramp holds each sample still.
     - high
     - Switch width set by a 0.1 ns budget on the variation of the tracking delay over the input range.
     - ``sampling`` gives the delay at five levels on both slopes at every corner (``doc/sampling.rst``),
       and the model bench applies it to the sine near Nyquist (sndr at every corner, ``doc/model.rst``).
   * - 3
     - At ss_cold both devices of a mid-rail complementary switch are near threshold, so a short-channel
       Cf switch puts a pole near 94 MHz into the loop.
     - high
     - Switch devices at L = 0.3 um. The Cf and VCM switches are twice the width of the reference switches.
     - ``make sampling`` at ss_cold, and ``settle``, ``startup`` and ``loopgain`` at ss_cold.
   * - 4
     - Weights are measured with full-swing residues and used near half swing, so an OTA whose gain droops
       gives weights 0.12 % and 0.25 % off while the calibrated error still passes.
     - high
     - OTA DC gain of 70 dB with at most 3 dB of droop over the swing. Direct weights are fitted over the
       ramp, so stage 2's error never lands in stage 1's figure.
     - ``convert`` (weight1_error_pct, weight2_error_pct) at every corner, and ``make ota-gain``
       (``doc/ota_gain.rst``).
   * - 5
     - With stage 3 as large as stage 2, OTA2 sees a relatively heavier load than OTA1 and its margin falls
       to about 49 degrees.
     - high
     - Stage 3 is stage 2 scaled by half again (0.125 pF per capacitor per side, with two comparators).
     - ``loopgain`` (pm_stage2_deg), and every front-end bench loads stage 2 with ``benches/sacora_load3.sp``.
   * - 6
     - A model that decides on its own differs from the transistors by a whole DAC step near a threshold.
     - high
     - The model takes the transistors' decisions. Ramp points sit at half-step offsets.
     - ``convert`` ramp at Vin = -0.5 V + (i + 0.5) x 7.8125 mV, model_match_mv and decision_mismatches at
       every corner, and the residue-match tests in ``tests/test_measure.py``.
   * - 7
     - model_match was locked under a bench that did not print it, and a second transistor ramp would break
       the CPU budget.
     - high
     - model_match is printed by ``convert``, so the ramp runs on transistors once.
     - ``convert`` prints its CPU time (cpu_s), recorded in the README.
   * - 8
     - 1 to 2 ns of tracking lag near Nyquist takes 16 to 31 mV of the redundancy, against 20 mV planned.
     - medium
     - The redundancy budget gives 30 mV to aperture.
     - ``threshold`` for the static part. The model gives its comparators the same tracking delay as the
       MDAC, so it does not show the aperture part.
   * - 9
     - If the logic captured D1, D2 and B on one clock edge, a clock tree slower than the stage bits would pair
       a new D2 with the previous sample's B, an error of W2 (128 LSB).
     - high
     - The logic's clock is CLK with the same polarity. D2 is captured on the falling edge and D1 and B on
       the rising edge, each half a cycle after it changed. The stage-2 forces change on the falling edge.
     - ``tests/test_cal_logic.py`` and ``convert``, and ``flow`` (flow_setup, flow_hold at the slow and fast
       corners), whose constraints launch D1 and B up to 10 ns after the fall for the rise, D2 up to 10 ns
       after the rise for the fall, and require each force 20 ns ahead of the edge at which its stage uses
       it (``flow/constraint.sdc``, ``doc/flow.rst``).
   * - 10
     - A logic that left the weights at their ideal values would pass convert with equal capacitors, while a
       1 % ratio error on silicon needs W1 to move by 33 codes.
     - high
     - The logic test gives the two stages unequal ratio errors of opposite sign (+1 % and -0.7 %) and
       requires both weights within 0.1 % and the ramp within 1 LSB.
     - ``tests/test_cal_logic.py``, and ``logic`` (logic_bench, logic_checks), which calibrates the model
       with those ratio errors, comparator offsets of 60 mV and a gain curvature (``tests/cases/logic.params``)
       at every avg from 0 to 8 and at 15. The planted fault that divides the weight by N instead of 2N
       fails 400 of its 695 checks.
   * - 11
     - The CPU budget did not close: convert took 36 CPU-minutes a corner, offset 26 for its 30 samples,
       threshold 10, settle 9 and startup 7, so the whole run with every row built would need about 200
       CPU-minutes, beyond what 2 cores finish in 120 minutes.
     - high
     - ``.option xtrtol=7`` in convert, mismatch benches that settle in a few cycles per polarity, shorter
       settle, startup and threshold decks, and the circuit fault aimed at loopgain. Later, KLU, a 2 ns
       largest step and one sample per forced decision (avg = 0) in convert. Each long bench's CPU time is
       recorded.
     - The README's CPU table, from the whole run of ``.ci/run``.
   * - 12
     - Once sacora_mdac1 is drawn, the opamp gates and CMFB control nodes lie inside one flat extracted
       netlist, so a loop-gain bench that cuts there has no place to cut. The landed bench also rebuilt the
       MDAC from copies of its devices and cut where the summing node lost the input pair's 1.31 pF, so it
       measured a feedback factor near 0.45 where the circuit has about 0.2.
     - high
     - Each MDAC brings its loops out on pairs of pins (FBP and FBN against the outputs, VCMFBC against VCMFBA,
       VBNC against VBNA) that the stage joins. The bench instantiates the MDAC cells with stage 2 or the
       stage-3 network as load and cuts there by double injection, so both sides keep their loads.
     - ``loopgain`` (pm_stage1_deg, pm_stage2_deg, pm_cm_deg) at every corner, and the double-injection
       test on a loop of known margin in ``tests/test_stability.py``.
   * - 13
     - Dropping every estimated wire load of stage 1 when the MDAC is drawn would also drop the routes from
       its pins to stage 2 and the comparators, which lie outside the drawn cell.
     - medium
     - The estimated wiring sits in its own subcircuits (sacora_wires1, sacora_wires2), so the summing-node
       loads inside the drawn cell can be dropped alone.
     - ``settle``, ``loopgain`` and ``convert`` at every corner, which simulate the drawn MDAC's extraction
       with its summing nodes (109 fF and 104 fF) and keep the estimates on the routes between cells.
   * - 14
     - A patch to OTA1's schematic no longer reaches any bench once stage 1 is simulated extracted, and a
       unit capacitor moved off the common centroid is seen by no check.
     - medium
     - The circuit fault is planted in OTA2, which stays schematic, and is caught by pm_stage2. The layout
       fault leaves out the Via4 under one Cf unit, and LVS catches the floating bottom plate.
     - The faults checks of ``signoff/sacora.toml`` and ``signoff/sacora_mdac1.toml``.
   * - 15
     - The direct fits read each residue at the middle of the P2E or BCLK falling edge, where the edge
       already kicks it (496.296 mV before the edge, 496.730 mV on it at tt), so the direct weights came out
       about 0.09 % high and both weight rows failed.
     - high
     - Every residue, and the bench quantizer, is read where its clock edge starts (95 % of the clock's high
       level).
     - ``convert`` (weight1_error_pct, weight2_error_pct) at every corner, and the edge tests in
       ``tests/test_waves.py``.
   * - 16
     - The convert deck's operating point never converged: ngspice fell back to a transient operating
       point at tt and gave up at ss_cold, so convert had no figure at ss_cold.
     - high
     - Convert starts from a power-up that it makes itself, and every bench with an operating point is
       refused when its log shows the transient fallback.
     - ``convert`` at every corner, and ``sacora.oplog`` after every deck with an operating point.
   * - 17
     - A model built from opamp gain, bandwidth and nominal capacitor ratios alone is 7.8 mV (tt) to 10.9 mV
       (ss_hot) from the transistors at the end of the ramp, because the stages' measured gain errors are
       four to six times what the loop gain predicts.
     - high
     - Each stage's gain, DAC step and offset come from a six-point transfer of both stages on transistors
       with their real clocks, load and phase length, read where the next stage holds the residue. The
       opamp's curve gives only the shape over the swing.
     - ``convert`` (model_match_mv) at every corner.
   * - 18
     - Halving a device of OTA2 moves no row: the margin stays above 60 degrees and calibration absorbs the
       rest, while the fault's rerun still costs the model bench at four corners.
     - medium
     - The model-moving fault is a stage-2 comparator wired with the other comparator's reference order,
       which neither calibration nor redundancy absorbs and which the comparator deck sees.
     - The faults check of ``signoff/sacora.toml`` (cmp2_reference_swapped, fails the SNDR row at tt,
       sndr_tt).
   * - 19
     - Once the model is built the whole run needs about 169 CPU-minutes against 150.
     - high
     - Each new run is measured before it is merged: the model bench at most 2 CPU-minutes a corner,
       convert's block simulations at most 1.5. The stage transfer has six points, the sampling deck
       simulates only the window it reads, and the model's loops and noise share one deck with one
       operating point per analysis. convert's start-up wait fell from 32 to 20 cycles.
     - The README's CPU table, from the whole run of ``.ci/run``.
   * - 20
     - The amplify phase's noise referred to the stage input but added at the residue shrinks by G^2 = 4,
       so the bench would print 59.3 dB at ss_hot where the terms give 58.2 dB.
     - high
     - The noise deck integrates each stage's noise at its output, and the model adds it at the residue.
     - ``model`` (sndr at every corner), and the model test that puts in a known amplify noise and finds it
       in the SNR at the size that the equations give, in ``tests/test_model.py``.
   * - 21
     - A block simulation that fails inside convert after the 23 CPU-minute ramp voids cal_error and both
       weight rows at that corner.
     - high
     - Every block deck was proven alone with ``signoff sim`` at all four corners, and convert runs its
       block simulations before the ramp and stops at once when one fails.
     - ``convert`` and ``model`` at every corner.
   * - 22
     - With the model's noise on, each back-end code of stage 2's calibration carries about 2.3 codes rms,
       so at avg = 0 a correct logic misses the 0.1 % weight check in about a third of seeds, and a
       calibration restarted by reset ends with the same W2 in only about 9 % of cases.
     - medium
     - The avg sweep and the reset restarts run with the model's noise off, where quantization bounds each
       weight error near 0.03 % and a restart gives exactly the same weights. One calibration with noise on,
       at avg = 6, is held to the 0.1 % bound.
     - ``logic`` (logic_bench, logic_checks).
   * - 23
     - The logic read avg on every cycle. Raised from 3 to 6 halfway through a step it ended that step late,
       lengthened the sequence and clipped W2 to 124 sixteenths, and lowered to 0 it stalled the step until
       the 16-bit count wrapped, 65,587 cycles instead of 86, and saturated both weights.
     - high
     - The logic latches avg in the last cycle of the start-up wait, so a change of the pin takes effect at
       the next calibration. The datasheet says that avg is read once per calibration.
     - ``logic`` changes avg halfway through each of the six steps, checks the length and the weights of
       that calibration and of the next one. On the logic before the latch, 11 of those 18 checks failed.
   * - 24
     - A -1 dBFS sine on the input during calibration reached the held stage through the drawn MDAC,
       giving weight errors up to 1.21 %.
     - high
     - Strapped input switches, inputs out of the channel, wider hold switches.
     - ``convert`` at tt (busy rows).
