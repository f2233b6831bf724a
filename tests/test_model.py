"""The model's own arithmetic against answers worked by hand."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dcobench as bench  # noqa: E402
import dco_ctrl_model as logic  # noqa: E402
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
    # the bit-true levels' error has the shaped density within a dB or two, band by band
    levels = model.mash_levels(32 * 4096 + 1365, 8192) - (32 + 1365 / 4096)
    spectrum = model.record_spectrum(levels)
    density = spectrum.power / spectrum.spacing / np.sinc(spectrum.frequency / model.CLOCK_HZ) ** 2
    for centre in (20e6, 50e6, 100e6):
        inside = (spectrum.frequency >= centre / math.sqrt(2)) & (spectrum.frequency <= centre * math.sqrt(2))
        expected = float(np.mean(model.quantization_psd(spectrum.frequency[inside])))
        assert 10 * math.log10(np.mean(density[inside]) / expected) == pytest.approx(0, abs=2)


# the DAC's error sequence

KV = 300e6
RECORD = 1 << 20


def flat(frequency):
    return np.ones_like(np.asarray(frequency, dtype=float))


@pytest.mark.parametrize("word", [32 * 4096 + 9, 32 * 4096 + 1365, 24 * 4096 + 2048, 31 * 4096 + 4095,
                                  63 * 4096 + 4095, 1])
def test_mash_levels_match_the_mash(word):
    expected = np.clip((word >> 12) + np.array(logic.mash_sequence(word & 4095, 5000)), 0, 64)
    assert np.array_equal(model.mash_levels(word, 5000), expected)


@pytest.mark.parametrize("dwa", [0, 1])
@pytest.mark.parametrize("word", [32 * 4096 + 9, 32 * 4096 + 1365, 31 * 4096 + 4095, 40 * 4096 + 2048])
def test_selections_match_the_logic_clock_for_clock(word, dwa):
    dut = logic.DcoCtrl()
    for _ in range(logic.LATENCY):
        dut.clock(0, word, dwa=dwa)
    for _ in range(logic.LATENCY - 1):
        dut.clock(1, word, dwa=dwa)
    codes = [dut.clock(1, word, dwa=dwa) for _ in range(4096)]

    levels = model.mash_levels(word, len(codes))
    assert [bin(code).count("1") for code in codes] == levels.tolist()
    first = 0
    if dwa:
        first = next(start for start in range(64) if logic.rotated(int(levels[0]), start) == codes[0])
    masks = model.unit_masks(levels, model.selection_starts(levels, dwa, first))
    assert [int(mask) for mask in masks] == codes
    changes = model.changed_counts(masks[1:], masks[0])
    assert changes.tolist() == [logic.changed_units(a, b) for a, b in zip(codes[:-1], codes[1:])]


def test_change_count_of_four_levels():
    # levels 31, 33, 32, 32 from pointer 0
    levels = np.array([31, 33, 32, 32])
    for dwa, expected in ((1, [64, 63, 64]), (0, [2, 1, 0])):
        masks = model.unit_masks(levels, model.selection_starts(levels, dwa))
        assert model.changed_counts(masks[1:], masks[0]).tolist() == expected


def test_records_hold_whole_periods():
    # a whole period averages the word exactly; the thermometer code changes |L(n) - L(n-1)| units,
    # DWA 64 - |L(n) + L(n-1) - 64|, the first clock against the last
    on = model.dither_record(32 * 4096 + 9, 1)
    off = model.dither_record(32 * 4096 + 9, 0)
    assert (len(on.levels), len(off.levels)) == (1 << 18, 8192)
    for record in (on, off):
        assert record.levels.mean() == pytest.approx(32 + 9 / 4096, abs=1e-12)
    levels, before = off.levels.astype(int), np.roll(off.levels.astype(int), 1)
    assert np.array_equal(off.changes, np.abs(levels - before))
    levels, before = on.levels.astype(int), np.roll(on.levels.astype(int), 1)
    assert np.array_equal(on.changes, 64 - np.abs(levels + before - 64))


def test_unit_errors_known_answer():
    # unit 32 is 1 mV strong: it reads 1 mV less a 64th, every other unit minus a 64th
    vctrl = 0.1 + 2.6e-3 * np.arange(65)
    vctrl[33:] += 1e-3
    errors = model.unit_errors(vctrl)
    assert errors[32] == pytest.approx(1e-3 - 1e-3 / 64, abs=1e-12)
    assert np.delete(errors, 32) == pytest.approx(np.full(63, -1e-3 / 64), abs=1e-12)


def pulse_record():
    """Level 32 of the thermometer code, with level 33 for one clock in 512."""
    levels = np.where(np.arange(RECORD) % 512 == 0, 33, 32)
    starts = np.zeros(RECORD, dtype=int)
    masks = model.unit_masks(levels, starts)
    return model.Record(0, 0, levels, starts, model.changed_counts(masks, masks[-1]))


def expected_dbc(peak, frequency):
    return 20 * math.log10(KV * peak / (2 * frequency))


def test_one_unit_error_folds_into_a_line():
    # 1 mV on unit 32 one clock in 512: a line at fs / 512 of 2 mV / 512 peak, -63.5 dBc at 300 MHz/V
    errors = np.zeros(64)
    errors[32] = 1e-3
    judged = model.judge(pulse_record(), errors, 0.0, flat)
    frequency, power = judged.spur
    assert frequency == pytest.approx(model.CLOCK_HZ / 512)
    assert model.line_dbc(KV, frequency, power) == pytest.approx(expected_dbc(2e-3 / 512, frequency), abs=1)
    assert expected_dbc(2e-3 / 512, frequency) == pytest.approx(-63.52, abs=0.01)


def test_switching_error_counts_rises_and_falls():
    # unit 32 rises and falls in each 512 clocks: two changes a clock apart, each 1 mV, 4 mV / 512 peak
    judged = model.judge(pulse_record(), np.zeros(64), 1e-3, flat)
    frequency, power = judged.spur
    peak = 4e-3 / 512 * math.cos(math.pi / 512)
    assert model.line_dbc(KV, frequency, power) == pytest.approx(expected_dbc(peak, frequency), abs=1)


def white_with_lines(amplitude=1e-5, sigma=1e-6):
    # lines on bins 2330 and 2400 (1.000 and 1.030 MHz) beside white noise of sigma; the upper line
    # is 2% stronger, its sideband 0.35 dB weaker
    rng = np.random.default_rng(5)
    clock = np.arange(RECORD)
    noise = rng.normal(0, sigma, RECORD)
    lines = sum(scale * amplitude * np.cos(2 * np.pi * k * clock / RECORD + 0.3)
                for k, scale in ((2330, 1.0), (2400, 1.02)))
    return noise, lines


def test_white_density_recovered_beside_lines():
    noise, lines = white_with_lines()
    spectrum = model.record_spectrum(noise + lines)
    mask = model.line_mask(spectrum)
    expected = 2 * 1e-12 / model.CLOCK_HZ * np.sinc(1e6 / model.CLOCK_HZ) ** 2
    density = model.band_density(spectrum, mask, 1e6)
    assert 10 * math.log10(density / expected) == pytest.approx(0, abs=1)

    bin_width = model.CLOCK_HZ / RECORD
    found = spectrum.frequency[mask & (spectrum.frequency > 0.9e6) & (spectrum.frequency < 1.1e6)]
    assert found.tolist() == pytest.approx([2330 * bin_width, 2400 * bin_width])
    frequency, power = model.strongest_line(spectrum)
    assert frequency == pytest.approx(2330 * bin_width)
    assert 10 * math.log10(power / (1e-10 / 2)) == pytest.approx(0, abs=1)


def test_line_is_left_out_of_the_density():
    noise, lines = white_with_lines()
    quiet = model.record_spectrum(noise)
    loud = model.record_spectrum(noise + lines)
    kept = model.band_density(loud, model.line_mask(loud), 1e6)
    assert kept == pytest.approx(model.band_density(quiet, model.line_mask(quiet), 1e6), rel=0.02)
    assert model.band_density(loud, np.zeros(len(loud.power), dtype=bool), 1e6) > 100 * kept


def test_worst_records_in_both_orders():
    # word 1 has the larger density and the stronger line, word 2 the larger sideband, being lower
    first = model.Judged(1, 2e-18, (1e6, 1e-12), None, None)
    second = model.Judged(2, 1e-18, (2e5, 1e-13), None, None)
    for judged in ([first, second], [second, first]):
        assert model.worst_density(judged).word == 1
        assert model.worst_spur(judged).word == 2


def test_record_that_differs_from_the_logic_fails(monkeypatch):
    real = model.logic_start
    monkeypatch.setattr(model, "logic_start", lambda word, dwa, clocks: real(word, dwa, clocks + 1)[1:])
    with pytest.raises(model.ModelError, match="differs from the bit-true logic"):
        model.dither_record(32 * 4096 + 1365, 1, clocks=1 << 16)


def test_logic_that_gives_no_code_fails(monkeypatch):
    class Silent:
        def clock(self, rst_n, word, dwa=0):
            return None

    monkeypatch.setattr(model.logic, "DcoCtrl", Silent)
    with pytest.raises(model.ModelError, match="no T"):
        model.dither_record(32 * 4096 + 9, 1, clocks=1 << 16)


def test_record_that_does_not_repeat_fails():
    levels = np.random.default_rng(2).integers(30, 34, 4096)
    with pytest.raises(model.ModelError):
        model.record_period(levels, np.zeros(4096, dtype=int))


# the tank deck from the benches' circuit

POINT = bench.Point(32, 1.2, 0.2044, 0.9306)


def test_core_circuit_of_the_benches_is_unchanged():
    expected = (
        "vc0 c0_src 0 1.2\nrc0 c0_src c0 1k\nvc1 c1_src 0 0.0\nrc1 c1_src c1 1k\n"
        "vc2 c2_src 0 0.0\nrc2 c2_src c2 1k\nvc3 c3_src 0 1.2\nrc3 c3_src c3 1k\n"
        "vsup vdd 0 1.2\niref 0 iref 10u\nvctrlsrc vset 0 0.2044\nrctrl vset vctrl 100\n"
        "xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias\nvvbvsrc vbv 0 0.9306\n"
        "xcore vdd 0 vbt vbv vctrl vref c0 c1 c2 c3 tp tn ct dco_core\nxcoil tp tn ct coil\n"
        "xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf\n"
        "xwires 0 vbp vbpc vbf vbt vbb vbg vref vbv 0 0 vctrl outp outn gainslope_wires\n"
        "cloadp outp 0 50f\ncloadn outn 0 50f\nxfilterload vctrl 0 biquad_output_load")
    assert bench.core_circuit(POINT, 9) == expected


def test_core_circuit_takes_the_tail_and_vbv_of_the_tank_deck():
    lines = bench.core_circuit(POINT, 8, "vctrlsrc vctrl 0 0.2044", tail="vdd", vbv="{vgate}").splitlines()
    assert "xcore vdd 0 vdd vbv vctrl vref c0 c1 c2 c3 tp tn ct dco_core" in lines
    assert "vvbvsrc vbv 0 {vgate}" in lines
    assert "vctrlsrc vctrl 0 0.2044" in lines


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

def test_unit_errors_need_every_level():
    with pytest.raises(model.ModelError):
        model.unit_errors(0.1 + 2.6e-3 * np.arange(64))
    vctrl = 0.1 + 2.6e-3 * np.arange(65)
    vctrl[40] = np.nan
    with pytest.raises(model.ModelError):
        model.unit_errors(vctrl)
    with pytest.raises(model.ModelError):
        model.record_error(pulse_record(), np.zeros(63), 0.0)


def test_level_sweep_file_must_hold_every_point(tmp_path):
    path = tmp_path / "levels.txt"
    with pytest.raises(OSError):
        model.read_levels(path)
    points = round(64 / model.LEVEL_STEP) + 1
    level = np.arange(points) * model.LEVEL_STEP
    rows = np.column_stack([level, 0.1 + 2.6e-3 * level])
    np.savetxt(path, rows)
    vctrl = model.read_levels(path)
    assert len(vctrl) == 65 and vctrl[33] == pytest.approx(0.1 + 2.6e-3 * 33)
    np.savetxt(path, rows[:-1])
    with pytest.raises(model.ModelError):
        model.read_levels(path)
    np.savetxt(path, np.column_stack([level * 2, rows[:, 1]]))
    with pytest.raises(model.ModelError):
        model.read_levels(path)
    path.write_text("0 nine\n")
    with pytest.raises(ValueError):
        model.read_levels(path)


def test_sweep_must_meet_the_operating_points():
    vctrl = 0.1 + 2.6e-3 * np.arange(65)
    points = {level: bench.Point(level, 1.2, vctrl[level] + 2e-6, 0.93) for level in (31, 32, 33)}
    model.check_sweep(vctrl, points)
    points[33] = bench.Point(33, 1.2, vctrl[33] + 50e-6, 0.93)
    with pytest.raises(model.ModelError, match="level 33"):
        model.check_sweep(vctrl, points)


@pytest.mark.parametrize("result", [{}, {"worst": "none"}, {"worst": float("nan")}, {"worst": 1.5}, None])
def test_switching_share_must_be_a_fraction(result):
    with pytest.raises(model.ModelError):
        model.switching_per_change(result)


def test_switching_share_is_taken_with_its_sign():
    assert model.switching_per_change({"shares": {16: 2e-3, 32: -5e-3}, "worst": -5e-3}) == -5e-3


def test_no_line_in_the_band_fails():
    record = model.Judged(1, 0.0, None, None, None)
    with pytest.raises(model.ModelError):
        model.worst_spur([record])
    with pytest.raises(model.ModelError):
        model.record_spectrum([1.0])


def test_deck_past_its_time_fails_with_that_cause(tmp_path, monkeypatch):
    # the level sweep at ss_cold once ran past its 10 minutes, which leaves no log behind
    corner = bench.Corner("ss_cold", 1.2, tmp_path / "header", tmp_path / "netlist", tmp_path)

    def once(corner, name, body, minutes, operating_point):
        raise bench.BenchError(f"{name}: ngspice ran past {minutes} min")

    monkeypatch.setattr(bench, "run_deck_once", once)
    with pytest.raises(bench.BenchError, match="ran past 10 min"):
        bench.run_deck(corner, "levels", ".options klu\ndc vlev 0 64 0.0625")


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


def test_decomposition_must_add_up():
    at_offset = {"filter and DAC": 64e-18, "VBV": 0.0, "gate resistors": 0.6e-18}
    model.check_decomposition(at_offset, 65.2e-18)
    with pytest.raises(model.ModelError):
        model.check_decomposition(at_offset, 130e-18)
    with pytest.raises(model.ModelError):
        model.check_decomposition({**at_offset, "gate resistors": 17e-18}, 65.2e-18)
