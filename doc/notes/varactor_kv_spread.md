# Varactor gain spreads with temperature

At COARSE 8 and VCTRL 0.29 V the gain at the control node is 145 MHz/V at tt, 210 at ss_hot, 157
at ss_cold and 99 at ff_cold (scratch core transients, VCTRL 0.28 and 0.30 V, held through
100 Ohm, 2026-12-19). The fine-gain row is taken at the coarse setting nearest 1.8 GHz, where the
gain scales with f cubed, and with the DAC step of each corner (0.89 to 1.12 of typical). That
estimates about 212 Hz/LSB at tt, 250 at ss_cold, 350 at ss_hot and 127 at ff_cold, against 150
to 300.

The C-V slope at a fixed VGB, in the depletion range we use (0.3 to 0.6 V), is 1.3 to 1.37 times
typical at ss_hot and 0.72 to 0.8 times at both cold corners, whatever the gate length from
0.25 um to 2 um (scratch C-V runs, 2026-12-19). It is a temperature effect. The tank common mode
adds to it, because it is highest where the slope is already steep (0.77 V at ss_hot) and lowest
at ff_cold (0.68 V). Only near flat band (VGB about 0.8 V) do the corners agree within 7%, and
DC coupling cannot put the gate 0.8 V above VCTRL on a 1.14 V supply.

The second revision fixed it by moving the varactor to VGB near 0.73 V, where the corners' slopes
meet, with its gates AC-coupled and biased from a regulated VBV (`varactor_bias_attribution.md`).
