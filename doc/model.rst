Real-number model
=================

The model describes both stages and the back-end quantizer in real-number SystemVerilog
(``model/sacora_stage_model.sv`` for one stage, ``model/sacora_model.sv`` for the chain). It drives
``rtl/sacora_cal.sv`` as it is, so the model bench calibrates the model with the same logic that
calibrates the transistors in convert. Its parameters come from block simulations on transistors at the
corner being judged, with stage 1 simulated from its extracted layout, and nothing is carried from one
corner or bench to another.

Equations
---------

Each stage samples, decides and amplifies as the front end does. Stage 1 takes the input as CLK falls,
stage 2 takes stage 1's residue as CLK rises, and the back end takes stage 2's residue as CLK falls
again, so D1 leads B by one cycle and D2 by half a cycle.

The sample of stage 1 is

.. math::

   v_s = v_{inp}(t_s - \tau(v_{inp})) - v_{inn}(t_s - \tau(v_{inn})) + n_s

where tau(v) is the tracking delay of the stage-1 sampling network at the level of each input pin, taken
from the rising or the falling column of its table by the sign of that pin's slope, and n_s is the sampled
kT/C noise with variance 2kT/(Cs + Cf). The value a delay earlier is taken from the input's level and slope
at the sampling instant. Stage 2 samples stage 1's held residue plus its own kT/C noise, with no delay.
With CALHOLD high, stage 1 samples zero.

The comparators see the sample without its noise. The decision is +1 above vth_high, -1 below vth_low and
0 between, unless the logic forces it. The static residue r_s then solves

.. math::

   r_s + c_2 r_s^2 + c_3 r_s^3 = G (v_s + v_{os}) - D V_{dac}

and the residue at the instant where the next stage holds it is

.. math::

   r = r_s (1 - e^{-t_a/\tau_{cl}}) + n_a

