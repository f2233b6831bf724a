# Filter noise over the budget with the larger Kv

The first vctrl_noise run, with the first revision's biquad (0.69 mS a cell) and the new DAC step
and pedestal, gave 12.4 nV/rtHz on VCTRL at 1 MHz at tt and 15.5 nV/rtHz at ss_hot. With Kv of
0.83 times 340 MHz/V that is -112.1 and -110.2 dBc/Hz for the control path (signoff sim
vctrl_noise, tt and ss_hot, 2026-12-20), against the -112 dBc/Hz we allow it at ss_hot.

At tt the gm cells gave 11.1 nV/rtHz of it, mostly the input pair of cell A. The rest comes from
the DAC: the 42 pedestal sources (3.6 nV/rtHz), the 32 units that are on (3.2 nV/rtHz) and the
rppd load (2.8 nV/rtHz). The DAC's part is fixed by the step and the pedestal, so only the
filter could move.

Each gm cell now runs 200 uA instead of 80 uA, with its input pair and mirror widened 2.5 times
so that the devices sit at the same current density. The capacitors grew with the gm to hold f0
and Q: ca from 68 to 169 pF and cb from 19 to 69 pF, which with the varactors gives f0 of
2.3 MHz and Q of 0.68 at tt. The change costs 0.24 mA. The same bench now reads 9.3 nV/rtHz at
tt and 11.3 nV/rtHz at ss_hot, -114.7 and -113.0 dBc/Hz (2026-12-20).

The budget of 8 nV/rtHz at ss_hot is still missed. The DAC alone gives about 6.3 nV/rtHz there,
so the filter would need several times more gm to get there.
