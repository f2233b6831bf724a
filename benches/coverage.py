#!/usr/bin/env python3
"""Band coverage: every coarse code at DAC levels 1, 32 and 62."""
from concurrent.futures import ThreadPoolExecutor

import dcobench as bench

LEVELS = (1, 32, 62)
BAND = (1.75e9, 1.85e9)
# Codes run one after the other, each in its own folder and from the same starting preset, so the
# result does not depend on which code ran first. One ngspice at a time keeps the corners' runs
# near one a core under signoff, which starts a bench a core.
WORKERS = 1


def code_tones(corner, points, code):
    folder = corner.folder / f"code{code}"
    folder.mkdir(exist_ok=True)
    own = bench.Corner(corner.name, corner.vdd, corner.header, corner.netlist, folder)
    state = bench.gate_state()
    # A span's ends are judged against a margin of tens of MHz, so each run keeps its gates within
    # GATE_TOLERANCE (about 0.4 MHz) and is not repeated to reach GATE_TARGET.
    return [bench.core_transient(own, f"code{code}_level{point.level}", point, code, state,
                                 target=bench.GATE_TOLERANCE)
            for point in points]


def measure(corner):
    points = bench.control_points(corner, [(level, corner.vdd) for level in LEVELS])
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda code: code_tones(corner, points, code), range(16)))
    spans, rising, worst_gate = [], True, 0.0
    for code, tones in enumerate(results):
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


if __name__ == "__main__":
    bench.main(measure)
