#!/usr/bin/env python3
"""Net charge that a DAC unit's change delivers to OUT: the 64 units, load and filter switched in DWA's
pattern at constant levels, against the operating points of the same selections."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcobench as bench  # noqa: E402

UNITS = bench.LEVELS
PERIOD = 1 / 450e6
LEVELS = (16, 32)
TIMING_LEVEL = 32

# T's lines as the whole testbench drives them: the register's dac_bridge with 50 ps edges, each
# line through 1 kOhm
EDGE = 50e-12
LINE_OHM = 1e3

# The output settles within 4 clocks.
SETTLE_CLOCKS = 4
MAX_STEP = 10e-12
# The default charge tolerance of 10 fC lets the steps grow across the units' edges, which moved
# the share by 0.011% at level 32 against steps of 2.5 ps. At 0.01 fC it stays within 0.001%.
TRANSIENT_OPTIONS = ".options chgtol=1e-17"

# The two halves of the window must agree within this share, a tenth of the row's limit.
SETTLED_SHARE = 0.9e-4


# DWA's pattern

def rotated(level, pointer, units=UNITS):
    """The `level` units from `pointer` on, modulo the array."""
    if not 0 < level < units:
        raise bench.BenchError(f"level {level} changes no unit")
    chosen = np.zeros(units, dtype=bool)
    chosen[(pointer + np.arange(level)) % units] = True
    return chosen


def selection(level, clock, units=UNITS):
    """Units on at a clock, DWA from pointer 0 at a constant level."""
    return rotated(level, clock * level, units)


def pattern(level, clocks, units=UNITS):
    return np.array([selection(level, clock, units) for clock in range(clocks)])


def changes_per_clock(bits):
    """Units that change at every clock edge, which must be the same number at each."""
    counts = np.count_nonzero(bits[1:] != bits[:-1], axis=1)
    if counts.size == 0 or np.any(counts != counts[0]) or counts[0] == 0:
        raise bench.BenchError("the pattern does not change the same number of units every clock")
    return int(counts[0])


def starts(level, units=UNITS):
    """The pointers that DWA visits at a constant level from pointer 0, one whole cycle of them."""
    seen, pointer = [], 0
    while pointer not in seen:
        seen.append(pointer)
        pointer = (pointer + level) % units
    return seen


def measure_clocks(level, units=UNITS):
    """Two whole DWA cycles, 4 clocks or more for any level that changes a unit."""
    return 2 * len(starts(level, units))


def line_pwl(bits, high, period=PERIOD, edge=EDGE):
    """One line that holds bits[n] through clock n, each change an edge of `edge` centred on the
    clock's start."""
    points = [(0.0, high * bits[0])]
    for clock in range(1, len(bits)):
        if bits[clock] != bits[clock - 1]:
            centre = clock * period
            points += [(centre - edge / 2, high * bits[clock - 1]), (centre + edge / 2, high * bits[clock])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# arithmetic

def window_mean(time, wave, start, stop):
    """Exact time mean of a piecewise linear wave over [start, stop]."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise bench.BenchError("ragged or unordered waveform")
    if not np.all(np.isfinite(wave)):
        raise bench.BenchError("the waveform holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise bench.BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 4:
        raise bench.BenchError("too few points in an averaging window")
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return np.trapezoid(values, span) / (stop - start)


def net_share(switching, static, step, changes):
    """Charge per change that reaches OUT beyond the static level's, as a share of one unit's
    charge per clock: the output's offset in steps of one unit, over the units that change."""
    if changes <= 0:
        raise bench.BenchError("no units change")
    if not step > 0:
        raise bench.BenchError(f"the step of one unit is not positive: {step:.4g} V")
    return (switching - static) / step / changes


def worst(shares):
    """The share of largest magnitude, with its sign."""
    if not shares:
        raise bench.BenchError("no shares")
    return max(shares.values(), key=abs)


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def edge_timing(time, data, out_gate, dump_gate, start, stop, period=PERIOD):
    """Mean delay from the clock of each data edge in [start, stop) to the crossing of the two
    switch gates, for rises and falls of the data, and the gates' level there. On a rise the OUT
    gate falls."""
    time = np.asarray(time, dtype=float)
    out_gate = np.asarray(out_gate, dtype=float)
    swing = out_gate - np.asarray(dump_gate, dtype=float)
    data = np.asarray(data, dtype=float)
    middle = 0.5 * (data.max() + data.min())
    result = {}
    for name, rising in (("rise", True), ("fall", False)):
        clocks = np.round(crossings(time, data, middle, rising) / period) * period
        clocks = clocks[(clocks >= start) & (clocks < stop)]
        if clocks.size < 2:
            raise bench.BenchError(f"fewer than two data {name}s between {start:.4g} and {stop:.4g} s")
        cross = crossings(time, swing, 0.0, not rising)
        delays, levels = [], []
        for clock in clocks:
            near = cross[np.abs(cross - clock) < period / 2]
            if near.size != 1:
                raise bench.BenchError(f"{near.size} gate crossings at the data {name} of "
                                       f"{clock * 1e9:.3f} ns")
            delays.append(near[0] - clock)
            levels.append(np.interp(near[0], time, out_gate))
        result[name] = float(np.mean(delays))
        result[f"{name}_level"] = float(np.mean(levels))
    result["skew"] = result["rise"] - result["fall"]
    return result


# decks

def circuit(lines):
    """Bias, the 64 units, load, filter and wire loads, with the array alone on vdda."""
    tnodes = " ".join(f"t{i}" for i in range(UNITS))
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vdac vdda 0 {vdd}",
        "iref 0 iref 10u",
        "xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias",
        f"xdac vdda 0 vbp vbpc {tnodes} dacout dump dac_array",
        "xload vdd 0 vbp vbpc dacout dump dac_load",
        "xfilter vdd 0 vbf dacout vctrl biquad",
        "xwires 0 vbp vbpc vbf vbt vbb vbg vref 0 dacout dump vctrl 0 0 gainslope_wires",
        lines,
        # as in control_points: plain Newton stalls here, so each point starts with gmin stepping
        ".options noopiter"])


