# Wiring capacitance of the first core layout

The first extraction of the drawn core held 6.9 pF of wiring capacitance, and the core's
amplitude at COARSE 8 read 547 mV at tt against 602 mV on the schematic (pex and core_amplitude
of a signoff run on signoff/dco_core.toml, 2026-12-20). Most of the capacitance sat inside the
generated devices rather than in the routing:

| Pair of nets | First extraction | Cause |
|---|---|---|
| VCTRL to GP, and to GN | 870 fF each | the generator's joined gate rows, Metal1 and Metal2 along every varactor row, couple about 0.5 fF a finger into the diffusion stripes and the guard ring |
| TP to VSS, TN to VSS | 546 fF, 576 fF | full-length drain and source Metal2 stripes of the pair side by side, and the TN bus over the source straps in both pair rows |
| bit 3 a to b | 209 fF | the same stripes in the bank switches |

Three changes followed. The varactors are drawn with `conn_gates 0`, so each gate keeps its own
contact, and the gates are joined on Metal3. The short-channel devices take their drain vias in
the upper half of the finger and their source vias in the lower half, under the straps that use
them. The TP and TN buses of the pair swap halves between the two rows, so both run over drains in
one row and over sources in the other.

| Pair of nets | Now |
|---|---|
| VCTRL to GP, and to GN | 552 fF each |
| TP to VSS, TN to VSS | 406 fF, 419 fF |
| TP to TN | 201 fF |
| bit 3 a to b | 136 fF |
| all wiring (CELL.wiring_fF) | 5751 fF |

These come from the signoff run on signoff/dco_core.toml that passed (2026-12-20).

What is left is mostly the pair's own drain and source Metal1 stripes (about 0.9 fF a finger) and
the bottom plates of the coupling capacitors to the substrate (163 fF a side). The core's
amplitude in that run, against the same bench on the schematic:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 602.2 mV | 559.5 mV |
| ss_hot | 560.2 mV | 514.1 mV |
| ff_cold | 626.5 mV | 589.5 mV |

The startup bench of the models configuration, with the gates preset, at COARSE 15 and tt, reads
1.6108 GHz with this extraction in place of the core's schematic and 1.6809 GHz without it. The
tank runs about 4% low, and the fixed capacitor's unit count is the knob that brings the band
back.
