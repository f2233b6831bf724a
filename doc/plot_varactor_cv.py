"""Plots the core varactor's C-V at the oscillating tank common mode into doc/varactor_cv.png.

Each cv_CORNER.txt holds VCTRL and the capacitance per side with the gate at the final tank
common mode and at the first cut's, whose C-V minimum is marked.
"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def load(folder, corner):
    data = np.loadtxt(Path(folder) / f"cv_{corner}.txt", comments="#")
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise SystemExit(f"{folder}/cv_{corner}.txt: expected columns vctrl, C at two gate levels")
    return data[:, 0], data[:, 1] * 1e12, data[:, 2] * 1e12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default="/tmp/work_osc/cv", help="folder of cv_CORNER.txt from the C-V runs")
    parser.add_argument("--out", default=str(Path(__file__).with_name("varactor_cv.png")))
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=120)
    axes.axvspan(0.1, 0.5, color="0.92", label="control range")
    for corner, colour in CORNERS.items():
        vctrl, final, first = load(args.data, corner)
        axes.plot(vctrl, final, color=colour, label=f"{corner}, with level shift")
        axes.plot(vctrl, first, color=colour, linestyle="--", linewidth=0.9,
                  label=f"{corner}, first cut")
        low = np.argmin(first)
        axes.plot(vctrl[low], first[low], marker="o", color=colour, markersize=3)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("C per side (pF)")
    axes.set_title("sg13_lv_pmos 1630/0.5 um, 1.8 GHz", fontsize=9)
    axes.legend(fontsize=6, loc="upper center", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