def static_control(points, vdd):
    """Control lines that set each (level, pointer) on the lines' sources and print the DAC output
    and the array's supply current. The sources are altered without a reset, which took less than
    half the time of parameters and a reset at each point."""
    lines = [".control"]
    for index, (level, pointer) in enumerate(points):
        chosen = rotated(level, pointer)
        lines += [f"alter vt{i} dc={vdd if on else 0:g}" for i, on in enumerate(chosen)]
        lines += ["op", f"let dacout{index} = v(dacout)", f"print dacout{index}",
                  f"let idd{index} = -i(vdac)", f"print idd{index}"]
    return lines + [".endc"]


def static_points(corner, levels=LEVELS):
    """DAC output and the array's supply current at each of DWA's selections of each level, and
    at the levels one above and one below from pointer 0."""
    points = [(level, start) for level in levels for start in starts(level)]
    points += [(level + side, 0) for level in levels for side in (-1, 1)]
    sources = "\n".join(f"vt{i} ts{i} 0 dc 0\nrt{i} ts{i} t{i} {LINE_OHM:g}" for i in range(UNITS))
    body = circuit(sources) + "\n" + "\n".join(static_control(points, corner.vdd))
    text = bench.run_deck(corner, "switching_op", body, operating_point=True)
    names = [f"{kind}{i}" for i in range(len(points)) for kind in ("dacout", "idd")]
    values = bench.read_values(text, names)
    return {point: (values[f"dacout{i}"], values[f"idd{i}"]) for i, point in enumerate(points)}


