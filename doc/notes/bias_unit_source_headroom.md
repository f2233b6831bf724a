# DAC unit current moved with VDD through its own bias

The first cut of dco_bias used a 5/2 um unit source with a 2/0.5 um cascode. Its unit current
moved by 4.5% per volt of VDD at DC, and by 23% per volt at ss_hot (scratch bias deck with one
unit into 0.3 V, 2026-12-19). Two things caused it. The source ran at VSD 0.23 V against a
saturation voltage near 0.27 V, so its output conductance was that of a triode device. And the
NMOS legs that feed the PMOS diodes have little output resistance in this kit: at 10 uA and
0.35 V an sg13_lv_nmos reaches a gm/gds of only 20 to 40, even at L = 4 um, while the PMOS
reaches 100 or more.

The fix widened the unit source to 8/2 um, which lowers its saturation voltage to about 0.18 V,
and set its VSD near 0.27 V with a replica stack and a 27k rppd between the replica's drain and
the cascode gate. The NMOS mirrors went to 16/4 um with 16/2 um cascodes. The unit current then
moves by about 1.2% per volt at DC and 0.4% per volt at 1 MHz (same deck, tt), and the DC part
is still set by the 10 uA leg that feeds the VBP diode.
