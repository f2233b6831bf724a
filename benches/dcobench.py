"""Shared steps of the command benches: control voltages from operating points, then core transients."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LSB_PER_LEVEL = 4096
LEVELS = 64
# VCTRL in core transients: the operating point's voltage through 100 Ohm, which stands for the
# biquad's loop at DC, and the biquad's own output capacitor, which holds VCTRL at the tank's
# frequencies as in the top. A high resistance here lets the start-up's common-mode step pull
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
    """Relative change of the mean cycle amplitude over the last `average` seconds against the
    same mean `span` earlier. Averaging over whole dither periods keeps the modulator's own ripple
    out, and whole tank cycles keep the tank's phase against the window out."""
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    if stop - time[0] < average + span:
        raise BenchError(f"waveform shorter than {(average + span) * 1e9:.1f} ns")
    starts, amplitudes = cycle_amplitudes(time, wave)

    def mean_over(end):
        inside = (starts >= end - average) & (starts < end)
        if np.count_nonzero(inside) < 4:
            raise BenchError("too few cycles in an averaging span")
        return amplitudes[inside].mean()

    # the last cycle's start lies within a period of the end
    late = mean_over(starts[-1])
    return abs(late - mean_over(starts[-1] - span)) / late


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


# KLU factors the extracted core three times faster than SPARSE, but at ss_hot the operating point
# of a deck that carries the VBV reference's HBTs failed under it for some runs, where SPARSE
# converges.
KLU = " klu"
OPERATING_POINT_FAILED = ("Transient op failed", "operating point could not be simulated")


def failed_under_klu(body, log):
    """Whether a deck asked for KLU and its log says that its operating point failed."""
    return KLU in body and any(words in log for words in OPERATING_POINT_FAILED)


def run_deck(corner, name, body, minutes=10, operating_point=False):
    """Writes NAME.sp beside the corner's header and netlist, runs it, returns the log text. A deck
    that asks for KLU and whose operating point fails under it runs again with SPARSE."""
    try:
        return run_deck_once(corner, name, body, minutes, operating_point)
    except BenchError:
        # a run past its time leaves no log, and its own error says so
        log = corner.folder / f"{name}.log"
        if not log.is_file() or not failed_under_klu(body, log.read_text()):
            raise
    print(f"{name}: the operating point failed under KLU, run again with SPARSE", file=sys.stderr)
    return run_deck_once(corner, name, body.replace(KLU, ""), minutes, operating_point)


def run_deck_once(corner, name, body, minutes, operating_point):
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
    bad_words = ["Error", "error:", "Timestep too small", "simulation(s) aborted",
                 "Cannot open shared library", "failed to load"]
    if operating_point:
        bad_words += ["Transient op started", "singular matrix"]
    for bad in bad_words:
        if bad in text:
            raise BenchError(f"{name}: '{bad}' in {log}")


