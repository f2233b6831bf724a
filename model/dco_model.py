#!/usr/bin/env python3
"""gainslope-dco model: frequency, fine gain, phase noise at 1 MHz and the largest spur, from
small-signal runs of the circuit at the corner being run."""

import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.ndimage import median_filter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dac_switching as switching  # noqa: E402
import dcobench as bench  # noqa: E402
import dco_ctrl_model as logic  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 450e6
COARSE = 8
OFFSET_HZ = 1e6
SWITCHING_LEVELS = (32,)
RIPPLE_V = 1e-3
UNITS = logic.LEVELS

# Every held word repeats within 2^19 clocks (the MASH within 2^13, DWA's pointer within 64 of the
# MASH's periods), so a record of 2^20 clocks holds whole periods and its lines fall on its bins,
# 429 Hz apart.
RECORD_CLOCKS = 1 << 20
CHECKED_CLOCKS = 1024
SPUR_BAND_HZ = (1e5, 1e7)
LINE_RATIO = 10
LINE_NEIGHBOURS = 32
MODES = (("on", 1), ("off", 0))


def word_of(upper, fraction):
    return upper * logic.MODULUS + fraction


# A fraction of d/4096 or 1 - d/4096 carries every 4096/d clocks, and 1/2 + d/4096 beats at the same
# rate; d = 1, 3, 9 and 45 put those patterns at 110 kHz, 330 kHz, 0.989 MHz and 4.94 MHz.
WORDS = [
    # the first model's nine: slow carries near 0 and 1, thirds, a half, the whole testbench's words
    word_of(32, 9), word_of(32, 1), word_of(32, 1365), word_of(32, 2048), word_of(32, 2731),
    word_of(32, 4087), word_of(32, 4095), word_of(24, 2048), word_of(40, 2048),
    # the same carries one code lower; 31 + 4095/4096 and 32 + 1/4096 hold DWA's count on its kink
    word_of(31, 1), word_of(31, 9), word_of(31, 4087), word_of(31, 4095),
    # beats about one half, from both codes
    word_of(32, 2049), word_of(32, 2057), word_of(32, 2039),
    word_of(31, 2049), word_of(31, 2057), word_of(31, 2039),
    # carries across the rest of the judged band
    word_of(32, 3), word_of(32, 45),
]

# VGB grid of the tank's AC runs, wide enough for the gates' swing about every level's VGB
VGB_GRID = np.round(np.arange(0.15, 1.3001, 0.05), 3)
TANK_FREQUENCIES = (1.6e9, 2.1e9, 11)

# The level sweep ramps one unit's line at a time. At ss_cold steps of an eighth of a level fell
# back to gmin stepping at 43 of 513 points, sixteenths only at the first.
LEVEL_STEP = 0.0625
# The sweep's VCTRL at levels 31 to 33 must agree this closely with their operating points.
SWEEP_AGREEMENT_V = 10e-6


class ModelError(RuntimeError):
    pass


# ---- equations ------------------------------------------------------------------------------

def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def swing_weighted(capacitance_of_vgb, vgb, swing, points=256):
    """Large-signal capacitance of the tank for the fundamental: with VGB + a cos theta on the
    varactor, its current C dv/dt carries sin theta, so C is weighted by sin^2 theta over a cycle
    (a is the varactor's own peak swing)."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    weight = np.sin(theta) ** 2
    return float(np.sum(capacitance_of_vgb(vgb + swing * np.cos(theta)) * weight) / np.sum(weight))


def leeson_dbc(f0, q, power, noise_factor, temperature, offset):
    """Leeson's estimate of the tank's phase noise, without the flicker corner."""
    ratio = 2 * noise_factor * BOLTZMANN * temperature / power
    return 10 * math.log10(ratio * (1 + (f0 / (2 * q * offset)) ** 2))


def ntf_power(f, fs=CLOCK_HZ):
    """|NTF|^2 of the 1-1 MASH, NTF = (1 - z^-1)^2."""
    return (2 * np.sin(np.pi * np.asarray(f) / fs)) ** 4


def quantization_psd(f, fs=CLOCK_HZ):
    """One-sided density of the MASH's shaped quantization noise, in DAC levels^2/Hz."""
    return 2 * (1 / 12) / fs * ntf_power(f, fs)


def fm_phase_noise_dbc(kv, vgb_psd, offset):
    """Phase noise from a frequency modulation of kv Hz/V by a noise of vgb_psd V^2/Hz."""
    return 10 * np.log10(kv ** 2 * np.asarray(vgb_psd) / (2 * np.asarray(offset) ** 2))


def spur_dbc(kv, vgb_per_vdd, ripple, offset):
    """Each sideband of a sinusoidal FM of small index, from ripple on VDD."""
    return 20 * math.log10(abs(kv) * abs(vgb_per_vdd) * ripple / (2 * offset))


# ---- the DAC's error sequence -----------------------------------------------------------------

THERMOMETER = np.array([logic.thermometer(level) for level in range(UNITS + 1)], dtype=np.uint64)


