"""Plots the model's phase-noise spectrum at one corner in the default mode (DWA on), with each
contribution and the DAC's lines left out, into doc/phase_noise.png (a generated file), from the
phase_noise.csv that the model bench leaves (make model)."""

import argparse
import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LIMIT_DBC = -108
OFFSET_HZ = 1e6


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run the model bench first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 10 or rows[0][:2] != ["offset_hz", "tank_dbc"]:
        raise SystemExit(f"{path}: expected a header offset_hz, tank_dbc, ... and a sweep")
    names = rows[0][1:]
    try:
        data = [[float(value) for value in row] for row in rows[1:]]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from error
    if any(len(row) != len(rows[0]) for row in data):
        raise SystemExit(f"{path}: ragged rows")
    offsets = [row[0] for row in data]
    columns = {name: [row[index + 1] for row in data] for index, name in enumerate(names)}
    return offsets, columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", help="phase_noise.csv from the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(Path(__file__).with_name("phase_noise.png")))
    args = parser.parse_args()

    offsets, columns = load(args.spectrum)
    total = [10 * math.log10(sum(10 ** (column[index] / 10) for column in columns.values()))
             for index in range(len(offsets))]

    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.semilogx(offsets, total, color="black", linewidth=2, label="total")
    for name, column in columns.items():
        label = name.removesuffix("_dbc").replace("_", " ")
        axes.semilogx(offsets, column, linewidth=1, label=label)
    axes.plot([OFFSET_HZ], [LIMIT_DBC], marker="v", color="tab:red", linestyle="none",
              label="limit at 1 MHz")
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Model at {args.corner}, COARSE 8, level 32, DWA on, lines apart", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