def read_values(text, names):
    """Values echoed as 'key: name value' lines by a deck, or printed as 'name = value', all of
    them required. echo gives six digits and print all of them."""
    values = {}
    found = [match.groups() for match in re.finditer(r"^key: (\S+) (\S+)\s*$", text, re.M)]
    found += [match.groups() for match in re.finditer(r"^(\S+) = (\S+)\s*$", text, re.M)
              if match.group(1) in names]
    for name, value in found:
        if name in values:
            raise BenchError(f"{name} printed twice")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise BenchError(f"unparsed value for {name}: {value}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("missing from the run: " + ", ".join(missing[:6]))
    return values


def read_wave(path):
    return read_waves(path, 1)


def read_waves(path, count):
    """Time and `count` waveforms from an ngspice wrdata file, which repeats the time column
    before every waveform."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {count} waveforms")
    return (data[:, 0],) + tuple(data[:, 2 * k + 1] for k in range(count))


# the two measurements

def level_sources(level):
    return "\n".join(f"vt{i} t{i} 0 {{vdd*({i}<level)}}" for i in range(LEVELS)) + "\n" + \
        f".param level={level}"


@dataclass
class Point:
    """A DAC level at a supply, with the control voltage and VBV that its operating point gives,
    and the DAC output and the biquad's integrator node there."""
    level: int
    vdd: float
    vctrl: float
    vbv: float
    dacout: float = None
    integrator: float = None


def control_blocks():
    """The bias, VBV reference, DAC, load, filter and wire loads of the control path, in one order
    for every deck, because a mismatch sample draws its devices in the order of the netlist."""
    tnodes = " ".join(f"t{i}" for i in range(LEVELS))
    return ["iref vdd iref 10u",
            "xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias",
            "xvbv vdd 0 vbv vbv_ref",
            f"xdac vdd 0 vbp vbpc {tnodes} dacout dump dac_array",
            "xload vdd 0 vbp vbpc dacout dump dac_load",
            "xfilter vdd 0 vbf dacout vctrl biquad",
            "xwires 0 vbp vbpc vbf vbt vbb vbg vref vbv dacout dump vctrl 0 0 gainslope_wires"]


def control_points(corner, points):
    """VCTRL and VBV at each (level, vdd) from operating points of the bias, VBV reference, DAC,
    load and filter."""
    lines = [level_sources(points[0][0]),
             "vsup vdd 0 {vdd}",
             *control_blocks(),
             # Plain Newton never converges here, and at ss_hot its first step can stop on a
             # singular matrix at an rppd's inner node, so every point starts with gmin stepping.
             ".options noopiter",
             ".control"]
    for index, (level, vdd) in enumerate(points):
        lines += [f"alterparam level={level}", f"alterparam vdd={vdd}", "reset", "op",
                  f"let vctrl{index} = v(vctrl)", f"print vctrl{index}",
                  f"let vbv{index} = v(vbv)", f"print vbv{index}",
                  f"let dacout{index} = v(dacout)", f"print dacout{index}",
                  f"let integrator{index} = v(xfilter.v1)", f"print integrator{index}"]
    lines += [".endc"]
    text = run_deck(corner, "control", "\n".join(lines), operating_point=True)
    kinds = ("vctrl", "vbv", "dacout", "integrator")
    values = read_values(text, [f"{kind}{i}" for i in range(len(points)) for kind in kinds])
    return [Point(level, vdd, *(values[f"{kind}{i}"] for kind in kinds))
            for i, (level, vdd) in enumerate(points)]


@dataclass
class Tone:
    frequency: float
    amplitude: float
    settle: float
    swing: float
    gate_error: float
    gate_offset: float
    control_error: float


# Trapezoidal steps of 10 ps read about 2 MHz below gear at 1 ps, as gear at 5 ps does, in half
# the time of the latter. KLU gives the same frequency as SPARSE within 0.2 kHz; .noise decks keep
# SPARSE, which KLU breaks.
CORE_STOPS_NS = (35, 60, 100)
WINDOW_NS = 20
STEP_PS = 10
CORE_RUNS = 6
# A core transient takes seconds, or about a minute on a loaded machine; one that runs past
# CORE_MINUTES fails its bench.
CORE_MINUTES = 5

# The varactor gates sit behind 28 pF and 200 kOhm, a pole near 25 kHz, so in a short run they
# keep the charge that the operating point gave them and follow the tank's common mode down as
# the oscillation grows. In silicon they settle back on VBV. Each run therefore starts its gates
# at VBV plus an offset, and a run whose gates' mean over the window misses VBV is repeated with
# the offset corrected by a secant step. One mV on the gates moves f by about 0.12 MHz, a seventh
# of a DAC level, so runs that are compared aim at GATE_TARGET; none is reported past
# GATE_TOLERANCE.
GATE_TARGET = 0.3e-3
GATE_TOLERANCE = 3e-3
GATE_OFFSET_GUESS = 0.1
_gate_state = {"offset": GATE_OFFSET_GUESS, "slope": 1.0}


def gate_state():
    """A fresh starting guess for a sequence of core transients that runs beside others."""
    return {"offset": GATE_OFFSET_GUESS, "slope": 1.0}


def coarse_sources(coarse, vdd):
    return "\n".join(f"vc{bit} c{bit}_src 0 {vdd * ((coarse >> bit) & 1)}\nrc{bit} c{bit}_src c{bit} 1k"
                     for bit in range(4))


# VBV in core transients: the reference's own output at the point's operating point (its corner,
# supply and mismatch sample), from a source. Behind its 538 kOhm and 43 pF filter VBV does not move
# within a run of 100 ns, and the reference's 160 HBTs made each core transient about five times
# slower (22 s against 4 s for one run at ss_hot) and failed the KLU operating point about once in
# eight runs there. The whole testbench, psrr and vbv_ref's own bench keep the reference itself.


def control_source(voltage):
    """VCTRL from a source at `voltage`, a number or an expression."""
    return f"vctrlsrc vset 0 {voltage}\nrctrl vset vctrl {CONTROL_SOURCE_OHM}"


def core_circuit(point, coarse, control=None, tail="vbt", vbv=None, filter_load=True):
    """Bias, core, coil and buffer with its loads, VBV at the reference's operating point, VCTRL
    from control_source unless other lines drive it. `tail` is the net on the tail's gate (vdd
    turns the tail off), and `vbv` may replace VBV's value with an expression. The biquad's
    output capacitor loads VCTRL unless `filter_load` is False, for control lines that carry
    the biquad itself."""
    bits = " ".join(f"c{bit}" for bit in range(4))
    if control is None:
        control = control_source(point.vctrl)
    if vbv is None:
        vbv = point.vbv
    # Keep the load last. Its cap_cmim draws a mismatch value, and the draws follow netlist
    # order, so anywhere earlier it would give the core's devices other draws than in the decks
    # without it.
    load = "\nxfilterload vctrl 0 biquad_output_load" if filter_load else ""
    return f"""{coarse_sources(coarse, point.vdd)}
vsup vdd 0 {point.vdd}
iref 0 iref 10u
{control}
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias
vvbvsrc vbv 0 {vbv}
xcore vdd 0 {tail} vbv vctrl vref {bits} tp tn ct dco_core
xcoil tp tn ct coil
xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf
xwires 0 vbp vbpc vbf vbt vbb vbg vref vbv 0 0 vctrl outp outn gainslope_wires
cloadp outp 0 50f
cloadn outn 0 50f{load}"""


# The gate resistors' value in dco_core. The presets below push offset / GATE_OHM through each.
GATE_OHM = 200e3


def gate_presets(point, offset, top=""):
    """Presets of the varactor gates at VBV plus offset: at the operating point a current source
    drives offset / GATE_OHM into each gate and the same total out of VBV, so that VBV keeps its own
    level, and all three stop within 10 ps of the start. .ic on the gates and on VBV together did the
    same but slowed the extracted core's transients some twenty times."""
    current = offset / GATE_OHM
    return (f"ipreset_p 0 {top}xcore.gp pwl(0 {current:.6e} 10p 0)\n"
            f"ipreset_n 0 {top}xcore.gn pwl(0 {current:.6e} 10p 0)\n"
            f"ipreset_v {top}vbv 0 pwl(0 {2 * current:.6e} 10p 0)")


def core_transient_once(corner, name, point, coarse, stop_ns, offset, window_ns=WINDOW_NS):
    """Frequency, amplitudes and gate bias of the core with bias, coil and buffer at a given VCTRL
    and supply. A 2.3 pC differential kick puts about 0.3 V on the tank at once, near the settled
    amplitude, so the envelope settles within the first 15 ns."""
    wave = corner.folder / f"{name}.txt"
    body = f"""{core_circuit(point, coarse)}
ikick tp tn pwl(0 0 0.1n 0 0.2n 23m 0.3n 0)
rkick tp tn 100k
{gate_presets(point, offset)}
.options method=trap{KLU}
.control
save tp tn outp outn xcore.gp xcore.gn vbv vctrl
tran {STEP_PS}p {stop_ns}n {stop_ns - window_ns}n {STEP_PS}p
let diff = v(tp) - v(tn)
let out = v(outp) - v(outn)
wrdata {wave} diff out v(xcore.gp) v(xcore.gn) v(vbv) v(vctrl)
.endc"""
    run_deck(corner, name, body, minutes=CORE_MINUTES)
    time, diff, out, gate_p, gate_n, vbv, vctrl = read_waves(wave, 6)
    change, amplitude = envelope_change(time, diff)
    _, swings = cycle_amplitudes(time, out)
    # whole cycles only, because each gate carries most of the tank's swing
    crossings = rising_crossings(time, diff)
    first, last = crossings[0], crossings[-1]
    reference = time_mean(time, vbv, first, last)
    errors = [time_mean(time, gate, first, last) - reference for gate in (gate_p, gate_n)]
    return Tone(frequency(time, diff, time[0], time[-1]), amplitude, change, swings[-1],
                max(errors, key=abs), offset, time_mean(time, vctrl, first, last) - point.vctrl)


def core_transient(corner, name, point, coarse, state=None, target=GATE_TARGET):
    """A core transient measured once its envelope moves less than 0.2% over 10 ns and its gates'
    mean lies within `target` of VBV. A run that misses either is repeated, longer or with the
    gates' preset corrected, CORE_RUNS times at most; past that, a run within GATE_TOLERANCE
    still counts. `state` carries the gates' preset from one run to the next (by default the
    module's own), corrected by the last run's error even where that run was kept."""
    state = _gate_state if state is None else state
    stops = iter(CORE_STOPS_NS)
    stop_ns = next(stops)
    offset = state["offset"]
    previous = None
    for _ in range(CORE_RUNS):
        tone = core_transient_once(corner, name, point, coarse, stop_ns, offset)
        print(f"{name}: {stop_ns} ns, gates preset {offset * 1e3:+.2f} mV, their mean "
              f"{tone.gate_error * 1e3:+.2f} mV from VBV, VCTRL's mean {tone.control_error * 1e3:+.3f} mV "
              f"from its source, envelope {tone.settle * 100:.2f}% over 10 ns, "
              f"{tone.frequency / 1e9:.5f} GHz", file=sys.stderr)
        if previous is not None and previous.gate_offset != offset:
            slope = (tone.gate_error - previous.gate_error) / (offset - previous.gate_offset)
            if 0.2 < slope < 5:
                state["slope"] = slope
        previous = tone
        if abs(tone.gate_error) > target:
            offset -= tone.gate_error / state["slope"]
            continue
        state["offset"] = offset - tone.gate_error / state["slope"]
        if tone.settle <= 0.002:
            return tone
        stop_ns = next(stops, None)
        if stop_ns is None:
            break
    if tone.settle <= 0.002 and abs(tone.gate_error) <= GATE_TOLERANCE:
        return tone
    if abs(tone.gate_error) > GATE_TOLERANCE:
        raise BenchError(f"{name}: the gates' mean still missed VBV by {tone.gate_error * 1e3:.1f} mV")
    raise BenchError(f"{name}: envelope still moved {100 * tone.settle:.2f}% over 10 ns at "
                     f"{stop_ns or CORE_STOPS_NS[-1]} ns")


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


def nearest_coarse(corner, point, target=1.8e9, first=8, runs=8):
    """The coarse code whose frequency at this point lies nearest the target, by bracketing.
    Higher codes switch in more capacitance and run lower. The search's runs keep their gates
    within GATE_TOLERANCE only, because a code's frequency is compared with one 22 MHz away and
    3 mV on the gates moves it by about 0.4 MHz."""
    tones = {}

    def tone(code):
        if code not in tones:
            tones[code] = core_transient(corner, f"coarse{code}", point, code, target=GATE_TOLERANCE)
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
    try:
        measure(Corner.from_environment())
    except (BenchError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
