"""Shared steps of the command benches: control voltages from operating points, then core transients."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LSB_PER_LEVEL = 4096
LEVELS = 64
# VCTRL in core transients: the operating point's voltage through 100 Ohm. The biquad's loop holds
# VCTRL at that voltage at DC, and at the tank's frequencies its integrating capacitor does, so a
# stiff source stands for both. A high resistance here lets the start-up's common-mode step pull
# VCTRL down for microseconds.
CONTROL_SOURCE_OHM = 100


class BenchError(RuntimeError):
    pass


# frequency and envelope

def rising_crossings(time, wave):
    """Times where wave crosses zero going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 3:
        raise BenchError("waveform too short or ragged")
    below = wave[:-1] < 0
    above = wave[1:] >= 0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, wave, start, stop):
    """Mean frequency over whole cycles between the first and last rising crossing in [start, stop]."""
    crossings = rising_crossings(time, wave)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 3:
        raise BenchError(f"fewer than 3 rising crossings between {start:.3g} and {stop:.3g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_amplitudes(time, wave):
    """Half the peak-to-peak swing of each cycle, at the cycle's start time."""
    crossings = rising_crossings(time, wave)
    if crossings.size < 2:
        raise BenchError("no full cycle in the waveform")
    starts, amplitudes = [], []
    for first, last in zip(crossings[:-1], crossings[1:]):
        inside = (time >= first) & (time < last)
        if np.count_nonzero(inside) < 4:
            raise BenchError("fewer than 4 points in a cycle; the time step is too coarse")
        segment = wave[inside]
        starts.append(first)
        amplitudes.append(0.5 * (segment.max() - segment.min()))
    return np.array(starts), np.array(amplitudes)


def envelope_change(time, wave, span=10e-9):
    """Relative change of the cycle amplitude between the last cycle and the one span earlier."""
    starts, amplitudes = cycle_amplitudes(time, wave)
    if starts[-1] - starts[0] < span:
        raise BenchError(f"window holds less than {span * 1e9:.0f} ns of cycles")
    earlier = np.searchsorted(starts, starts[-1] - span, side="right") - 1
    return abs(amplitudes[-1] - amplitudes[earlier]) / amplitudes[-1], amplitudes[-1]


def time_mean(time, wave, start, stop):
    """Mean of a waveform over [start, stop], weighted by time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise BenchError("too few points in an averaging span")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def averaged_envelope_change(time, wave, average, span=10e-9):
    """Relative change of the mean |wave| over the last `average` seconds against the same mean
    `span` earlier. Averaging over whole dither periods keeps the modulator's own ripple out."""
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(wave, dtype=float))
    stop = time[-1]
    if stop - time[0] < average + span:
        raise BenchError(f"waveform shorter than {(average + span) * 1e9:.1f} ns")
    late = time_mean(time, magnitude, stop - average, stop)
    return abs(late - time_mean(time, magnitude, stop - average - span, stop - span)) / late


# running ngspice

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                 "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(corner, name, body, minutes=10, operating_point=False):
    """Writes NAME.sp beside the corner's header and netlist, runs it, returns the log text."""
    folder = corner.folder
    spiceinit(folder)
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {ROOT / 'design' / part}" for part in ("dac_array.spice", "gainslope_dco.spice")]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {minutes} min") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    check_log(name, result.returncode, text, log, operating_point)
    return text


def check_log(name, code, text, log, operating_point=False):
    """Fails a run that ngspice ended badly or that printed an error. A deck whose figures are
    operating points also refuses ngspice's fall-back to a transient one."""
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}, see {log}")
    bad_words = ["Error", "error:", "Timestep too small", "simulation(s) aborted"]
    if operating_point:
        bad_words += ["Transient op started", "singular matrix"]
    for bad in bad_words:
        if bad in text:
            raise BenchError(f"{name}: '{bad}' in {log}")


