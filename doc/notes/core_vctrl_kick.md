# VCTRL was pulled down by the start-up of the core

With VCTRL fed from 0.29 V through 20 kOhm, the start-up of the core pulled VCTRL down to 0.22 V,
and it had only come back to 0.24 V at 60 ns (scratch core transient, tt, COARSE 15,
2026-12-19). The varactors couple the drop of the tank common mode straight into VCTRL, and the
20 kOhm recovers it with a time constant of several hundred ns. The envelope settles long before
that, so the 0.2% envelope test does not catch it, and the frequency read 7 MHz low and was still
moving.

The frequency benches then held VCTRL through 100 Ohm alone, with no capacitor on it, although
in the top VCTRL is the biquad's output and carries its 69 pF output capacitor. At the tank's
frequencies VCTRL saw only the 100 Ohm and its 40 fF wire load. Pushing at tt read 0.19 MHz/V
(clean-clone CI run of cf8deef), where the loaded node reads 1.65 MHz/V, and the coarse code
nearest 1.8 GHz at ff_cold moved from 11 to 10 (clean-clone CI run of 31b0204).

The core transients now hold VCTRL through 100 Ohm with that capacitor on the node, as the
subcircuit biquad_output_load that the biquad itself instantiates, and a unit test requires it on
VCTRL in their deck. No DC current flows into the varactors, so the steady state is the same.
The two recover the drop with a time constant of about 8 ns, and VCTRL's mean over the 20 ns
window of a 35 ns run lies 0.44 to 0.93 mV below its source over the four corners (pushing and
fine_gain in the same run). Each core transient prints that mean. With 1 kOhm and no capacitor
VCTRL was still 1.5 mV low at 35 ns.
