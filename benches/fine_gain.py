#!/usr/bin/env python3
"""Fine gain at the coarse code nearest 1.8 GHz, from DAC levels 31, 32 and 33."""
import dcobench as bench


def measure(corner):
    low, middle, high = bench.control_points(corner, [(31, corner.vdd), (32, corner.vdd),
                                                      (33, corner.vdd)])
    code, centre, _ = bench.nearest_coarse(corner, middle)
    tone_low = bench.core_transient(corner, "level31", low, code)
    tone_high = bench.core_transient(corner, "level33", high, code)

    gain = (tone_high.frequency - tone_low.frequency) / (2 * bench.LSB_PER_LEVEL)
    bench.report("gain_hz_lsb", gain)
    bench.report("coarse_code", code)
    bench.report("f32_ghz", centre.frequency / 1e9, 7)
    bench.report("kv_mhz_v", (tone_high.frequency - tone_low.frequency) / (high.vctrl - low.vctrl) / 1e6)
    bench.report("dac_step_mv", (high.vctrl - low.vctrl) / 2 * 1e3)
    bench.report("vctrl32_mv", middle.vctrl * 1e3)
    bench.report("vbv_mv", middle.vbv * 1e3)
    bench.report("vgb32_mv", (middle.vbv - middle.vctrl) * 1e3)
    bench.report("amp_mv", centre.amplitude * 1e3)
    bench.report("gate_error_mv", max((tone.gate_error for tone in (centre, tone_low, tone_high)),
                                      key=abs) * 1e3)
    bench.report("vctrl_error_mv", max((tone.control_error for tone in (centre, tone_low, tone_high)),
                                       key=abs) * 1e3)


bench.main(measure)
