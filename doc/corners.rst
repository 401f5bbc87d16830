Crossed corners
===============

The locked corners pair slow transistors with a low supply and fast ones with a high supply. The
specification's ranges also allow the crossings below, which we ran once outside CI with each block's
shortest bench. Every figure comes from the schematic. The supply and temperature crossings were run with
``signoff sim signoff/sacora.toml BENCH --corner C --at vdd=V --at temp=T``. signoff cannot move the
passives on their own, so for the last two columns the run folder's deck of ss_cold and ff_hot was run again
by hand with the resistor and capacitor libraries swapped (bcs with ss transistors, wcs with ff ones).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bench (limit)
     - ss, 1.26 V, -40 C
     - ff, 1.14 V, 105 C
     - tt, 1.14 V, 105 C
     - ss_cold, passives bcs
     - ff_hot, passives wcs
     - Status
   * - threshold, no mismatch (40 mV)
     - 1.54 mV
     - 1.48 mV
     - 1.57 mV
     - not run
     - not run
     - met
   * - sampling delay spread (0.1 ns)
     - 0.055 ns
     - 0.034 ns
     - 0.042 ns
     - not run
     - not run
     - met
   * - settle (0.5 mV)
     - 0.0032 mV
     - 0.0074 mV
     - 0.0149 mV
     - 0.086 mV
     - 0.080 mV
     - met
   * - startup (2000 ns)
     - 1400 ns
     - 1400 ns
     - not settled
     - 1400 ns
     - 1500 ns
     - missed at tt, 1.14 V, 105 C
   * - loopgain, stage 1 / stage 2 / common mode (60 deg)
     - not run
     - not run
     - not run
     - 89.0 / 88.3 / 94.4
     - 89.5 / 88.8 / 113
     - met where run

At tt, 1.14 V and 105 C stage 2's output common mode was still at 0.585 V, 15 mV below 0.6 V, at the end of
the 2.2 us run on the schematic (0.584 V before the merge). The gain bench gives 0.601 V for OTA2 at the same corner, so the error comes from stage 2's switched
operation and not from the bias cell. Three attempts are recorded in ``doc/design_failures.rst``, and the
case stands in ``signoff/pending``.

The threshold and sampling figures come from the comparator and the sampling network as they now stand. The
settle and startup figures in the first three columns, except the startup miss at tt, were made on the present opamps before the new
comparator, the heavier stage-3 load and the new input switches joined them. The passive crossings and the
loop gains were run on the circuit as it now stands.

Stage 1 extracted
-----------------

Once the stage-1 MDAC was drawn, the benches that hold it were run again at the three supply and temperature
crossings, on its extraction with the fingers joined (``make ota-crossed`` for settle and startup, and
``signoff sim`` for loopgain and sampling, at commit b681a93 with the Makefile's extraction step). The
passive crossings were not run again.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench (limit)
     - ss, 1.26 V, -40 C
     - ff, 1.14 V, 105 C
     - tt, 1.14 V, 105 C
   * - settle (0.5 mV)
     - 0.0003 mV
     - 0.0041 mV
     - 0.0143 mV
   * - startup (2000 ns)
     - 1400 ns
     - not settled
     - 1350 ns
   * - loopgain, stage 1 / stage 2 / common mode (60 deg)
     - 88.9 / 90.6 / 97.8
     - 84.2 / 86.6 / 108.7
     - 86.6 / 88.8 / 101.9
   * - sampling delay spread (0.1 ns)
     - 0.050 ns
     - 0.034 ns
     - 0.042 ns

At ff, 1.14 V and 105 C stage 2's output common mode stays at 0.5895 V, 10.5 mV below 0.6 V, while stage 1
is at 0.602 V. The case at tt, 1.14 V and 105 C now settles. Both are the same shortfall of stage 2 at the low
supply and 105 C, within a few millivolts of the window, and the failing case stands in ``signoff/pending``.
At ss_cold the sampling spread on the extraction is 0.092 ns (0.090 ns on the schematic).

After the opamps' M2 and the bias replica changed (commit dae3a13), the benches that hold the opamps were run
again at the three crossings on the extraction with the fingers joined, settle and loopgain on commit 96f13c6
(whose circuit is that of dae3a13), startup with its 2 ns largest step (``signoff sim ... --at``). The
sampling bench holds no opamp and was not run again.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench (limit)
     - ss, 1.26 V, -40 C
     - ff, 1.14 V, 105 C
     - tt, 1.14 V, 105 C
   * - settle (0.5 mV)
     - 0.0005 mV
     - 0.0048 mV
     - 0.0112 mV
   * - startup (2000 ns)
     - 1400 ns
     - not settled
     - 1351 ns
   * - loopgain, stage 1 / stage 2 / common mode (60 deg)
     - 88.3 / 90.1 / 95.2
     - 84.4 / 86.9 / 102.6
     - 86.4 / 88.6 / 98.5

At ff, 1.14 V and 105 C stage 2 stays at 0.5868 V, 13.2 mV low, because the wider M4 replica moved both
stages down by about 3 mV; the case stands in ``signoff/pending``. At ss, 1.26 V and -40 C the start-up bench
had first stopped with "timestep too small" at node refp 0.41 us into the run, with a 5 ns largest step;
``doc/design_failures.rst`` gives the cause, and the bench now runs to the end there.

The miss at ff, 1.14 V and 105 C was in the reading, not in the circuit. The start-up post read each common
mode 1 ns before the mid-swing fall of the phase that ends the amplification. At that crossing the early
phase P1E, which leads P1, had already begun to fall 85 ps earlier and kicked stage 2's outputs, so the read
value of 0.5868 V lay on the kick. The back end holds the residue as BCLK starts to fall, 5 ps ahead of P1E,
and there stage 2 sits at 0.5980 V. The bench now reads stage 1 where P2E starts to fall and stage 2 where
BCLK does, the instants at which stage 2 and the back end hold them. Run again with the present circuit
(``signoff sim`` of the startup bench, stage 1 extracted), both crossings that had missed now settle:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - startup (2000 ns)
     - ff, 1.14 V, 105 C
     - tt, 1.14 V, 105 C
   * - start-up time, stage 1 / stage 2
     - 1400 / 1350 ns
     - 1300 / 1350 ns
   * - common mode at the end, stage 1 / stage 2
     - 0.6003 / 0.5980 V
     - 0.5977 / 0.5965 V


The same two runs on commit 430f01e, after the input switches were redrawn and the calibration hold switches
widened, gave the same start-up times: 1400 / 1350 ns at ff, 1.14 V and 105 C and 1300 / 1350 ns at tt,
1.14 V and 105 C.
