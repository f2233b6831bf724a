# Generator cells failed the kit's DRC deck in the core layout

The first full drawing of the core failed the kit's deck with 15039 Metal2 spacing errors and a
few dozen Metal1, Via1 and Metal2 area errors (signoff run on signoff/dco_core.toml, drc only,
2026-12-20). The stripe positions had been measured from the via1 extent of the whole cell, which
includes the ring-side via rows, so the straps' via2 missed the stripes. The stripes are now
measured from the diffusion contacts inside the diffusion. That left 3872 Metal2 spacing errors
and the others, with four causes:

| Error | Where | Cause | Fix |
|---|---|---|---|
| M2.b, 0.105 to 0.2 um | tail (l = 1 um) and varactors (l = 0.5 um) | At l of 0.42 um or more the generator keeps its source and drain via rows full length, and their Metal2 ends come within 0.2 um of its own gate-row Metal2 | those devices take `viasrc 85 viadrn 85` |
| M2.b and M1.b at ring corners | rows that share a guard-ring side (pair, tail, varactors) | the `viagl`/`viagr` via rows of the two rows stop 0.2 um short of the shared corner | a Metal1 and Metal2 bridge over every such junction |
| M2.d | bank clamps and VREF device with one finger | a lone gate via is below the 0.144 um2 Metal2 minimum area | a Metal2 pad over each lone gate via |
| V1.c, V1.c1 | ties from the rppd guard rings to the VSS spines | the ring's Metal1 is 0.16 um wide, narrower than the via | a Metal1 pad around the tie |

After these changes the deck reports no error, and a variant with 800 varactor fingers, five
60 um coupling capacitors, a 400 um gate resistor and five fixed units passes DRC and LVS as well.

Contacting the gates on the top row only (`botc 0`) was tried to save field poly. With the
generator's guard rings it gave 1865 pSD.i and 1030 pSD.j errors (pSD enclosure of PFET gates and
pSD space to NFET gates), so both gate rows stay.
