# Fine gain over corners with the varactor on VBV

In the first revision the varactor's gate sat on the tank, so VGB at level 32 was about 0.43 V,
in the depletion tail, and the fine gain spread from 128.1 Hz/LSB at ff_cold to 327.0 at ss_hot
(`varactor_kv_spread.md`). The second revision AC-couples each gate to the tank through 28 pF of
cap_cmim and biases it from VBV (near 0.93 V, from vbv_ref) through 200 kOhm, so VGB = VBV -
VCTRL and no longer carries the pair's VGS. The DAC step fell to 2.6 mV and the pedestal grew to
42 units, so VCTRL at level 32 sits near 0.2 V and VGB near 0.73 V.

## Gain against VGB

The gain at the control node was measured with pairs of core transients 10 mV apart, at the
coarse code nearest 1.8 GHz for VGB 0.73 V, with the core's own swing and the coupling
capacitors' divider (`make cv`, which runs the kv_sweep bench at the four corners and draws
`doc/varactor_cv.png`, 2026-12-20). In MHz/V:

| VGB | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.55 V | 198 | 249 | 163 | 151 |
| 0.60 V | 239 | 284 | 209 | 188 |
| 0.65 V | 280 | 317 | 246 | 232 |
| 0.70 V | 320 | 342 | 290 | 280 |
| 0.73 V | 342 | 342 | 316 | 309 |
| 0.76 V | 349 | 345 | 339 | 337 |
| 0.80 V | 362 | 346 | 362 | 358 |
| 0.85 V | 370 | 338 | 387 | 382 |

The hot curve flattens above 0.70 V while the cold ones keep rising, so the corners meet near
0.76 V rather than the 0.73 V that the plan took from C-V runs at a fixed swing. Between 0.70 and
0.76 V the gain alone spreads 1.22 to 1, against 1.65 at 0.55 V.

## Attribution at level 32

| Corner | DAC step | VGB at level 32 | Kv | Coarse code, f at level 32 | Fine gain |
|---|---|---|---|---|---|
| tt | 2.596 mV | 726 mV | 339.6 MHz/V | 9, 1.7914 GHz | 215.2 Hz/LSB |
| ss_hot | 2.903 mV | 710 mV | 345.9 MHz/V | 6, 1.8027 GHz | 245.1 Hz/LSB |
| ss_cold | 2.836 mV | 709 mV | 286.6 MHz/V | 8, 1.7899 GHz | 198.4 Hz/LSB |
| ff_cold | 2.322 mV | 743 mV | 329.9 MHz/V | 11, 1.8087 GHz | 187.0 Hz/LSB |

(fine_gain with vbv_ref, `signoff sim signoff/gainslope_dco.toml fine_gain`, four corners,
2026-12-20.) The spread is now 1.31 to 1, inside the target of 170 to 265 Hz/LSB. What is left
comes from the DAC step, which follows the rppd sheet (0.89 to 1.12 of typical), because the
specification references the DAC to a bench current. ss_cold has the lowest Kv because its VGB
at level 32 lands on the cold curve's steep part at 0.71 V.

On the drawn core's extraction the tank carries about 0.6 pF more, the code nearest 1.8 GHz
moves down by one or two, and the fine gain reads 204.8, 226.9, 201.0 and 170.9 Hz/LSB at tt,
ss_hot, ss_cold and ff_cold (CI run of ddcee9e, 2026-12-20). That is inside the row and inside
the target of 170 to 265, but ff_cold lies only 0.9 Hz/LSB above the target's lower end. With VBV
from a source at the reference's operating point in the core transients, the same rows read
205.8, 227.3, 201.1 and 172.2 Hz/LSB (CI run of aabcac6, 2026-12-20).