def mash_levels(word, clocks):
    """Levels of a held word from the MASH's first output after reset, clamped to 0..64. The
    accumulators' sums before the modulus are n x and the running sum of the first's residues."""
    fraction = logic.fraction(word)
    clock = np.arange(1, clocks + 1, dtype=np.int64)
    first = clock * fraction
    carry1 = np.diff(first >> logic.FRACTION_BITS, prepend=0)
    second = np.cumsum(first & (logic.MODULUS - 1))
    carry2 = np.diff(second >> logic.FRACTION_BITS, prepend=0)
    dither = carry1 + carry2 - np.concatenate(([0], carry2[:-1]))
    return np.clip(logic.upper_code(word) + dither, 0, UNITS)


def selection_starts(levels, dwa, pointer=0):
    """First unit of each clock's selection: DWA moves it on by each level, the thermometer code
    keeps it at unit 0."""
    if not dwa:
        return np.zeros(len(levels), dtype=np.int64)
    return (pointer + np.concatenate(([0], np.cumsum(levels[:-1], dtype=np.int64)))) % UNITS


def unit_masks(levels, starts):
    """T at each clock as 64-bit words: units start to start + level - 1, modulo 64."""
    code = THERMOMETER[np.asarray(levels)]
    shift = np.asarray(starts).astype(np.uint64)
    return (code << shift) | (code >> ((np.uint64(UNITS) - shift) % np.uint64(UNITS)))


def changed_counts(masks, previous):
    """Units that change at each clock, the first clock against `previous`."""
    masks = np.asarray(masks, dtype=np.uint64)
    before = np.concatenate((np.array([previous], dtype=np.uint64), masks[:-1]))
    return np.bitwise_count(masks ^ before).astype(np.int64)


def logic_start(word, dwa, clocks=CHECKED_CLOCKS):
    """T from the bit-true logic for `clocks` clocks from the first dithered level after reset."""
    dut = logic.DcoCtrl()
    for _ in range(logic.LATENCY):
        dut.clock(0, word, dwa=dwa)
    for _ in range(logic.LATENCY - 1):
        dut.clock(1, word, dwa=dwa)
    codes = [dut.clock(1, word, dwa=dwa) for _ in range(clocks)]
    if any(code is None for code in codes):
        raise ModelError(f"the bit-true logic gives no T for word {word} after reset")
    return codes


def first_pointer(codes, levels):
    """DWA's pointer at the first of `codes`, from the first code whose level shows it."""
    offset = 0
    for code, level in zip(codes, levels):
        if 0 < level < UNITS:
            for start in range(UNITS):
                if int(unit_masks([level], [start])[0]) == code:
                    return (start - offset) % UNITS
            raise ModelError(f"T {code:#x} selects no run of {level} units")
        offset += int(level)
    return 0


def record_period(levels, starts):
    """The shortest power-of-two period that the record repeats with. A record that holds no whole
    number of periods would smear its lines, so it fails."""
    clocks = len(levels)
    period = 1
    while period < clocks:
        if (clocks % period == 0 and np.array_equal(levels[period:], levels[:-period])
                and np.array_equal(starts[period:], starts[:-period])):
            return period
        period *= 2
    raise ModelError(f"a record of {clocks} clocks does not repeat within half its length")


@dataclass
class Record:
    """One period of a held word's selections, with the units that change at each clock."""
    word: int
    dwa: int
    levels: np.ndarray
    starts: np.ndarray
    changes: np.ndarray


def dither_record(word, dwa, clocks=RECORD_CLOCKS):
    """One period of a held word's record from the first dithered T after reset, its first
    CHECKED_CLOCKS clocks checked against the bit-true logic. The period's first change count is
    taken against its last clock, as in steady state."""
    codes = np.array(logic_start(word, dwa, min(CHECKED_CLOCKS, clocks)), dtype=np.uint64)
    levels = mash_levels(word, clocks)
    starts = selection_starts(levels, dwa, first_pointer(codes, levels) if dwa else 0)
    generated = unit_masks(levels[:len(codes)], starts[:len(codes)])
    if not np.array_equal(generated, codes):
        clock = int(np.argmax(generated != codes))
        raise ModelError(f"word {word}, DWA {dwa}: the record differs from the bit-true logic at "
                         f"clock {clock}")
    period = record_period(levels, starts)
    masks = unit_masks(levels[:period], starts[:period])
    return Record(word, dwa, levels[:period].astype(np.int16), starts[:period].astype(np.int16),
                  changed_counts(masks, masks[-1]).astype(np.int16))


def unit_errors(vctrl):
    """Each unit's error in volts of VCTRL, from the thermometer code's levels 0 to 64: its own
    step less the mean step."""
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.shape != (UNITS + 1,) or not np.all(np.isfinite(vctrl)):
        raise ModelError(f"unit errors need VCTRL at all {UNITS + 1} levels")
    return np.diff(vctrl) - (vctrl[-1] - vctrl[0]) / UNITS


