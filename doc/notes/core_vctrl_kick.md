# VCTRL was pulled down by the start-up of the core

With VCTRL fed from 0.29 V through 20 kOhm, the start-up of the core pulled VCTRL down to 0.22 V,
and it had only come back to 0.24 V at 60 ns (scratch core transient, tt, COARSE 15,
2026-12-19). The varactors couple the drop of the tank common mode straight into VCTRL, and the
20 kOhm recovers it with a time constant of several hundred ns. The envelope settles long before
that, so the 0.2% envelope test does not catch it, and the frequency read 7 MHz low and was still
moving.

The frequency benches hold VCTRL through 100 Ohm instead. No DC current flows into the
varactors, so the steady state is the same, and VCTRL is back within 0.3 mV by 20 ns. With
1 kOhm it was still 1.5 mV low at 35 ns. The startup and buffer benches keep 20 kOhm, because
there the start-up itself is the subject and the frequency is only reported.
