import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_switching as switching  # noqa: E402
import dcobench as bench  # noqa: E402

PERIOD = switching.PERIOD


# DWA's pattern

def test_dwa_rotates_by_the_level():
    bits = switching.pattern(16, 5)
    assert list(np.nonzero(bits[0])[0]) == list(range(16))
    assert list(np.nonzero(bits[1])[0]) == list(range(16, 32))
    assert list(np.nonzero(bits[4])[0]) == list(range(16))
    wrapped = switching.selection(40, 1)
    assert list(np.nonzero(wrapped)[0]) == list(range(16)) + list(range(40, 64))


def test_changes_each_clock():
    assert switching.changes_per_clock(switching.pattern(16, 6)) == 32
    assert switching.changes_per_clock(switching.pattern(32, 6)) == 64
    assert switching.changes_per_clock(switching.pattern(40, 6)) == 48
    assert switching.changes_per_clock(switching.pattern(1, 6)) == 2


def test_a_pattern_that_changes_unevenly_or_not_at_all_fails():
    bits = switching.pattern(16, 4)
    bits[2, 63] = ~bits[2, 63]
    with pytest.raises(bench.BenchError):
        switching.changes_per_clock(bits)
    with pytest.raises(bench.BenchError):
        switching.changes_per_clock(np.ones((4, 64), dtype=bool))
    with pytest.raises(bench.BenchError):
        switching.changes_per_clock(switching.pattern(16, 1))
    with pytest.raises(bench.BenchError):
        switching.selection(0, 3)
    with pytest.raises(bench.BenchError):
        switching.rotated(64, 0)


def test_pointers_of_one_cycle():
    assert switching.starts(16) == [0, 16, 32, 48]
    assert switching.starts(32) == [0, 32]
    assert sorted(switching.starts(24)) == [0, 8, 16, 24, 32, 40, 48, 56]


def test_window_is_two_whole_cycles():
    assert switching.measure_clocks(32) == 4
    assert switching.measure_clocks(16) == 8
    assert switching.measure_clocks(24) == 16
    assert switching.measure_clocks(31) == 128


def test_line_edges_centred_on_the_clocks():
    text = switching.line_pwl([True, True, False, True], 1.2, period=1e-9, edge=50e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1.975e-9, 2.025e-9, 2.975e-9, 3.025e-9])
    assert levels == pytest.approx([1.2, 1.2, 0, 0, 1.2])
    assert switching.line_pwl([False] * 3, 1.2) == "pwl(0.000000e+00 0)"


# arithmetic

def test_window_mean_is_exact_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 4.0])
    # areas of the pieces inside [0.5, 4.5]: 0.75, 2, 1, 0 and 0.5
    assert switching.window_mean(time, wave, 0.5, 4.5) == pytest.approx(4.25 / 4)
    assert switching.window_mean(time, np.full(6, 3.0), 0.2, 4.9) == pytest.approx(3.0)


def test_window_outside_the_run_or_bad_values_fail():
    time = np.linspace(0, 1, 20)
    with pytest.raises(bench.BenchError):
        switching.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(bench.BenchError):
        switching.window_mean(time, time, 0.6, 0.5)
    with pytest.raises(bench.BenchError):
        switching.window_mean(time, np.where(time > 0.5, np.nan, 0), 0, 1)
    with pytest.raises(bench.BenchError):
        switching.window_mean(time[::-1], time, 0, 1)
    with pytest.raises(bench.BenchError):
        switching.window_mean(time[:10], time, 0, 0.4)


def test_net_share_known_answer_factor_and_sign():
    # 64 changes a clock and an output 0.064 steps high: 0.1% of a unit's charge a change
    assert switching.net_share(0.200176, 0.2, 2.75e-3, 64) == pytest.approx(1e-3)
    assert switching.net_share(0.200176, 0.2, 2.75e-3, 32) == pytest.approx(2e-3)
    assert switching.net_share(0.199824, 0.2, 2.75e-3, 64) == pytest.approx(-1e-3)


