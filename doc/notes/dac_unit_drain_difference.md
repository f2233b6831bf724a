# DAC unit: the steering pair's own share follows the level

Even a perfect driver leaves a net share, because OUT and DUMP do not sit at the same voltage.
OUT carries the pedestal and L units, DUMP the other 64 - L, so at tt OUT lies (2L - 22) x 2.75 mV
above DUMP: 27 mV at level 16 and 116 mV at level 32. The pair then splits the current unevenly
while both switches are on, and com settles to a slightly different level for each side.

We drove the two switch gates of one unit from ideal mirror-image sources (20 ps ramps, the DUMP
gate rising 20 ps after the OUT gate falls, and the reverse), in a scratch testbench with OUT and
DUMP held by sources, at tt:

| OUT, DUMP | Share per change |
|---|---|
| 0.20 V, 0.09 V (level 32) | -0.087% |
| 0.16 V, 0.13 V (level 16) | -0.036% |
| 0.15 V, 0.15 V | -0.017% |

Switches of 1/0.4 um in place of 1/0.2 um cut the difference between the first two rows by a
third only, so the pair stays as it was. In the 64-unit testbench, where OUT and DUMP are no
longer held, the two levels differ by 0.074% to 0.11%.

The same scratch testbench showed that the turn-on edge rules the share. On a fall of D, delaying
the DUMP switch's turn-on by 5 ps moved the share by +0.094%, and delaying the OUT switch's
turn-off by 5 ps moved it by +0.015%. That is why each turn-on runs through its own NOR's NMOS
and the turn-off follows from the other gate.

The driver is therefore not balanced for zero. The pass gate's length sets how far the DUMP
request trails the OUT request, and it is chosen so that levels 16 and 32 fall on either side of
zero at every corner. With a DUMP node that followed OUT's voltage this part would go, and both
levels could be centred on zero. This part also grows toward the top levels, where DWA changes
fewer units.
