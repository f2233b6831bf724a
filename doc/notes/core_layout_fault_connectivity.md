# A smaller bank unit came apart from its switch

The layout fault for LVS draws one unit capacitor of bit 0 at 15 um instead of 16.6 um. In its
first form signoff caught it, but for the wrong reason: the unit's bottom plate was left floating
(faults check of signoff/dco_core.toml with the patch, 2026-12-20). The Metal5 stubs from the
bank units to the a and b spines started at the capacitor's drawn edge, so a unit any smaller than
planned lost its connection, and so did the second unit of a row, which was joined edge to edge.

The stubs and the joins between units now start at the capacitor centres. The same fault is
caught as a size mismatch (xb0/xcp is 275.56 um2 in the schematic and 225 um2 in the layout), and
the patched drawing still passes DRC.
