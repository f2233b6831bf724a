# Mirror gate leakage offset the core amplifier

To cut mismatch, the mirror unit was enlarged from 8/16 um to 12/24 um. The 6900 um2 of thin
gate oxide on the mirror gate line then drew about 7 nA of gate tunnelling current at tt. That
current flows into the core amplifier's output, so a and b settled 0.7 mV apart at tt and
1.85 mV apart at ff, 1.14 V, 105 C, about 9 mV of VBV (scratch operating points, 2026-12-20).

The unit went back to 8/16 um, which halves the oxide and the leakage, and the loop takes its
compensation from a 16 pF cap_cmim on the mirror gate, which does not leak. a minus b is now
0.10 to 0.38 mV. The larger unit would have cut the mismatch sigma by an estimated 0.5 mV.
