# Bottom levels compressed by the filter's output sinks

After the gm cells were scaled up (see `biquad_noise_gm.md`), dac_levels read a smallest step of
1.72 mV at the crossed corner with ss devices, bcs passives, 105 C and 1.14 V, against 2.34 mV
at level 32 (signoff sim dac_levels, x_ss_bcs, 2026-12-20). At tt it was 2.27 against 2.61 mV.
The steps shrank steadily from level 30 down to level 0, and the filter's offset at level 0
read 18 mV, twice its value at tt.

At level 0 VCTRL sits near 0.12 V. The cells' NMOS mirrors, 160/4 um at 100 uA, needed about
0.16 V of VDS at tt and 0.20 V at 105 C, so the output sinks of both cells ran in triode
(gds/Id 2.6/V at tt and 4.5/V hot), which cut the cells' gain at the bottom of the range.

The mirrors went to 320/2 um, the same area at four times the W/L, which puts them in weak
inversion. The smallest step is now 2.06 mV at x_ss_bcs against 2.38 mV at level 32, and 2.51
against 2.60 mV at tt. Noise at ss_hot and Q hardly moved (11.3 nV/rtHz and 0.68). The cells'
DC gain fell a little, so xrout went from 8.1 to 8.2 um to hold the step at 2.6 mV at tt.