where n_a is the amplify phase's noise, integrated by ``.noise`` at the stage's differential output and
added there, not at the input (the review's case 17). The back end gives
B = floor(r2 * 4096 / 1.25 V + 2048), clipped to 0 and 4095.

Noise is drawn from seeded generators (seed 1 for stage 1, another stream for stage 2), so every run
repeats. Every noise figure is an estimate: ngspice has no periodic noise analysis, and the amplify phase's
noise is that of a static circuit in the amplify configuration.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Source
   * - G, V_dac, v_os of each stage
     - ``benches/transfer.sp``: stage 1 (extracted), stage 2, the stage-3 load and the clock generator
       at six DC inputs with forced decisions, each residue read where the next stage or the back end
       holds it. A least-squares fit of the six points, after the curve term below is moved to the left.
   * - c2, c3
     - ``benches/ota_curve.sp``: each opamp's input against output level, fitted as
       c1 vod + c2 vod^2 + c3 vod^3 over +-0.5 V. The stage's terms are the opamp's c2 and c3 over the
       feedback factor, which is the loop's low-frequency gain (``benches/noise.sp``) times c1.
   * - tau_cl, t_a
     - tau_cl = 1/(2 pi f_c) from the crossover of the differential loop (``benches/noise.sp``, cut as in
       the loop-gain deck). t_a is the time from the stage's sampling instant to the instant the next
       stage holds its residue in the transfer run. The transfer was read at the real phase length, so G
       and V_dac are divided by (1 - exp(-t_a/tau_cl)), which moves them by less than 1e-6.
   * - noise of each amplify phase
     - ``benches/noise.sp``: ``.noise`` at each stage's differential output from 1 kHz to 10 GHz.
   * - Cs + Cf per side
     - 1 pF (stage 1) and 0.5 pF (stage 2), the drawn unit capacitors.
   * - vth_high, vth_low
     - ``benches/comparators.sp``: the comparator pairs of both stages as each stage wires them, found by
       the threshold bench's successive search to about 3 mV.
   * - tau(v)
     - ``benches/sampling.sp``: stage 1's sampling network with its switches and the 50 ohm source at
       0.36, 0.48, 0.60, 0.72 and 0.84 V on both slopes.

Each deck is a bench of its own in ``signoff/sacora.toml`` and was run alone with ``signoff sim`` at all
four corners, with no fallback to a transient operating point in any log. The model bench (``sacora/model.py``) runs them in its run
folder, writes the parameters to ``model.params`` there and stops with an error when a deck fails.

Before the bench was built we tried the equations on the residues of the convert run at tt (commit
5691d9c, ``signoff sim signoff/sacora.toml convert --corner tt``). A straight line per decision left at
most 21 uV (stage 1) and 42 uV (stage 2) between the fit and the 128 residues, and a cubic term brought
both under 7 uV, so three parameters and a small curve describe each stage.

Model bench
-----------

The model bench calibrates at avg = 6 with the model's noise on and then converts a coherent sine of 2039
cycles in 4096 samples (4.978 MHz at 10 MS/s) at -0.5 dBFS. It prints sndr_db from the 10-bit DOUT, with
snr_db, sfdr_db and enob, the weights and every parameter. The spectrum leaves out DC, and snr_db leaves
out the harmonics 2 to 9 folded into the first Nyquist zone. The bench drives the sine in the record mode
described under Long records, which gives the same codes as a sine updated every 0.25 ns (59.3376 dB at tt
both ways) and takes the Icarus run from about 7.5 s to 0.6 s of CPU.

convert runs the stage transfer, the opamp curve and the noise deck (for the loops) at its corner before
the transistor ramp. After the ramp the model, with its noise off, comparators at +-Vref/4 and no tracking
delay (each ramp point is held still), converts the same 128 inputs with its MDACs taking the transistors'
D1 and D2 of each sample. model_match_mv is the largest difference between the model's and the
transistors' stage-2 residue, and decision_mismatches counts the samples where the model's own comparators
would have decided otherwise.

Results
-------

From the whole run of ``signoff run signoff/sacora.toml`` that ``.ci/run`` started in a clean clone of commit
8006e37. The parameters come from transistor simulations with stage 1 extracted, and the SNDR figures from
the model with them.

.. list-table:: Model bench and convert's model, clean-clone run of commit 8006e37
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sndr_db
     - 59.3
     - 58.1
     - 58.9
     - 58.7
   * - snr_db
     - 59.5
     - 59.7
     - 59.2
     - 58.7
   * - sfdr_db
     - 75.0
     - 63.3
     - 70.8
     - 81.5
   * - enob
     - 9.56
     - 9.35
     - 9.49
     - 9.46
   * - W1, W2 after calibration (codes)
     - 3262.1, 1634.8
     - 3260.2, 1634.4
     - 3253.4, 1632.7
     - 3258.6, 1633.8
   * - G1, G2
     - 1.99631, 1.99510
     - 1.99570, 1.99472
     - 1.99416, 1.99301
     - 1.99560, 1.99405
   * - Vdac1, Vdac2 (mV)
     - 499.10, 498.80
     - 498.93, 498.70
     - 498.53, 498.28
     - 498.90, 498.54
   * - vos1, vos2 (uV)
     - 0.5, -2.4
     - -4.9, -1.9
     - -14.3, -3.6
     - 8.4, -0.5
   * - c3 of stage 1, 2 (1/V^2)
     - 5.53e-04, 6.31e-04
     - 6.66e-04, 7.50e-04
     - 1.41e-03, 1.55e-03
     - 7.58e-04, 8.74e-04
   * - tau_cl of stage 1, 2 (ns)
     - 3.29, 3.12
     - 3.16, 3.04
     - 4.11, 3.91
     - 3.41, 3.20
   * - Amplify noise at stage 1, 2 output (V^2, estimate)
     - 9.20e-08, 1.95e-07
     - 7.41e-08, 1.66e-07
     - 1.09e-07, 2.35e-07
     - 1.31e-07, 2.78e-07
   * - Stage-1 thresholds (mV)
     - +123.6, -123.6
     - +123.6, -123.6
     - +126.6, -126.6
     - +123.5, -123.5
   * - Stage-2 thresholds (mV)
     - +126.5, -126.5
     - +126.6, -126.6
     - +126.6, -126.6
     - +126.5, -126.5
   * - Tracking delay, least to most (ps)
     - 129 to 158
     - 139 to 232
     - 146 to 208
     - 115 to 138
   * - model_match_mv (convert)
     - 0.078
     - 0.126
     - 0.134
     - 0.136
   * - decision_mismatches (convert)
     - 0
     - 0
     - 0
     - 0

SNDR meets the specification's 57 dB at every corner, and the stretch row's 59 dB only at tt. At ss_cold the
tracking delay's spread (0.092 ns) sets the SFDR at 63 dB and costs about 1.6 dB of SNDR. At ff_hot the opamps'
noise is highest and gives the lowest SNR. The model's stage-2 residue lies within 0.14 mV of the transistors' at every corner,
against 1.5 mV.

Long records
------------

The records that are too long for CI run on the model by hand, through make targets in ``mk/records.mk``.
Each corner's parameters come from the model bench's own block simulations at that corner
(``signoff sim signoff/sacora.toml model --corner C -j 1``, whose ``model.params`` is copied from the run
folder), and each record then calibrates at avg = 6 with seed 1 before it converts.

The long records use the bench's record mode. It drives the input only at the two updates ahead of each
falling edge, where stage 1 takes its level and slope, so it gives the sine mode's codes exactly (a test
compares the two on a 4096-point record with noise and tracking delay) in under a tenth of its CPU time.
It also lets the sine rise up to 1 dB above full scale, which a code-density record needs.

Code density
~~~~~~~~~~~~

``make model-linearity`` converts 2^20 (1,048,576) samples of a coherent sine of 1031 cycles (9.8 kHz)
at +0.3 dBFS, once with the model's noise on and once with it off. The sine overranges both end codes, and
the transition into code k is taken as -cos(pi H_k / N), where H_k counts the samples below code k.
DNL covers codes 1 to 1022, and INL is the distance of each transition from the line through the first
and the last. A code near mid-scale collects about 630 hits, so even independent hits would place a code
width within 0.04 LSB (one standard deviation). The low frequency keeps the tracking delay out, so these
are static figures. ``linearity.txt`` in each record's folder lists the hits, DNL and INL of every code.

