# Buffer tail without headroom

The buffer's gates are biased from VBG, which dco_bias delivers at 0.74 V at tt, 0.74 V at
ss_hot, 0.75 V at ss_cold and 0.67 V at ff_cold. A pair small enough for an output pole above
4 GHz (50 um) needs 0.54 to 0.65 V of VGS at 0.55 mA, so the tail's VDS is left barely at its
saturation voltage. The buffer bench prints a tail VDS minus VDSAT of 15, 23, 15 and 3 mV
(buffer bench, tt, ss_hot, ss_cold, ff_cold, 2026-12-19). The swing still passes (409 to 472 mV)
but the tail delivers 0.93 to 1.08 mA instead of 1.2 mA.

A wider pair lowers its VGS but loads the output. At 100 um the pole fell to 3.97 GHz at ss_hot
and 3.86 GHz at ss_cold (scratch AC runs of the buffer, 2026-12-19). With VBG at 0.9 V and a
50 um pair the headroom is 83 to 187 mV over the four corners and the pole 4.65 to 5.64 GHz in the
same runs. The pair stays in saturation because its drains sit near 0.95 V.

VBG was raised to 0.9 V in dco_bias (its rppd from 150k to 180k). The buffer bench now prints a
tail headroom of 129, 124, 130 and 110 mV, an output pole of 5.0, 4.7, 4.5 and 5.4 GHz and a
swing of 468, 498, 479 and 438 mV (buffer bench, tt, ss_hot, ss_cold, ff_cold, 2026-12-20).
