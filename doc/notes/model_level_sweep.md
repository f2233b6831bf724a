# The model reads all 65 DAC levels from one DC sweep

The unit errors need VCTRL at every level from 0 to 64. The control decks get their levels the
way `control_points` does, an `op` after `alterparam` and `reset` for each level, and at tt that
took 64 s for the 8 levels that the first model read (8 s a level, most of it gmin stepping from
scratch). All 65 would have added about 8 minutes to every run.

A DC sweep of one source `vlev` is much cheaper, because each point starts from its neighbour's
solution. Our first sweep drove unit i's line with a step, `vdd * u(v(lev) - i - 0.5)`, in
steps of one level. Newton then failed at every point and ngspice fell back to gmin stepping each
time, so only 29 points were done after 9 minutes. With a ramp instead,
`vdd * min(max(v(lev) - i, 0), 1)`, only one line moves at a time. At tt, steps of a quarter level
still fell back to gmin stepping at most points, and steps of an eighth converged by plain Newton
everywhere but the first point, in 28 s.

At ss_cold that sweep ran past ngspice's 10 minutes and failed the run
(`signoff sim signoff/gainslope_dco.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0
-j 2`, 2026-12-21). Run by hand, it fell back to gmin stepping at 43 of its 513 points even with
the VBV reference taken out (118 s), and `itl2=300` made it slower (252 s, 39 points). Steps of a
sixteenth need gmin stepping at the first point only: 35 s without the reference and 56 s with it
(3 points), where the HBTs also print a NaN from their self-heating. The sweep runs in
sixteenths. Levels 31 to 33 still come from operating points, as fine_gain reads them, for VBV
and for the core transients, and the model fails if the sweep misses any of them by more than
10 uV. The reference stays in the sweep (see "Mismatch is drawn in the order of the netlist").

| Level | op (mV) | sweep (mV) |
|---|---|---|
| 24 | 183.67968 | 183.68008 |
| 31 | 201.83387 | 201.83445 |
| 32 | 204.42960 | 204.43012 |
| 33 | 207.02581 | 207.02637 |

At tt the sweep in eighths read 0.4 to 0.6 uV above the operating points, and the steps between
neighbouring levels agreed within 0.13 uV. With `reltol=1e-6 vntol=1e-9` it took 36 s and moved
single steps by up to 0.14 uV, so the solver leaves about 0.1 uV on each step. One unit's
mismatch is about 16 uV (0.6% of a 2.6 mV step). These are scratch decks on the tt header and
netlist of `signoff sim signoff/gainslope_dco.toml model --corner tt --samples 0` (2026-12-21).

## The steps bend with the level

At tt without mismatch the steps rise smoothly from 2.506 mV (level 0 to 1) to 2.611 mV (63 to
64). The model takes each step less the mean step as that unit's error, so there it reads
22.5 uV rms and 83 uV at most, all of it curvature. The curvature belongs to the level, because
the load and the filter see the total current, and DWA cannot shape it. With DWA off this makes
no difference. With DWA on the curvature is rotated with the units and lands somewhere else. We
checked this in numpy with the model's own functions on the tt sweep (no switching error, a flat
filter, 200 Hz/LSB at 0.85 coupling). Taken as unit errors, the curvature put DWA's largest line
at -77.5 dBc at 7.03 MHz (32 + 2048/4096). Folded as a function of the level, it was -77.5 dBc at
110 kHz (31 + 1/4096). Four mismatch draws of 0.6% a unit on the same curvature changed the
largest line by up to 2 dB between the two readings.

Splitting the sweep into a smooth curve and unit errors did no better. A polynomial of degree 8
fits the tt sweep within 0.09 uV, but on a mismatch sample it also takes in the slow part of the
units' random walk, and it read up to 3 dB high. At degree 6 it read from 7 dB high to 19 dB low.
The model therefore keeps the plain reading. It is exact with DWA off, and within a few dB with
DWA on while the switching error is negligible.

## Whole levels once the driver became a latch

With the NOR-latch driver in every unit, the sweep in sixteenths of a level took 8.4 min at tt
(`signoff sim signoff/gainslope_dco.toml model --corner tt --samples 0 -j 1`, 2026-12-21, run
folder build/lead/model_tt), because every point at which a latch flips falls back to gmin
stepping. In whole levels a scratch copy of the same deck took 29 s at tt and 57 s at ff_cold, and
at ss_cold it still fell back at 52 of its 65 points (6.4 min). The latch was held out of the
product ("The NOR-latch driver was held out of the product"), so the model keeps its sweep in
sixteenths of a level with the inverter-chain driver.

## Mismatch is drawn in the order of the netlist

A sample's mismatch is drawn device by device in the order of the netlist, so a deck that leaves
a block out, or moves one, gives every later device another draw. The sweep without the VBV
reference read VCTRL at level 31 of tt sample 1 at 200.568 mV, where the operating points of
`control_points`, which carry the reference ahead of the DAC, read 200.885 mV. The model's check
against the operating points would have failed every mismatch sample. With the reference back in
its place the sweep reads 200.885 mV, within 0.11 uV, and falls back to gmin stepping at 2 points.
These are scratch decks on the header and netlist of tt sample 1 of `signoff sim
signoff/gainslope_dco.toml model --corner tt --samples 8 -j 2` (2026-12-21), with the netlist's
DAC unit replaced by the inverter-chain driver now in the design, and `control_points` on the same
files.
