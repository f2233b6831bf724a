# Crossed corners

The locked corners pair slow transistors with slow passives and the low supply, and fast with
fast and the high supply. The specification's ranges also allow the crossings below, which
`make crossed` runs through each block's shortest testbench with the corners of
`signoff/crossed/crossed.toml`. They are not part of CI. The DAC levels ran with their 8
mismatch samples, because the configuration's monotonic_mismatch row asks for them.

| Corner | Transistors | Supply | Temperature | Passives and HBTs |
|---|---|---|---|---|
| x_ss_bcs | ss | 1.14 V | -40 C | bcs |
| x_ff_wcs | ff | 1.26 V | 105 C | wcs |
| x_ff_hot_lowv | ff | 1.14 V | 105 C | typical |
| x_ss_cold_highv | ss | 1.26 V | -40 C | typical |

## Results

Every row passed at every crossed corner (`make crossed` on 7faa5ea, 2026-12-21, 20.9 min and
101 min of CPU on 8 cores shared with other runs). The core is the drawn core's extraction, and
the core transients take VBV from a source at the reference's operating point, as in CI. The DAC
unit's driver was being redesigned in the same tree at the time. These benches hold every unit's
input static, where the driver only holds its switch gates at the rails, so the figures do not
depend on it, and dac_switching, which does, runs at the locked corners in CI.

| Figure | x_ss_bcs | x_ff_wcs | x_ff_hot_lowv | x_ss_cold_highv | Limit |
|---|---|---|---|---|---|
| fine_gain (Hz/LSB) | 173.7 | 243.1 | 220.3 | 188.6 | 150 to 300 |
| coarse code nearest 1.8 GHz | 11 | 4 | 6 | 8 | |
| DAC step at level 32 (mV) | 2.33 | 2.93 | 2.67 | 2.59 | |
| VGB at level 32 (mV) | 739 | 710 | 723 | 723 | |
| Kv (MHz/V) | 305 | 340 | 339 | 299 | |
| psrr at 1 MHz (dB) | 51.2 | 54.4 | 53.6 | 52.2 | at least 40 |
| monotonic, smallest step (mV) | 2.30 | 2.74 | 2.41 | 2.56 | at least 0.001 |
| monotonic_mismatch, worst of 8 (mV) | 2.25 | 2.70 | 2.37 | 2.50 | at least 0.001 |
| VCTRL at level 0 (mV) | 114.0 | 131.9 | 122.0 | 124.5 | |
| filter_stability (%) | 2.94 | 2.79 | 2.95 | 2.77 | 0 to 20 |
| startup (ns) | 8.4 | 14.0 | 13.0 | 8.6 | at most 20 |
| buffer_swing (mV) | 397 | 557 | 501 | 450 | at least 300 |
| buffer tail headroom (mV) | 10.6 | 264.8 | 180.2 | 87.9 | |
| VBV (mV) | 927.7 | 926.5 | 920.7 | 929.9 | |
| vbv_startup (us) | 11.9 | 16.2 | 16.0 | 13.9 | at most 40 |
| vbv_rejection (%) | -0.085 | 0.005 | 0.045 | -0.001 | -2 to 2 |

The fine gain's widest crossing is x_ff_wcs, where the slow passives give the largest DAC step
and the hot fast core the largest Kv: 243.1 Hz/LSB, inside the row and the target of 265. The
previous record (2026-12-20, made before the core transients took VBV from a source) read 260.1
there; the cause of the difference was not looked into. The buffer's tail is nearly out of saturation at x_ss_bcs (10.6 mV above
VDSAT), where the fast passives lower VBG. Its swing still holds 397 mV there, so nothing was
changed, but it is the buffer's weakest case.
