"""Plots the tank's capacitance and the gain at the control node against VGB into doc/varactor_cv.png,
from the kv_sweep.csv that the kv_sweep bench leaves at each corner (make cv)."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def load(folder, corner):
    path = Path(folder) / corner / "kv_sweep.csv"
    data = np.loadtxt(path, delimiter=",", comments="#")
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 4:
        raise SystemExit(f"{path}: expected columns vgb, f, kv, amplitude, cdiff")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder with one folder of kv_sweep.csv for each corner")
    parser.add_argument("--out", default=str(Path(__file__).with_name("varactor_cv.png")))
    args = parser.parse_args()

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=110)
    for axes in (left, right):
        axes.axvspan(0.70, 0.76, color="0.9", label="VGB at level 32")
    for corner, colour in CORNERS.items():
        data = load(args.runs, corner)
        left.plot(data[:, 0], data[:, 4] * 1e12, color=colour, marker=".", label=corner)
        right.plot(data[:, 0], data[:, 2] / 1e6, color=colour, marker=".", label=corner)
    left.set_xlabel("VGB = VBV - VCTRL (V)")
    left.set_ylabel("tank C, differential (pF)")
    left.set_title("small signal, 1.8 GHz", fontsize=9)
    right.set_xlabel("VGB = VBV - VCTRL (V)")
    right.set_ylabel("Kv at VCTRL (MHz/V)")
    right.set_title("core transients, code nearest 1.8 GHz", fontsize=9)
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
