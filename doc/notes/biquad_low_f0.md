# Biquad f0 came out at 1 MHz

The first biquad cells ran 40 uA of tail current each, sized for 0.6 mS from the weak-inversion
gm/Id of about 23. The input pair sat at gm/Id 17 instead (0.35 mS), and the filter's -3 dB
point fell near 0.85 MHz. The step from level 31 to 33 peaked 700 ns after the edge and took
930 ns to settle to 1% (signoff sim biquad, tt, 2026-12-19).

Doubling the tail to 80 uA a cell, with the input pair and mirror widened to keep VSG and VDS
sat where they were, gave 0.69 mS and f0 near 2.1 MHz. The same bench then read 5.2% overshoot
and 458 ns settling at tt (2026-12-20).
