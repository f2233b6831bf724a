"""The datasheet's plots, each returned as PNG bytes so that nothing is written before every input has been read."""

import io

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
OTHER_COLOURS = ["tab:orange", "tab:brown", "tab:olive", "tab:cyan", "tab:gray", "tab:pink"]


def colour_of(corner, corners):
    if corner in COLOURS:
        return COLOURS[corner]
    others = [name for name in corners if name not in COLOURS]
    return OTHER_COLOURS[others.index(corner) % len(OTHER_COLOURS)]


def png(figure):
    # A 128-colour palette keeps each plot well under 100 kB, and no software stamp goes in, so the
    # same run gives the same bytes.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    packed = io.BytesIO()
    image.save(packed, format="PNG", optimize=True)
    return packed.getvalue()


def coverage(reach, levels, band_ghz):
    """reach: corner -> {code: frequencies in GHz at levels}."""
    corners = list(reach)
    columns = 2 if len(corners) > 1 else 1
    rows = (len(corners) + columns - 1) // columns
    figure, axes_grid = plt.subplots(rows, columns, figsize=(7.0, 2.6 * rows), sharex=True, sharey=True,
                                     squeeze=False)
    for index, corner in enumerate(corners):
        axes = axes_grid[index // columns][index % columns]
        axes.axhspan(*band_ghz, color="0.88", zorder=0)
        for code, frequencies in sorted(reach[corner].items()):
            axes.plot(levels, frequencies, color=colour_of(corner, corners), marker=".", linewidth=0.8)
            axes.annotate(str(code), (levels[-1], frequencies[-1]), xytext=(3, 0), textcoords="offset points",
                          fontsize=6, va="center")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
    for axes in axes_grid[-1]:
        axes.set_xlabel("DAC level")
    for row in axes_grid:
        row[0].set_ylabel("f (GHz)")
    for index in range(len(corners), rows * columns):
        axes_grid[index // columns][index % columns].set_visible(False)
    figure.tight_layout()
    return png(figure)


def fine_gain(values, low, high, whole=None):
    """values: corner -> Hz/LSB; whole: (corner, Hz/LSB) of the whole DCO, or None."""
    corners = list(values)
    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    positions = range(len(corners))
    axes.bar(positions, [values[corner] for corner in corners], width=0.55,
             color=[colour_of(corner, corners) for corner in corners], label="fine_gain (levels 31 to 33)")
    if whole is not None and whole[0] in values:
        axes.plot([corners.index(whole[0])], [whole[1]], "k*", markersize=10, label="whole DCO, modulator running")
    for bar in (low, high):
        if bar is not None:
            axes.axhline(bar, color="k", linestyle="--", linewidth=0.8)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("fine gain (Hz/LSB)")
    top = max([*values.values(), *(bar for bar in (low, high) if bar is not None)])
    axes.set_ylim(0, top * 1.3)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    figure.tight_layout()
    return png(figure)


def rejection(sweeps, limit_db, at_hz):
    """sweeps: corner -> (frequencies, to VCTRL in dB, to VBV in dB)."""
    corners = list(sweeps)
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner, (frequencies, control, gates) in sweeps.items():
        colour = colour_of(corner, corners)
        axes.semilogx(frequencies, control, color=colour, label=f"{corner}, VCTRL")
        axes.semilogx(frequencies, gates, color=colour, linestyle=":", linewidth=0.9, label=f"{corner}, VBV")
    if limit_db is not None:
        axes.plot([at_hz], [limit_db], "kv", label=f"limit at {at_hz / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection from VDD (dB)")
    low = min(min(control + gates) for _, control, gates in sweeps.values())
    axes.set_ylim(min(low, limit_db if limit_db is not None else low) - 15, None)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    figure.tight_layout()
    return png(figure)
