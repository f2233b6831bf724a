# Biquad step bench loaded by a varactor pair that the core does not have

The biquad bench loaded VCTRL with a stand-in pair of 4000/0.5 um varactors with their gates at
0.55 V, sized before the core was built. The core's varactors are 1630/0.5 um a side and its tank
sits near 0.8 V at tt, so the stand-in put about twice the core's capacitance on VCTRL and raised
the filter's Q. The bench read 5.2% overshoot at tt (biquad, tt, 2026-12-20).

The stand-in now copies the core's varactors with their gates at 0.8 V. The bench reads 1.8% at tt
and 1.5% at ss_hot (biquad, tt and ss_hot, 2026-12-20), so the filter's Q is near 0.6 rather than
0.7 with the real load. The row allows 20%, so cb was left as it is. The whole circuit and psrr
carry the core itself as the load.

In the second revision the varactors' gates are AC-coupled to the tank and biased from VBV, and
the bench's load follows the core again: each gate through the coupling capacitor to a node at
the tank's common mode and through 200 kOhm to 0.93 V (`biquad_noise_gm.md`).
