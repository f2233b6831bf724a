# Timer and comparator kicked the reference

The timer's current source and the comparator's load first took their gate from the mirror
gate line. As the timer crossed ref, the comparator load went from triode into saturation and
its gate-channel capacitance moved the mirror gate by about 1 mV. ref rose by 11 mV, and VBV
rose by 5.7 mV just before the switch opened (scratch transient, tt, 2026-12-20).

Both now hang on their own diode line (pbias), fed from the NMOS bias line, so only the mirror
units and the core amplifier touch the mirror gate.