def record_error(record, errors, per_change):
    """VCTRL's error at each clock of the record: the selected units' errors, plus per_change
    volts for every unit that changes."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (UNITS,):
        raise ModelError(f"expected {UNITS} unit errors")
    cumulative = np.concatenate(([0.0], np.cumsum(np.tile(errors, 2))))
    starts = record.starts.astype(np.int64)
    return (cumulative[starts + record.levels] - cumulative[starts]
            + per_change * record.changes.astype(float))


@dataclass
class Spectrum:
    frequency: np.ndarray    # Hz, the record's own bins, DC left out
    power: np.ndarray        # in each bin, a line of peak A holding A^2 / 2
    spacing: float

    def scaled(self, gain):
        return Spectrum(self.frequency, self.power * np.asarray(gain) ** 2, self.spacing)


def record_spectrum(sequence, fs=CLOCK_HZ):
    """One-sided power in each bin of a sequence that repeats after its length, each value held
    for a clock."""
    count = len(sequence)
    if count < 2:
        raise ModelError("a record needs two clocks at least")
    transform = np.fft.rfft(np.asarray(sequence, dtype=float)) / count
    power = 2 * np.abs(transform) ** 2
    if count % 2 == 0:
        power[-1] /= 2
    frequency = np.arange(len(transform)) * fs / count
    power *= np.sinc(frequency / fs) ** 2
    return Spectrum(frequency[1:], power[1:], fs / count)


def line_mask(spectrum, ratio=LINE_RATIO, neighbours=LINE_NEIGHBOURS):
    """Bins that stand `ratio` above the mean power that the median of their neighbours implies
    (median / ln 2, for bins of noise)."""
    floor = median_filter(spectrum.power, size=2 * neighbours + 1, mode="nearest") / math.log(2)
    return spectrum.power > ratio * floor


def band_density(spectrum, lines, centre, fraction=1 / 3):
    """Mean density of the bins that are not lines, over a fraction of an octave about the
    centre. A record with no such bin there holds no power there, so it reads zero."""
    low, high = centre * 2 ** (-fraction / 2), centre * 2 ** (fraction / 2)
    keep = (spectrum.frequency >= low) & (spectrum.frequency <= high) & ~lines
    if not keep.any():
        return 0.0
    return float(np.mean(spectrum.power[keep])) / spectrum.spacing


def strongest_line(spectrum, band=SPUR_BAND_HZ):
    """Frequency and power of the bin in the band whose FM sideband is largest (power over f^2);
    every bin of a repeating record is a line. None where the record has no bin there."""
    inside = (spectrum.frequency >= band[0]) & (spectrum.frequency <= band[1])
    if not inside.any():
        return None
    sideband = np.where(inside, spectrum.power / spectrum.frequency ** 2, -1.0)
    index = int(np.argmax(sideband))
    return float(spectrum.frequency[index]), float(spectrum.power[index])


def line_dbc(kv, frequency, power):
    """Each sideband of a line of `power` (peak^2 / 2) on VGB."""
    return spur_dbc(kv, math.sqrt(2 * power), 1.0, frequency)


@dataclass
class Judged:
    word: int
    density: float           # V^2/Hz on VGB at the offset, lines left out
    spur: tuple              # (frequency, power on VGB), or None
    spectrum: Spectrum
    lines: np.ndarray


def judge(record, errors, per_change, gain):
    """One record's non-line density at the offset and its strongest line, on VGB."""
    spectrum = record_spectrum(record_error(record, errors, per_change))
    spectrum = spectrum.scaled(gain(spectrum.frequency))
    lines = line_mask(spectrum)
    return Judged(record.word, band_density(spectrum, lines, OFFSET_HZ), strongest_line(spectrum),
                  spectrum, lines)


def worst_density(judged):
    """The record of the largest density, the lower word on a tie."""
    if not judged:
        raise ModelError("no records")
    return max(judged, key=lambda item: (item.density, -item.word))


def worst_spur(judged):
    """The record of the largest sideband in the band, the lower word on a tie."""
    lined = [item for item in judged if item.spur is not None]
    if not lined:
        low, high = SPUR_BAND_HZ
        raise ModelError(f"no record has a line between {low:.0f} and {high:.0f} Hz")
    return max(lined, key=lambda item: (item.spur[1] / item.spur[0] ** 2, -item.word))


# ---- runs at the corner ---------------------------------------------------------------------

def level_sweep(corner):
    """VCTRL at every level 0 to 64 of the thermometer code, from one DC sweep of this run's own
    sample. As vlev rises each unit's line ramps on in turn, so every point starts from its
    neighbour's solution and only the first needs gmin stepping."""
    folder = corner.folder
    lines = [f"bt{i} t{i} 0 v = {corner.vdd} * min(max(v(lev) - {i}, 0), 1)" for i in range(UNITS)]
    # The reference stays in, though VCTRL does not see it: without it every later device drew
    # another mismatch, and at tt sample 1 VCTRL at level 31 read 317 uV off its operating point.
    lines += ["vlev lev 0 0",
              f"vsup vdd 0 {corner.vdd}",
              *bench.control_blocks(),
              # plain Newton never converges on the first point, as in control_points
              ".options noopiter",
              ".control",
              f"dc vlev 0 {UNITS} {LEVEL_STEP}",
              f"wrdata {folder / 'levels.txt'} v(vctrl)",
              ".endc"]
    text = bench.run_deck(corner, "levels", "\n".join(lines))
    if "Transient op" in text:
        raise ModelError("the level sweep's first point fell back to a transient operating point")
    return read_levels(folder / "levels.txt")


