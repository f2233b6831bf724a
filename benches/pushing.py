#!/usr/bin/env python3
"""Supply pushing at level 32, coarse code nearest 1.8 GHz, from supplies 10 mV either side."""
import dcobench as bench

DELTA = 0.01


def measure(corner):
    supplies = (corner.vdd - DELTA, corner.vdd, corner.vdd + DELTA)
    vctrl = bench.control_voltages(corner, [(32, vdd) for vdd in supplies])
    code, _, _ = bench.nearest_coarse(corner, vctrl[1], corner.vdd)
    low = bench.core_transient(corner, "vdd_low", vctrl[0], supplies[0], code)
    high = bench.core_transient(corner, "vdd_high", vctrl[2], supplies[2], code)

    slope = (high.frequency - low.frequency) / (2 * DELTA)
    bench.report("pushing_mhz_v", abs(slope) / 1e6)
    bench.report("pushing_signed_mhz_v", slope / 1e6)
    bench.report("dvctrl_dvdd_mv_v", (vctrl[2] - vctrl[0]) / (2 * DELTA) * 1e3)
    bench.report("amp_change_mv_v", (high.amplitude - low.amplitude) / (2 * DELTA) * 1e3)
    bench.report("coarse_code", code)


bench.main(measure)
