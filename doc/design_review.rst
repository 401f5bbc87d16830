Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases through it by
calculation. A second reading of the plan and the specification raised two more cases. Every case below held
for the plan as it stood. The table gives the failing case, its severity, the fix, and the run that covers it.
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
     - ``make sampling`` records the delay at five levels on both slopes at every corner
       (``doc/sampling.rst``). The model that applies it is pending.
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
     - ``convert`` ramp at Vin = -0.5 V + (i + 0.5) x 7.8125 mV. model_match is pending with the model.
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
     - ``threshold`` for the static part. The aperture part waits for the model.
   * - 9
     - If the logic captured D1, D2 and B on one clock edge, a clock tree slower than the stage bits would pair
       a new D2 with the previous sample's B, an error of W2 (128 LSB).
     - high
     - The logic's clock is CLK with the same polarity. D2 is captured on the falling edge and D1 and B on
       the rising edge, each half a cycle after it changed. The stage-2 forces change on the falling edge.
     - ``tests/test_cal_logic.py`` and ``convert``. The flow's input and output delays are pending with the
       flow.
   * - 10
     - A logic that left the weights at their ideal values would pass convert with equal capacitors, while a
       1 % ratio error on silicon needs W1 to move by 33 codes.
     - high
     - The logic test gives the two stages unequal ratio errors of opposite sign (+1 % and -0.7 %) and
       requires both weights within 0.1 % and the ramp within 1 LSB.
     - ``tests/test_cal_logic.py``. The self-checking bench around the model is pending.
