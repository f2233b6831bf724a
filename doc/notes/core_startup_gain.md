# Start-up loop gain at ss_hot, COARSE 15

With a 480 um pair and 40 um bank switches the core settled at only 0.26 V differential peak at
ss_hot and COARSE 15 (scratch core transient, 2026-12-19). An AC run of the tank with the pair
replaced by its DC currents gave a parallel resistance of 89 Ohm there, against 105 Ohm for the
coil alone at that frequency. With 37.7 mS a device, gm Rp / 2 was 1.68, short of 2.

The pair went to 1000 um in 5 um fingers (gm 44 mS at ss_hot) and the switches to 80 um a unit
(8 Ohm at tt, 11 Ohm at ss_hot). The tank then reads 94 Ohm at 1.58 GHz, so gm Rp / 2 is 2.08.
The startup bench reads 16.6 ns at ss_hot and 12.1 ns at ss_cold (startup bench, 2026-12-19).
