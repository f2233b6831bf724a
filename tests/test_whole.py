import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dcobench as bench  # noqa: E402
import whole  # noqa: E402

# A stand-in deck with the whole testbench's four waveforms: a 1.8 GHz tone of 0.5 V on the tank,
# 0.4 V at the outputs, 0.3 V on VCTRL, 7 mA of supply current, and varactor gates 1 mV either side
# of VBV.
TONE = """* stand-in for the whole circuit
vtank tank 0 sin(0 0.5 1.8g)
vout out 0 sin(0 0.4 1.8g)
vctrl ctrl 0 0.3
vsup sup 0 7m
vgp gp 0 0.931
vgn gn 0 0.929
vbv bv 0 0.93
r1 tank 0 1k
r2 out 0 1k
r3 ctrl 0 1k
r4 sup 0 1k
.control
tran 10p 240n 0 10p
wrdata whole.txt v(tank) v(out) v(ctrl) v(sup) v(gp) v(gn) v(bv)
.endc
.end
"""


def corner(tmp_path):
    return bench.Corner("tt", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)


def test_words_run_side_by_side(tmp_path, monkeypatch):
    monkeypatch.setattr(whole, "deck", lambda corner, word, coarse, dwa, presets, stop: TONE)
    runs = whole.run_words(corner(tmp_path), (1, 2), 8, 1, ("", ""), minutes=2)
    for run in runs:
        assert run["frequency"] == pytest.approx(1.8e9, rel=1e-4)
        assert run["swing"] == pytest.approx(0.4, rel=1e-3)
        assert run["idd"] == pytest.approx(7e-3, rel=1e-6)
        assert run["vctrl"] == pytest.approx(0.3, rel=1e-6)
        assert run["envelope"] < 1e-3
        assert run["gate_error"] == pytest.approx(1e-3, rel=1e-3)


def test_a_failed_word_fails_the_run(tmp_path, monkeypatch):
    decks = {1: TONE, 2: TONE.replace("vsup sup 0 7m", "xbad sup 0 nosuchcell")}
    monkeypatch.setattr(whole, "deck", lambda corner, word, coarse, dwa, presets, stop: decks[word])
    with pytest.raises(bench.BenchError):
        whole.run_words(corner(tmp_path), (1, 2), 8, 1, ("", ""), minutes=2)


@pytest.mark.parametrize("text, setting", [(None, 1), ("1", 1), ("0", 0), ("0.0", 0)])
def test_dwa_setting(monkeypatch, text, setting):
    if text is None:
        monkeypatch.delenv("SIGNOFF_DWA", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DWA", text)
    assert whole.dwa_setting() == setting


@pytest.mark.parametrize("text", ["2", "-1", "on", ""])
def test_dwa_setting_refuses_other_values(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DWA", text)
    with pytest.raises(bench.BenchError, match="neither 0 nor 1"):
        whole.dwa_setting()


def test_deck_carries_the_word_mode_and_stop(tmp_path):
    text = whole.deck(corner(tmp_path), 100352, 8, 0, stop=170e-9)
    assert ".param word=100352 coarse=8 dwa=0" in text
    assert "logic_harness word={word} dwa={dwa}" in text
    assert "tran 10p 170n 0 10p" in text
    assert "$STOP" not in text and "$ROOT" not in text
    assert "tran 10p 240n 0 10p" in whole.deck(corner(tmp_path), 100352, 8, 1)
