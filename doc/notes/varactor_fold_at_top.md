# Frequency fell at the top of the control range

The first core (pair 480 um, sources on VSS, varactor sized from the small-signal C-V) ran at
COARSE 8 at 1.762, 1.800 and 1.791 GHz for VCTRL 0.1, 0.29 and 0.5 V, and at COARSE 0 at 1.984,
2.035 and 1.948 GHz (scratch core transients, tt, 2026-12-19). The gain changed sign inside the
control range.

The small-signal C-V had been taken with the gate at the pair's static VGS (0.50 V). In
oscillation the tank's common mode was 0.38 to 0.40 V, because the average current of the
switching pair is fixed by the tail and its average VGS drops as the swing grows. With a swing
of 0.25 to 0.33 V a side the gate then spent part of each cycle below VGB = -0.14 V, where the
channel inverts and the capacitance rises steeply.

A 66 Ohm rppd from the common source to VSS, bypassed by 5 pF, lifts the common mode by 0.36 V.
The same runs then read 1.755, 1.798 and 1.819 GHz at COARSE 8, and the frequency rises up to
VCTRL 0.5 V at every corner, also at COARSE 0 (scratch core transients, 2026-12-19).
