| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rejection from VDD to VCTRL at 1 MHz; DAC, bias and filter on their schematics | at least 40 | 52.788 | dB | ff_cold | 52.788 | 53.429 | met on the schematic |
| Reach beyond the band; extracted core | at least 0 | 43.737 | MHz | ff_cold | 43.737 | 104.97 | met on the schematic |
| Fine gain from levels 31, 32 and 33 \| per LSB; transistors | at least 150, at most 300 | 172.22 | Hz/LSB | ff_cold | 172.22 | 205.77 | met on the schematic |
| Smallest rise with mismatch; transistors | at least 0.001 | 2.4 | mV | tt sample 2 | 2.4 | 2.6 | met on the schematic |
| Phase noise at 1 MHz; model | at most -108 |  | dBc/Hz |  |  |  | not measured |
| Stretch: rejection at 1 MHz; DAC, bias and filter on their schematics | at least 60 | 52.788 | dB | ff_cold | 52.788 | 53.429 | missed on the schematic (stretch) |
| Buffer output; extracted core | at least 300 | 437 | mV | ff_cold | 437 | 474.26 | met on the schematic |
| dVBV/dVDD at DC; schematic | at least -2, at most 2 | -0.0073 | % | tt | -0.0073 | -0.0073 | met on the schematic |
