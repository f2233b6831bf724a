# Cascode gate line did not follow VDD

The VBPC line comes from a replica stack whose sink sits at the cascode gate, about 0.28 V at
ss_cold. The first cut used a single long NMOS there to save headroom. It ran at VDS 0.22 V
with a gds of 6 uS, and VBPC then moved by only 86% of a VDD step at tt and about 50% at ss_hot
(scratch bias deck, AC at 1 Hz, 2026-12-19), which moved every unit current through the
source's output conductance.

Cascoding the sink from the shared VNC line brought the VBPC error to -42 dB at tt. At ss_cold
the sink's cascode still runs near triode, and the error there is about -27 dB at DC, which
costs roughly 0.2% per volt of unit current. The 48 pF bypass holds the line at 1 MHz.
