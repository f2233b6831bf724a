#!/usr/bin/env python3
"""Figures of the whole-circuit runs: frequency, swing, supply current and VCTRL's drift."""
import os
import sys
from pathlib import Path

import numpy as np

import dcobench as bench

STOP = 240e-9
WINDOW = 50 / 450e6
LSB_BETWEEN_WORDS = 165888 - 100352


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8 or data.shape[0] < 1000:
        raise bench.BenchError(f"{path}: expected 4 waveforms")
    time = data[:, 0]
    if time[-1] < STOP * 0.999:
        raise bench.BenchError(f"{path}: run ended at {time[-1] * 1e9:.1f} ns")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def mean_over(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise bench.BenchError("no points in an averaging span")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def figures(path):
    time, tank, out, vctrl, isup = load(path)
    start = STOP - WINDOW
    inside = time >= start
    frequency = bench.frequency(time, tank, start, STOP)
    _, tank_amplitudes = bench.cycle_amplitudes(time[inside], tank[inside])
    _, out_amplitudes = bench.cycle_amplitudes(time[inside], out[inside])
    modulator_cycle = 1 / 450e6
    first = mean_over(time, np.abs(tank), start, start + 10e-9)
    last = mean_over(time, np.abs(tank), STOP - 10e-9, STOP)
    return {
        "frequency": frequency,
        "swing": out_amplitudes.mean(),
        "amplitude": tank_amplitudes.mean(),
        "envelope": abs(last - first) / last,
        "idd": mean_over(time, isup, 0, STOP),
        "vctrl": mean_over(time, vctrl, start, STOP),
        "drift": mean_over(time, vctrl, STOP - modulator_cycle, STOP)
        - mean_over(time, vctrl, start, start + modulator_cycle),
    }


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first = figures(folder / "word_a.txt")
    runs = [first]
    second_path = folder / "word_b.txt"
    if second_path.exists():
        second = figures(second_path)
        runs.append(second)
        bench.report("gain_hz_lsb", (second["frequency"] - first["frequency"]) / LSB_BETWEEN_WORDS)
        bench.report("f_a_ghz", first["frequency"] / 1e9, 7)
        bench.report("f_b_ghz", second["frequency"] / 1e9, 7)
        bench.report("vctrl_a_mv", first["vctrl"] * 1e3)
        bench.report("vctrl_b_mv", second["vctrl"] * 1e3)
    else:
        bench.report("freq_ghz", first["frequency"] / 1e9, 7)
        bench.report("vctrl_mv", first["vctrl"] * 1e3)

    bench.report("swing_mv", min(run["swing"] for run in runs) * 1e3)
    bench.report("amp_mv", min(run["amplitude"] for run in runs) * 1e3)
    bench.report("idd_ma", np.mean([run["idd"] for run in runs]) * 1e3)
    bench.report("vctrl_drift_mv", max((run["drift"] for run in runs), key=abs) * 1e3)
    bench.report("envelope_change_pct", max(run["envelope"] for run in runs) * 100)


if __name__ == "__main__":
    try:
        measure()
    except (bench.BenchError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
