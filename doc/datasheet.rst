Sacora front end datasheet
==========================

Sacora is the calibrated front end of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2 at 1.2 V. Two 1.5-bit
stages each take one of three decisions and pass an amplified residue. Stage 2's residue and the four raw
bits go to the chip's back-end quantizer, which spans 1.25 V differential with 12 bits. At power-up the
calibration logic measures each stage's digital weight through the back end, and from then on it corrects
every sample as Y = W1·D1 + W2·D2 + B.

Each stage is a flip-around MDAC (Cs = Cf on cap_cmim, complementary bottom-plate switches) around a fully
differential two-stage opamp with pseudo-cascode compensation and switched-capacitor common-mode feedback.
Two StrongARM comparators with switched-capacitor thresholds at ±Vref/4 decide each stage. Stage 2 is
stage 1 scaled by half. The stage-1 MDAC is drawn in Magic, and every other block is a schematic with
estimated wire loads.

.. code-block:: text

   VINP/VINN --> STAGE 1 --res1--> STAGE 2 --res2--> back-end quantizer (12 b, outside the IP)
                 MDAC1, 2 CMP,      MDAC2, 2 CMP,     |                        |
                 DEC1               DEC2              +--> stage-3 load         | B[11:0]
                   | D1[1:0]          | D2[1:0]                                 |
                   v                  v                                         v
               +----------------- calibration logic (sacora_cal) -------------------+
               | CALHOLD, F1EN/F1D, F2EN/F2D --> stages     Y, DOUT, W1, W2, READY  |
               +--------------------------------------------------------------------+
   CLK --> CLKGEN (sg13g2 cells) --> phases        IBIAS --> BIAS (cascoded mirror)

Pins
----

The analog pins are those of ``sacora_fe`` (``spice/sacora_fe.sp``), and the logic pins those of
``sacora_cal`` (``rtl/sacora_cal.sv``).

.. list-table:: Analog pins
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - VINP, VINN
     - in
     - 1 V peak-to-peak differential at a 0.6 V common mode
   * - REFP, REFN, VCM
     - in
     - 0.85, 0.35 and 0.6 V, so Vref = 0.5 V
   * - IBIAS
     - in
     - Bias current, sunk into the mirror
   * - CLK
     - in
     - 10 MHz, 50 % duty
   * - CALHOLD
     - in
     - Disconnects VINP/VINN and samples VCM in stage 1
   * - F1EN, F1D_1, F1D_0, F2EN, F2D_1, F2D_0
     - in
     - Force a stage's decision (thermometer code)
   * - D1_1, D1_0, D2_1, D2_0
     - out
     - Raw bits as thermometer code (11 is +1, 01 is 0, 00 is -1)
   * - RESP, RESN
     - out
     - Stage-2 residue
   * - BCLK
     - out
     - Falls when the back end must sample RESP/RESN

.. list-table:: Logic pins of sacora_cal
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - Logic clock, the converter's CLK
   * - rst_n
     - in
     - Asynchronous reset, active low. Calibration starts when it rises
   * - avg[3:0]
     - in
     - Averaging length N = 2^avg samples per forced decision
   * - b[11:0]
     - in
     - Back-end code, 2048 at zero
   * - d1[1:0], d2[1:0]
     - in
     - Raw bits of the stages
   * - calhold, f1en, f1d[1:0], f2en, f2d[1:0]
     - out
     - Hold and force controls, to the analog pins of the same names
   * - y[19:0]
     - out
     - Corrected sample in back-end codes, signed, four fractional bits
   * - dout[9:0]
     - out
     - Corrected sample rounded to 10 bits and clipped
   * - w1[16:0], w2[16:0]
     - out
     - Digital weights, four fractional bits (nominal 3276.8 and 1638.4 until the first calibration ends)
   * - ready
     - out
     - Calibration done

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.2 V nominal, 1.14 to 1.26 V
   * - Temperature
     - -40 to 105 C
   * - Input
     - 1 V peak-to-peak differential at 0.6 V, from 50 ohm per side
   * - References
     - REFP 0.85 V, REFN 0.35 V, VCM 0.6 V, each through 10 ohm with 100 pF to VSS
   * - Bias
     - 20 uA into IBIAS
   * - Clock
     - 10 MHz, 50 % duty, 200 ps edges through 50 ohm
   * - Back end
     - 12-bit quantizer over 1.25 V differential, sampling on BCLK's fall

Every row is judged at the four corners of the locked limits, unless the row names fewer:

