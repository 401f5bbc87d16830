OTA DC gain
===========

Both opamps are two-stage, fully differential designs with pseudo-cascode
compensation. A PMOS input pair with a PMOS tail drives NMOS loads made of a
cascode device (M1) over a second device (M2), with both gates on VBN. The
compensation capacitor runs from each output to the M1/M2 node of its own side.
The second stage is an NMOS common source with PMOS loads on VCMFB. The OTA2
cell is OTA1 at half width, half current and half Cc, so both run at the same
current densities and share one bias cell.

.. list-table:: Device sizes of sacora_ota1 (OTA2 halves every W and Cc)
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current (tt)
   * - MTAIL
     - 160 / 0.5
     - 16
     - 155 uA
   * - MINP, MINN
     - 120 / 1.5
     - 12
     - 78 uA each
   * - M1P, M1N
     - 64 / 1
     - 8
     - 78 uA each
   * - M2P, M2N
     - 6 / 1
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

The first-stage output level is set by the first-stage common-mode loop to
VA0, a diode copy of M3 at its own current density. VBP0 comes from a copy of
M3 on VA0 feeding a diode copy of M4, so the output common mode follows the
actual second-stage current rather than a mirrored one. The M4 copy is drawn
6 % wide because its M3 partner sees a higher drain voltage than M3 does.

VCMI is generated as VDD minus 0.25 V minus the gate-source voltage of a copy of
the input pair, so the tail keeps about 0.25 V at every corner and the input
devices get the rest. VCMI therefore moves with the process, from 0.31 V at
ss_cold to 0.59 V at ff_hot (0.43 V at tt).

Gain against output level
-------------------------

The gain is taken from the schematic netlists with benches/ota_gain.sp. Each
OTA runs open loop with its own bias cell and CMFB cell, and the CMFB control
nodes are held at their switched-capacitor steady state through 1 GH. The
differential input is swept and the gain is the slope of the differential
output, read at 0 V and at plus and minus 0.5 V differential (0.35 V to 0.85 V
per side). The droop is the drop from the centre value to the lower of the two
ends.

The results below were made with::

   make ota-gain

which runs ``signoff sim signoff/sacora.toml ota_gain --corner C -j 1`` for C
in tt, ss_cold, ss_hot and ff_hot and keeps the output in build/records.

.. list-table:: DC gain of both opamps (schematic)
   :header-rows: 1

   * - Corner
     - OTA1 gain (dB)
     - OTA1 droop (dB)
     - OTA2 gain (dB)
     - OTA2 droop (dB)
     - Output common mode (V)
   * - tt
     - 66.4
     - 1.31
     - 66.4
     - 1.31
     - 0.604
   * - ss_cold
     - 65.1
     - 1.49
     - 65.1
     - 1.49
     - 0.599
   * - ss_hot
     - 61.8
     - 2.59
     - 61.8
     - 2.59
     - 0.598
   * - ff_hot
     - 63.5
     - 1.75
     - 63.5
     - 1.75
     - 0.608

Every corner meets the 3 dB droop limit. None meets the 70 dB gain target, and
ss_hot is the worst at 61.8 dB. The gain is limited by the output resistance of
the short NMOS devices in this process (gm/gds near 30 at L = 1 um), which caps
the second stage near 27 dB, while the first stage reaches 35 to 40 dB. The
two ends of the swing give the same gain because the circuit is symmetric.

Loop gain
---------

benches/loopgain.sp breaks every loop of both stages in its amplify phase. The
differential loop is broken at the opamp gates with the real Cs, Cf and switch
devices, the next-stage sampling network and two comparators as load, and 50 fF
of wiring per side. Each common-mode loop is broken at its control node (VCMFB
or VBN). The bench's post step, ``python3 -m sacora.stability``, reads the loop
gains that the deck writes into its run folder.

.. list-table:: Loop gain (schematic)
   :header-rows: 1

   * - Corner
     - pm_stage1_deg
     - pm_stage2_deg
     - pm_cm_deg
     - Stage-1 crossover (MHz)
   * - tt
     - 80.5
     - 79.2
     - 112.0
     - 77.3
   * - ss_cold
     - 83.7
     - 82.8
     - 110.4
     - 76.5
   * - ss_hot
     - 83.5
     - 82.1
     - 113.5
     - 58.8
   * - ff_hot
     - 75.3
     - 73.7
     - 109.1
     - 78.0

These margins are with Cc = 1.0 pF (0.5 pF in OTA2), from the whole CI run of ``signoff run
signoff/sacora.toml``. With the first
choice of 1.2 pF the margins were 82 to 88 degrees, but the residue settled with a 6.6 ns time
constant and missed 0.5 mV at 40 ns. With 0.6 pF it settled fully but kept only 58 degrees at tt
and 49 degrees at ff_hot.

The worst common-mode margin is always the first-stage loop. In the amplify
phase the summing nodes float, so the output common mode returns to the input
pair through Cf and moves the tail current. With VBN held, that path closes a
positive loop, so the first-stage loop measured alone starts between -7 and -31
instead of a large positive value. Both loops closed together are stable, and the margin
printed for this loop is the angle from -1 at its crossover. The start-up bench
is the check on this behaviour.

Notes
-----

* The figures come from the schematic with junction areas computed by the
  device models. No wiring load is included in the gain bench.
* The output common mode is the value with the CMFB references from the bias
  cell and no charge injection, so it shows the replica accuracy alone.