def test_net_share_refuses_a_bad_step_or_count():
    with pytest.raises(bench.BenchError):
        switching.net_share(0.2, 0.2, 0.0, 64)
    with pytest.raises(bench.BenchError):
        switching.net_share(0.2, 0.2, -2.75e-3, 64)
    with pytest.raises(bench.BenchError):
        switching.net_share(0.2, 0.2, float("nan"), 64)
    with pytest.raises(bench.BenchError):
        switching.net_share(0.2, 0.2, 2.75e-3, 0)


def test_worst_keeps_the_sign_in_either_order():
    assert switching.worst({16: 0.0003, 32: -0.0007}) == -0.0007
    assert switching.worst({16: -0.0007, 32: 0.0003}) == -0.0007
    assert switching.worst({16: 0.0007, 32: -0.0003}) == 0.0007
    assert switching.worst({16: -0.0003, 32: 0.0007}) == 0.0007
    with pytest.raises(bench.BenchError):
        switching.worst({})


def gates(rise_delay, fall_delay, clocks=8, step=1e-12):
    """Data toggling every clock with 50 ps edges, and switch gates that swap with 20 ps edges
    the given delays after each rise and fall of the data."""
    time = np.arange(0, clocks * PERIOD, step)
    data = np.zeros_like(time)
    out_gate = np.full_like(time, 1.2)
    for clock in range(1, clocks):
        centre = clock * PERIOD
        ramp = np.clip((time - centre) / 50e-12 + 0.5, 0, 1)
        rising = clock % 2 == 1
        data = np.where(time >= centre - 25e-12, ramp if rising else 1 - ramp, data)
        delay = rise_delay if rising else fall_delay
        swap = np.clip((time - centre - delay) / 20e-12 + 0.5, 0, 1)
        out_gate = np.where(time >= centre + delay - 10e-12, 1.2 * (1 - swap) if rising else 1.2 * swap,
                            out_gate)
    return time, 1.2 * data, out_gate, 1.2 - out_gate


def test_edge_timing_reads_each_direction():
    time, data, out_gate, dump_gate = gates(100e-12, 90e-12)
    timing = switching.edge_timing(time, data, out_gate, dump_gate, 2 * PERIOD, 8 * PERIOD)
    assert timing["rise"] == pytest.approx(100e-12, abs=0.2e-12)
    assert timing["fall"] == pytest.approx(90e-12, abs=0.2e-12)
    assert timing["skew"] == pytest.approx(10e-12, abs=0.3e-12)
    assert timing["rise_level"] == pytest.approx(0.6, abs=0.01)

    time, data, out_gate, dump_gate = gates(90e-12, 100e-12)
    timing = switching.edge_timing(time, data, out_gate, dump_gate, 2 * PERIOD, 8 * PERIOD)
    assert timing["skew"] == pytest.approx(-10e-12, abs=0.3e-12)


def test_edge_timing_fails_without_gate_crossings():
    time, data, out_gate, dump_gate = gates(100e-12, 90e-12)
    with pytest.raises(bench.BenchError):
        switching.edge_timing(time, data, np.full_like(time, 1.2), np.zeros_like(time), 2 * PERIOD,
                              8 * PERIOD)
    with pytest.raises(bench.BenchError):
        switching.edge_timing(time, np.zeros_like(time), out_gate, dump_gate, 2 * PERIOD, 8 * PERIOD)


# the measurement from runs, with ngspice stood in for

STEP = 2.75e-3


def static_level(level):
    return 0.1 + STEP * level


