import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dcobench as bench  # noqa: E402


def sine(freq, amplitude, stop=40e-9, step=3e-12, growth=0.0, phase=0.3):
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(stop / step)) * step)
    envelope = amplitude * (1 + growth * time / stop)
    return time, envelope * np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_a_known_sine():
    time, wave = sine(1.8e9, 0.4)
    measured = bench.frequency(time, wave, 5e-9, 40e-9)
    assert measured == pytest.approx(1.8e9, rel=2e-5)


def test_frequency_tells_two_tones_apart_by_one_level():
    time, low = sine(1.8e9, 0.4)
    _, high = sine(1.8e9 + 0.87e6, 0.4)
    difference = bench.frequency(time, high, 5e-9, 40e-9) - bench.frequency(time, low, 5e-9, 40e-9)
    assert difference == pytest.approx(0.87e6, rel=0.05)


def test_crossings_go_up_only():
    time, wave = sine(1e9, 1.0, stop=10e-9, step=1e-12, phase=0.0)
    up = bench.rising_crossings(time, wave)
    down = bench.rising_crossings(time, -wave)
    assert np.all(np.diff(up) == pytest.approx(1e-9, rel=1e-3))
    assert (down[0] - up[0]) % 1e-9 == pytest.approx(0.5e-9, rel=1e-3)


def test_amplitude_is_half_peak_to_peak():
    time, wave = sine(1.8e9, 0.3)
    change, amplitude = bench.envelope_change(time, wave)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert change < 1e-3


def test_growing_envelope_is_seen():
    time, wave = sine(1.8e9, 0.3, growth=0.2)
    change, _ = bench.envelope_change(time, wave)
    assert change > 0.002


def test_short_or_empty_wave_fails():
    with pytest.raises(bench.BenchError):
        bench.frequency([0, 1e-9], [0, 1], 0, 1e-9)
    time, wave = sine(1.8e9, 0.3, stop=5e-9)
    with pytest.raises(bench.BenchError):
        bench.envelope_change(time, wave)
    with pytest.raises(bench.BenchError):
        bench.frequency(time, np.ones_like(time), 0, 1)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-12 oops\n")
    with pytest.raises(ValueError):
        bench.read_wave(path)
    path.write_text("")
    with pytest.raises(Exception):
        bench.read_wave(path)


def test_read_values_needs_every_name():
    text = "key: vctrl0 0.25\nkey: vctrl1 0.31\n"
    assert bench.read_values(text, ["vctrl0", "vctrl1"]) == {"vctrl0": 0.25, "vctrl1": 0.31}
    with pytest.raises(bench.BenchError):
        bench.read_values(text, ["vctrl0", "vctrl2"])
    with pytest.raises(bench.BenchError):
        bench.read_values("key: vctrl0 nan-ish\n", ["vctrl0"])


def test_band_margin_covered_both_orders():
    spans = [(1.70e9, 1.78e9), (1.76e9, 1.83e9), (1.82e9, 1.87e9)]
    assert bench.band_margin(spans, 1.75e9, 1.85e9) == pytest.approx(0.02e9)
    assert bench.band_margin(spans[::-1], 1.75e9, 1.85e9) == pytest.approx(0.02e9)
    wider_low = [(1.60e9, 1.78e9)] + spans[1:]
    assert bench.band_margin(wider_low, 1.75e9, 1.85e9) == pytest.approx(0.02e9)
    wider_high = spans[:2] + [(1.82e9, 1.95e9)]
    assert bench.band_margin(wider_high, 1.75e9, 1.85e9) == pytest.approx(0.05e9)


