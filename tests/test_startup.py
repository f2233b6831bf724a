import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dcobench as bench  # noqa: E402
import startup  # noqa: E402


def growing(tau=3e-9, final=0.5, stop=70e-9):
    """A 1.7 GHz tone whose envelope rises as 1 - exp(-t / tau) from the kick at 0.1 ns."""
    time = np.arange(0, stop, 2e-12)
    envelope = final * (1 - np.exp(-np.clip(time - 0.1e-9, 0, None) / tau))
    return time, envelope * np.sin(2 * np.pi * 1.7e9 * time)


def test_startup_time_of_a_known_envelope():
    time, wave = growing()
    settled = startup.peak(time, wave, 60e-9, 70e-9)
    assert settled == pytest.approx(0.5, rel=1e-3)
    # 90% of the envelope at 3 ns * ln 10 = 6.9 ns; the crossing lags it by less than a cycle
    assert startup.startup_time(time, wave, settled) == pytest.approx(6.9, abs=0.6)


def test_a_slower_start_reads_longer():
    time, fast = growing(tau=3e-9)
    _, slow = growing(tau=6e-9)
    assert startup.startup_time(time, slow, 0.5) > 1.8 * startup.startup_time(time, fast, 0.5)


def test_no_crossing_fails():
    time, wave = growing(final=0.1)
    with pytest.raises(bench.BenchError):
        startup.startup_time(time, wave, 0.5)
    with pytest.raises(bench.BenchError):
        startup.peak(time, wave, 80e-9, 90e-9)


def test_read_waves_needs_the_count(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{k * 1e-12} {k} {k * 1e-12} {2 * k}" for k in range(20)]
    path.write_text("\n".join(rows) + "\n")
    time, first, second = bench.read_waves(path, 2)
    assert second[5] == 10 and first[5] == 5 and time[5] == pytest.approx(5e-12)
    with pytest.raises(bench.BenchError):
        bench.read_waves(path, 3)
