# The largest line misses -70 dBc with today's DAC unit

The model judges the DAC's error sequence as lines. For each of its 21 words and both DWA
settings it runs the bit-true T over 2^20 clocks and adds two errors at every clock. The first is
the sum of the selected units' own errors, from the sample's level sweep. The second is the
number of units that change times the net charge per change that the switching run measures at
the same corner, taken at its worst level. The error goes onto VGB through the biquad's measured
transfer and the gates' coupling. A held word repeats within 2^19 clocks, so every bin of the
record is a line. `spur_dbc` is the largest sideband from 100 kHz to 10 MHz with DWA on, ranked
as Kv A / (2 fm). The density at 1 MHz keeps only the bins that do not stand 10 dB above the
mean implied by the median of their 64 neighbours.

With today's `dac_unit`, whose DUMP gate follows the OUT gate by one inverter, the switching run
measures -0.55% to -0.58% of a unit's charge per change at level 32 at tt. That puts the largest
line far above the -70 dBc of the `spur` row in both settings. The switching error dominates it.

| tt | spur_dbc, DWA on | at | spur_dwa_off_dbc | at | pn_1mhz_dbc | pn_1mhz_dwa_off_dbc |
|---|---|---|---|---|---|---|
| no mismatch | -53.6 | 220 kHz, 32 + 1/4096 | -36.5 | 110 kHz, 32 + 1/4096 | -114.59 | -114.52 |
| 8 samples | -53.4 to -53.8 | 220 kHz, 32 + 1/4096 | -31.5 to -35.8 | 110 kHz | -114.53 to -114.67 | -114.19 to -114.61 |

These come from `signoff sim signoff/gainslope_dco.toml model --corner tt --samples 0 -j 1` and
from `signoff sim signoff/gainslope_dco.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`,
which ran the rows' 8 samples at every corner and was stopped once those at tt were done
(2026-12-21). With the lines apart, the density at 1 MHz reads the same in both settings, because
what is left of the errors besides their lines (0.004 to 0.008 nV/rtHz on VGB with DWA on, 1.0 to
2.4 nV/rtHz with it off) is small against the 7.9 nV/rtHz of the DAC and filter.

We ran the records of the same runs again in numpy with other shares, everything else as
measured. The lines follow the share. At -0.225% the tt run gives -61.6 dBc with DWA on and
-44.7 dBc with it off, as the design review's W1 found (-61.9 and -44.9). At the driver's target
of 0.09% it gives -69.6 dBc at tt and -69.5 to -69.7 dBc over the 8 samples, so the target leaves
no margin. About 0.085% is needed for -70 dBc. With no switching error at all the largest line
with DWA on reads -76.0 to -78.5 dBc (154 kHz, 32 + 45/4096), and with DWA off -36.7 to
-45.2 dBc (110 kHz), which is the units' mismatch folded without DWA. Much of the former is
the levels' own curvature ("The model reads all 65 DAC levels from one DC sweep", section "The
steps bend with the level").

The first version ranked lines by their power on VGB, within each record and between the words.
A sideband falls as 1/fm, so in a numpy trial with 0.6% unit errors and -0.57% a change it
reported a 0.66 MHz line of 32 + 3/4096 at -61.8 dBc, where the 220 kHz line of 32 + 1/4096 reads
-52.3 dBc. Lines are now ranked by power over fm^2, and a unit test holds two records whose order
by power and by sideband differ.

## With the latched driver

The NOR-latch driver brings the net charge to -0.046% to -0.080% of a unit's charge per change at
level 32 over the corners. The first reading of those runs, with the levels' curve taken as unit
errors, put the largest line with DWA on under -70 dBc at every corner. Read with the curve apart
("The model reads all 65 DAC levels from one DC sweep", section "The steps bend with the level"),
the line at 110 kHz of 32 + 1/4096, where the curve's folding and the switching error add, misses
-70 dBc at every corner by 0.4 to 1.7 dB. A version of the model that gives the second reading
was written but did not land, because the latched driver did not ("The NOR-latch driver was held
out of the product"); the model keeps the first reading.

| Corner | Share per change | spur_dbc | Curve as unit errors | spur_dwa_off_dbc | pn_1mhz_dbc | Run (s) |
|---|---|---|---|---|---|---|
| tt | -0.060% | -69.6 | -73.1 (220 kHz) | -56.7 | -114.59 | 468 |
| ss_hot | -0.046% | -69.2 | -71.8 (154 kHz, 32 + 45/4096) | -59.5 | -113.64 | 446 |
| ss_cold | -0.080% | -68.3 | -70.9 (220 kHz) | -54.2 | -116.49 | 504 |
| ff_cold | -0.070% | -69.6 | -72.2 (220 kHz) | -55.4 | -115.83 | 530 |

The runs are `signoff sim signoff/gainslope_dco.toml model --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 -j 2` (2026-12-21, on a machine loaded with other runs), which gave the readings with
the curve as unit errors. The spur_dbc column is the same runs' files read again through the
model's own functions with the curve apart; spur_dwa_off_dbc does not change, because with the
thermometer code the two readings are the same. pn_1mhz_dwa_off_dbc equals pn_1mhz_dbc within
0.01 dB at every corner.

The sign of the share matters here. Read again with other shares, the tt run gives -77.3 dBc with
none, -70.5 dBc at -0.05%, -72.6 dBc at -0.03%, and -73.1 dBc (at 220 kHz) at +0.06%, because a
negative share adds to the curve's line at 110 kHz and a positive one takes from it. At ss_cold
-0.05% gives -70.8 dBc. A net charge within about -0.045% at every corner, or a straighter DAC
level curve, would bring the line under -70 dBc.