def read_levels(path):
    """VCTRL at the integer levels of the sweep's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    points = round(UNITS / LEVEL_STEP) + 1
    if data.shape != (points, 2):
        raise ModelError(f"{path}: expected {points} points of VCTRL")
    if np.max(np.abs(data[:, 0] - np.arange(points) * LEVEL_STEP)) > 1e-6:
        raise ModelError(f"{path}: the sweep's levels are not 0 to {UNITS} in steps of {LEVEL_STEP}")
    return data[::round(1 / LEVEL_STEP), 1]


def check_sweep(vctrl, points):
    """The sweep must land where the operating points do, or it converged elsewhere."""
    for level, point in points.items():
        if abs(vctrl[level] - point.vctrl) > SWEEP_AGREEMENT_V:
            raise ModelError(f"level {level}: the sweep reads {vctrl[level] * 1e3:.4f} mV and its "
                             f"operating point {point.vctrl * 1e3:.4f} mV")


def coarse_lines(coarse, vdd):
    return "\n".join(f"vc{bit} c{bit} 0 {vdd * ((coarse >> bit) & 1)}" for bit in range(4))


def read_table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 1:
        raise ModelError(f"{path}: expected {columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_complex(path, columns):
    """wrdata of complex vectors: frequency, then real and imaginary parts of each."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns or data.shape[0] < 1:
        raise ModelError(f"{path}: expected {columns} complex columns")
    return data[:, 0].real, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


NOISE_SWEEP = "dec 5 1k 100meg"


@dataclass
class Tank:
    vgb: np.ndarray
    frequency: np.ndarray
    capacitance: np.ndarray      # core and buffer, differential, [vgb, frequency]
    coupling: np.ndarray         # gate swing per side swing, [vgb]
    inductance: np.ndarray       # coil, [frequency]
    coil_conductance: np.ndarray
    loss: np.ndarray             # core and buffer with the tail off, [frequency]
    on_conductance: np.ndarray   # the same with the tail on
    noise_off: np.ndarray        # port-referred current noise, A^2/Hz
    noise_on: np.ndarray
    tail_frequency: np.ndarray
    tail_noise: np.ndarray       # current noise into CT near 2 f0, A^2/Hz
    gate_frequency: np.ndarray
    gate_noise: np.ndarray       # V^2/Hz of one gate's VGB from its resistor and the core

    def capacitance_at(self, vgb, f):
        by_vgb = np.array([np.interp(f, self.frequency, row) for row in self.capacitance])
        vgb = np.asarray(vgb)
        inside = (vgb >= self.vgb[0]) & (vgb <= self.vgb[-1])
        return np.where(inside, CubicSpline(self.vgb, by_vgb)(vgb), np.nan)

    def at(self, values, f):
        return float(np.interp(f, self.frequency, values))


