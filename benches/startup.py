#!/usr/bin/env python3
"""Start-up at COARSE 15, the most capacitance, from a 1 mV differential kick at level 32."""
import numpy as np

import dcobench as bench

COARSE = 15
STOP_NS = 70
KICK_NS = 0.1
STARTED = 0.2
NOT_STARTED_NS = 1000


def startup_time(time, diff, settled):
    """Time from the kick to the first crossing of 90% of the settled amplitude."""
    target = 0.9 * settled
    above = np.nonzero(diff >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise bench.BenchError("no crossing of 90% of the settled amplitude")
    k = above[0]
    crossing = time[k - 1] + (target - diff[k - 1]) * (time[k] - time[k - 1]) / (diff[k] - diff[k - 1])
    return (crossing - KICK_NS * 1e-9) * 1e9


def peak(time, wave, start, stop):
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise bench.BenchError(f"no samples between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return wave[inside].max()


def measure(corner):
    point, = bench.control_points(corner, [(32, corner.vdd)])
    preset = bench.core_transient(corner, "preset", point, COARSE)

    # kick: 100 uA for 0.1 ns into about 10 pF differential is 1 mV
    wave = corner.folder / "startup.txt"
    body = f"""{bench.core_circuit(point, COARSE)}
vkick kickp kickn pulse(0 10 {KICK_NS}n 20p 20p 80p 1)
rkickp tp kickp 50k
rkickn kickn tn 50k
{bench.gate_presets(point, preset.gate_offset)}
.options method=trap{bench.KLU}
.control
save tp tn xcore.gp xcore.gn vbv
tran 10p {STOP_NS}n 0 10p
let diff = v(tp) - v(tn)
wrdata {wave} diff v(xcore.gp) v(xcore.gn) v(vbv)
.endc"""
    bench.run_deck(corner, "startup", body)
    time, diff, gate_p, gate_n, vbv = bench.read_waves(wave, 4)
    earlier = peak(time, diff, 50e-9, 60e-9)
    settled = peak(time, diff, 60e-9, 70e-9)
    started = settled >= STARTED
    bench.report("startup_ns", startup_time(time, diff, settled) if started else NOT_STARTED_NS)
    bench.report("amp_mv", settled * 1e3)
    bench.report("envelope_change_pct", abs(settled - earlier) / settled * 100)
    if started:
        window = time >= 60e-9
        crossings = bench.rising_crossings(time[window], diff[window])
        reference = bench.time_mean(time, vbv, crossings[0], crossings[-1])
        errors = [bench.time_mean(time, gate, crossings[0], crossings[-1]) - reference
                  for gate in (gate_p, gate_n)]
        bench.report("gate_error_mv", max(errors, key=abs) * 1e3)
        bench.report("freq_ghz", (crossings.size - 1) / (crossings[-1] - crossings[0]) / 1e9, 6)


if __name__ == "__main__":
    bench.main(measure)
