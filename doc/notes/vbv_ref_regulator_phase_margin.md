# Regulator rang during start-up

In the supply-ramp transients the reference and the regulator rang for 20 to 30 us after the
kick, and at ss_cold VBV was still 3% high when the fast-charge switch opened. That put the
1% settling past 100 us (scratch transients, four corners, 2026-12-20). Loop gain by double
injection showed 35 to 47 degrees of phase margin with the switch open and 13 to 27 degrees
with it closed. The regulator amplifier's 20/16 um input gate behind the divider's 190k makes a
pole near 250 kHz at fb, and with the switch closed the filter capacitor lands on the
regulator output. When the regulator slewed, its input gate capacitance also kicked ref, which
then had only 0.6 pF against 256k.

A 6.3 pF cap_cmim across the divider's upper resistor cancels the fb pole. The switch went to
2/0.5 um (5k on), and ref got 11 pF. The regulator now has 84 to 85 degrees with the switch
open and 73 to 78 degrees with it closed, and the transients settle without ringing.
