#!/usr/bin/env python3
"""The whole DCO with its logic from the operating point: words 24.5 and 40.5 at COARSE 8, or one
word for make typ. Each word runs in its own folder, on one thread, beside the other."""
import os
import subprocess
import sys

import numpy as np

import dcobench as bench

STOP = 240e-9
WINDOW = 50 / 450e6
MODULATOR_CYCLE = 1 / 450e6
WORDS = (24 * 4096 + 2048, 40 * 4096 + 2048)
# Frequency counts only from an envelope that moves less than this over 10 ns, taken as means over
# 8 modulator cycles, two periods of the half-level dither.
SETTLED = 0.002


def deck(corner, word, coarse):
    harness = (bench.ROOT / "benches/logic_harness.inc").read_text().replace("$ROOT", str(bench.ROOT))
    circuit = (bench.ROOT / "benches/whole_circuit.inc").read_text()
    parts = [f"* whole DCO at {corner.name}, word {word}, COARSE {coarse}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {bench.ROOT / 'design/dac_array.spice'}",
             f".include {bench.ROOT / 'design/gainslope_dco.spice'}",
             harness, f".param word={word} coarse={coarse}", circuit, ".end"]
    return "\n".join(parts) + "\n"


def run_words(corner, words, coarse, minutes=45):
    runs = []
    for index, word in enumerate(words):
        folder = corner.folder / f"word{index}"
        folder.mkdir(exist_ok=True)
        bench.spiceinit(folder)
        (folder / "whole.sp").write_text(deck(corner, word, coarse))
        log = open(folder / "whole.log", "w")
        runs.append((folder, log, subprocess.Popen(["ngspice", "-b", "whole.sp"], cwd=folder,
                                                   stdout=log, stderr=subprocess.STDOUT)))
    try:
        for folder, log, process in runs:
            try:
                code = process.wait(timeout=60 * minutes)
            except subprocess.TimeoutExpired:
                raise bench.BenchError(f"{folder.name}: ngspice ran past {minutes} min") from None
            log.close()
            bench.check_log(folder.name, code, (folder / "whole.log").read_text(), folder / "whole.log")
    finally:
        for _, log, process in runs:
            if process.poll() is None:
                process.kill()
            log.close()
    return [figures(folder / "whole.txt") for folder, _, _ in runs]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8 or data.shape[0] < 1000:
        raise bench.BenchError(f"{path}: expected 4 waveforms")
    time = data[:, 0]
    if time[-1] < STOP * 0.999:
        raise bench.BenchError(f"{path}: run ended at {time[-1] * 1e9:.1f} ns")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def figures(path):
    """Frequency, swing and VCTRL over the last 50 modulator cycles, supply current over the run."""
    time, tank, out, vctrl, isup = load(path)
    start = STOP - WINDOW
    inside = time >= start
    _, tank_amplitudes = bench.cycle_amplitudes(time[inside], tank[inside])
    _, out_amplitudes = bench.cycle_amplitudes(time[inside], out[inside])
    return {
        "frequency": bench.frequency(time, tank, start, STOP),
        "swing": out_amplitudes.mean(),
        "amplitude": tank_amplitudes.mean(),
        "envelope": bench.averaged_envelope_change(time, tank, 8 * MODULATOR_CYCLE),
        "idd": bench.time_mean(time, isup, 0, STOP),
        "vctrl": bench.time_mean(time, vctrl, start, STOP),
        "drift": bench.time_mean(time, vctrl, STOP - MODULATOR_CYCLE, STOP)
        - bench.time_mean(time, vctrl, start, start + MODULATOR_CYCLE),
    }


def measure(corner):
    single = len(sys.argv) > 1 and sys.argv[1] == "typ"
    if single:
        words = (int(float(os.environ.get("SIGNOFF_WORD", "131072"))),)
        coarse = int(float(os.environ.get("SIGNOFF_COARSE", "8")))
    else:
        words, coarse = WORDS, 8
    runs = run_words(corner, words, coarse)
    settled = all(run["envelope"] <= SETTLED for run in runs)
    bench.report("envelope_change_pct", max(run["envelope"] for run in runs) * 100)

    if not settled:
        print(f"frequency not reported: the envelope moved more than {SETTLED * 100:.1f}% over 10 ns",
              file=sys.stderr)
    elif single:
        bench.report("freq_ghz", runs[0]["frequency"] / 1e9, 7)
        bench.report("vctrl_mv", runs[0]["vctrl"] * 1e3)
    else:
        first, second = runs
        bench.report("gain_hz_lsb", (second["frequency"] - first["frequency"]) / (WORDS[1] - WORDS[0]))
        bench.report("f_a_ghz", first["frequency"] / 1e9, 7)
        bench.report("f_b_ghz", second["frequency"] / 1e9, 7)
        bench.report("vctrl_a_mv", first["vctrl"] * 1e3)
        bench.report("vctrl_b_mv", second["vctrl"] * 1e3)
    bench.report("swing_mv", min(run["swing"] for run in runs) * 1e3)
    bench.report("amp_mv", min(run["amplitude"] for run in runs) * 1e3)
    bench.report("idd_ma", np.mean([run["idd"] for run in runs]) * 1e3)
    bench.report("vctrl_drift_mv", max((run["drift"] for run in runs), key=abs) * 1e3)


if __name__ == "__main__":
    bench.main(measure)