========= ======= ========== ================= =====================
Corner    Process Supply (V) Temperature (C)   Resistors, capacitors
========= ======= ========== ================= =====================
tt        tt      1.20       27                typical
ss_cold   ss      1.14       -40               wcs
ss_hot    ss      1.14       105               wcs
ff_hot    ff      1.26       105               bcs
========= ======= ========== ================= =====================

Calibration
-----------

After rst_n rises the logic waits STARTUP = 20 cycles, which covers the start-up of the output common mode
(at most 2000 ns). It then holds the input at VCM with CALHOLD and forces D1 to 0, and forces D2 to -1, 0
and +1 in turn. Each force is held for SKIP + N cycles with SKIP = 3. The first two samples under a new
force are dropped and the next N are summed, and W2 = (S(-1) - S(+1)) / 2N. Stage 1 is then weighed the
same way through the corrected stage 2, with D1 forced to -1, 0 and +1 and stage 2 free. Finally the forces
are released, ready rises and y and dout carry corrected samples.

The calibration therefore takes 20 + 6·(3 + 2^avg) cycles from the rise of rst_n to the rise of ready:

===== ============= =============== ===========================
avg   N             Cycles to ready Time at 10 MHz
===== ============= =============== ===========================
0     1             44              4.4 us
1     2             50              5.0 us
2     4             62              6.2 us
4     16            134             13.4 us
6     64            422             42.2 us
10    1024          6182            618.2 us
15    32768         196646          19.66 ms
===== ============= =============== ===========================

Every count in the table was read from an Icarus run of ``tests/logic/sacora_cal_tb.sv`` with
``rtl/sacora_cal.sv`` of commit ef37e25 (``iverilog -g2012``, then ``vvp -n ... +avg=N`` for each avg),
which counts rising clock edges from the rise of rst_n to the edge at which ready is high. It gave the
same count for the calibration after a second reset. ``tests/test_cal_logic.py`` checks the formula at
avg = 0, 2 and 5, and the logic bench checks it at every avg from 0 to 8 and at 15 on the present logic
(clean-clone run of commit 430f01e).

avg is read once per calibration. The logic copies the pin in every start-up cycle and keeps the copy it
takes at the 20th rising edge after rst_n rises, the last start-up cycle. A change of the pin after that
edge has no effect until the next calibration, which starts with the next reset. The convert bench runs at
avg = 0, because its transistor run has no noise, and the model bench at avg = 6.

The input need not be quiet while the logic calibrates. With CALHOLD high the input switches stay open and
each bottom plate of stage 1 is held on VCM through a 20/40 um switch pair, against about 12 fF of coupling
from the input through the open switches. The convert bench calibrates at tt with a -1 dBFS sine at
4.375 MHz on the input as well, and the weights it sets stay within 0.1 % of the direct weights defined
under Results (rows busy_weight1_error, busy_weight2_error and busy_cal_error below).

Results
-------

