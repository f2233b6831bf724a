# Start-up kicker leaked into the mirror gate when hot

At ff, 1.14 V, 105 C the start-up node rests at 22 mV, and the kicker on the mirror gate
(0.5/8 um) leaked 4.8 nA there. That current rises with VDD through the pull-up, and dVBV/dVDD
read 0.55% at that corner against 0.14% at ss_hot (scratch operating points at VDD 10 mV either
side, 2026-12-20).

Two inverters now drive the kickers from the start-up node, so their gates rest on VSS, and the
mirror gate's kicker is a stack of two devices. It leaks 2 nA at that corner and 0.05 nA at tt,
and the corner reads 0.05%.
