import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import word  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_in_range_words_pass():
    assert word.check("131072", "8") == []
    assert word.check("0x3ffff", "15") != []
    assert word.check("4096", "0") == []


@pytest.mark.parametrize("value, coarse, says", [
    ("300000", "8", "0..262143"), ("-1", "8", "0..262143"), ("12.5", "8", "0..262143"),
    ("131072", "16", "0..15"), ("131072", "-1", "0..15"), ("131072", "x", "0..15")])
def test_out_of_range_is_refused(value, coarse, says):
    with pytest.raises(ValueError, match=says.replace(".", r"\.")):
        word.check(value, coarse)


@pytest.mark.parametrize("dwa", ["2", "-1", "on", ""])
def test_dwa_other_than_0_or_1_is_refused(dwa):
    with pytest.raises(ValueError, match="neither 0"):
        word.check("131072", "8", dwa)


def test_dwa_settings_pass():
    assert word.check("131072", "8", "0") == []
    assert word.check("131072", "8", "1") == []


def test_edge_codes_warn():
    assert "outside the usable range" in word.check("100", "8")[0]
    assert "outside the usable range" in word.check(str(63 * 4096), "8")[0]


@pytest.mark.parametrize("args, says", [(["WORD=300000"], "0..262143"), (["COARSE=16"], "0..15"),
                                        (["DWA=2"], "neither 0")])
def test_make_typ_stops_before_running(args, says):
    result = subprocess.run(["make", "-n", "-s", "check-word", *args], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    result = subprocess.run(["make", "--no-print-directory", "check-word", *args], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert says in result.stderr
