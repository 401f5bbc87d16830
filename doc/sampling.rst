Stage-1 sampling network
========================

While stage 1 tracks, each capacitor's bottom plate lags the input by the delay of the 50 ohm source, the
complementary input switch and the 0.5 pF capacitor. Near Nyquist a delay that changes with the input
level becomes third-order distortion, and the slow ramp of the convert bench cannot see it. We budget
0.1 ns for the spread of that delay over the input range at every corner (0.13 ns would still give 57 dB).

The record holds stage 1's MDAC in its tracking phase with every DAC select off, drives a full-scale
triangle through 50 ohm per side (0.35 to 0.85 V per side at 5 mV/ns), and measures the delay from the
source to the bottom plate at 0.36, 0.48, 0.60, 0.72 and 0.84 V, rising and falling. It runs on the
schematic with ``make sampling`` (``signoff sim signoff/sacora.toml sampling --corner C`` for each corner).

Results
-------

Input switches of 20 um NMOS and 60 um PMOS at L = 0.3 um per capacitor:

========= ============ ============ =============== ========
Corner    Least (ns)   Most (ns)    Spread (ns)     Budget
========= ============ ============ =============== ========
tt        0.120        0.215        0.095           met
ss_cold   0.135        0.366        0.231           missed
ss_hot    0.166        0.292        0.126           missed
ff_hot    0.121        0.168        0.047           met
========= ============ ============ =============== ========

The delay peaks near mid-rail, where both devices of the pair are weak, and more so at ss_cold, where the
sum of the two thresholds with body effect comes close to the supply.

Attempts
--------

Three sizings were simulated with the same record:

- 10/20 um: 0.203 ns at tt. The delay rose steadily toward the top of the range, where the NMOS fades.
- 10/40 um: 0.107 ns at tt and 0.347 ns at ss_cold.
- 20/60 um, kept: the table above.

Widening further buys little, because the 50 ohm source already sets 0.05 ns and the remaining spread
at ss_cold needs about three times the width again, with its gate load and charge injection. A switch
whose gate follows the input (bootstrapped) removes the level dependence and is the fix we expect to need
at ss_cold and ss_hot. The SNDR row, which the model will judge with this delay, is pending.
