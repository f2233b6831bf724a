"""dco_ctrl: the model against hand-worked cases, then the RTL against the model and by hand."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mash_bench as bench  # noqa: E402

model = bench.model

WORD_24_5 = 24 * 4096 + 2048
WORD_40_5 = 40 * 4096 + 2048
CHECKED_WORDS = [WORD_24_5, WORD_40_5, 131081, 0, 4095, 1 * 4096 + 1, 62 * 4096 + 4095,
                 63 * 4096 + 4095, 63 * 4096, 32 * 4096 + 4094, 31 * 4096 + 4095]

# levels 31, 33, 32, 32 from pointer 0, with DWA and without
DWA_CODES = [(1 << 31) - 1, ((1 << 33) - 1) << 31, (1 << 32) - 1, ((1 << 32) - 1) << 32]
THERMOMETER_CODES = [(1 << 31) - 1, (1 << 33) - 1, (1 << 32) - 1, (1 << 32) - 1]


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


def test_rotated_selection():
    assert model.rotated(3, 0) == 0b111
    assert model.rotated(3, 5) == 0b111 << 5
    assert model.rotated(3, 62) == (1 << 63) | (1 << 62) | 1
    assert model.rotated(0, 40) == 0
    assert model.rotated(64, 40) == (1 << 64) - 1
    with pytest.raises(ValueError):
        model.rotated(3, 64)


def test_changed_units():
    assert model.changed_units(0b1100, 0b0110) == 2
    assert model.changed_units(0b0110, 0b1100) == 2
    assert model.changed_units(0, (1 << 64) - 1) == 64
    assert model.changed_units(DWA_CODES[0], DWA_CODES[0]) == 0


def test_changed_units_by_hand():
    # The selections rotate through the array, so consecutive codes barely overlap and nearly
    # every unit switches each clock. The thermometer code switches only the level's difference.
    assert [model.rotated(level, first) for level, first in
            [(31, 0), (33, 31), (32, 0), (32, 32)]] == DWA_CODES
    assert [model.changed_units(a, b) for a, b in zip(DWA_CODES, DWA_CODES[1:])] == [64, 63, 64]
    assert [model.changed_units(a, b) for a, b in
            zip(THERMOMETER_CODES, THERMOMETER_CODES[1:])] == [2, 1, 0]


def test_model_latency_and_reset_level():
    for dwa in (0, 1):
        dut = model.DcoCtrl()
        outputs = [dut.clock(0, WORD_40_5, dwa) for _ in range(10)]
        assert outputs[:model.LATENCY] == [None] * model.LATENCY
        assert outputs[model.LATENCY:] == [model.thermometer(40)] * (10 - model.LATENCY)


def test_model_dwa_off_is_the_thermometer_code():
    dut = model.DcoCtrl()
    sequence = bench.changing_words(5)
    for rst_n, word, dwa in sequence:
        t = dut.clock(rst_n, word, dwa)
        assert t is None or t == model.thermometer(t.bit_count())


def test_model_pointer_follows_the_last_unit():
    # With a fraction of 0 every level is the upper code. The first selection after reset starts
    # at unit 0, and each one after it where the one before ended.
    dut = model.DcoCtrl()
    codes = [dut.clock(rst_n, 20 * 4096, 1) for rst_n in [0] * 8 + [1] * 20]
    assert codes[8:10] == [model.thermometer(20)] * 2
    assert codes[10:14] == [model.rotated(20, 20), model.rotated(20, 40),
                            model.rotated(20, 60), model.rotated(20, 16)]


@pytest.mark.parametrize("dwa_from", [0, 1])
def test_model_pin_takes_four_clocks(dwa_from):
    # two synchronizer flops, the pointer, then the selection: a pin first sampled in its new
    # state at edge k changes the first unit of T at edge k + 4
    toggle_at = 40
    word = 20 * 4096
    dut = model.DcoCtrl()
    firsts = []
    for clock in range(60):
        dwa = dwa_from if clock < toggle_at else 1 - dwa_from
        t = dut.clock(0 if clock < 8 else 1, word, dwa)
        firsts.append(None if t is None else (t & -t).bit_length() - 1)
    rotating = [clock for clock in range(9, 60) if firsts[clock] != 0]
    if dwa_from:
        assert max(rotating) == toggle_at + 3
    else:
        assert min(rotating) == toggle_at + 4


# RTL against the model

@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    return folder, bench.compile_testbench(folder)


def static_words(dwa):
    sequence = []
    for word in CHECKED_WORDS:
        sequence += [(0, word, dwa)] * 8 + [(1, word, dwa)] * 300
    return sequence


@pytest.mark.parametrize("name, sequence", [
    ("static_off", static_words(0)),
    ("static_on", static_words(1)),
    ("changing_off", bench.changing_words(11)[:3000]),
    ("changing_on", bench.changing_words(11, dwa=1)[:3000]),
    ("changing_toggled", bench.changing_words(17, toggling=True)[:3000]),
    ("reset_pulses_on", bench.reset_pulses(23, dwa=1)[:3000]),
    ("toggled_on", bench.static_word(32 * 4096 + 1, 0, toggle_at=500)[:1000]),
    ("toggled_off", bench.static_word(31 * 4096 + 4095, 1, toggle_at=500)[:1000]),
])
def test_rtl_matches_model(icarus, name, sequence):
    folder, binary = icarus
    counts, log = bench.replay(binary, folder, name, sequence)
    assert counts["checked_clocks"] == len(sequence) - model.LATENCY
    assert counts["mismatches"] == 0, log
    assert counts["unknown_bits"] == 0, log


@pytest.mark.parametrize("dwa, codes", [(1, DWA_CODES), (0, THERMOMETER_CODES)])
def test_rtl_changed_units_by_hand(icarus, dwa, codes):
    # The words sampled at clocks 3 to 6 enter the selection stage at edges 8 to 11, the first
    # after reset, so their codes leave T at edges 9 to 12 from pointer 0. The expected codes
    # are written out rather than taken from the model.
    folder, binary = icarus
    levels = [31, 31, 31, 31, 33, 32, 32] + [32] * 8
    sequence = [(0 if clock < 8 else 1, level * 4096, dwa) for clock, level in enumerate(levels)]
    stimulus = [bench.stimulus_line(*inputs) for inputs in sequence]
    expected = [bench.expected_line(None)] * len(sequence)
    expected[9:13] = [bench.expected_line(code) for code in codes]
    counts, log = bench.run_vectors(binary, folder, f"by_hand_{dwa}", stimulus, expected)
    assert counts["checked_clocks"] == 4
    assert counts["mismatches"] == 0, log
    assert counts["unknown_bits"] == 0, log


def test_bench_sees_a_one_clock_slip(icarus):
    # the same run against the model one clock late must fail, or the comparison proves nothing
    folder, binary = icarus
    stimulus, expected = bench.vectors(bench.changing_words(11, dwa=1)[:3000])
    counts, _ = bench.run_vectors(binary, folder, "slipped", stimulus,
                                  [bench.expected_line(None)] + expected[:-1])
    assert counts["mismatches"] > 100


def test_bench_sees_the_wrong_mode(icarus):
    # The RTL runs with DWA on, the model with it off. They agree only on the clocks where the
    # pointer happens to be at unit 0.
    folder, binary = icarus
    sequence = bench.static_word(32 * 4096 + 9, 1)[:500]
    stimulus = [bench.stimulus_line(*inputs) for inputs in sequence]
    _, expected = bench.vectors([(rst_n, word, 0) for rst_n, word, _ in sequence])
    counts, _ = bench.run_vectors(binary, folder, "wrong_mode", stimulus, expected)
    assert counts["mismatches"] > 300


def test_lint_clean():
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed")
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dco_ctrl",
                    *map(str, bench.SOURCES)], check=True)