def fake_runs(monkeypatch, shares, drift=0.0):
    """Static points on a straight line of STEP a unit, and switching runs whose output sits the
    given share of STEP per change above its level, plus an optional drift over the run."""
    def static_points(corner, levels):
        points = {}
        for level in levels:
            for pointer in switching.starts(level):
                points[(level, pointer)] = (static_level(level), 0.32e-3)
            for side in (-1, 1):
                points[(level + side, 0)] = (static_level(level + side), 0.32e-3)
        return points

    def switching_run(corner, level):
        clocks = switching.SETTLE_CLOCKS + switching.measure_clocks(level)
        time = np.linspace(0, clocks * PERIOD + switching.EDGE, 4001)
        changes = switching.changes_per_clock(switching.pattern(level, 3))
        dacout = static_level(level) + shares[level] * STEP * changes + drift * time / time[-1]
        grid, *edges = gates(120e-12, 118e-12, clocks=clocks + 1)
        resample = [np.interp(time, grid, wave) for wave in edges]
        return (time, dacout, np.full_like(time, -0.55e-3), *resample), changes

    monkeypatch.setattr(switching, "static_points", static_points)
    monkeypatch.setattr(switching, "switching_run", switching_run)


def corner(tmp_path):
    return bench.Corner("tt", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)


def test_share_of_each_level_and_the_worst(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {16: 0.0004, 32: -0.0006})
    result = switching.switching_share(corner(tmp_path))
    assert result["shares"][16] == pytest.approx(0.0004, rel=1e-6)
    assert result["shares"][32] == pytest.approx(-0.0006, rel=1e-6)
    assert result["worst"] == pytest.approx(-0.0006, rel=1e-6)
    assert result["idd_switching"] == pytest.approx(0.55e-3)
    assert result["idd_static"] == pytest.approx(0.32e-3)
    assert result["timing"]["skew"] == pytest.approx(2e-12, abs=0.5e-12)

    fake_runs(monkeypatch, {16: -0.0006, 32: 0.0004})
    assert switching.switching_share(corner(tmp_path))["worst"] == pytest.approx(-0.0006, rel=1e-6)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {16: 0.0004, 32: -0.0006})
    switching.measure(corner(tmp_path))
    values = bench.read_values(capsys.readouterr().out, ["net_pct", "net16_pct", "net32_pct",
                                                         "idd_switching_ma", "idd_static_ma"])
    assert values["net_pct"] == pytest.approx(0.06, rel=1e-4)
    assert values["net16_pct"] == pytest.approx(0.04, rel=1e-4)
    assert values["net32_pct"] == pytest.approx(-0.06, rel=1e-4)
    assert values["idd_switching_ma"] == pytest.approx(0.55, rel=1e-4)


def test_an_output_still_moving_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {16: 0.0004, 32: -0.0006}, drift=0.2e-3)
    with pytest.raises(bench.BenchError):
        switching.switching_share(corner(tmp_path))


def test_a_run_without_its_waveforms_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_deck", lambda corner, name, body, **options: "")
    with pytest.raises(bench.BenchError):
        switching.static_points(corner(tmp_path))
    (tmp_path / "switching16.txt").write_text("0 0.2 0 1 0 0.3 0 0 0 1.2\n" * 3)
    with pytest.raises(bench.BenchError):
        switching.switching_run(corner(tmp_path), 16)


def test_a_failed_bench_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                       SIGNOFF_HEADER=str(tmp_path / "missing_header"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing_netlist"), SIGNOFF_DIR=str(tmp_path))
    script = Path(switching.__file__)
    result = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "net_pct" not in result.stdout


def test_static_selections_in_ngspice(tmp_path):
    """The control lines select `level` units from the pointer, wrapping at 64, and each point
    leaves none of the last one's units on."""
    probes = " ".join(f"v(ts{i})" for i in range(64))
    control = switching.static_control([(40, 8), (16, 56)], 1.2)
    control = [line for line in control if not line.startswith(("let", "print"))]
    control.insert(-1, f"wrdata {tmp_path / 'selection.txt'} {probes}")
    deck = "\n".join(["* selection", *(f"vt{i} ts{i} 0 dc 0\nrload{i} ts{i} 0 1k" for i in range(64)),
                      *control, ".end"])
    (tmp_path / "selection.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "selection.sp"], cwd=tmp_path, capture_output=True, timeout=60,
                   check=True)
    values = np.loadtxt(tmp_path / "selection.txt").reshape(-1)[1::2]
    chosen = sorted(np.nonzero(values > 0.6)[0])
    assert chosen == list(range(8)) + list(range(56, 64))
