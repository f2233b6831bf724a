# Amplifier inputs in triode at the supply's low end

The first cut of vbv_ref gave its two amplifiers diode loads of 4/16 um. At ss_hot the
regulator amplifier's load diode needed 0.61 V, which left its input pair 4 mV and 15 mV of VDS
at a 0.75 V input level. The loop lost its gain and VBV sat at 1.13 V, on the supply (scratch
operating points of the cell with the varactor load, ss_hot, 2026-12-20). Widening the loads
then showed the same fault in the core amplifier at ss_cold, where a is 0.73 V: a and b
differed by 2 mV, which the PTAT gain of about 5 turns into 10 mV of VBV.

The regulator amplifier's loads went to 16/8 um, at the pass device's current density, so its
input pair keeps 0.25 V. The core amplifier's loads became mirror units, so their diode sits at
the mirror gate and the offset has no systematic part, and its input pair went to 10/40 um. The
larger VGS lowers the tail node and leaves the input pair 0.2 V at ss_cold. a minus b is now
0.1 to 0.4 mV at every corner.
