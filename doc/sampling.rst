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

The record holds stage 1's MDAC in its tracking phase with every DAC select off, drives a full-scale
triangle through 50 ohm per side (0.35 to 0.85 V per side at 5 mV/ns), and measures the delay from the
source to the bottom plate at 0.36, 0.48, 0.60, 0.72 and 0.84 V, rising and falling. It runs on the
schematic with ``make sampling`` (``signoff sim signoff/sacora.toml sampling --corner C`` for each corner,
then the three crossed corners below).
A run costs about 95 s of CPU at ss_cold.

Results
-------

From the schematic, ``make sampling`` (one run per corner):

========= ============ ============ =============== ========
Corner    Least (ns)   Most (ns)    Spread (ns)     Budget
========= ============ ============ =============== ========
tt        0.116        0.149        0.033           met
ss_cold   0.126        0.217        0.090           met
ss_hot    0.133        0.194        0.061           met
ff_hot    0.107        0.130        0.023           met
========= ============ ============ =============== ========

Crossed corners, from the schematic, ``signoff sim signoff/sacora.toml sampling --corner C --at ...``:

=================================== ============ ============ =============== ========
Corner                              Least (ns)   Most (ns)    Spread (ns)     Budget
=================================== ============ ============ =============== ========
ss, 1.26 V, -40 C (ss_cold, --at)   0.112        0.167        0.055           met
ff, 1.14 V, 105 C (ff_hot, --at)    0.106        0.140        0.034           met
tt, 1.14 V, 105 C (tt, --at)        0.119        0.161        0.042           met
=================================== ============ ============ =============== ========

The delay still peaks near mid-rail, most at ss_cold, where the sum of the two thresholds comes close to
the supply. The remaining margin there is 10 %.

Attempts
--------

Every sizing below was simulated with the same record at ss_cold, the worst corner. The first three
kept the PMOS wells on VDD and both devices at L = 0.3 um:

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

The kept pair has 31 um² of NMOS and 62 um² of PMOS gate per capacitor against 24 and 72 um² before, so
the charge injection and the drivers' load are about as they were. The bottom-plate switches open after
the top plate, so their injection stays out of the sampled charge to first order.
