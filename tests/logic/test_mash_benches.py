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

def test_documented_reset_leaves_nothing_unknown(icarus):
    folder, binary = icarus
    sequence = mash_reset.power_up_sequence(mash_reset.RESET_CLOCKS, 100)
    counts = mash_reset.unknown_bits(folder, binary, "full", sequence, mash_reset.RESET_CLOCKS)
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


def test_whole_period_is_covered():
    # every static word runs its whole 8192-clock sequence, so the levels average exactly
    for word in mash_bench.WORDS[:8]:
        sequence = mash_bench.static_word(word)
        dut = mash_bench.model.DcoCtrl()
        levels = [dut.clock(rst_n, word) for rst_n, word in sequence]
        running = levels[mash_bench.RESET_CLOCKS + mash_bench.model.LATENCY:]
        period = running[:mash_bench.SEQUENCE_CLOCKS]
        assert len(period) == mash_bench.SEQUENCE_CLOCKS
        assert sum(level.bit_count() for level in period) == word * 2


@pytest.mark.parametrize("script", ["mash_bench.py", "mash_reset.py", "mash_flow.py"])
def test_bench_without_run_folder_fails(script):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
