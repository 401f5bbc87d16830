Stage-1 sampling network
========================

While stage 1 tracks, each capacitor's bottom plate lags the input by the delay of the 50 ohm source, the
complementary input switch and the 0.5 pF capacitor. Near Nyquist a delay that changes with the input
level becomes third-order distortion, and the slow ramp of the convert bench cannot see it. We budget
0.1 ns for the spread of that delay over the input range at every corner (0.13 ns would still give 57 dB).

Each capacitor has its own switch pair, an sg13_lv NMOS of 26 um at L = 0.3 um and an sg13_lv PMOS of
78 um at L = 0.2 um, driven by the existing sg13g2_inv_8 pair. Two choices set the figure:

- The PMOS wells are tied to VCM instead of VDD. Near mid-rail, where both devices are weak, this removes
  the PMOS body effect and halves the switch resistance's variation at ss_cold (103 to 231 ohm over 0.36 to
  0.84 V instead of 103 to 367 ohm for the old 20/60 um pair, DC sweep at ss, 1.14 V, -40 C). With a
  full-scale input the source junction is forward biased by at most 0.25 V. At ss_hot and ff_hot that
  leaks about 6 nA per device into VCM, which the DAC switch or the input source carries with a few
  microvolts of drop. Tying the well to the input instead would leak 0.5 uA at 105 C, because the DAC
  drives the bottom plate up to 0.5 V away from the input during the amplify phase.
- The PMOS uses L = 0.2 um. With its body on VCM, its threshold no longer gains from the halo at 0.3 um,
  and the shorter channel lowers both its resistance and its transit time at low overdrive. The channel
  transit time does not shrink with width, which is why widening alone ran out of effect.

The record holds stage 1's MDAC in its tracking phase with every DAC select off and drives each side
through 50 ohm. The operating point holds the input at 0.40 V per side. The input then falls to 0.35 V in
10 ns, rises to 0.85 V and falls back, at 5 mV/ns, and the record measures the delay from the source to
the bottom plate at 0.36, 0.48, 0.60, 0.72 and 0.84 V on the rise and on the fall. The 10 ns of falling
input before the rise are there because the levels at both ends lie only 2 ns after a turn. From an input
at rest at 0.35 V, the delay at 0.36 V came out 2.7 ps longer.

``python3 -m sacora.sampling`` prints the ten delays in seconds (``tau_rise_s_0`` to ``tau_rise_s_4`` and
``tau_fall_s_0`` to ``tau_fall_s_4``, from 0.36 to 0.84 V), then ``tau_min_ns``, ``tau_max_ns`` and
``tau_spread_ns``. The real-number model takes the ten delays as its tracking-delay table, through
``sacora.sampling.delays`` on the run folder.

The record simulates 210 ns at a largest step of 1 ns and costs 6 to 8 s of CPU a corner. The earlier
record ran a 400 ns triangle at a 0.02 ns step, for about 95 s at ss_cold, and read only its last 200 ns.
We compared the settings at tt and ss_cold against that run (extracted layout):

================================== ============= ==================================================
Setting                            Time points   Largest change of the ten delays (ps)
================================== ============= ==================================================
5 mV/ns, 0.5 ns step               434           0.5
5 mV/ns, 1 ns step (kept)          224           0.13 at tt, 0.06 at ss_cold
5 mV/ns, 2 ns step                 119           3.1, at 0.36 V rising and 0.84 V falling
7.8 mV/ns, 1 ns step               152           8.7, at the same two levels
10 mV/ns, 1 ns step                124           26.5, at the same two levels
================================== ============= ==================================================

At the faster slopes the three middle levels stayed within 0.5 ps, but 10 mV after a turn the lag had not
settled, so the slope stays at 5 mV/ns.

Results
-------

From the extracted layout of the stage-1 MDAC, as the model bench ran the deck at each corner in the
clean-clone run of commit a60fd81. ``signoff sim signoff/sacora.toml sampling --corner C -j 1`` runs the same
deck alone.

========= ============ ============ =============== ========
Corner    Least (ns)   Most (ns)    Spread (ns)     Budget
========= ============ ============ =============== ========
tt        0.134        0.164        0.030           met
ss_cold   0.144        0.241        0.096           met
ss_hot    0.152        0.216        0.064           met
ff_hot    0.119        0.143        0.024           met
========= ============ ============ =============== ========

The ten delays of the same runs, in ps:

=========== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Corner      Rising                                  Falling
----------- --------------------------------------- ---------------------------------------
..          0.36 V  0.48 V  0.60 V  0.72 V  0.84 V  0.36 V  0.48 V  0.60 V  0.72 V  0.84 V
=========== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
tt          136.5   161.2   164.1   155.7   139.5   142.0   161.3   164.0   155.5   134.3
ss_cold     150.3   209.7   240.8   183.6   149.8   156.4   210.7   240.5   183.0   144.4
ss_hot      180.6   216.2   210.4   185.9   160.7   189.8   216.2   210.0   185.1   152.2
ff_hot      134.0   143.3   139.8   135.2   130.6   138.1   140.2   136.1   130.8   119.5
=========== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

The crossed corners below were not rerun with this record. They come from the schematic and the earlier
400 ns record, ``signoff sim signoff/sacora.toml sampling --corner C --at ...``:

=================================== ============ ============ =============== ========
Corner                              Least (ns)   Most (ns)    Spread (ns)     Budget
=================================== ============ ============ =============== ========
ss, 1.26 V, -40 C (ss_cold, --at)   0.112        0.167        0.055           met
ff, 1.14 V, 105 C (ff_hot, --at)    0.106        0.140        0.034           met
tt, 1.14 V, 105 C (tt, --at)        0.119        0.161        0.042           met
=================================== ============ ============ =============== ========

The delay still peaks near mid-rail, most at ss_cold, where the sum of the two thresholds comes close to
the supply. The remaining margin there is 4 %. Of each delay, 4 to 9 ps come from the junction capacitance
that the calibration hold switches, as wide as the DAC's VCM pair, add to the bottom plates.

Attempts
--------

Every sizing below was simulated on the schematic with the earlier 400 ns record at ss_cold, the worst
corner. The first three kept the PMOS wells on VDD and both devices at L = 0.3 um:

================================= ============ ===========================================
Sizing per capacitor              Spread (ns)  Note
================================= ============ ===========================================
10/20 um                          0.203 (tt)   delay rose toward the top of the range
10/40 um                          0.347        0.107 ns at tt
20/60 um                          0.231        0.126 ns at ss_hot, 0.095 ns at tt
20/60 um, PMOS well on VCM        0.135
26/78 um, PMOS well on VCM        0.119
34/102 um, PMOS well on VCM       0.111        gate load up by 70 % for 0.008 ns
26/104 um, PMOS well on VCM       0.108        low levels slower, from the PMOS capacitance
26/78 um, PMOS at L = 0.2 um      0.090        kept
30/60 um, PMOS at L = 0.2 um      0.105
26/78 um, both at L = 0.25/0.2 um 0.099
32/78 um, PMOS at L = 0.2 um      0.090        no gain for the wider NMOS
================================= ============ ===========================================

The four kept pairs have 31 um² of NMOS and 62 um² of PMOS gate (7.8 and 15.6 um² per capacitor) against
24 and 72 um² before, so
the charge injection and the drivers' load are about as they were. The bottom-plate switches open after
the top plate, so their injection stays out of the sampled charge to first order.
