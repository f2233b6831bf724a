"""The model's own arithmetic against answers worked by hand."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dco_model as model  # noqa: E402


# Leeson

def test_leeson_known_answer():
    # 2 F k T / P = 2 * 2 * 1.380649e-23 * 300 / 1e-3 = 1.65678e-17, (f0 / 2 Q fm)^2 = 90^2 = 8100,
    # times 8101 gives 1.34215e-13, or -128.722 dBc/Hz
    value = model.leeson_dbc(1.8e9, 10, 1e-3, 2, 300, 1e6)
    assert value == pytest.approx(-128.722, abs=0.01)


def test_leeson_scales_as_its_terms():
    base = model.leeson_dbc(1.8e9, 10, 1e-3, 2, 300, 1e6)
    assert model.leeson_dbc(1.8e9, 20, 1e-3, 2, 300, 1e6) == pytest.approx(base - 6.02, abs=0.01)
    assert model.leeson_dbc(1.8e9, 10, 2e-3, 2, 300, 1e6) == pytest.approx(base - 3.01, abs=0.01)
    assert model.leeson_dbc(1.8e9, 10, 1e-3, 4, 300, 1e6) == pytest.approx(base + 3.01, abs=0.01)


def test_fm_phase_noise_known_answer():
    # 300 MHz/V and 10 nV/rtHz: (3 Hz/rtHz)^2 / (2 * 1e12) = 4.5e-12, -113.468 dBc/Hz
    assert float(model.fm_phase_noise_dbc(300e6, 1e-16, 1e6)) == pytest.approx(-113.468, abs=0.01)


def test_spur_known_answer():
    # 300 MHz/V, 0.1 V/V and 1 mV: 30 kHz of peak deviation, each sideband 30e3 / 2e6, -36.48 dBc
    assert model.spur_dbc(-300e6, 0.1j, 1e-3, 1e6) == pytest.approx(-36.478, abs=0.01)


# the modulator's noise

@pytest.mark.parametrize("f", [1e5, 1e6, 1e7, 1e8, 2e8])
def test_ntf_against_the_z_domain(f):
    z = np.exp(2j * np.pi * f / model.CLOCK_HZ)
    assert model.ntf_power(f) == pytest.approx(abs((1 - 1 / z) ** 2) ** 2, rel=1e-9)


def test_quantization_density_known_answer():
    # at fs / 6 the NTF is (2 sin 30 deg)^4 = 1, so the density is 2 / (12 fs)
    assert model.quantization_psd(model.CLOCK_HZ / 6) == pytest.approx(2 / 12 / model.CLOCK_HZ, rel=1e-9)


def test_quantization_noise_matches_the_modulator():
    # the bit-true sequence's error has the shaped density within a dB or two, band by band
    levels = model.level_sequence(32 * 4096 + 1365) - (32 + 1365 / 4096)
    frequencies, density = model.sequence_psd(levels)
    density = density / np.sinc(frequencies / model.CLOCK_HZ) ** 2
    for centre in (20e6, 50e6, 100e6):
        measured = model.band_density(frequencies, density, centre, fraction=1)
        inside = (frequencies >= centre / math.sqrt(2)) & (frequencies <= centre * math.sqrt(2))
        expected = float(np.mean(model.quantization_psd(frequencies[inside])))
        assert 10 * math.log10(measured / expected) == pytest.approx(0, abs=2)


# folding of the unit cells' errors

def test_folding_of_one_level_error():
    # levels 31 to 34 in turn with 1 mV on level 34 alone: the best line leaves 0.2, -0.1, -0.4 and
    # 0.3 mV, a tone at fs / 4 of 2 |0.6 + 0.4j|^2 / 16 = 0.065 mV^2 and one at fs / 2 of 0.01 mV^2
    levels = np.tile([31, 32, 33, 34], 2048)
    values = {level: 0.2 + 3e-3 * level for level in (31, 32, 33, 34)}
    values[34] += 1e-3
    error = model.folding_error(levels, values)
    assert error[:4] == pytest.approx([0.2e-3, -0.1e-3, -0.4e-3, 0.3e-3], abs=1e-9)

    frequencies, density = model.sequence_psd(error)
    bin_width = model.CLOCK_HZ / len(levels)
    lines = density * bin_width / np.sinc(frequencies / model.CLOCK_HZ) ** 2
    tone = int(np.argmax(lines))
    assert frequencies[tone] == pytest.approx(model.CLOCK_HZ / 4)
    assert lines[tone] == pytest.approx(0.065e-6, rel=1e-6)
    assert lines.sum() == pytest.approx(0.075e-6, rel=1e-6)


def test_a_straight_dac_folds_nothing():
    levels = model.level_sequence(32 * 4096 + 9)
    values = {level: 0.1 + 2.6e-3 * level for level in range(65)}
    assert np.max(np.abs(model.folding_error(levels, values))) < 1e-12


def test_level_sequence_mean_is_the_word():
    # the whole 8192 clocks from state 0 average upper + fraction, but for the last carry of stage 2
    for word in model.FOLD_WORDS:
        levels = model.level_sequence(word)
        assert len(levels) == model.SEQUENCE_CLOCKS
        assert levels.mean() == pytest.approx((word >> 12) + (word & 4095) / 4096, abs=1.01 / 8192)


def fold_values():
    values = {level: 0.1 + 2.6e-3 * level for level in range(65)}
    values[33] += 0.5e-3
    values[41] += 2e-3
    return values


def test_worst_word_in_both_orders():
    # the word about level 40 sees the larger error, whichever comes first in the list
    words = [32 * 4096 + 1365, 40 * 4096 + 1365]
    flat = lambda f: np.ones_like(np.asarray(f, dtype=float))  # noqa: E731
    worst, densities = model.worst_fold(words, fold_values(), flat)
    worst_reversed, _ = model.worst_fold(list(reversed(words)), fold_values(), flat)
    assert densities[words[1]] > densities[words[0]]
    assert worst == worst_reversed == words[1]


def test_swing_weighting_known_answer():
    # C = c0 + c2 v^2 with v = a cos theta, weighted by sin^2: the mean of cos^2 sin^2 over a cycle
    # is 1/8, against 1/2 for sin^2, so C_eff = c0 + c2 a^2 / 4
    capacitance = model.swing_weighted(lambda v: 5e-12 + 1e-12 * v ** 2, 0.0, 0.4)
    assert capacitance == pytest.approx(5e-12 + 1e-12 * 0.04, rel=1e-9)


def test_swing_weighting_of_a_slope_is_the_slope():
    capacitance = model.swing_weighted(lambda v: 5e-12 + 2e-12 * v, 0.7, 0.25)
    assert capacitance == pytest.approx(5e-12 + 2e-12 * 0.7, rel=1e-9)


def test_resonance_known_answer():
    assert model.resonance(1e-9, 7.8e-12) == pytest.approx(1.80209e9, rel=1e-5)


# bad input

def test_missing_level_fails():
    values = {level: 0.1 + 2.6e-3 * level for level in range(65) if level != 33}
    with pytest.raises(model.ModelError, match="level 33"):
        model.folding_error(model.level_sequence(32 * 4096 + 1365), values)


def test_band_without_lines_fails():
    frequencies = np.array([1e5, 1e7])
    with pytest.raises(model.ModelError):
        model.band_density(frequencies, np.ones(2), 1e6)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_table(tmp_path / "noise_vctrl.txt", 1)


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / "noise_vctrl.txt"
    path.write_text("1e3 2e-9 5\n1e4 1e-9 5\n")
    with pytest.raises(model.ModelError):
        model.read_table(path, 1)
    path.write_text("1e3 two\n")
    with pytest.raises(ValueError):
        model.read_table(path, 1)


def test_level_sequence_is_the_whole_mash_period():
    # the sequence starts at the MASH's first output from state 0 and repeats after 8192 clocks
    sys.path.insert(0, str(ROOT / "model"))
    import dco_ctrl_model as logic
    for word in (32 * 4096 + 9, 32 * 4096 + 1365):
        expected = np.array(logic.mash_sequence(word & 4095, 2 * model.SEQUENCE_CLOCKS)) + (word >> 12)
        assert np.array_equal(model.level_sequence(word), expected[:model.SEQUENCE_CLOCKS])
        assert np.array_equal(expected[:model.SEQUENCE_CLOCKS], expected[model.SEQUENCE_CLOCKS:])


def test_decomposition_must_add_up():
    at_offset = {"filter and DAC": 64e-18, "VBV": 0.0, "gate resistors": 0.6e-18}
    model.check_decomposition(at_offset, 65.2e-18)
    with pytest.raises(model.ModelError):
        model.check_decomposition(at_offset, 130e-18)
    with pytest.raises(model.ModelError):
        model.check_decomposition({**at_offset, "gate resistors": 17e-18}, 65.2e-18)
