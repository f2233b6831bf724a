# rppd bodies came out without a usable EXTBlock

Magic writes rppd without EXTBlock (111/0), and without it the resistors are not recognised when
the GDS is read back for LVS. The layout script gives each generated rppd cell a
`MASKHINTS_EXTBLOCK` property, the resistor's poly grown by 0.18 um, which Magic writes on 111/0.

Magic reads the hint in the units the script has set. In the first drawing the hint was given in
internal units (5 nm) while the script ran with `units microns`, and EXTBlock came out as one
shape 294 um wide over most of the core (GDS layer listing of build/core/dco_core.gds,
2026-12-20). The hint is now written in microns, and every rppd cell carries a rectangle 0.18 um
outside its poly.
