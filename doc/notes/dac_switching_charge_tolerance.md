# dac_switching: time steps too long across the units' edges

The switching testbench resolves about 0.001% of a unit's charge per change, about 2 uV of the DAC
output's mean at level 32. With ngspice's default charge tolerance of 10 fC the time step grew to
its 10 ps limit right across the units' edges, and the figure moved with the step:

| Transient settings, NOR driver at tt | net32_pct | Time of the run |
|---|---|---|
| 10 ps, default tolerances | -0.0475 | 148 s |
| 2.5 ps, default tolerances | -0.0590 | 437 s |
| 10 ps, chgtol 1e-17 | -0.0599 | 226 s |
| 10 ps, chgtol 1e-17, trtol 1 | -0.0592 | 307 s |
| 25 ps, chgtol 1e-17, trtol 1 | -0.0590 | 249 s |

Each row is one level-32 run of the testbench's own deck over 14 clocks with the options added,
two runs side by side on the shared machine (2026-12-21). The testbench now sets `chgtol=1e-17`
at 10 ps. KLU read -0.0552 with the same options, so the transient keeps SPARSE.

The operating points at a static selection agree with a transient that holds it to 3 nV, so the
reference side needs nothing. The two-inverter driver read -0.503% and -0.570% at levels 16 and
32 before this change and -0.469% and -0.528% after it.
