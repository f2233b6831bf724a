"""The logic's command benches: the reset test sees unknown bits, and counts are read strictly."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mash_bench  # noqa: E402
import mash_reset  # noqa: E402

GOOD_LOG = "checked_clocks 12\nmismatches 0\nunknown_bits 0\n"


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mash")
    return folder, mash_bench.compile_testbench(folder)


# reset test

@pytest.mark.parametrize("dwa", [0, 1])
def test_documented_reset_leaves_nothing_unknown(icarus, dwa):
    folder, binary = icarus
    sequence = mash_reset.power_up_sequence(mash_reset.RESET_CLOCKS, 100, dwa=dwa)
    counts = mash_reset.unknown_bits(folder, binary, f"full_{dwa}", sequence,
                                     mash_reset.RESET_CLOCKS)
    assert counts["checked_clocks"] == 101
    assert counts["unknown_bits"] == 0
    assert counts["mismatches"] == 0


@pytest.mark.parametrize("short_by", [1, 2])
def test_short_reset_is_counted(icarus, short_by):
    # T is still unknown on the last clock of a reset one clock short, all 64 bits of it
    folder, binary = icarus
    reset_clocks = mash_reset.RESET_CLOCKS - short_by
    sequence = mash_reset.power_up_sequence(reset_clocks, 100)
    counts = mash_reset.unknown_bits(folder, binary, f"short_{short_by}", sequence, reset_clocks)
    assert counts["unknown_bits"] == 64 * short_by


def test_pulse_clears_the_pointer(icarus):
    folder, binary = icarus
    sequence = mash_reset.pulse_sequence()
    assert mash_reset.pointer_moves(sequence)
    counts = mash_reset.reset_code_errors(folder, binary, "pulse_code", sequence)
    assert counts["checked_clocks"] == 2
    assert counts["mismatches"] == 0


def test_reset_code_check_sees_a_wrong_code(icarus):
    # The word changes on the last clock of the pulse, too late to reach T, so T still carries
    # the code of the old word and the check against the new one must count it.
    folder, binary = icarus
    sequence = mash_reset.pulse_sequence()
    pulse_end = mash_reset.last_reset_clocks(sequence)[-1]
    sequence[pulse_end:] = [(rst_n, 20 * 4096, dwa) for rst_n, _, dwa in sequence[pulse_end:]]
    counts = mash_reset.reset_code_errors(folder, binary, "wrong_code", sequence)
    assert counts["mismatches"] == 1


def test_last_reset_clocks():
    sequence = [(0, 0, 1)] * 3 + [(1, 0, 1)] * 2 + [(0, 0, 1)] + [(1, 0, 1)] + [(0, 0, 1)] * 2
    assert mash_reset.last_reset_clocks(sequence) == [2, 5, 8]
    assert mash_reset.last_reset_clocks([(1, 0, 0)] * 4) == []


# reading the testbench's log

def test_counts_are_read():
    assert mash_bench.parse_counts("case", GOOD_LOG, 12) == {
        "checked_clocks": 12, "mismatches": 0, "unknown_bits": 0}


@pytest.mark.parametrize("log", [
    "checked_clocks 12\nmismatches 0\n",
    "checked_clocks 12\nmismatches x\nunknown_bits 0\n",
    "checked_clocks 12\nmismatches -3\nunknown_bits 0\n",
    "checked_clocks 12\nmismatches 0 1\nunknown_bits 0\n",
    GOOD_LOG + "mismatches 5\n",
    "",
])
def test_garbled_log_fails(log):
    with pytest.raises(mash_bench.BenchError):
        mash_bench.parse_counts("case", log, 12)


def test_short_count_fails():
    with pytest.raises(mash_bench.BenchError):
        mash_bench.parse_counts("case", GOOD_LOG, 13)


def test_unequal_vector_files_fail(icarus):
    folder, binary = icarus
    stimulus, expected = mash_bench.vectors(mash_bench.static_word(4096)[:20])
    with pytest.raises(mash_bench.BenchError):
        mash_bench.run_vectors(binary, folder, "unequal", stimulus, expected[:-1])


# what the bench covers

def test_whole_period_is_covered():
    # every static word runs its whole 8192-clock sequence, so the levels average exactly
    for word in mash_bench.WORDS[:9]:
        for dwa in (0, 1):
            sequence = mash_bench.static_word(word, dwa)
            dut = mash_bench.model.DcoCtrl()
            codes = [dut.clock(*inputs) for inputs in sequence]
            running = codes[mash_bench.RESET_CLOCKS + mash_bench.model.LATENCY:]
            period = running[:mash_bench.SEQUENCE_CLOCKS]
            assert len(period) == mash_bench.SEQUENCE_CLOCKS
            assert sum(code.bit_count() for code in period) == word * 2


def test_every_mode_and_both_toggles_are_run():
    named = dict(mash_bench.segments())
    for word in (32 * 4096 + 1, 31 * 4096 + 4095):
        for mode in ("off", "on"):
            pins = {dwa for _, _, dwa in named[f"word_{word:05x}_{mode}"]}
            assert pins == {0 if mode == "off" else 1}
    for name, sequence in named.items():
        pins = [dwa for _, _, dwa in sequence]
        changes = {(before, after) for before, after in zip(pins, pins[1:]) if before != after}
        if name.endswith("_to_on"):
            assert changes == {(0, 1)}
        elif name.endswith("_to_off"):
            assert changes == {(1, 0)}
        elif name == "changing_toggled":
            assert changes == {(0, 1), (1, 0)}
        else:
            assert not changes, name
    assert any(name.endswith("_to_on") for name in named)
    assert any(name.endswith("_to_off") for name in named)


@pytest.mark.parametrize("script", ["mash_bench.py", "mash_reset.py", "mash_flow.py"])
def test_bench_without_run_folder_fails(script):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
