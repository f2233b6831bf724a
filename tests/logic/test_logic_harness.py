"""The d_cosim harness alone in ngspice, T loaded by 5 fF, against the bit-true model."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import dco_ctrl_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HARNESS = ROOT / "benches" / "logic_harness.inc"
GENERATOR = ROOT / "benches" / "logic_harness.py"
PERIOD = 1 / 450e6
VDD = 1.2
RESET_CLOCKS = 8
CLOCKS = 60

# dithers over the whole range -1..+2
WORD = 37 * 4096 + 1917


def test_harness_matches_its_generator():
    spec = importlib.util.spec_from_file_location("logic_harness", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert HARNESS.read_text() == generator.harness()


# The harness runs once with dwa left at its default, which must be 1, and once with dwa=0.
@pytest.fixture(scope="module", params=[None, 0], ids=["default", "dwa_off"])
def harness_run(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["make", "-f", "rtl/logic.mk", "logic"], cwd=ROOT, check=True,
                   capture_output=True)

    setting = "" if request.param is None else f" dwa={request.param}"
    folder = tmp_path_factory.mktemp("harness")
    (folder / "logic_harness.inc").write_text(HARNESS.read_text().replace("$ROOT", str(ROOT)))
    pins = [f"T{index}" for index in range(64)]
    probes = " ".join(f"v({pin})" for pin in pins)
    stop = (RESET_CLOCKS + model.LATENCY + CLOCKS + 1) * PERIOD
    deck = [
        "logic harness alone",
        f".param vdd={VDD}",
        ".include logic_harness.inc",
        f"xlogic {' '.join(pins)} logic_harness word={WORD} reset_clocks={RESET_CLOCKS}{setting}",
        *(f"Cload{index} {pin} 0 5f" for index, pin in enumerate(pins)),
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        f"tran 10p {stop:.6e}",
        f"wrdata levels.txt {probes}",
        ".endc",
        ".end",
    ]
    (folder / "harness.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "harness.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stdout.lower(), result.stdout[-2000:]
    data = np.loadtxt(folder / "levels.txt", skiprows=1)
    return 1 if request.param is None else request.param, data[:, 0], data[:, 1:]


def code_at(time, volts, when):
    row = [np.interp(when, time, volts[:, index]) for index in range(64)]
    assert all(min(abs(value), abs(value - VDD)) < 0.05 * VDD for value in row), row
    return sum(1 << index for index, value in enumerate(row) if value > VDD / 2)


def test_preset_holds_the_upper_code_from_the_operating_point(harness_run):
    dwa, time, volts = harness_run
    upper = model.upper_code(WORD)
    assert time[0] == 0
    assert code_at(time, volts, 0.0) == model.thermometer(upper)

    # Nothing moves across preset and reset release until the selection first rotates (edge
    # reset_clocks + 2) or, with DWA off, until the first dithered clock.
    first_change = RESET_CLOCKS + (2 if dwa else model.LATENCY)
    quiet = time < (first_change + 0.5) * PERIOD
    assert np.ptp(volts[quiet], axis=0).max() < 0.01 * VDD
    assert code_at(time, volts, (first_change + 0.4) * PERIOD) == model.thermometer(upper)
    if dwa:
        assert code_at(time, volts, (first_change + 1.4) * PERIOD) != model.thermometer(upper)

    # the number of units on stays at the upper code until the first dithered clock
    for clock in range(RESET_CLOCKS + model.LATENCY):
        assert code_at(time, volts, (clock + 1.4) * PERIOD).bit_count() == upper


def test_every_clock_matches_the_model(harness_run):
    dwa, time, volts = harness_run
    dut = model.DcoCtrl()
    compared = 0
    dithered = set()
    for clock in range(RESET_CLOCKS + model.LATENCY + CLOCKS):
        expected = dut.clock(0 if clock < RESET_CLOCKS else 1, WORD, dwa)
        if expected is None:
            continue
        # T is sampled 0.1 period before the next rising edge
        assert code_at(time, volts, (clock + 1.4) * PERIOD) == expected, f"clock {clock}"
        dithered.add(expected.bit_count() - model.upper_code(WORD))
        compared += 1
    assert compared == RESET_CLOCKS + CLOCKS
    assert dithered == {-1, 0, 1, 2}
