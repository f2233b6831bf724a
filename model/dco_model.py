#!/usr/bin/env python3
"""gainslope-dco model: frequency, fine gain and phase noise at 1 MHz from small-signal runs of the
circuit at the corner being run."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dcobench as bench  # noqa: E402
import dco_ctrl_model as logic  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 450e6
SEQUENCE_CLOCKS = 8192
COARSE = 8
OFFSET_HZ = 1e6
RIPPLE_V = 1e-3

# Words whose folded noise is computed; the worst counts. Small and odd fractions put the MASH's
# slow patterns near the offset, 24.5 and 40.5 are the whole testbench's words.
FOLD_WORDS = [32 * 4096 + 9, 32 * 4096 + 1, 32 * 4096 + 1365, 32 * 4096 + 2048, 32 * 4096 + 2731,
              32 * 4096 + 4087, 32 * 4096 + 4095, 24 * 4096 + 2048, 40 * 4096 + 2048]

# VGB grid of the tank's AC runs, wide enough for the gates' swing about every level's VGB
VGB_GRID = np.round(np.arange(0.15, 1.3001, 0.05), 3)
TANK_FREQUENCIES = (1.6e9, 2.1e9, 11)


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


def level_sequence(word, clocks=SEQUENCE_CLOCKS):
    """Levels that T carries for `clocks` clocks, from the bit-true logic with its pipeline and
    the T register, starting where the first level dithered after reset leaves the register."""
    dut = logic.DcoCtrl()
    for _ in range(logic.LATENCY):
        dut.clock(0, word)
    # the MASH's first output from state 0 reaches T on the sixth edge with reset released
    for _ in range(logic.LATENCY - 1):
        dut.clock(1, word)
    return np.array([bin(dut.clock(1, word)).count("1") for _ in range(clocks)])


def folding_error(levels, values):
    """The sequence's error from the best straight line through the levels it visits: the part of
    the unit cells' mismatch that the dither folds."""
    visited = sorted(set(int(level) for level in levels))
    if len(visited) < 2:
        raise ModelError("a word must visit two levels at least")
    try:
        points = np.array([values[level] for level in visited])
    except KeyError as error:
        raise ModelError(f"no operating point for level {error.args[0]}") from error
    slope, offset = np.polyfit(visited, points, 1)
    error = {level: values[level] - (offset + slope * level) for level in visited}
    return np.array([error[int(level)] for level in levels])


def sequence_psd(sequence, fs=CLOCK_HZ):
    """One-sided density of a periodic sequence held for a clock each, over its whole length:
    frequencies and V^2/Hz, DC left out."""
    count = len(sequence)
    spectrum = np.fft.rfft(np.asarray(sequence) - np.mean(sequence))
    frequencies = np.arange(len(spectrum)) * fs / count
    density = 2 * np.abs(spectrum) ** 2 / (count * fs)
    if count % 2 == 0:
        density[-1] /= 2
    density *= np.sinc(frequencies / fs) ** 2
    return frequencies[1:], density[1:]


def band_density(frequencies, density, centre, fraction=1 / 3):
    """Mean density over a band a fraction of an octave wide about the centre, so that the line
    spectrum of a periodic sequence reads as a density."""
    low, high = centre * 2 ** (-fraction / 2), centre * 2 ** (fraction / 2)
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise ModelError(f"no line between {low:.0f} and {high:.0f} Hz")
    return float(np.mean(density[inside]))


def smoothed(frequencies, density, centres):
    """band_density at each centre, zero where the sequence has no line within the band."""
    result = []
    for centre in centres:
        try:
            result.append(band_density(frequencies, density, centre))
        except ModelError:
            result.append(0.0)
    return np.array(result)


def worst_fold(words, values, filter_gain, offset=OFFSET_HZ):
    """The folded noise on VCTRL at the offset for each word, and the worst word."""
    densities = {}
    for word in words:
        frequencies, density = sequence_psd(folding_error(level_sequence(word), values))
        densities[word] = band_density(frequencies, density * filter_gain(frequencies) ** 2, offset)
    worst = max(densities, key=lambda word: (densities[word], -word))
    return worst, densities


# ---- runs at the corner ---------------------------------------------------------------------

