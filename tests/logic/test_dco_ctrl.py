"""Smoke tests of dco_ctrl: the model against hand-worked cases, then the RTL against the model."""

import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import dco_ctrl_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "mash11.sv", ROOT / "rtl" / "dco_ctrl.sv"]
BENCH = ROOT / "benches" / "dco_ctrl_tb.sv"

# words of the whole-circuit testbench and the range ends
WORD_24_5 = 24 * 4096 + 2048
WORD_40_5 = 40 * 4096 + 2048
CHECKED_WORDS = [WORD_24_5, WORD_40_5, 131081, 0, 4095, 1 * 4096 + 1, 62 * 4096 + 4095,
                 63 * 4096 + 4095, 63 * 4096, 32 * 4096 + 4094]


# model against hand-worked answers

def test_mash_half_scale_sequence():
    # x = M/2: the first stage carries every other clock and the sequence repeats 0, 1, 1, 0
    assert model.mash_sequence(2048, 8) == [0, 1, 1, 0, 0, 1, 1, 0]


def test_mash_first_carry():
    # x = 1024: stage two carries on the third clock (its sum runs 1024, 3072, 6144), stage one on
    # the fourth, where the difference of c2 cancels it
    assert model.mash_sequence(1024, 6) == [0, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("x", [1, 9, 1024, 2047, 2048, 4095])
def test_mash_mean_and_range(x):
    # over whole periods of the first stage the carries add up exactly
    sequence = model.mash_sequence(x, 4 * 4096)
    assert sum(sequence) == x * 4
    assert min(sequence) >= -1 and max(sequence) <= 2


def test_mash_noise_is_second_order():
    # (1 - z^-1)^2 shaping: the running sum of y - x/M stays within two LSB of the level
    x = 1365
    running = 0.0
    worst = 0.0
    for y in model.mash_sequence(x, 20000):
        running += y - x / 4096
        worst = max(worst, abs(running))
    assert worst <= 2.0


def test_thermometer_and_clamp():
    assert model.thermometer(0) == 0
    assert model.thermometer(3) == 0b111
    assert model.thermometer(64) == (1 << 64) - 1
    assert model.clamp_level(-1) == 0
    assert model.clamp_level(65) == 64


@pytest.mark.parametrize("bad", [-1, 65])
def test_thermometer_refuses_out_of_range(bad):
    with pytest.raises(ValueError):
        model.thermometer(bad)


def test_mash_refuses_wide_input():
    with pytest.raises(ValueError):
        model.Mash11().step(4096)


def test_model_latency_and_reset_level():
    dut = model.DcoCtrl()
    outputs = [dut.clock(0, WORD_40_5) for _ in range(10)]
    assert outputs[:model.LATENCY] == [None] * model.LATENCY
    assert outputs[model.LATENCY:] == [model.thermometer(40)] * (10 - model.LATENCY)


# RTL against the model

def vectors_for(sequence):
    """Stimulus and expected lines for a list of (rst_n, word) pairs."""
    dut = model.DcoCtrl()
    stimulus, expected = [], []
    for rst_n, word in sequence:
        t = dut.clock(rst_n, word)
        stimulus.append(f"{(rst_n << 20) | word:06x}")
        expected.append("0" * 17 if t is None else f"{(1 << 64) | t:017x}")
    return stimulus, expected


def static_words():
    sequence = []
    for word in CHECKED_WORDS:
        sequence += [(0, word)] * 8 + [(1, word)] * 300
    return sequence


def changing_words(seed):
    generator = random.Random(seed)
    sequence = [(0, WORD_24_5)] * 8
    for _ in range(3000):
        sequence.append((1, generator.randrange(1 << 18)))
    return sequence


def reset_pulses(seed):
    generator = random.Random(seed)
    sequence = [(0, 131081)] * 8
    word = WORD_24_5
    for _ in range(3000):
        if generator.random() < 0.02:
            word = generator.randrange(1 << 18)
        sequence.append((0 if generator.random() < 0.03 else 1, word))
    return sequence


@pytest.fixture(scope="session")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("icarus")
    binary = folder / "dco_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), str(BENCH),
                    *map(str, SOURCES)], check=True)
    return folder, binary


def run_bench(simulator, name, stimulus, expected):
    folder, binary = simulator
    stimulus_file = folder / f"{name}.stimulus.hex"
    expected_file = folder / f"{name}.expected.hex"
    stimulus_file.write_text("\n".join(stimulus) + "\n")
    expected_file.write_text("\n".join(expected) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_file}",
                             f"+expected={expected_file}", f"+count={len(stimulus)}"],
                            capture_output=True, text=True, check=True)
    counts = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("checked_clocks", "mismatches", "unknown_bits"):
            counts[fields[0]] = int(fields[1])
    assert set(counts) == {"checked_clocks", "mismatches", "unknown_bits"}, result.stdout
    return counts, result.stdout


@pytest.mark.parametrize("name, sequence", [
    ("static", static_words()),
    ("changing", changing_words(11)),
    ("reset_pulses", reset_pulses(23)),
])
def test_rtl_matches_model(simulator, name, sequence):
    stimulus, expected = vectors_for(sequence)
    counts, log = run_bench(simulator, name, stimulus, expected)
    assert counts["checked_clocks"] == len(sequence) - model.LATENCY
    assert counts["mismatches"] == 0, log
    assert counts["unknown_bits"] == 0, log


def test_no_unknown_bits_after_reset(simulator):
    # power-up state is unknown in Icarus: six reset clocks must define every bit of T
    sequence = [(0, WORD_24_5)] * model.LATENCY + [(1, WORD_24_5)] * 50
    stimulus, expected = vectors_for(sequence)
    counts, log = run_bench(simulator, "reset", stimulus, expected)
    assert counts["checked_clocks"] == 50
    assert counts["unknown_bits"] == 0, log
    assert counts["mismatches"] == 0, log


def test_bench_sees_a_one_clock_slip(simulator):
    # the same run against the model one clock late must fail, or the comparison proves nothing
    stimulus, expected = vectors_for(changing_words(11))
    counts, _ = run_bench(simulator, "slipped", stimulus, ["0" * 17] + expected[:-1])
    assert counts["mismatches"] > 100


def test_lint_clean():
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed")
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dco_ctrl",
                    *map(str, SOURCES)], check=True)