def test_band_margin_gap_and_short_end():
    gap = [(1.70e9, 1.78e9), (1.79e9, 1.90e9)]
    assert bench.band_margin(gap, 1.75e9, 1.85e9) == pytest.approx(-0.01e9)
    short = [(1.70e9, 1.78e9), (1.77e9, 1.83e9)]
    assert bench.band_margin(short, 1.75e9, 1.85e9) == pytest.approx(-0.02e9)
    low_short = [(1.76e9, 1.90e9)]
    assert bench.band_margin(low_short, 1.75e9, 1.85e9) == pytest.approx(-0.01e9)
    with pytest.raises(bench.BenchError):
        bench.band_margin([], 1.75e9, 1.85e9)


def test_least_overlap_finds_the_gap():
    spans = [(1.90e9, 1.95e9), (1.86e9, 1.91e9), (1.80e9, 1.85e9)]
    assert bench.least_overlap(spans) == pytest.approx(-0.01e9)
    assert bench.least_overlap(spans[:2]) == pytest.approx(0.01e9)


def dithered(growth_per_10ns, stop=60e-9, tone=1.8e9):
    time = np.arange(0, stop, 5e-12)
    cycle = 1 / 450e6
    dither = 0.01 * np.sign(np.sin(2 * np.pi * time / (4 * cycle)))
    envelope = 0.5 * (1 + growth_per_10ns * time / 10e-9) * (1 + dither)
    return time, envelope * np.sin(2 * np.pi * tone * time)


def test_averaged_envelope_ignores_the_dither():
    time, wave = dithered(0.0)
    assert bench.averaged_envelope_change(time, wave, 8 / 450e6) < 2e-4


# A tank cycle that straddles a dither edge mixes both levels, so off the modulator's grid a 1%
# dither leaves up to about 3e-4, still a sixth of the 0.2% that the whole testbench allows.
@pytest.mark.parametrize("tone", [1.8173e9, 1.7641e9])
def test_averaged_envelope_ignores_the_dither_off_grid(tone):
    time, wave = dithered(0.0, tone=tone)
    assert bench.averaged_envelope_change(time, wave, 8 / 450e6) < 5e-4


def test_averaged_envelope_sees_a_slow_rise():
    time, wave = dithered(0.004)
    change = bench.averaged_envelope_change(time, wave, 8 / 450e6)
    assert change == pytest.approx(0.004 / 1.024, rel=0.1)
    assert change > 0.002


def test_averaged_envelope_needs_enough_wave():
    time, wave = dithered(0.0, stop=20e-9)
    with pytest.raises(bench.BenchError):
        bench.averaged_envelope_change(time, wave, 8 / 450e6)


def test_time_mean_known_answers():
    time = np.linspace(0, 1e-6, 1001)
    assert bench.time_mean(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    assert bench.time_mean(time, np.ones_like(time), 0.5e-6, 1e-6) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError):
        bench.time_mean(time, time, 2e-6, 3e-6)


@pytest.mark.parametrize("text, operating_point", [
    ("Error: unknown subckt", False), ("doAnalyses: Timestep too small", False),
    ("Note: Transient op started", True), ("Warning: singular matrix:  check node x", True)])
def test_check_log_refuses_a_bad_run(tmp_path, text, operating_point):
    with pytest.raises(bench.BenchError):
        bench.check_log("run", 0, text, tmp_path / "run.log", operating_point)


def test_check_log_passes_a_clean_run_and_refuses_an_exit_code(tmp_path):
    bench.check_log("run", 0, "Note: Transient op started", tmp_path / "run.log")
    with pytest.raises(bench.BenchError):
        bench.check_log("run", 1, "", tmp_path / "run.log")


def test_a_cosimulation_that_did_not_load_fails(tmp_path):
    text = ("Cannot open shared library build/logic/dco_ctrl_cosim.so: no such file\n"
            "Instance: a.xlogic.actrl   Message: d_cosim failed to load simulation binary\n")
    with pytest.raises(bench.BenchError):
        bench.check_log("word0", 0, text, tmp_path / "whole.log")
    bench.check_log("word0", 0, "ngspice done\n", tmp_path / "whole.log")