Every figure below comes from the clean-clone CI run of commit 430f01e (``.ci/run`` with an empty HOME,
which runs ``make test`` and so ``signoff run signoff/sacora.toml``, on 8 cores). In that run the stage-1
MDAC is simulated from its extracted layout (Magic's capacitance-only extraction with the fingers joined)
and every other block from its schematic. The source column says which. The model rows come from the
real-number model with parameters from block simulations at the same corner, with stage 1 extracted, and
its noise is an estimate from ``.noise`` and kT/C. The offset and threshold rows give the worst of 30
mismatch samples.

.. list-table:: Rows of the specification at every corner (clean-clone run of commit 430f01e)
   :header-rows: 1
   :widths: 24 11 9 9 9 9 16 13

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
     - Status
   * - Calibrated error, typical (function_tt)
     - at most 1.0 LSB
     - 0.055
     -
     -
     -
     - transistors, stage 1 extracted
     - met
   * - Calibrated error (cal_error)
     - at most 1.0 LSB
     - 0.055
     - 0.070
     - 0.070
     - 0.075
     - transistors, stage 1 extracted
     - met
   * - Calibrated error, stretch (cal_error_stretch)
     - at most 0.6 LSB
     - 0.055
     - 0.070
     - 0.070
     - 0.075
     - transistors, stage 1 extracted
     - met
   * - Stage-1 weight error (weight1_error)
     - at most 0.1 %
     - 0.046
     - 0.058
     - 0.046
     - 0.015
     - transistors, stage 1 extracted
     - met
   * - Stage-2 weight error (weight2_error)
     - at most 0.1 %
     - 0.051
     - 0.044
     - 0.031
     - 0.004
     - transistors, stage 1 extracted
     - met
   * - Stage-1 gain error, uncalibrated (gain1_error)
     - none, %
     - -0.31
     - -0.33
     - -0.42
     - -0.37
     - transistors, stage 1 extracted
     - reported
   * - Stage-2 gain error, uncalibrated (gain2_error)
     - none, %
     - -0.25
     - -0.26
     - -0.37
     - -0.31
     - transistors, stage 1 extracted
     - reported
   * - Residue 40 ns into the amplify phase (settle)
     - at most 0.5 mV
     - 0.0011
     - 0.0082
     - 0.0164
     - 0.0005
     - stage 1 extracted
     - met
   * - Stage-1 phase margin (pm_stage1)
     - 60 to 180 deg
     - 86.7
     - 87.6
     - 87.7
     - 84.2
     - stage 1 extracted
     - met
   * - Stage-2 phase margin (pm_stage2)
     - 60 to 180 deg
     - 89.0
     - 89.8
     - 89.9
     - 86.9
     - schematic, stage 1 extracted as driver
     - met
   * - Common-mode phase margin, worst loop (pm_cm)
     - 60 to 180 deg
     - 96.8
     - 89.7
     - 96.5
     - 103.4
     - stage 1 extracted, stage 2 schematic
     - met
   * - Start-up of the output common mode (startup)
     - at most 2000 ns
     - 1400
     - 1400
     - 1300
     - 1500
     - stage 1 extracted, stage 2 schematic
     - met
   * - Untrimmed offset of stage 1 alone, worst of 30 (offset)
     - at most 6 mV
     - 2.56
     -
     -
     -
     - stage 1 extracted
     - met
   * - Comparator threshold error, worst of 30 (threshold)
     - at most 40 mV
     -
     - 13.5
     -
     -
     - schematic
     - met
   * - Power at 10 MS/s (power)
     - at most 3.0 mW
     - 1.93
     -
     -
     -
     - transistors, stage 1 extracted
     - met
   * - Model's stage-2 residue against the transistors' (model_match)
     - at most 1.5 mV
     - 0.031
     - 0.075
     - 0.097
     - 0.101
     - model against transistors, stage 1 extracted
     - met
   * - SNDR near Nyquist (sndr)
     - at least 57 dB
     - 59.13
     - 58.00
     - 58.80
     - 58.99
     - model, noise estimated
     - met
   * - SNDR near Nyquist, stretch (sndr_stretch)
     - at least 59 dB
     - 59.13
     - 58.00
     - 58.80
     - 58.99
     - model, noise estimated
     - not met at ss_cold, ss_hot and ff_hot
   * - Logic bench, failed checks (logic_bench)
     - at most 0
     - 0
     -
     -
     -
     - RTL around the model
     - met
   * - Logic bench, checks made (logic_checks)
     - at least 100
     - 695
     -
     -
     -
     - RTL around the model
     - met
   * - Output bits unknown after reset (reset)
     - at most 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - met
   * - Routing violations (flow_violations)
     - at most 0
     - 0
     -
     -
     -
     - routed layout of the logic
     - met
   * - Worst setup slack, slow and fast corners (flow_setup)
     - at least 0 ns
     - 28.7
     -
     -
     -
     - routed layout, OpenRCX and OpenSTA
     - met
   * - Worst hold slack, slow and fast corners (flow_hold)
     - at least 0 ns
     - 0.11
     -
     -
     -
     - routed layout, OpenRCX and OpenSTA
     - met
   * - Timing derate (flow_derate)
     - at least 5 %
     - 5
     -
     -
     -
     - flow constraints as OpenSTA holds them
     - met
   * - SNDR near Nyquist at tt, on which the comparator fault is judged (sndr_tt, own)
     - at least 57 dB
     - 59.13
     -
     -
     -
     - model, noise estimated
     - met
   * - Stage-1 weight error, calibrated with a -1 dBFS sine on the input (busy_weight1_error, own)
     - at most 0.1 %
     - 0.031
     -
     -
     -
     - transistors, stage 1 extracted
     - met
   * - Stage-2 weight error, calibrated with a -1 dBFS sine on the input (busy_weight2_error, own)
     - at most 0.1 %
     - 0.051
     -
     -
     -
     - transistors, stage 1 extracted
     - met
   * - Calibrated error with the weights set under that sine (busy_cal_error, own)
     - at most 1.0 LSB
     - 0.071
     -
     -
     -
     - transistors, stage 1 extracted
     - met

Units are those of the limit. An empty cell is a corner at which the specification does not state the row. The
calibrated-error rows are in 10-bit LSB of input (0.977 mV), and the weight errors in percent. Each weight
error compares a weight with the DAC step that it stands for, fitted on transistors over convert's 128-point
input ramp at the same corner (the direct weights, in back-end codes): W1 with stage 2's gain times stage 1's
DAC step, and W2 with stage 2's DAC step. A stage's gain is not that reference, because in a flip-around stage
it differs from the DAC step over Vref/2 by half the Cs/Cf ratio error, which the calibration absorbs. The
logic and flow rows are judged once, at tt, because no transistor corner bears on them. The logic bench
calibrates the model with fixed parameters (``tests/cases/logic.params``), and the flow times the routed logic
at the standard cells' own slow and fast corners (``doc/flow.rst``). The three rows of the calibration under a
sine are the project's own and are judged at tt, because each such calibration costs a quarter of the ramp's
CPU time. They take the worse of the sine's phases that the run gives (90 degrees in CI). The sndr_tt row
repeats the sndr figure at tt for the planted comparator fault, which signoff then reruns at that corner
alone.

The offset row is stage 1's, with D1 forced to 0. Stage 2's offset, half its own value at the input, is not
included.

Rows not met
~~~~~~~~~~~~

- The SNDR stretch row of 59 dB is met at tt (59.13 dB) and missed at ss_cold (58.00 dB), ss_hot (58.80
  dB) and ff_hot (58.99 dB), from the model with estimated noise. At ss_cold the spread of stage 1's
  tracking delay sets the SFDR at 63.2 dB. At the other corners the SNR sets it, and the opamps' noise stands at two
  to three times its budget (``doc/model.rst``, ``doc/ota_gain.rst``).

Further figures of the same run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Digital weights W1, W2 after calibration (back-end codes, convert)
     - 3253.0, 1633.5
     - 3252.0, 1633.5
     - 3246.0, 1632.0
     - 3250.0, 1633.5
   * - Digital weights W1, W2 after calibration with the sine at 90 degrees (convert)
     - 3253.5, 1633.5
     -
     -
     -
   * - Stage-1 and stage-2 loop crossover (MHz)
     - 48.4, 51.1
     - 50.4, 52.4
     - 38.7, 40.7
     - 46.7, 49.7
   * - SNR, SFDR near Nyquist (dB, model)
     - 59.3, 75.3
     - 59.7, 63.2
     - 59.1, 70.8
     - 59.0, 83.9
   * - Decisions where the model's comparators differ from the transistors'
     - 0
     - 0
     - 0
     - 0

The drawn MDAC alone passes ``signoff run signoff/sacora_mdac1.toml`` in the same run: no DRC violation,
162 devices and 34 ports matched by LVS, and 5.0 fF between the wiring capacitances of the two summing
nodes (110.0 and 104.9 fF, at most 10 fF apart). It measures 360.4 x 125.5 um (45,223 um², signoff's
area figure of that run), which the specification reports without a limit.

Outside the four corners, the start-up bench gives 1400 ns at ff, 1.14 V and 105 C and 1350 ns at tt,
1.14 V and 105 C, with stage 1 extracted (``signoff sim`` with ``--at`` on commit 430f01e, as on eefd0a2
before the input switches were redrawn, ``doc/corners.rst``).

The calibration logic routes to 2498 cells and 27,648 um² of standard-cell area on a 300 x 300 um die in the
same run. Its worst setup slack is 28.7 ns at the slow corner (29.5 ns fast) and its worst hold slack
0.11 ns at the fast corner (0.27 ns slow) with the 5 % derate, taken from OpenSTA on the OpenRCX extraction
of the routed layout. No DRC deck or LVS of signoff's own was run on that layout (``doc/flow.rst``).

Plots
-----

The plots are made by ``make plots`` (``python3 -m sacora.plots BUILD doc/plots``) from the run folders
that ``signoff run`` leaves in ``build/signoff/sacora/spec``. Those in ``doc/plots`` were made from the
clean-clone CI run of commit 430f01e, and each names that run at its foot.

.. image:: plots/cal_error.png

The calibrated output Y against its best-fit line over the 128-point ramp, in 10-bit LSB, at every corner
(convert, transistors with stage 1 extracted).

.. image:: plots/residue.png

Stage 1's residue against the input and stage 2's residue against stage 1's residue, as the stages held
them during the same ramp (convert).

.. image:: plots/spectrum.png

The spectrum of the 4096 DOUT codes that the model converts from a sine of 2039 cycles (4.978 MHz at
10 MS/s) after calibrating at avg = 6, with the SNDR taken as the model bench takes it (model bench).

.. image:: plots/loop_gain.png

The differential loop gain of each stage in its amplify configuration, with the real feedback factor and
the next stage as load, from the double injection of the loopgain bench (stage 1 extracted).

.. image:: sacora_mdac1.png

The drawn stage-1 MDAC, written from the GDS by ``make layout-plot``.
