#!/usr/bin/env python3
"""The whole DCO with its logic from the operating point: words 24.5 and 40.5 at COARSE 8 at tt, word
24.5 alone at the other corners, or one word for make typ. Each word runs in its own folder, on one
thread, beside the other."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import dcobench as bench

# The words of tt and make typ run about 100 modulator cycles. At the other corners the run only
# shows the circuit oscillating into its loads, and 170 ns still leaves 50 cycles after the logic
# leaves reset.
STOP = 240e-9
SHORT_STOP = 170e-9
WINDOW = 50 / 450e6
MODULATOR_CYCLE = 1 / 450e6
WORDS = (24 * 4096 + 2048, 40 * 4096 + 2048)
# Frequency counts only from an envelope that moves less than this over 10 ns, taken as means over
# 8 modulator cycles, two periods of the half-level dither.
SETTLED = 0.002


def deck(corner, word, coarse, dwa, presets="", stop=STOP):
    harness = (bench.ROOT / "benches/logic_harness.inc").read_text().replace("$ROOT", str(bench.ROOT))
    circuit = (bench.ROOT / "benches/whole_circuit.inc").read_text().replace("$STOP", f"{stop * 1e9:g}n")
    parts = [f"* whole DCO at {corner.name}, word {word}, COARSE {coarse}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {bench.ROOT / 'design/dac_array.spice'}",
             f".include {bench.ROOT / 'design/gainslope_dco.spice'}",
             harness, f".param word={word} coarse={coarse} dwa={dwa}", circuit, presets, ".end"]
    return "\n".join(parts) + "\n"


# The biquad, not a stiff source, holds VCTRL in the whole circuit. As the oscillation grows, the
# varactors' charge moves with the swing and pulls VCTRL about 10 mV down within 10 ns, which the
# filter would take most of a microsecond to restore. The run therefore presets VCTRL above its
# operating point by that step, with the filter's integrator on its own operating point, and the
# varactor gates as the core transients do. Both offsets come from short transients of the bias,
# core, coil, buffer and biquad, whose input is held at the DAC's operating point.
PRESET_RUNS = 8
DAC_SOURCE_OHM = 500


def filter_presets(point, gate_offset, control_offset, top=""):
    return "\n".join([bench.gate_presets(point, gate_offset, top),
                      f".ic v({top}vctrl)={point.vctrl + control_offset:.6f} "
                      f"v({top}xfilter.v1)={point.integrator:.6f}"])


def preset_transient(corner, name, point, coarse, gate_offset, control_offset):
    wave = corner.folder / f"{name}.txt"
    control = (f"vdac dacsrc 0 {point.dacout}\nrdac dacsrc dacout {DAC_SOURCE_OHM}\n"
               "xfilter vdd 0 vbf dacout vctrl biquad")
    body = f"""{bench.core_circuit(point, coarse, control, filter_load=False)}
ikick tp tn pwl(0 0 0.1n 0 0.2n 23m 0.3n 0)
rkick tp tn 100k
{filter_presets(point, gate_offset, control_offset)}
.options method=trap{bench.KLU}
.control
save tp tn xcore.gp xcore.gn vbv vctrl
tran {bench.STEP_PS}p 35n 15n {bench.STEP_PS}p
let diff = v(tp) - v(tn)
wrdata {wave} diff v(xcore.gp) v(xcore.gn) v(vbv) v(vctrl)
.endc"""
    bench.run_deck(corner, name, body, minutes=bench.CORE_MINUTES)
    time, diff, gate_p, gate_n, vbv, vctrl = bench.read_waves(wave, 5)
    crossings = bench.rising_crossings(time, diff)
    span = crossings[0], crossings[-1]
    reference = bench.time_mean(time, vbv, *span)
    gate_error = max((bench.time_mean(time, gate, *span) - reference for gate in (gate_p, gate_n)),
                     key=abs)
    return gate_error, bench.time_mean(time, vctrl, *span) - point.vctrl


def presets(corner, words, coarse):
    """The presets for each word, at the word's upper level and the same coarse code. The words'
    searches run side by side, each in its word's folder."""
    points = bench.control_points(corner, [(word >> 12, corner.vdd) for word in words])
    jobs = [(word_corner(corner, index), word, point, coarse)
            for index, (word, point) in enumerate(zip(words, points))]
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(lambda job: word_presets(*job), jobs))


def word_corner(corner, index):
    folder = corner.folder / f"word{index}"
    folder.mkdir(exist_ok=True)
    return bench.Corner(corner.name, corner.vdd, corner.header, corner.netlist, folder)


def word_presets(corner, word, point, coarse):
    """Secant search for the gates' and VCTRL's presets of one word."""
    offsets = np.array([bench.GATE_OFFSET_GUESS, 0.0])
    slopes = np.ones(2)
    previous = None
    for _ in range(PRESET_RUNS):
        errors = np.array(preset_transient(corner, f"preset{word}", point, coarse, *offsets))
        print(f"preset{word}: gates {offsets[0] * 1e3:+.2f} mV, VCTRL {offsets[1] * 1e3:+.2f} mV "
              f"give {errors[0] * 1e3:+.2f} and {errors[1] * 1e3:+.2f} mV", file=sys.stderr)
        if np.all(np.abs(errors) <= bench.GATE_TARGET):
            break
        # secant steps, each offset against its own error
        if previous is not None:
            moved = offsets - previous[0]
            with np.errstate(divide="ignore", invalid="ignore"):
                estimate = (errors - previous[1]) / moved
            usable = (np.abs(moved) > 1e-5) & (estimate > 0.2) & (estimate < 5)
            slopes[usable] = estimate[usable]
        previous = offsets.copy(), errors
        offsets = offsets - errors / slopes
    else:
        raise bench.BenchError(f"preset{word}: no presets within {bench.GATE_TARGET * 1e3:.1f} mV "
                               f"after {PRESET_RUNS} runs")
    return filter_presets(point, *offsets, top="xdco.")


