#!/usr/bin/env python3
"""Fine gain at the coarse code nearest 1.8 GHz, from DAC levels 31, 32 and 33."""
import dcobench as bench


def measure(corner):
    vctrl = bench.control_voltages(corner, [(31, corner.vdd), (32, corner.vdd), (33, corner.vdd)])
    code, middle, _ = bench.nearest_coarse(corner, vctrl[1], corner.vdd)
    low = bench.core_transient(corner, "level31", vctrl[0], corner.vdd, code)
    high = bench.core_transient(corner, "level33", vctrl[2], corner.vdd, code)

    gain = (high.frequency - low.frequency) / (2 * bench.LSB_PER_LEVEL)
    bench.report("gain_hz_lsb", gain)
    bench.report("coarse_code", code)
    bench.report("f32_ghz", middle.frequency / 1e9, 7)
    bench.report("kv_mhz_v", (high.frequency - low.frequency) / (vctrl[2] - vctrl[0]) / 1e6)
    bench.report("vctrl32_mv", vctrl[1] * 1e3)


bench.main(measure)
