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

Every row passed at every crossed corner (`make crossed` on the schematic, 2026-12-20, 7.9 min
on 8 cores).

| Figure | x_ss_bcs | x_ff_wcs | x_ff_hot_lowv | x_ss_cold_highv | Limit |
|---|---|---|---|---|---|
| fine_gain (Hz/LSB) | 185.6 | 260.1 | 235.6 | 196.6 | 150 to 300 |
| DAC step at level 32 (mV) | 2.33 | 2.93 | 2.67 | 2.59 | |
| VGB at level 32 (mV) | 739 | 710 | 723 | 723 | |
| Kv (MHz/V) | 326 | 364 | 362 | 311 | |
| psrr at 1 MHz (dB) | 51.2 | 54.5 | 53.7 | 52.3 | at least 40 |
| monotonic, smallest step (mV) | 2.30 | 2.74 | 2.41 | 2.56 | at least 0.001 |
| monotonic_mismatch, worst of 8 (mV) | 2.27 | 2.71 | 2.38 | 2.52 | at least 0.001 |
| VCTRL at level 0 (mV) | 114.0 | 131.9 | 122.0 | 124.5 | |
| filter_stability (%) | 2.94 | 2.79 | 2.95 | 2.77 | 0 to 20 |
| startup (ns) | 8.3 | 14.0 | 12.4 | 8.6 | at most 20 |
| buffer_swing (mV) | 396 | 556 | 500 | 449 | at least 300 |
| buffer tail headroom (mV) | 10.6 | 264.8 | 180.2 | 87.9 | |
| VBV (mV) | 927.7 | 926.5 | 920.7 | 929.9 | |
| vbv_startup (us) | 11.9 | 16.2 | 16.0 | 13.9 | at most 40 |
| vbv_rejection (%) | -0.085 | 0.005 | 0.045 | -0.001 | -2 to 2 |

The fine gain's widest crossing is x_ff_wcs, where the slow passives give the largest DAC step
and the hot fast core the largest Kv: 260.1 Hz/LSB, inside the row and just inside the target
of 265. The buffer's tail is nearly out of saturation at x_ss_bcs (10.6 mV above VDSAT), where
the fast passives lower VBG. Its swing still holds 396 mV there, so nothing was changed, but it
is the buffer's weakest case.
