# Varactor gates in short core transients

The varactor gates sit behind 28 pF and 200 kOhm, so in a 35 ns run they keep the charge of the
operating point. As the oscillation grows, the tank's common mode falls and the gates follow it,
and at tt their mean sat about 100 mV below VBV for the whole run. Every core transient now
starts its gates at VBV plus an offset with `.ic`, and VBV itself at its operating point so that
the preset draws no current from the reference. A run whose gates' mean misses VBV is repeated
with the offset corrected.

The first version took the gates' mean over the whole 20 ns window. Each gate carries about
0.25 V of the tank's swing, and the part cycle at the window's ends moved the mean by up to 2 mV
from run to run, so the correction chased noise and fine_gain at ss_cold gave up after 5 runs
at 3.1 mV (`signoff sim signoff/gainslope_dco.toml fine_gain --corner ss_cold`, 2026-12-20). The
mean is now taken over whole tank cycles and the correction is a secant step. Runs that are
compared aim at 0.3 mV, because 1 mV on the gates moves f by about 0.12 MHz, a seventh of a DAC
level. They settle in two or three runs.

With the drawn core's extraction in place, `.ic` on the gates and on VBV together made every core
transient about twenty times slower (67 s against 3 s for the first 6 ns at tt, scratch copies of
a fine_gain deck, 2026-12-20). With either one alone it ran at its normal speed. The presets are
now bench current sources that push offset / 200 kOhm into each gate and the same total out of
VBV at the operating point and stop within 10 ps, so VBV keeps its own level. The remaining time
went into factoring the extraction's matrix, about 860 coupling capacitors, and KLU in place of
SPARSE took a 35 ns run from 41 s to 13 s with the frequency the same within 0.2 kHz.