def test_a_failed_operating_point_under_klu_runs_again_with_sparse(tmp_path, monkeypatch):
    corner = bench.Corner("tt", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)
    bodies = []

    def once(corner, name, body, minutes, operating_point):
        bodies.append(body)
        if len(bodies) == 1:
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise bench.BenchError("op")
        return "done"

    monkeypatch.setattr(bench, "run_deck_once", once)
    assert bench.run_deck(corner, "run", ".options method=trap klu\ntran 1n 2n") == "done"
    assert " klu" in bodies[0] and " klu" not in bodies[1]


@pytest.mark.parametrize("body, log", [
    (".options method=trap klu", "Error: unknown subckt\n"),
    (".options method=trap", "Error: Transient op failed\n")])
def test_other_failures_are_not_run_again(tmp_path, monkeypatch, body, log):
    corner = bench.Corner("tt", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)
    calls = []

    def once(corner, name, body, minutes, operating_point):
        calls.append(body)
        (tmp_path / f"{name}.log").write_text(log)
        raise bench.BenchError("failed")

    monkeypatch.setattr(bench, "run_deck_once", once)
    with pytest.raises(bench.BenchError):
        bench.run_deck(corner, "run", body)
    assert len(calls) == 1


def test_another_core_transient_failure_is_not_tried_again(tmp_path, monkeypatch):
    corner = bench.Corner("tt", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)
    calls = []

    def once(*args, **kwargs):
        calls.append(1)
        raise bench.BenchError("run: ngspice ran past 5 min")

    monkeypatch.setattr(bench, "core_transient_once", once)
    with pytest.raises(bench.BenchError):
        bench.core_transient(corner, "run", bench.Point(32, 1.2, 0.2, 0.93), 8, bench.gate_state())
    assert len(calls) == 1


def test_read_values_takes_printed_lines_with_all_digits():
    text = "vctrl0 = 2.0387612346e-01\nkey: vbv0 0.930573\nother = 5\n"
    values = bench.read_values(text, ["vctrl0", "vbv0"])
    assert values == {"vctrl0": 0.20387612346, "vbv0": 0.930573}
    with pytest.raises(bench.BenchError):
        bench.read_values("vctrl0 = 0.2\nkey: vctrl0 0.2\n", ["vctrl0"])
    with pytest.raises(bench.BenchError):
        bench.read_values("vctrl0 = 2.0e-O1\n", ["vctrl0"])



# VCTRL's load in the core transients against the top's

DESIGN = Path(__file__).resolve().parent.parent / "design"
POINT = bench.Point(32, 1.2, 0.2044, 0.9306)


def instances(lines, subcircuit):
    """Node lists of the instances of a subcircuit."""
    found = []
    for line in lines:
        fields = line.split("$")[0].lower().split()
        if len(fields) > 2 and fields[0].startswith("x") and fields[-1] == subcircuit:
            found.append(tuple(fields[1:-1]))
    return found


def biquad_lines():
    lines = (DESIGN / "biquad.spice").read_text().splitlines()
    start = lines.index(".subckt biquad VDD VSS VBF VIN VOUT")
    return lines[start:start + lines[start:].index(".ends biquad")]


def test_the_biquad_takes_its_output_load_from_the_shared_subcircuit():
    assert instances(biquad_lines(), "biquad_output_load") == [("vout", "vss")]


def test_core_transients_load_vctrl_as_the_top_does():
    deck = bench.core_circuit(POINT, 8).splitlines()
    assert instances(deck, "biquad_output_load") == [("vctrl", "0")]
    # last, so that the core's devices keep their mismatch draws
    assert instances(deck[-1:], "biquad_output_load") == [("vctrl", "0")]


def test_a_deck_that_carries_the_biquad_gets_no_second_load():
    control = "xfilter vdd 0 vbf dacout vctrl biquad"
    deck = bench.core_circuit(POINT, 8, control, filter_load=False).splitlines()
    assert instances(deck, "biquad_output_load") == []