def level_points(corner, levels):
    """VCTRL and VBV at each DAC level, from operating points of this run's own sample."""
    points = bench.control_points(corner, [(level, corner.vdd) for level in levels])
    return {point.level: point for point in points}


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
    common = f"""{coarse_lines(COARSE, corner.vdd)}
vsup vdd 0 {corner.vdd}
iref 0 iref 10u
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias
vctrlsrc vctrl 0 {vctrl}
xcoil tp tn ct coil
xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf
xwires 0 vbp vbpc vbf vbt vbb vbg vref vbv 0 0 vctrl outp outn gainslope_wires
cloadp outp 0 50f
cloadn outn 0 50f
iport tn tp dc 0 ac 1
ict 0 ct dc 0 ac 0"""
    start, stop, count = TANK_FREQUENCIES
    sweep = f"lin {count} {start} {stop}"

    # tail on, over the grid
    lines = [f".param vgate={vbv}", common, "vvbvsrc vbv 0 {vgate}",
             "xcore vdd 0 vbt vbv vctrl vref c0 c1 c2 c3 tp tn ct dco_core",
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
    lines = [common, f"vvbvsrc vbv 0 {vbv}",
             "xcore vdd 0 vdd vbv vctrl vref c0 c1 c2 c3 tp tn ct dco_core", ".control",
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


def control_parts(control, tank, points, step):
    """One-sided VGB noise densities over the .noise sweep, by source. VCTRL reaches VGB through
    Cc / (Cc + Cv) above the gates' pole, VBV through the pole, and each gate resistor moves one
    varactor, half the frequency of both."""
    frequency = control.frequency
    coupling = np.abs(control.vctrl_to_vgb) ** 2
    values = {level: point.vctrl for level, point in points.items()}
    worst_word, folds = worst_fold(FOLD_WORDS, values, control.filter_at)
    fold_frequencies, fold_density = sequence_psd(folding_error(level_sequence(worst_word), values))
    fold = smoothed(fold_frequencies, fold_density * control.filter_at(fold_frequencies) ** 2, frequency)
    parts = {
        "filter and DAC": coupling * control.vctrl_noise,
        "quantization": coupling * quantization_psd(frequency) * step ** 2 * control.filter_at(frequency) ** 2,
        "mismatch folding": coupling * fold,
        "VBV": np.abs(1 / (1 + 1j * frequency / gate_pole(control))) ** 2 * control.vbv_noise,
        "gate resistors": np.interp(frequency, tank.gate_frequency, tank.gate_noise) / 2,
    }
    at_offset = {name: float(np.interp(OFFSET_HZ, frequency, density)) for name, density in parts.items()}
    # the folded lines as a density over a third of an octave about the offset
    at_offset["mismatch folding"] = float(np.interp(OFFSET_HZ, frequency, coupling)) * folds[worst_word]
    low, high = OFFSET_HZ * 2 ** (-1 / 6), OFFSET_HZ * 2 ** (1 / 6)
    inside = (fold_frequencies >= low) & (fold_frequencies <= high)
    lines = fold_density[inside] * CLOCK_HZ / SEQUENCE_CLOCKS * control.filter_at(fold_frequencies[inside]) ** 2
    strongest = int(np.argmax(lines))
    tone = (fold_frequencies[inside][strongest],
            math.sqrt(2 * lines[strongest] * float(np.interp(OFFSET_HZ, frequency, coupling))))
    return parts, at_offset, worst_word, tone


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


def measure(corner):
    temperature = 273.15 + float(bench.os.environ.get("SIGNOFF_TEMP", "27"))
    print("model: a Leeson estimate of the tank and a narrow-band FM estimate of the control node, "
          "from AC and .noise runs at the operating point; the clocked logic's noise and the pair's "
          "switching are estimated, not simulated")

    # inputs, each from its own runs at this corner and sample
    fold_levels = {int(level) for word in FOLD_WORDS for level in level_sequence(word)}
    points = level_points(corner, sorted(fold_levels | {31, 32, 33}))
    low, middle, high = points[31], points[32], points[33]
    print(f"model: VCTRL {low.vctrl * 1e3:.2f}, {middle.vctrl * 1e3:.2f} and "
          f"{high.vctrl * 1e3:.2f} mV at levels 31 to 33, VBV {middle.vbv * 1e3:.2f} mV")
    gain_transistor, amplitude, tones = transistor_gain(corner, low, high)
    tank = tank_runs(corner, middle.vctrl, middle.vbv)
    control = control_runs(corner, middle)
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

    # phase noise at the offset
    noise = tank_noise(tank, f32, capacitance, amplitude, temperature)
    parts, at_offset, worst_word, tone = control_parts(control, tank, points, middle_step(points))
    tank_dbc = noise.phase_noise(OFFSET_HZ)
    control_dbc = float(fm_phase_noise_dbc(kv, sum(at_offset.values()), OFFSET_HZ))
    bench.report("tank_q", noise.q)
    bench.report("tank_power_mw", noise.power * 1e3)
    bench.report("pair_gamma", noise.pair_gamma)
    bench.report("noise_factor", noise.noise_factor)
    bench.report("tank_pn_dbc", tank_dbc)
    bench.report("vctrl_to_vgb", float(np.interp(OFFSET_HZ, control.frequency, np.abs(control.vctrl_to_vgb))))
    for name, value in at_offset.items():
        print(f"model: VGB noise at 1 MHz from {name}: {math.sqrt(value) * 1e9:.3f} nV/rtHz")
    print(f"model: one gate's VGB noise at 1 MHz from one .noise run of everything: "
          f"{math.sqrt(control.vgb_check) * 1e9:.3f} nV/rtHz")
    check_decomposition(at_offset, control.vgb_check)
    print(f"model: worst folding at word {worst_word} ({worst_word >> 12} + {worst_word & 4095}/4096), "
          f"its strongest line near 1 MHz at {tone[0] / 1e6:.4f} MHz with {tone[1] * 1e9:.2f} nV peak on VGB")
    bench.report("fold_spur_dbc", spur_dbc(kv, tone[1], 1.0, tone[0]))
    bench.report("control_pn_dbc", control_dbc)
    bench.report("spur_1mv_dbc", spur_dbc(kv, supply_transfer(control), RIPPLE_V, OFFSET_HZ))
    bench.report("pn_1mhz_dbc", 10 * math.log10(10 ** (tank_dbc / 10) + 10 ** (control_dbc / 10)))
    write_spectrum(corner.folder / "phase_noise.csv", control.frequency, parts, kv, noise)


def middle_step(points):
    """VCTRL per DAC level about level 32."""
    return (points[33].vctrl - points[31].vctrl) / 2


if __name__ == "__main__":
    try:
        measure(bench.Corner.from_environment())
    except (ModelError, bench.BenchError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