def switching_run(corner, level):
    """DAC output, the array's supply current, and unit 0's data line and switch gates over the
    run, and the units that change each clock."""
    clocks = SETTLE_CLOCKS + measure_clocks(level)
    # one clock more, because the window ends half way through the next edge
    bits = pattern(level, clocks + 1)
    lines = [f"* T as the whole testbench drives it, {EDGE * 1e12:.0f} ps edges through {LINE_OHM:g} Ohm, "
             f"DWA at level {level} from pointer 0"]
    for i in range(UNITS):
        lines += [f"vt{i} ts{i} 0 {line_pwl(bits[:, i], corner.vdd)}", f"rt{i} ts{i} t{i} {LINE_OHM:g}"]
    name = f"switching{level}"
    wave = corner.folder / f"{name}.txt"
    probes = "v(dacout) i(vdac) v(t0) v(xdac.xu0.dn) v(xdac.xu0.dp)"
    body = "\n".join([circuit("\n".join(lines)), TRANSIENT_OPTIONS, ".control", f"save {probes}",
                      f"tran 1p {clocks * PERIOD + EDGE:.6e} 0 {MAX_STEP:.3e}",
                      f"wrdata {wave} {probes}", ".endc"])
    bench.run_deck(corner, name, body, operating_point=True)
    waves = bench.read_waves(wave, 5)
    if waves[0][-1] < clocks * PERIOD:
        raise bench.BenchError(f"{name}: the run ended at {waves[0][-1] * 1e9:.2f} ns")
    return waves, changes_per_clock(bits)


def switching_share(corner, levels=LEVELS):
    """Signed net charge per change at each level as a fraction of one unit's charge per clock
    (positive: OUT receives more than at the static level), the worst of them, and at TIMING_LEVEL
    the array's supply current switching and static and the crossing of unit 0's switch gates.
    Decks and logs go into corner.folder as switching*."""
    static = static_points(corner, levels)
    result = {"shares": {}}
    for level in levels:
        start, stop = SETTLE_CLOCKS * PERIOD, (SETTLE_CLOCKS + measure_clocks(level)) * PERIOD
        middle = (start + stop) / 2
        (time, dacout, current, data, out_gate, dump_gate), changes = switching_run(corner, level)
        reference = np.mean([static[(level, pointer)][0] for pointer in starts(level)])
        step = (static[(level + 1, 0)][0] - static[(level - 1, 0)][0]) / 2
        share = net_share(window_mean(time, dacout, start, stop), reference, step, changes)
        halves = [net_share(window_mean(time, dacout, *span), reference, step, changes)
                  for span in ((start, middle), (middle, stop))]
        print(f"switching{level}: {changes} changes a clock, share {share * 100:+.4f}%, halves "
              f"{halves[0] * 100:+.4f}% and {halves[1] * 100:+.4f}%", file=sys.stderr)
        if abs(halves[1] - halves[0]) > SETTLED_SHARE:
            raise bench.BenchError(f"switching{level}: not settled, the window's halves differ by "
                                   f"{abs(halves[1] - halves[0]) * 100:.4f}%")
        result["shares"][level] = share
        if level == TIMING_LEVEL:
            result["idd_switching"] = -window_mean(time, current, start, stop)
            result["idd_static"] = static[(level, 0)][1]
            result["timing"] = edge_timing(time, data, out_gate, dump_gate, start, stop)
    result["worst"] = worst(result["shares"])
    return result


def measure(corner):
    result = switching_share(corner)
    bench.report("net_pct", abs(result["worst"]) * 100)
    for level, share in result["shares"].items():
        bench.report(f"net{level}_pct", share * 100)
    bench.report("idd_switching_ma", result["idd_switching"] * 1e3)
    bench.report("idd_static_ma", result["idd_static"] * 1e3)
    timing = result["timing"]
    bench.report("cross_rise_ps", timing["rise"] * 1e12)
    bench.report("cross_fall_ps", timing["fall"] * 1e12)
    bench.report("cross_skew_ps", timing["skew"] * 1e12)
    bench.report("cross_rise_v", timing["rise_level"])
    bench.report("cross_fall_v", timing["fall_level"])


if __name__ == "__main__":
    bench.main(measure)
