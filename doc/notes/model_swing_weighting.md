# The model's fine gain read 24% under the transistors

The first run of the model bench at tt (`signoff sim signoff/gainslope_dco.toml model --corner tt
--samples 0`, 2026-12-20) gave a fine gain of 151.9 Hz/LSB against 200.8 Hz/LSB from its own core
transients at COARSE 8, a gain_err_pct of 24.4 against the 10% limit. Its Kv at VGB was
240 MHz/V, where the transients gave 317 MHz/V per volt of VCTRL, and the small-signal tank alone
gave 363 MHz/V.

The gate swing was not the cause. A fit to the gate waveform of the transient at level 31 gave
246 mV at the fundamental with its mean on VBV, the same as the tank's 582 mV differential peak
times a half times the gate coupling of 0.87 that the tank's AC run gives.

The weighting was. With VGB = VGB0 + a sin(theta) on the varactor, its current C dv/dt carries
cos(theta), so the fundamental weights C(VGB0 + a sin(theta)) by cos^2, or equally
C(VGB0 + a cos(theta)) by sin^2. The first version weighted C(VGB0 + a sin(theta)) by sin^2,
which puts the weight at the swing's ends, where the varactor's C-V curve bends most. One
varactor of the core driven by a 1.8 GHz sine about VGB 0.726 V in a scratch ngspice run gave an
effective capacitance, from the fundamental of its current, of 4.840, 4.877, 4.933, 5.002 and
5.071 pF for peaks of 50 to 246 mV. The corrected weighting of its AC C-V gave the same five
values within 1 fF; the first version gave 4.889 to 5.443 pF.

With the weighting corrected, and the C-V read between the grid's points by a cubic spline
instead of straight lines, the same run read 202.0 Hz/LSB against 200.8 Hz/LSB, an error of 0.6%.
