# Bank plates drifted after start-up

In the first bank the plates of a switch were biased only through a 10 kOhm rppd from a
selector. When the core starts, the tank common mode drops by 0.06 to 0.12 V and the bank
capacitors carry that step onto the plates. The plates of an on bit went to -0.09 V and came back
with a time constant near 40 ns, so the switch resistance and the amplitude kept moving. The
amplitude drifted by 0.3% in 10 ns until 60 ns (scratch core transients, tt, 2026-12-19).

Each plate now has an NMOS clamp to VSS driven by the bit, and the off-state bias comes from a
PMOS that passes VREF, with 20 kOhm a unit. The amplitude then changes by less than 0.2% in 10 ns
from 20 ns on (same runs).
