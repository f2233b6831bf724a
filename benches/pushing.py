#!/usr/bin/env python3
"""Supply pushing at level 32, coarse code nearest 1.8 GHz, from supplies 10 mV either side."""
import dcobench as bench

DELTA = 0.01


def measure(corner):
    supplies = (corner.vdd - DELTA, corner.vdd, corner.vdd + DELTA)
    low, middle, high = bench.control_points(corner, [(32, vdd) for vdd in supplies])
    code, _, _ = bench.nearest_coarse(corner, middle)
    tone_low = bench.core_transient(corner, "vdd_low", low, code)
    tone_high = bench.core_transient(corner, "vdd_high", high, code)

    slope = (tone_high.frequency - tone_low.frequency) / (2 * DELTA)
    bench.report("pushing_mhz_v", abs(slope) / 1e6)
    bench.report("pushing_signed_mhz_v", slope / 1e6)
    bench.report("dvctrl_dvdd_mv_v", (high.vctrl - low.vctrl) / (2 * DELTA) * 1e3)
    bench.report("dvbv_dvdd_pct", (high.vbv - low.vbv) / (2 * DELTA) * 100)
    bench.report("amp_change_mv_v", (tone_high.amplitude - tone_low.amplitude) / (2 * DELTA) * 1e3)
    bench.report("coarse_code", code)
    bench.report("gate_error_mv", max((tone_low.gate_error, tone_high.gate_error), key=abs) * 1e3)
    bench.report("vctrl_error_mv", max((tone_low.control_error, tone_high.control_error), key=abs) * 1e3)


bench.main(measure)
