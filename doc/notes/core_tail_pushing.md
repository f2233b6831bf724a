# Tail near triode at the slow corners

Lifting the tank common mode (see `varactor_fold_at_top.md`) costs the tail its headroom. With
the contract's tail finger (sg13_lv_pmos 5/0.5 um at 50 uA, 110 fingers) the tail's VDS at the
operating point is 0.30 V at ss_hot and 0.23 V at ss_cold, below its saturation voltage of
0.35 V and 0.26 V. The core current then moves by 2.2 mA/V with VDD at ss_hot, and through the
66 Ohm level shift and the varactors the frequency moves by -27.6 MHz/V at COARSE 8 (scratch core
transients, VDD 1.09 and 1.19 V, VCTRL held at 0.29 V, 2026-12-19). At tt it is -9.5 MHz/V and at
ff_cold -8.4 MHz/V.

A finger of 20/1 um at 25 uA (220 fingers) has a saturation voltage near 0.22 V at ss_hot and
a lower output conductance. With a bench stand-in for the bias that mirrors it, the same runs
gave -7.2 MHz/V at ss_hot and -5.3 MHz/V at tt. A finger of 10/0.5 um at 25 uA gave -15.0 and
-9.6 MHz/V.

The tail and the VBT diode in dco_bias moved together to the 20/1 um finger at 25 uA (220 fingers
in the core, two in the diode). Pushing now reads 7.8 MHz/V at tt and 8.7 MHz/V at ss_hot, and
psrr at ss_hot rose from 36.0 to 39.0 dB (`signoff sim ... psrr pushing startup --corner
ss_hot,tt`, 2026-12-20).
