# VBV crept into its final value through the filter

The output filter (538k and 43 pF, corner 7 kHz) would take ten time constants to settle to 1%
from zero. A comparator across the filter resistor first closed a bypass switch until VBV
passed 98% of the regulator output. The varactor gates behind their 200k, with their 28 pF
coupling capacitors, then pulled VBV down after every release. The comparator chattered, and the
last 1% took about 70 us with an effective time constant of 55 us (scratch transient, tt,
2026-12-20). A threshold closer to the regulator output would sit inside the drop that the
varactors' gate leakage makes across 538k at ff and 105 C, about 7 mV, and keep the filter
bypassed for good.

A timer now holds the switch closed. A small mirrored current (about 0.1 uA) charges 8 pF, and
the switch opens for good once the timer passes ref, 37 to 70 us after the supply ramp. A first
version opened after 30 us, while the gates were still charging, and VBV then dropped by up to
40 mV. At the current length the gates have settled and no step is visible at the release.
