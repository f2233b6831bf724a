# The DAC levels were read to six digits

The control decks echoed VCTRL, VBV and the DAC output with ngspice's `echo`, which gives six
significant digits whatever `numdgt` says, so VCTRL came to the model and the benches in steps of
1 uV. Over 8 mismatch samples the unit cells put hundreds of uV of error on the levels, and the
rounding did not matter there. At the corners without mismatch the DAC's own error is well under
1 uV, and the model's folded line showed the rounding: -91.4 dBc at tt, and -303.6 dBc at ss_hot,
where the rounded levels 31 to 34 happened to fall on a straight line (clean-clone CI run of
15149e0, 2026-12-21).

The control decks now `print` each value, which gives all of `numdgt`'s ten digits. The model at
tt and ss_hot then read -96.6 and -93.9 dBc for the same line, and every other figure of the two
runs within 0.03 Hz/LSB or 0.01 dB (`signoff sim signoff/gainslope_dco.toml model --corner
tt,ss_hot --samples 0`, 2026-12-21). The core transients take the full-precision VCTRL too.