def run_words(corner, words, coarse, dwa, presets, minutes=45, stop=STOP):
    runs = []
    for index, (word, preset) in enumerate(zip(words, presets)):
        folder = word_corner(corner, index).folder
        bench.spiceinit(folder)
        (folder / "whole.sp").write_text(deck(corner, word, coarse, dwa, preset, stop))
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
            text = (folder / "whole.log").read_text()
            if code != 0 and bench.failed_under_klu((folder / "whole.sp").read_text(), text):
                code, text = rerun_without_klu(folder, minutes)
            bench.check_log(folder.name, code, text, folder / "whole.log")
    finally:
        for _, log, process in runs:
            if process.poll() is None:
                process.kill()
            log.close()
    return [figures(folder / "whole.txt", stop) for folder, _, _ in runs]


def rerun_without_klu(folder, minutes):
    """The word again with SPARSE, after its operating point failed under KLU."""
    print(f"{folder.name}: the operating point failed under KLU, run again with SPARSE", file=sys.stderr)
    deck_path = folder / "whole.sp"
    deck_path.write_text(deck_path.read_text().replace(bench.KLU, ""))
    try:
        result = subprocess.run(["ngspice", "-b", "whole.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise bench.BenchError(f"{folder.name}: ngspice ran past {minutes} min") from None
    text = result.stdout + result.stderr
    (folder / "whole.log").write_text(text)
    return result.returncode, text


def load(path, stop):
    waves = bench.read_waves(path, 7)
    time = waves[0]
    if time.size < 1000:
        raise bench.BenchError(f"{path}: only {time.size} points")
    if time[-1] < stop * 0.999:
        raise bench.BenchError(f"{path}: run ended at {time[-1] * 1e9:.1f} ns")
    return waves


def figures(path, stop=STOP):
    """Frequency, swing and VCTRL over the last 50 modulator cycles, supply current over the run."""
    time, tank, out, vctrl, isup, gate_p, gate_n, vbv = load(path, stop)
    start = stop - WINDOW
    inside = time >= start
    _, tank_amplitudes = bench.cycle_amplitudes(time[inside], tank[inside])
    _, out_amplitudes = bench.cycle_amplitudes(time[inside], out[inside])
    crossings = bench.rising_crossings(time[inside], tank[inside])
    reference = bench.time_mean(time, vbv, crossings[0], crossings[-1])
    gate_errors = [bench.time_mean(time, gate, crossings[0], crossings[-1]) - reference
                   for gate in (gate_p, gate_n)]
    return {
        "gate_error": max(gate_errors, key=abs),
        "frequency": bench.frequency(time, tank, start, stop),
        "swing": out_amplitudes.mean(),
        "amplitude": tank_amplitudes.mean(),
        "envelope": bench.averaged_envelope_change(time, tank, 8 * MODULATOR_CYCLE),
        "idd": bench.time_mean(time, isup, 0, stop),
        "vctrl": bench.time_mean(time, vctrl, start, stop),
        "drift": bench.time_mean(time, vctrl, stop - MODULATOR_CYCLE, stop)
        - bench.time_mean(time, vctrl, start, start + MODULATOR_CYCLE),
    }


def dwa_setting():
    """Data-weighted averaging on (1, the product's default) or off (0), from --at dwa=..."""
    text = os.environ.get("SIGNOFF_DWA", "1")
    try:
        value = float(text)
    except ValueError:
        raise bench.BenchError(f"dwa={text} is neither 0 nor 1") from None
    if value not in (0, 1):
        raise bench.BenchError(f"dwa={text} is neither 0 nor 1")
    return int(value)


def measure(corner):
    dwa = dwa_setting()
    if len(sys.argv) > 1 and sys.argv[1] == "typ":
        words = (int(float(os.environ.get("SIGNOFF_WORD", "131072"))),)
        coarse = int(float(os.environ.get("SIGNOFF_COARSE", "8")))
        stop = STOP
    elif corner.name == "tt":
        words, coarse, stop = WORDS, 8, STOP
    else:
        words, coarse, stop = WORDS[:1], 8, SHORT_STOP
    runs = run_words(corner, words, coarse, dwa, presets(corner, words, coarse), stop=stop)
    bench.report("dwa", dwa)
    settled = all(run["envelope"] <= SETTLED for run in runs)
    gates_on_vbv = all(abs(run["gate_error"]) <= bench.GATE_TOLERANCE for run in runs)
    bench.report("envelope_change_pct", max(run["envelope"] for run in runs) * 100)
    bench.report("gate_error_mv", max((run["gate_error"] for run in runs), key=abs) * 1e3)

    if not settled:
        print(f"frequency not reported: the envelope moved more than {SETTLED * 100:.1f}% over 10 ns",
              file=sys.stderr)
    elif not gates_on_vbv:
        print(f"frequency not reported: the varactor gates missed VBV by more than "
              f"{bench.GATE_TOLERANCE * 1e3:.0f} mV", file=sys.stderr)
    elif len(runs) == 1:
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