def tank_runs(corner, vctrl, vbv):
    """AC of the core and buffer at COARSE 8 over the VGB grid (gates on VBV, the tail on), the
    coil alone, the same core with its tail off for the loss, .noise of both, and .noise of one
    gate's VGB with VCTRL and VBV from sources."""
    folder = corner.folder
    point = bench.Point(32, corner.vdd, vctrl, vbv)
    control = f"vctrlsrc vctrl 0 {vctrl}"
    ports = "iport tn tp dc 0 ac 1\nict 0 ct dc 0 ac 0"
    start, stop, count = TANK_FREQUENCIES
    sweep = f"lin {count} {start} {stop}"

    # tail on, over the grid
    lines = [f".param vgate={vbv}", bench.core_circuit(point, COARSE, control, vbv="{vgate}"), ports,
             "xcoil2 cp cn 0 coil", "icoil cn cp dc 0 ac 1", ".control"]
    for index, vgb in enumerate(VGB_GRID):
        lines += [f"alterparam vgate={vctrl + vgb:.6f}", "reset", f"ac {sweep}",
                  "let port = v(tp) - v(tn)", "let gate = v(xcore.gp) / v(tp)",
                  "let coil = v(cp) - v(cn)",
                  f"wrdata {folder / f'tank{index}.txt'} port gate coil"]
    lines += [f"alterparam vgate={vbv}", "reset",
              "noise v(tp,tn) iport " + sweep, "setplot previous",
              f"wrdata {folder / 'tank_noise_on.txt'} inoise_spectrum",
              f"noise v(xcore.gp,vctrl) iport {NOISE_SWEEP}", "setplot previous",
              f"wrdata {folder / 'noise_gate.txt'} onoise_spectrum",
              "alter @iport[acmag]=0", "alter @ict[acmag]=1",
              f"noise v(ct) ict lin 5 {2 * start} {2 * stop}", "setplot previous",
              f"wrdata {folder / 'tail_noise.txt'} inoise_spectrum", ".endc"]
    bench.run_deck(corner, "tank", "\n".join(lines))

    # tail off
    lines = [bench.core_circuit(point, COARSE, control, tail="vdd"), ports, ".control",
             f"ac {sweep}", "let port = v(tp) - v(tn)",
             f"wrdata {folder / 'tank_off.txt'} port",
             "noise v(tp,tn) iport " + sweep, "setplot previous",
             f"wrdata {folder / 'tank_noise_off.txt'} inoise_spectrum", ".endc"]
    bench.run_deck(corner, "tank_off", "\n".join(lines))

    capacitance, coupling = [], []
    for index in range(len(VGB_GRID)):
        frequency, (port, gate, coil) = read_complex(folder / f"tank{index}.txt", 3)
        omega = 2 * np.pi * frequency
        core = 1 / port - 1 / coil
        capacitance.append(core.imag / omega)
        coupling.append(float(np.abs(gate[len(gate) // 2])))
        if index == int(np.argmin(np.abs(VGB_GRID - (vbv - vctrl)))):
            on_conductance = core.real
    coil_admittance = 1 / coil
    inductance = -1 / (omega * coil_admittance.imag)
    _, (port_off,) = read_complex(folder / "tank_off.txt", 1)
    loss = (1 / port_off - coil_admittance).real
    _, (noise_on,) = read_table(folder / "tank_noise_on.txt", 1)
    _, (noise_off,) = read_table(folder / "tank_noise_off.txt", 1)
    tail_frequency, (tail_noise,) = read_table(folder / "tail_noise.txt", 1)
    gate_frequency, (gate_noise,) = read_table(folder / "noise_gate.txt", 1)
    return Tank(VGB_GRID, frequency, np.array(capacitance), np.array(coupling), inductance,
                coil_admittance.real, loss, on_conductance, noise_off ** 2, noise_on ** 2,
                tail_frequency, tail_noise ** 2, gate_frequency, gate_noise ** 2)


@dataclass
class Control:
    frequency: np.ndarray
    vctrl_noise: np.ndarray       # V^2/Hz from bias, DAC, load and filter
    vbv_noise: np.ndarray         # V^2/Hz from the VBV reference
    vgb_check: float              # V^2/Hz of one gate's VGB at the offset, everything running
    filter_gain: np.ndarray       # |VCTRL / VCTRL at DC| for a DAC current step
    vctrl_to_vgb: np.ndarray      # complex VGB / VCTRL
    vbv_to_vgb: np.ndarray        # complex VGB / VBV
    vdd_to_vctrl: complex
    vdd_to_vbv: complex

    def filter_at(self, f):
        return np.interp(np.log(f), np.log(self.frequency), self.filter_gain,
                         left=self.filter_gain[0], right=0.0)


def level_lines(level, vdd):
    return "\n".join(f"vt{i} t{i} 0 {vdd if i < level else 0}" for i in range(bench.LEVELS))


def control_runs(corner, middle):
    """The control path at level 32 loading the core (VBV from the reference): .noise on VCTRL, on
    VBV and on one gate's VGB, AC from a DAC current, from VBV and from VDD."""
    folder = corner.folder
    tnodes = " ".join(f"t{i}" for i in range(bench.LEVELS))
    body = f"""{level_lines(32, corner.vdd)}
{coarse_lines(COARSE, corner.vdd)}
vsup vdd 0 dc {corner.vdd} ac 0
iref 0 iref dc 10u ac 1
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias
xvbv vdd 0 vbv vbv_ref
xdac vdd 0 vbp vbpc {tnodes} dacout dump dac_array
xload vdd 0 vbp vbpc dacout dump dac_load
xfilter vdd 0 vbf dacout vctrl biquad
xcore vdd 0 vbt vbv vctrl vref c0 c1 c2 c3 tp tn ct dco_core
xcoil tp tn ct coil
xwires 0 vbp vbpc vbf vbt vbb vbg vref vbv dacout dump vctrl 0 0 gainslope_wires
idac 0 dacout dc 0 ac 0
ivbv 0 vbv dc 0 ac 0
* Plain Newton never converges here, so every operating point starts with gmin stepping.
.options noopiter
.control
op
let vctrl_op = v(vctrl)
echo key: vctrl $&vctrl_op
noise v(vctrl) iref {NOISE_SWEEP}
setplot previous
wrdata {folder / 'noise_vctrl.txt'} onoise_spectrum
noise v(vbv) iref {NOISE_SWEEP}
setplot previous
wrdata {folder / 'noise_vbv.txt'} onoise_spectrum
noise v(xcore.gp,vctrl) iref lin 2 {OFFSET_HZ} {2 * OFFSET_HZ}
setplot previous
wrdata {folder / 'noise_vgb.txt'} onoise_spectrum
alter @iref[acmag]=0
alter @idac[acmag]=1
ac {NOISE_SWEEP}
let vgb = v(xcore.gp) - v(vctrl)
let gain = v(vctrl)
let tovgb = vgb / v(vctrl)
wrdata {folder / 'ac_dac.txt'} gain tovgb
alter @idac[acmag]=0
alter @ivbv[acmag]=1
ac lin 1 {OFFSET_HZ} {OFFSET_HZ}
let vgb = v(xcore.gp) - v(vctrl)
let tovgb = vgb / v(vbv)
wrdata {folder / 'ac_vbv.txt'} tovgb
alter @ivbv[acmag]=0
alter @vsup[acmag]=1
ac lin 1 {OFFSET_HZ} {OFFSET_HZ}
let vctrl_vdd = v(vctrl)
let vbv_vdd = v(vbv)
wrdata {folder / 'ac_vdd.txt'} vctrl_vdd vbv_vdd
.endc"""
    text = bench.run_deck(corner, "control_noise", body)
    bench.read_values(text, ["vctrl"])

    frequency, (vctrl_noise,) = read_table(folder / "noise_vctrl.txt", 1)
    _, (vbv_noise,) = read_table(folder / "noise_vbv.txt", 1)
    check_frequency, (vgb_check,) = read_table(folder / "noise_vgb.txt", 1)
    if check_frequency[0] != OFFSET_HZ:
        raise ModelError("noise_vgb.txt does not start at the offset")
    ac_frequency, (gain, vctrl_to_vgb) = read_complex(folder / "ac_dac.txt", 2)
    if len(ac_frequency) != len(frequency):
        raise ModelError("the AC and noise sweeps differ")
    _, (vbv_to_vgb,) = read_complex(folder / "ac_vbv.txt", 1)
    _, (vdd_to_vctrl, vdd_to_vbv) = read_complex(folder / "ac_vdd.txt", 2)
    return Control(frequency, vctrl_noise ** 2, vbv_noise ** 2, float(vgb_check[0]) ** 2,
                   np.abs(gain) / np.abs(gain[0]), vctrl_to_vgb, complex(vbv_to_vgb[0]),
                   complex(vdd_to_vctrl[0]), complex(vdd_to_vbv[0]))


def transistor_gain(corner, low, high):
    """Fine gain of the core transients at COARSE 8 from levels 31 to 33, as fine_gain measures it,
    and the tank's mean differential amplitude over both."""
    state = bench.gate_state()
    tone_low = bench.core_transient(corner, "level31", low, COARSE, state)
    tone_high = bench.core_transient(corner, "level33", high, COARSE, state)
    gain = (tone_high.frequency - tone_low.frequency) / (2 * bench.LSB_PER_LEVEL)
    return gain, (tone_low.amplitude + tone_high.amplitude) / 2, (tone_low, tone_high)


# ---- the model ------------------------------------------------------------------------------

def model_frequency(tank, vgb, amplitude):
    """Oscillation frequency and tank capacitance at a DC VGB, the gates swinging with the tank
    at `amplitude` (differential peak). Solved by fixed point, because C and L are read at the
    frequency."""
    swing = amplitude / 2 * float(np.interp(vgb, tank.vgb, tank.coupling))
    f = 1.8e9
    for _ in range(20):
        capacitance = swing_weighted(lambda v: tank.capacitance_at(v, f), vgb, swing)
        if not np.isfinite(capacitance):
            raise ModelError(f"VGB {vgb:.3f} V with a {swing:.3f} V swing leaves the tank's grid")
        new = resonance(tank.at(tank.inductance, f), capacitance)
        if abs(new - f) < 1:
            return new, capacitance
        f = new
    raise ModelError("the frequency did not settle")


@dataclass
class TankNoise:
    f0: float
    capacitance: float
    conductance: float
    q: float
    power: float
    pair_gamma: float
    tail_share: float
    noise_factor: float
    temperature: float

    def phase_noise(self, offset):
        return leeson_dbc(self.f0, self.q, self.power, self.noise_factor, self.temperature, offset)


def tank_noise(tank, f0, capacitance, amplitude, temperature):
    """Loss, Q, carrier power and excess-noise factor of the tank at f0, for Leeson."""
    kt = BOLTZMANN * temperature
    conductance = tank.at(tank.loss, f0) + tank.at(tank.coil_conductance, f0)
    negative = 2 * (tank.at(tank.loss, f0) - tank.at(tank.on_conductance, f0))
    if negative <= 0:
        raise ModelError("the pair shows no negative conductance at the operating point")
    passive = tank.at(tank.noise_off, f0)
    pair = max(tank.at(tank.noise_on, f0) - passive, 0.0)
    tail = float(np.interp(2 * f0, tank.tail_frequency, tank.tail_noise))

    # In steady state the pair's mean negative conductance equals the loss, so its noise at the
    # balanced point counts at 2 G / gm. The tail's noise near 2 f0 reaches the tank through the
    # pair's switching fundamental at 1/pi^2 of its density (hard switching).
    pair_share = pair * 2 * conductance / negative
    tail_share = tail / math.pi ** 2
    noise_factor = (passive + pair_share + tail_share) / (4 * kt * conductance)
    return TankNoise(f0, capacitance, conductance, 2 * math.pi * f0 * capacitance / conductance,
                     amplitude ** 2 / 2 * conductance, pair / (2 * kt * negative),
                     tail_share / (4 * kt * conductance), noise_factor, temperature)


def control_parts(control, tank, step):
    """One-sided VGB noise densities over the .noise sweep, by source, the DAC's error sequence
    apart. VCTRL reaches VGB through Cc / (Cc + Cv) above the gates' pole, VBV through the pole,
    and each gate resistor moves one varactor, half the frequency of both."""
    frequency = control.frequency
    coupling = np.abs(control.vctrl_to_vgb) ** 2
    return {
        "filter and DAC": coupling * control.vctrl_noise,
        "quantization": coupling * quantization_psd(frequency) * step ** 2 * control.filter_at(frequency) ** 2,
        "VBV": np.abs(1 / (1 + 1j * frequency / gate_pole(control))) ** 2 * control.vbv_noise,
        "gate resistors": np.interp(frequency, tank.gate_frequency, tank.gate_noise) / 2,
    }


def vgb_gain(control, frequency):
    """|VGB| per volt of VCTRL's error at DC: the biquad's transfer, then the gates' coupling."""
    coupling = np.interp(np.log(frequency), np.log(control.frequency), np.abs(control.vctrl_to_vgb))
    return control.filter_at(frequency) * coupling


def switching_per_change(result):
    """The signed net charge of one unit's change that the records take: the worst level of the
    switching run, as a share of one unit's charge per clock."""
    try:
        share = float(result["worst"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError("the switching run gave no worst share") from error
    if not (math.isfinite(share) and abs(share) < 1):
        raise ModelError(f"the switching run's share {share} is not a fraction of a unit")
    return share


def gate_pole(control):
    """The gates' pole from the AC run at 1 MHz: far above it |VGB / VBV| = fp / f."""
    return abs(control.vbv_to_vgb) * OFFSET_HZ


def supply_transfer(control):
    """VGB per VDD at the offset, through VBV and through VCTRL."""
    frequency = control.frequency
    vctrl_to_vgb = complex(np.interp(OFFSET_HZ, frequency, control.vctrl_to_vgb.real),
                           np.interp(OFFSET_HZ, frequency, control.vctrl_to_vgb.imag))
    return control.vbv_to_vgb * control.vdd_to_vbv + vctrl_to_vgb * control.vdd_to_vctrl


def check_decomposition(at_offset, one_run):
    """The sources of VGB noise that .noise sees, taken apart, must add up to one gate's VGB noise
    from a single .noise run of everything, within 1 dB. Each gate resistor counts in full on its
    own gate, where the model takes half of it for the frequency."""
    parts = at_offset["filter and DAC"] + at_offset["VBV"] + 2 * at_offset["gate resistors"]
    if not 10 ** -0.1 < parts / one_run < 10 ** 0.1:
        raise ModelError(f"VGB noise taken apart ({math.sqrt(parts) * 1e9:.2f} nV/rtHz) and from one "
                         f".noise run ({math.sqrt(one_run) * 1e9:.2f} nV/rtHz) disagree")


def check_resistors(tank):
    """The poly gate resistors must make noise: below the gates' pole one gate reads at least the
    thermal noise of 50 kOhm at 300 K, a quarter of the drawn 200 kOhm."""
    below_pole = tank.gate_noise[np.argmin(np.abs(tank.gate_frequency - 1e3))]
    if not below_pole > 4 * BOLTZMANN * 300 * 50e3:
        raise ModelError("the gate resistors make no noise in .noise")


def write_spectrum(path, frequency, parts, kv, tank):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "tank_dbc"] + [name.replace(" ", "_") + "_dbc" for name in parts])
        for index, offset in enumerate(frequency):
            if offset < 1e4:
                continue
            row = [f"{offset:.6g}", f"{tank.phase_noise(offset):.3f}"]
            row += [f"{float(fm_phase_noise_dbc(kv, max(density[index], 1e-40), offset)):.3f}"
                    for density in parts.values()]
            writer.writerow(row)


def write_lines(path, judged, kv, band=SPUR_BAND_HZ):
    """Every line in the band of every record, and each record's strongest bin there."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "dbc", "word", "mode"])
        for mode, items in judged.items():
            for item in items:
                spectrum = item.spectrum
                inside = (spectrum.frequency >= band[0]) & (spectrum.frequency <= band[1])
                chosen = inside & item.lines
                if item.spur is not None:
                    chosen |= spectrum.frequency == item.spur[0]
                for frequency, power in zip(spectrum.frequency[chosen], spectrum.power[chosen]):
                    if power > 0:
                        writer.writerow([f"{frequency:.6g}", f"{line_dbc(kv, frequency, power):.2f}",
                                         item.word, f"dwa_{mode}"])


def word_name(value):
    return f"{value} ({logic.upper_code(value)} + {logic.fraction(value)}/4096)"


def measure(corner):
    temperature = 273.15 + float(bench.os.environ.get("SIGNOFF_TEMP", "27"))
    print("model: a Leeson estimate of the tank and a narrow-band FM estimate of the control node, "
          "from AC and .noise runs at the operating point, and the DAC's error sequence from the "
          "bit-true logic, the sample's unit errors and the switching run's net charge; the clocked "
          "logic's noise and the pair's switching are estimated, not simulated")
    seconds = {}
    started = time.perf_counter()

    def lap(name):
        nonlocal started
        now = time.perf_counter()
        seconds[name] = now - started
        started = now

    # records of every word in both modes, which neither corner nor sample changes
    records = {mode: [dither_record(value, dwa) for value in WORDS] for mode, dwa in MODES}
    lap("records")

    # inputs, each from its own runs at this corner and sample
    points = {point.level: point for point in
              bench.control_points(corner, [(level, corner.vdd) for level in (31, 32, 33)])}
    low, middle, high = points[31], points[32], points[33]
    vctrl = level_sweep(corner)
    check_sweep(vctrl, points)
    errors = unit_errors(vctrl)
    step = (vctrl[-1] - vctrl[0]) / UNITS
    print(f"model: VCTRL {low.vctrl * 1e3:.2f}, {middle.vctrl * 1e3:.2f} and "
          f"{high.vctrl * 1e3:.2f} mV at levels 31 to 33, VBV {middle.vbv * 1e3:.2f} mV")
    print(f"model: mean step {step * 1e3:.4f} mV, unit errors {np.std(errors) * 1e6:.2f} uV rms, "
          f"largest {np.max(np.abs(errors)) * 1e6:.2f} uV")
    lap("levels")
    # The words sit at upper codes 24 to 40, most of them at 31 and 32, so the switching run takes
    # level 32 alone, where DWA changes all 64 units a clock; level 16 would double its time.
    shares = switching.switching_share(corner, levels=SWITCHING_LEVELS)
    share = switching_per_change(shares)
    levels = ", ".join(f"{level} ({value * 100:+.4f}%)" for level, value in shares.get("shares", {}).items())
    print(f"model: net charge per unit change {share * 100:+.4f}% of a unit's charge per clock, at "
          f"level {levels}")
    lap("switching")
    gain_transistor, amplitude, tones = transistor_gain(corner, low, high)
    lap("core transients")
    tank = tank_runs(corner, middle.vctrl, middle.vbv)
    lap("tank")
    control = control_runs(corner, middle)
    lap("control path")
    check_resistors(tank)

    # frequency and fine gain
    f31, _ = model_frequency(tank, low.vbv - low.vctrl, amplitude)
    f33, _ = model_frequency(tank, high.vbv - high.vctrl, amplitude)
    vgb32 = middle.vbv - middle.vctrl
    f32, capacitance = model_frequency(tank, vgb32, amplitude)
    gain_model = (f33 - f31) / (2 * bench.LSB_PER_LEVEL)
    kv = (model_frequency(tank, vgb32 + 1e-3, amplitude)[0]
          - model_frequency(tank, vgb32 - 1e-3, amplitude)[0]) / 2e-3
    bench.report("gain_transistor_hz_lsb", gain_transistor)
    bench.report("gain_model_hz_lsb", gain_model)
    bench.report("f31_transistor_ghz", tones[0].frequency / 1e9)
    bench.report("f31_model_ghz", f31 / 1e9)
    bench.report("amp_mv", amplitude * 1e3)
    bench.report("kv_vgb_mhz_v", kv / 1e6)
    bench.report("gain_err_pct", abs(gain_model - gain_transistor) / abs(gain_transistor) * 100)

    # the records on VGB
    judged = {mode: [judge(record, errors, share * step, lambda f: vgb_gain(control, f))
                     for record in records[mode]] for mode, _ in MODES}
    lap("spectra")

    # noise at the offset
    noise = tank_noise(tank, f32, capacitance, amplitude, temperature)
    parts = control_parts(control, tank, middle_step(points))
    at_offset = {name: float(np.interp(OFFSET_HZ, control.frequency, density))
                 for name, density in parts.items()}
    tank_dbc = noise.phase_noise(OFFSET_HZ)
    bench.report("tank_q", noise.q)
    bench.report("tank_power_mw", noise.power * 1e3)
    bench.report("pair_gamma", noise.pair_gamma)
    bench.report("noise_factor", noise.noise_factor)
    bench.report("tank_pn_dbc", tank_dbc)
    bench.report("vctrl_to_vgb", float(np.interp(OFFSET_HZ, control.frequency,
                                                 np.abs(control.vctrl_to_vgb))))
    for name, value in at_offset.items():
        print(f"model: VGB noise at 1 MHz from {name}: {math.sqrt(value) * 1e9:.3f} nV/rtHz")
    print(f"model: one gate's VGB noise at 1 MHz from one .noise run of everything: "
          f"{math.sqrt(control.vgb_check) * 1e9:.3f} nV/rtHz")
    check_decomposition(at_offset, control.vgb_check)

    # each mode's density and largest line
    for mode, _ in MODES:
        suffix = "" if mode == "on" else "_dwa_off"
        dense, lined = worst_density(judged[mode]), worst_spur(judged[mode])
        control_dbc = float(fm_phase_noise_dbc(kv, sum(at_offset.values()) + dense.density, OFFSET_HZ))
        total_dbc = 10 * math.log10(10 ** (tank_dbc / 10) + 10 ** (control_dbc / 10))
        spur = line_dbc(kv, *lined.spur)
        print(f"model: DWA {mode}: the unit and switching errors leave "
              f"{math.sqrt(dense.density) * 1e9:.3f} nV/rtHz on VGB at 1 MHz besides their lines, at "
              f"word {word_name(dense.word)}; the largest line is {spur:.1f} dBc at "
              f"{lined.spur[0] / 1e6:.4f} MHz, word {word_name(lined.word)}")
        if mode == "on":
            bench.report("control_pn_dbc", control_dbc)
            curve = np.array([band_density(dense.spectrum, dense.lines, offset)
                              for offset in control.frequency])
        bench.report(f"spur{suffix}_dbc", spur)
        bench.report(f"spur{suffix}_offset_mhz", lined.spur[0] / 1e6)
        bench.report(f"spur{suffix}_upper", logic.upper_code(lined.word))
        bench.report(f"spur{suffix}_fraction", logic.fraction(lined.word))
        bench.report(f"pn_1mhz{suffix}_dbc", total_dbc)
    bench.report("spur_1mv_dbc", spur_dbc(kv, supply_transfer(control), RIPPLE_V, OFFSET_HZ))

    named = list(parts.items())
    named.insert(2, ("unit and switching errors", curve))
    write_spectrum(corner.folder / "phase_noise.csv", control.frequency, dict(named), kv, noise)
    write_lines(corner.folder / "lines.csv", judged, kv)
    lap("reports")
    print("model: seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items())
          + f", in all {sum(seconds.values()):.1f}")


def middle_step(points):
    """VCTRL per DAC level about level 32."""
    return (points[33].vctrl - points[31].vctrl) / 2


if __name__ == "__main__":
    try:
        measure(bench.Corner.from_environment())
    except (ModelError, bench.BenchError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
