#!/usr/bin/env python3
"""Band coverage: every coarse code at DAC levels 1, 32 and 62."""
import dcobench as bench

LEVELS = (1, 32, 62)
BAND = (1.75e9, 1.85e9)


def measure(corner):
    points = bench.control_points(corner, [(level, corner.vdd) for level in LEVELS])
    spans, rising, worst_gate = [], True, 0.0
    for code in range(16):
        tones = [bench.core_transient(corner, f"code{code}_level{point.level}", point, code)
                 for point in points]
        frequencies = [tone.frequency for tone in tones]
        rising &= frequencies[0] < frequencies[1] < frequencies[2]
        spans.append((frequencies[0], frequencies[2]))
        worst_gate = max([worst_gate] + [tone.gate_error for tone in tones], key=abs)
        print(f"code {code}: {', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz")

    bench.report("margin_mhz", bench.band_margin(spans, *BAND) / 1e6)
    bench.report("least_overlap_mhz", bench.least_overlap(spans) / 1e6)
    bench.report("f_rises", 1 if rising else 0)
    bench.report("f_top_ghz", max(max(span) for span in spans) / 1e9)
    bench.report("f_bottom_ghz", min(min(span) for span in spans) / 1e9)
    bench.report("gate_error_mv", worst_gate * 1e3)


bench.main(measure)
