# dac_levels: DC sweeps fell into gmin stepping

The first dac_levels swept the level as a DC source that switched one thermometer line at a
time. At tt most points needed dynamic gmin stepping and the run took 2 min 28 s; with one
line ramped over eight points a level it took 14 s at tt, but 3 to 5 min at ss_cold and
ff_cold, with 36 and 63 fallbacks (signoff sim dac_levels, 2026-12-19). The flips of a unit's
two-inverter driver were the trigger. They converged whenever dacout and dump were held by
ideal sources, and failed at random sample points otherwise, so finer steps did not help.

Two more causes turned up. With the first steering switches (2/0.13 um) com sat just above
dacout and had to move with every flip at the top levels; the narrower 1/0.2 um switches keep
com above the top level at all corners. The varactor pair on vctrl also made smooth sweeps of
an injected current fail, through its gate-leakage model, although in DC it only adds leakage.

The bench now sweeps the level with dacout and dump held, records the current each level adds,
and maps it onto a second sweep that injects current into the free dacout at level 0. The
varactors are left out. Each corner then needs only the two initial operating points: 30 s at
tt and about 45 s at ss_cold and ff_cold, with the same figures as the full sweep to within
0.1 mV (signoff sim dac_levels, 2026-12-20).