.. list-table:: Code density on the model, ``make -j2 model-records`` at commit 38cd156
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - DNL, max and min (LSB), noise on
     - +0.102, -0.103
     - +0.092, -0.105
     - +0.075, -0.124
     - +0.136, -0.114
   * - INL, max and min (LSB), noise on
     - +0.116, -0.102
     - +0.116, -0.091
     - +0.139, -0.129
     - +0.125, -0.100
   * - DNL, max and min (LSB), noise off
     - +0.081, -0.065
     - +0.099, -0.065
     - +0.088, -0.065
     - +0.056, -0.064
   * - INL, max and min (LSB), noise off
     - +0.081, -0.065
     - +0.064, -0.051
     - +0.092, -0.090
     - +0.062, -0.045
   * - Missing codes, noise on and off
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Fewest hits of codes 1 to 1022, noise on
     - 570
     - 568
     - 557
     - 568
   * - W1, W2 (codes), noise on
     - 3262.12, 1634.75
     - 3260.19, 1634.38
     - 3253.44, 1632.69
     - 3258.62, 1633.81
   * - W1, W2 (codes), noise off
     - 3262.0, 1634.5
     - 3260.0, 1633.5
     - 3253.0, 1632.0
     - 3259.0, 1633.5
   * - CPU seconds (user + sys), noise on and off
     - 118, 78
     - 119, 90
     - 116, 90
     - 122, 77

An output code spans 12.8 back-end codes, so a fifth of the codes are 12 wide, which gives the DNL of
-0.0625 LSB seen at every corner with the noise off. The largest DNL lies at the stage-1 transitions
(near codes 385 and 639) at tt and ss_hot, and at stage-2 transitions (near codes 193 and 833) at ss_cold.
With the noise off the calibration is not dithered, so its weights fall on half back-end codes and these
peaks move from corner to corner. With the noise on, W1 lies 0.7 to 2.3 back-end codes (0.02 to 0.07 %)
below G2 Vdac1 times 4096/1.25 V from the corner's parameters, and the hits of a code scatter by about
0.02 LSB. No record shows a missing code.

Spectra
~~~~~~~

``make model-spectra`` converts 65536 points at -0.5 dBFS with the noise on, at 4.978 MHz (bin 32623) and
at 1.000 MHz (bin 6553). The figures are taken as in the model bench.

.. list-table:: 65536-point spectra on the model, ``make -j2 model-records`` at commit 38cd156
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sndr_db at 4.978 MHz
     - 59.27
     - 58.06
     - 58.77
     - 58.73
   * - snr_db at 4.978 MHz
     - 59.42
     - 59.71
     - 59.07
     - 58.75
   * - sfdr_db at 4.978 MHz
     - 74.2
     - 63.4
     - 70.7
     - 82.8
   * - enob at 4.978 MHz
     - 9.55
     - 9.35
     - 9.47
     - 9.46
   * - sndr_db at 1.000 MHz
     - 59.39
     - 59.61
     - 59.01
     - 58.74
   * - snr_db at 1.000 MHz
     - 59.41
     - 59.72
     - 59.05
     - 58.76
   * - sfdr_db at 1.000 MHz
     - 85.6
     - 76.5
     - 81.4
     - 86.8
   * - enob at 1.000 MHz
     - 9.57
     - 9.61
     - 9.51
     - 9.47
   * - CPU seconds (user + sys), 4.978 and 1.000 MHz
     - 7.6, 8.6
     - 7.4, 8.0
     - 7.9, 9.0
     - 7.2, 7.0

The 65536-point SNDR near Nyquist lies within 0.12 dB of the model bench's 4096-point figure at every
corner, and every figure meets the specification's 57 dB. At ss_cold the SFDR rises by 13 dB from 4.978 to
1.000 MHz, close to the 14 dB that an error in proportion to the input's slope would give, so the tracking
delay sets it at both frequencies.

These figures come from the model with parameters from transistor simulations, stage 1 extracted, and its
noise is an estimate. ``make -j2 model-records`` made both tables in one run of 10.2 minutes on two cores,
1205 CPU seconds (user + sys), of which the model bench printed 69 to 81 s a corner.

Planted fault
-------------

``tests/faults/cmp2_reference_swapped.patch`` wires stage 2's low comparator with the high comparator's
reference order. The comparator deck then finds both stage-2 trip points near +125 mV, and the model
converts the sine at 36.7 dB SNDR at tt (``signoff sim signoff/sacora.toml model --corner tt`` on a patched
copy), against the 57 dB of the specification. signoff's fault check reruns the project's own sndr_tt row,
the same figure at tt, with the patch. The clean-clone run of commit a60fd81, which still reran the sndr row,
gave 36.7 to 37.3 dB at all four corners.
