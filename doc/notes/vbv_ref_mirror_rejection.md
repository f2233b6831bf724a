# Reference current followed VDD through the mirror

With an uncascoded PMOS mirror, dVBV/dVDD read 0.3% at tt and 0.8% at ss_hot (scratch operating
points at VDD 10 mV either side, 2026-12-20). The core loop holds the currents of branches a and
b, so the mirror gate moves to cancel their output conductance. The reference branch then sat
at a different VDS (0.42 V against 0.62 V at ss_hot) and kept the difference, 1.2 %/V of its
current. Moving the reference level only traded the hot corner against the cold one, because
the mirror's gds/Id rises from 1 %/V at 0.6 V to 2.6 %/V at 0.4 V.

Every mirror unit now has a low-voltage cascode whose gate sits one replica VSG below vfix,
which is VDD minus a unit current in 356k. Each unit then sees the same VDS, about 0.3 V, and
none of the VDD step reaches the ratio. The current through vfix comes from a cascoded branch too,
since the first version let vfix move by 43 mV/V. The reference level went to 0.65 V to leave
the reference branch's cascode 0.14 V even at ss_cold. The bench now reads -0.21% to 0.07% over
the four corners and the crossed corners.
