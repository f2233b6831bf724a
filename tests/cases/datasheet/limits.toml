# A small configuration for the datasheet generator's tests: two corners and one row of each kind.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "psrr"
figure = "psrr.rejection_db"
min = 40
unit = "dB"
about = "Rejection from VDD to VCTRL at 1 MHz; DAC, bias and filter on their schematics"

[[spec]]
name = "coverage"
figure = "coverage.margin_mhz"
min = 0
unit = "MHz"
about = "Reach beyond the band; extracted core"

[[spec]]
name = "fine_gain"
figure = "fine_gain.gain_hz_lsb"
min = 150
max = 300
unit = "Hz/LSB"
about = "Fine gain from levels 31, 32 and 33 | per LSB; transistors"

[[spec]]
name = "monotonic_mismatch"
figure = "dac_levels.min_step_mv"
min = 0.001
unit = "mV"
samples = 3
about = "Smallest rise with mismatch; transistors"

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -108
unit = "dBc/Hz"
about = "Phase noise at 1 MHz; model"

[[spec]]
name = "pushing_stretch"
figure = "psrr.rejection_db"
min = 60
unit = "dB"
stretch = true
about = "Stretch: rejection at 1 MHz; DAC, bias and filter on their schematics"

[[spec]]
name = "buffer_swing"
figure = "buffer.swing_mv"
min = 300
unit = "mV"
about = "Buffer output; extracted core"
