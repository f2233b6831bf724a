#!/usr/bin/env python3
"""Gain at the control node against VGB at the coarse code nearest 1.8 GHz, from pairs of core
transients 10 mV apart, and the tank's small-signal capacitance against VGB. Writes
kv_sweep.csv for doc/plot_varactor_cv.py."""
import numpy as np

import dcobench as bench

VGB = (0.55, 0.60, 0.65, 0.70, 0.73, 0.76, 0.80, 0.85)
PAIR = 0.005
CENTRE = 0.73
OMEGA = 2 * np.pi * 1.8e9
# the coil model's halves, as in design/coil.spice
COIL_HALF_H = 0.5e-9
COIL_OHM = 0.4712


def small_signal(corner, point, coarse):
    """Differential capacitance of the core at 1.8 GHz at each VGB: the admittance between TP and
    TN less the coil's own."""
    circuit = bench.core_circuit(point, coarse, control=bench.control_source("{vset}"))
    # the source drives 1 mA out of TP and into TN
    lines = [circuit, ".param vset=0.2", "iac tp tn dc 0 ac 1m", ".control"]
    for index, vgb in enumerate(VGB):
        lines += [f"alterparam vset={point.vbv - vgb:.6f}", "reset", "ac lin 1 1.8g 1.8g",
                  "let admittance = imag(-1m / (v(tp) - v(tn)))",
                  f"echo key: y{index} $&admittance"]
    lines.append(".endc")
    text = bench.run_deck(corner, "tank_cv", "\n".join(lines))
    values = bench.read_values(text, [f"y{i}" for i in range(len(VGB))])
    coil = 1 / (2 * (COIL_OHM + 1j * OMEGA * COIL_HALF_H))
    return [(values[f"y{i}"] - coil.imag) / OMEGA for i in range(len(VGB))]


def measure(corner):
    point, = bench.control_points(corner, [(32, corner.vdd)])
    centre = bench.Point(32, corner.vdd, point.vbv - CENTRE, point.vbv)
    code, _, _ = bench.nearest_coarse(corner, centre)
    rows = []
    for vgb in VGB:
        tones = [bench.core_transient(corner, f"vgb{vgb:.2f}_{side}",
                                      bench.Point(32, corner.vdd, point.vbv - vgb + side * PAIR, point.vbv),
                                      code) for side in (-1, 1)]
        kv = (tones[1].frequency - tones[0].frequency) / (2 * PAIR)
        rows.append((vgb, 0.5 * (tones[0].frequency + tones[1].frequency), kv, tones[0].amplitude))
        bench.report(f"kv_{round(vgb * 100)}_mhz_v", kv / 1e6)
    capacitances = small_signal(corner, point, code)
    with open(corner.folder / "kv_sweep.csv", "w") as table:
        table.write("# vgb_v,f_hz,kv_hz_v,amplitude_v,cdiff_f\n")
        for (vgb, frequency, kv, amplitude), capacitance in zip(rows, capacitances):
            table.write(f"{vgb:.3f},{frequency:.6e},{kv:.6e},{amplitude:.5f},{capacitance:.6e}\n")
    bench.report("coarse_code", code)
    bench.report("vbv_mv", point.vbv * 1e3)


if __name__ == "__main__":
    bench.main(measure)