def read_values(text, names):
    """Values echoed as 'key: name value' lines by a deck, all of them required."""
    values = {}
    for match in re.finditer(r"^key: (\S+) (\S+)\s*$", text, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unparsed value for {match.group(1)}: {match.group(2)}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("missing from the run: " + ", ".join(missing[:6]))
    return values


def read_wave(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 10:
        raise BenchError(f"{path}: no waveform")
    return data[:, 0], data[:, 1]


# the two measurements

def level_sources(level):
    return "\n".join(f"vt{i} t{i} 0 {{vdd*({i}<level)}}" for i in range(LEVELS)) + "\n" + \
        f".param level={level}"


def control_voltages(corner, points):
    """VCTRL at each (level, vdd) from operating points of bias, DAC, load and filter."""
    tnodes = " ".join(f"t{i}" for i in range(LEVELS))
    lines = [level_sources(points[0][0]),
             "vsup vdd 0 {vdd}",
             "iref vdd iref 10u",
             "xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias",
             f"xdac vdd 0 vbp vbpc {tnodes} dacout dump dac_array",
             "xload vdd 0 vbp vbpc dacout dump dac_load",
             "xfilter vdd 0 vbf dacout vctrl biquad",
             "xwires 0 vbp vbpc vbf vbt vbb vbg vref dacout dump vctrl 0 0 0 0 0 gainslope_wires",
             ".control"]
    for index, (level, vdd) in enumerate(points):
        lines += [f"alterparam level={level}", f"alterparam vdd={vdd}", "reset", "op",
                  f"let result = v(vctrl)", f"echo key: vctrl{index} $&result"]
    lines += [".endc"]
    text = run_deck(corner, "control", "\n".join(lines), operating_point=True)
    values = read_values(text, [f"vctrl{i}" for i in range(len(points))])
    return [values[f"vctrl{i}"] for i in range(len(points))]


@dataclass
class Tone:
    frequency: float
    amplitude: float
    settle: float


# Trapezoidal steps of 10 ps read about 2 MHz below gear at 1 ps, as gear at 5 ps does, in half
# the time of the latter.
CORE_STOPS_NS = (35, 60, 100)
WINDOW_NS = 20
STEP_PS = 10


def core_transient_once(corner, name, vctrl, vdd, coarse, stop_ns, window_ns=WINDOW_NS):
    """Frequency and amplitude of the core with bias, coil and buffer at a given VCTRL and supply.
    A 2.3 pC differential kick puts about 0.3 V on the tank at once, near the settled amplitude,
    so the envelope settles within the first 15 ns."""
    bits = " ".join(f"c{bit}" for bit in range(4))
    sources = "\n".join(f"vc{bit} c{bit}_src 0 {vdd * ((coarse >> bit) & 1)}\nrc{bit} c{bit}_src c{bit} 1k"
                        for bit in range(4))
    wave = corner.folder / f"{name}.txt"
    body = f"""{sources}
vsup vdd 0 {vdd}
iref 0 iref 10u
vctrlsrc vset 0 {vctrl}
rctrl vset vctrl {CONTROL_SOURCE_OHM}
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias
xcore vdd 0 vbt vctrl vref {bits} tp tn ct dco_core
xcoil tp tn ct coil
xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf
xwires 0 vbp vbpc vbf vbt vbb vbg vref 0 0 vctrl tp tn ct outp outn gainslope_wires
cloadp outp 0 50f
cloadn outn 0 50f
ikick tp tn pwl(0 0 0.1n 0 0.2n 23m 0.3n 0)
rkick tp tn 100k
.options method=trap
.control
save tp tn
tran {STEP_PS}p {stop_ns}n {stop_ns - window_ns}n {STEP_PS}p
let diff = v(tp) - v(tn)
wrdata {wave} diff
.endc"""
    run_deck(corner, name, body)
    time, diff = read_wave(wave)
    change, amplitude = envelope_change(time, diff)
    return Tone(frequency(time, diff, time[0], time[-1]), amplitude, change)


def core_transient(corner, name, vctrl, vdd, coarse):
    """A core transient measured once its envelope moves less than 0.2% over 10 ns. A run that
    has not settled is repeated longer, twice at most."""
    for stop_ns in CORE_STOPS_NS:
        tone = core_transient_once(corner, name, vctrl, vdd, coarse, stop_ns)
        if tone.settle <= 0.002:
            return tone
    raise BenchError(f"{name}: envelope still moved {100 * tone.settle:.2f}% over 10 ns at {stop_ns} ns")


# coverage of the band

def band_margin(spans, low, high):
    """How far the contiguous reach of the spans passes the band at its tighter end, or minus the
    longest stretch of the band that no span reaches."""
    spans = sorted((min(span), max(span)) for span in spans)
    if not spans:
        raise BenchError("no spans")
    merged = [list(spans[0])]
    for lower, upper in spans[1:]:
        if lower <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], upper)
        else:
            merged.append([lower, upper])
    for lower, upper in merged:
        if lower <= low and upper >= high:
            return min(low - lower, upper - high)
    gaps, edge = [], low
    for lower, upper in merged:
        if upper <= edge:
            continue
        if lower > edge:
            gaps.append(min(lower, high) - edge)
        edge = max(edge, upper)
        if edge >= high:
            break
    if edge < high:
        gaps.append(high - edge)
    return -max(gaps)


def least_overlap(spans):
    """Least overlap between the spans of adjacent coarse codes (negative: a gap)."""
    if len(spans) < 2:
        raise BenchError("need two codes for an overlap")
    spans = [(min(span), max(span)) for span in spans]
    overlaps = []
    for first, second in zip(spans[:-1], spans[1:]):
        overlaps.append(min(first[1], second[1]) - max(first[0], second[0]))
    return min(overlaps)


# coarse search

STEP_HZ = 22e6


def nearest_coarse(corner, vctrl, vdd, target=1.8e9, first=8, runs=8):
    """The coarse code whose frequency at this VCTRL lies nearest the target, by bracketing.
    Higher codes switch in more capacitance and run lower."""
    tones = {}

    def tone(code):
        if code not in tones:
            tones[code] = core_transient(corner, f"coarse{code}", vctrl, vdd, code)
        return tones[code]

    code = first
    estimate = tone(code).frequency
    code = min(15, max(0, code + round((estimate - target) / STEP_HZ)))
    for _ in range(runs):
        above = tone(code).frequency >= target
        neighbour = code + 1 if above else code - 1
        if not 0 <= neighbour <= 15:
            break
        if (tone(neighbour).frequency >= target) != above:
            break
        code = neighbour
    else:
        raise BenchError(f"no bracket of {target / 1e9:.3f} GHz after {runs} steps")
    best = min(tones, key=lambda known: abs(tones[known].frequency - target))
    return best, tones[best], tones


def report(name, value, digits=5):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")


def main(measure):
    """Runs a bench's measurement and exits non-zero on any failure."""
    import sys
    try:
        measure(Corner.from_environment())
    except (BenchError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
