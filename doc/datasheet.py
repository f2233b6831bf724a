#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the folder that signoff run leaves (make datasheet)."""

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_datasheet as plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/gainslope_dco.toml"
PENDING = ROOT / "signoff/pending"
OUT = ROOT / "doc/datasheet.md"
LAYOUT = ROOT / "doc/dco_core_layout.png"
PHASE_NOISE = ROOT / "doc/phase_noise.png"

BAND_GHZ = (1.75, 1.85)
LEVELS = (1, 32, 62)
COARSE_CODES = range(16)
LEVEL_LSB = 4096
REJECTION_AT_HZ = 1e6
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CODE_LINE = re.compile(r"code (\d+): (\S+), (\S+), (\S+) GHz")
FIGURE_LINE = re.compile(r"^(\S+) = (\S+)\s*$", re.M)
MODE_FIGURES = {"on": ("pn_1mhz_dbc", "spur_dbc"), "off": ("pn_1mhz_dwa_off_dbc", "spur_dwa_off_dbc")}
SAMPLE = re.compile(r"(\S+) sample (\d+)")


class InputError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a finite number")
    return value


def read_toml(path):
    try:
        return tomllib.loads(need(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


# configuration and its included limits

def load_config(path):
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(read_toml(ROOT / include), "specification") for include in includes] + [(config, "project")]
    corners, rows = [], []
    for part, origin in parts:
        corners += part.get("corner", [])
        for entry in part.get("spec", []):
            for key in ("name", "figure", "about"):
                if not isinstance(entry.get(key), str) or not entry[key]:
                    raise InputError(f"{path}: a [[spec]] row has no {key}")
            rows.append({**entry, "origin": origin})
    if not corners:
        raise InputError(f"{path}: no [[corner]] in it or in what it includes")
    for corner in corners:
        if not isinstance(corner.get("name"), str) or "vdd" not in corner or "temp" not in corner:
            raise InputError(f"{path}: a [[corner]] lacks its name, vdd or temp")
    return {"name": config.get("name", path.stem), "corners": corners, "rows": rows}


# signoff's values and table

def load_values(path, config):
    corner_names = [corner["name"] for corner in config["corners"]]
    row_names = {row["name"] for row in config["rows"]}
    values = {}
    with open(need(path), newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{where}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
        row, place, text = fields[:3]
        if row not in row_names:
            raise InputError(f"{where}: row {row!r} is not in the configuration")
        sample = SAMPLE.fullmatch(place)
        if place not in corner_names and not (sample and sample.group(1) in corner_names):
            raise InputError(f"{where}: {place!r} is neither a corner nor a corner's sample")
        values.setdefault(row, {})[place] = number(text, where)
    return values


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def load_table(path):
    lines = [line for line in need(path).read_text().splitlines() if line.strip()]
    if not lines or table_cells(lines[0]) != TABLE_HEADER:
        raise InputError(f"{path}: the first line is not signoff's header {' | '.join(TABLE_HEADER)}")
    entries = {}
    for line_number, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise InputError(f"{path}:{line_number}: cannot read {line!r}")
        entries[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return entries


def status_of(entry, path):
    # signoff says "on the schematic" of every row here, also where a bench carries the extracted core
    status = entry["Status"].replace(" on the schematic", "")
    if not re.fullmatch(r"(met|missed|measured|not measured)( \(stretch\))?", status):
        raise InputError(f"{path}: cannot read the status {entry['Status']!r}")
    return status


# which netlists made a figure

def drawn_cells(run):
    folder = run / "netlists"
    if not folder.is_dir():
        raise InputError(f"{folder} is missing")
    return sorted(path.name.removesuffix(".spice") for path in folder.glob("*.spice")
                  if not path.name.endswith(".schematic.spice"))


def carries_drawn(run, bench, drawn):
    decks = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        raise InputError(f"{run / 'spec' / bench} holds no run with its cells.spice")
    return any(re.search(rf"^\.subckt\s+{re.escape(cell)}\s", deck.read_text(), re.M | re.I)
               for deck in decks for cell in drawn)


def source_of(row, run, drawn, measured):
    """Model, schematic or extracted core, from the last clause of the row's about."""
    clause = row["about"].rpartition(";")[2].strip().lower()
    bench = row["figure"].partition(".")[0]
    extracted = measured and drawn and carries_drawn(run, bench, drawn)
    if "model" in clause:
        return "model against transistors" if "transistor" in clause else "model"
    if "extracted" in clause:
        return "extracted core"
    if "schematic" in clause:
        label = "schematic" + ", estimate from .noise" * ("estimate" in clause)
        return label + ", extracted core in the bench" * extracted
    if "transistor" in clause:
        if not measured:
            return "transistors" + " and logic" * ("logic" in clause)
        return ("extracted core" if extracted else "schematic") + " and logic" * ("logic" in clause)
    if "logic" in clause:
        return "logic"
    raise InputError(f"row {row['name']}: the last clause of its about ({clause!r}) names no model, "
                     "schematic, extracted core, transistors or logic")


# bench outputs for the plots

def load_coverage(run, corners):
    reach = {}
    for corner in corners:
        path = need(run / "spec/coverage" / corner / "command.log")
        codes = {}
        for line_number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.startswith("code "):
                continue
            match = CODE_LINE.fullmatch(line.strip())
            where = f"{path}:{line_number}"
            if not match:
                raise InputError(f"{where}: cannot read {line!r}")
            code = int(match.group(1))
            if code in codes:
                raise InputError(f"{where}: code {code} is there twice")
            codes[code] = [number(text, where) for text in match.groups()[1:]]
        if sorted(codes) != list(COARSE_CODES):
            raise InputError(f"{path}: expected a line for each code from 0 to 15, found {sorted(codes)}")
        reach[corner] = codes
    return reach


def printed_figures(path):
    """The 'name = number' lines of a bench's log, each name once."""
    figures = {}
    for match in FIGURE_LINE.finditer(need(path).read_text()):
        name = match.group(1)
        if name in figures:
            raise InputError(f"{path}: {name} is printed twice")
        figures[name] = number(match.group(2), f"{path}: {name}")
    return figures


def load_modes(run, results, modes_run=None):
    """Phase-noise density and largest spur in each DWA setting, worst over the model's corners and
    samples, and the supply current at tt: the default mode's from this run, DWA off's from a
    separate run of make modes, where one is given."""
    modes = {mode: {"pn": None, "spur": None, "idd": None} for mode in MODE_FIGURES}
    if results.get("phase_noise", {}).get("values"):
        logs = sorted((run / "spec/model").glob("*/command.log"))
        if not logs:
            raise InputError(f"{run / 'spec/model'} holds no model log")
        for mode, names in MODE_FIGURES.items():
            for key, name in zip(("pn", "spur"), names):
                values = []
                for log in logs:
                    figures = printed_figures(log)
                    if name not in figures:
                        raise InputError(f"{log}: {name} is missing")
                    values.append(figures[name])
                modes[mode][key] = max(values)
    supply = results.get("supply_current", {}).get("values", {})
    modes["on"]["idd"] = next((value for place, value in supply.items() if place == "tt"), None)
    if modes_run is not None:
        logs = sorted((modes_run / "spec/whole").glob("tt*/command.log"))
        if len(logs) != 1:
            raise InputError(f"{modes_run / 'spec/whole'} holds {len(logs)} logs of the whole testbench "
                             "at tt, not one")
        figures = printed_figures(logs[0])
        if figures.get("dwa") != 0:
            raise InputError(f"{logs[0]}: not a run with DWA off")
        if "idd_ma" not in figures:
            raise InputError(f"{logs[0]}: idd_ma is missing")
        modes["off"]["idd"] = figures["idd_ma"]
    return modes


def modes_table(modes):
    def shown(value, digits):
        return "not measured in this run" if value is None else f"{value:.{digits}f}"

    names = {"on": "DWA on (default)", "off": "DWA off (thermometer code)"}
    lines = ["| Mode | Phase noise at 1 MHz (dBc/Hz) | Largest spur, 100 kHz to 10 MHz (dBc) | "
             "Supply current at tt (mA) |", "|---|---|---|---|"]
    for mode in ("on", "off"):
        lines.append(f"| {names[mode]} | {shown(modes[mode]['pn'], 1)} | {shown(modes[mode]['spur'], 1)} | "
                     f"{shown(modes[mode]['idd'], 2)} |")
    return "\n".join(lines)


def load_sweep(path):
    frequencies, control, gates = [], [], []
    for line_number, line in enumerate(need(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        fields = [number(text, where) for text in line.split()]
        if len(fields) != 4 or fields[0] != fields[2]:
            raise InputError(f"{where}: expected frequency, rejection to VCTRL, frequency, rejection to VBV")
        frequencies.append(fields[0])
        control.append(fields[1])
        gates.append(fields[3])
    if len(frequencies) < 2 or frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise InputError(f"{path}: expected a rising sweep of two or more positive frequencies")
    return frequencies, control, gates


def load_rejection(run, corners, printed):
    sweeps = {}
    for corner in corners:
        path = run / "spec/psrr" / corner / "psrr_sweep.txt"
        sweep = load_sweep(path)
        frequencies, control = sweep[0], sweep[1]
        nearest = min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / REJECTION_AT_HZ)))
        if abs(frequencies[nearest] / REJECTION_AT_HZ - 1) > 1e-3:
            raise InputError(f"{path}: the sweep has no point at {REJECTION_AT_HZ:g} Hz")
        # A sweep left by another run would disagree with the printed figure.
        if corner in printed and abs(control[nearest] - printed[corner]) > 0.01:
            raise InputError(f"{path}: {control[nearest]:.4f} dB at 1 MHz, but values.csv holds "
                             f"{printed[corner]:.4f} dB, so the sweep is not from this run")
        sweeps[corner] = sweep
    return sweeps


def load_pending(path):
    items = []
    for line_number, line in enumerate(need(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise InputError(f"{path}:{line_number}: {text!r} has a key but no reason")
        items.append((parts[0], parts[1]))
    return items


def is_pending(config, row, items):
    for key, _ in items:
        parts = key.split(":")
        if (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config["name"], parts[0])
                and fnmatch.fnmatchcase(row["name"], parts[2])):
            return True
    return False


# text

def show(value):
    return f"{value:.4g}"


def limit_of(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none"


def cell(text):
    return text.replace("|", "\\|")


def rows_table(rows, corners, results, typical):
    header = ["Row", "Limit", *corners, f"Mismatch samples at {typical}", "From", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in rows:
        result = results[row["name"]]
        found = result["values"]
        samples = {place: value for place, value in found.items() if SAMPLE.fullmatch(place)}
        sampled = {SAMPLE.fullmatch(place).group(1) for place in samples}
        figures = []
        for corner in corners:
            if corner in found:
                figures.append(show(found[corner]))
            elif corner in sampled:
                figures.append("samples")
            else:
                figures.append("n/a" if found else "")
        if not samples:
            spread = ""
        elif result["worst_at"] in samples:
            index = SAMPLE.fullmatch(result["worst_at"]).group(2)
            spread = f"{show(samples[result['worst_at']])} (worst, sample {index} of {len(samples)})"
        else:
            spread = f"{show(min(samples.values()))} to {show(max(samples.values()))} ({len(samples)} samples)"
        status = result["status"] + ", pending" * result["pending"]
        lines.append("| " + " | ".join([row["name"], limit_of(row), *figures, spread, result["source"], status]) + " |")
    return "\n".join(lines)


def definitions_table(rows):
    lines = ["| Row | What it measures |", "|---|---|"]
    for row in rows:
        head, _, _ = row["about"].rpartition(";")
        text = (head or row["about"]).strip()
        if row.get("corners"):
            reason = f" ({row['reason']})" if row.get("reason") else ""
            text += f". Held at {' and '.join(row['corners'])} alone{reason}"
        lines.append(f"| {row['name']} | {cell(text)}. |")
    return "\n".join(lines)


def corners_table(corners):
    lines = ["| Corner | Transistors | Supply | Temperature | Resistors, capacitors, HBTs |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(corner.get(part, "typical") for part in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner.get('process', 'tt')} | {corner['vdd']:g} V | "
                     f"{corner['temp']:g} C | {passives} |")
    return "\n".join(lines)


PINS = """| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | {vdd_low:g} to {vdd_high:g} V, {vdd_typical:g} V typical | analog supply, shared with the link's logic |
| VSS | supply | 0 V | reference of every control and bias node |
| IREF | input | 10 uA into the pin | bench current from which dco_bias derives every bias line |
| WORD[17:0] | input | 0 to 262143 | frequency word, taken on the clock. WORD[17:12] is the DAC level, usable from 1 to 62 |
| COARSE[3:0] | input, static | 0 to 15 | coarse bank setting, code 0 at the top of the range. Adjacent settings overlap |
| DWA | input, static | 0 or 1 | 1 (the default) selects the DAC units by data-weighted averaging, 0 by the thermometer code. It passes a two-flop synchronizer, so it may change at any time |
| CLK | input | 450 MHz | modulator clock (clk of dco_ctrl) |
| RST_N | input | active low | synchronous reset (rst_n of dco_ctrl). While it is low, the MASH state and the DWA pointer are 0 and T carries the thermometer code of WORD[17:12] |
| OUTP, OUTN | output | at least {swing:g} mV differential peak | CML outputs, each loaded by 50 fF |

The digital inputs swing from VSS to VDD. The coil (1 nH, Q of 12 at 1.8 GHz) sits between the
core's pins TP and TN with its centre tap on CT, outside the drawn core."""


def porting_notes(reach, config, config_range):
    corners = list(reach)
    typical = typical_corner(config)
    low = min(frequencies[0] for frequencies in reach[typical].values())
    high = max(frequencies[-1] for frequencies in reach[typical].values())
    spans = [frequencies[-1] - frequencies[0] for frequencies in reach[typical].values()]
    middle = LEVELS.index(32)
    nearest = {corner: min(reach[corner], key=lambda code: abs(reach[corner][code][middle] - 1.8))
               for corner in corners}
    nearest_text = [f"{code} at {corner}" for corner, code in nearest.items()]
    nearest_text = " and ".join([", ".join(nearest_text[:-1]), nearest_text[-1]] if len(nearest_text) > 1 else nearest_text)
    fine_low = 150 * LEVEL_LSB * (LEVELS[-1] - LEVELS[0]) / 1e6
    fine_high = 300 * LEVEL_LSB * (LEVELS[-1] - LEVELS[0]) / 1e6
    resistance = [quality * 2 * math.pi * 1.8e9 * 1e-9 for quality in (50, 12)]
    return f"""gainslope-dco ports the 0.18 um DCO of "A High Dynamic Range Digitally-Controlled Oscillator
(DCO) for All-Digital PLL Systems" (S. Jafarzade and A. Jannesari, Tarbiat Modares University,
2015) to IHP SG13G2. We keep its 18-bit word, its modulator clock of 450 MHz with an OSR of 128
and the gm-C filter after the modulator (section 2.1), and a 1 nH tank with MOS varactors near
1.8 GHz (section 2.2). Three things changed.

### Supply of 1.2 V

The paper does not state its supply. Here the core, the varactors, the DAC and the logic use the
kit's thin-oxide devices, which the kit provides for 1.2 V logic, and the DCO shares its supply
({config_range}) with the link's logic. In the paper the delta-sigma DAC's output is a two-level
pulse (abstract), a logic level, and on a supply shared with logic that level carries the logic's
noise straight into the varactor. We replace it with a 64-unit current-steering DAC into
an rppd load to VSS, dithered by a second-order 1-1 MASH with NTF (1-z^-1)^2 in place of the
paper's fourth-order MASH (section 2.1). Every node from the DAC load to the varactor, and every
bias of a tank capacitance, is referenced to VSS, so VDD reaches the control node only through
the output conductance of cascoded sources. At 1.14 V the varactor's gate cannot sit 0.73 V above
VCTRL by DC coupling, so the gates are AC-coupled through cap_cmim and biased from VBV, a
regulated level near 0.93 V from the kit's HBTs.

### Coil Q of 12

The paper's tank uses a 1 nH inductor with a quality factor of 50 (section 2.2). The kit has no
inductor model, and the specification models the coil as a lumped 1 nH with Q of 12 at 1.8 GHz.
The tank's parallel loss resistance, Q times omega L, falls from about {resistance[0]:.0f} to
{resistance[1]:.0f} Ohm, so the same swing costs about four times the current. The NMOS pair's
tail runs near 5.5 mA, sized for gm Rp / 2 of 2 or more at ss_hot at the highest-capacitance code,
and the startup row holds its start-up time at every corner. The lower Q also raises the tank's part of the phase noise, which the
model's Leeson estimate takes from an AC run of the tank.

### Wider coarse bank

The paper tunes 1700 to 1900 MHz with the varactor alone, from 5.5 to 8.5 pF (section 2.2), and
describes no coarse bank of its own. Here the fine gain must stay within 150 to 300 Hz/LSB, so
the {LEVELS[-1] - LEVELS[0]} level steps of upper codes {LEVELS[0]} to {LEVELS[-1]} span only
{fine_low:.1f} to {fine_high:.1f} MHz, less than the 100 MHz band, and the corners shift the whole
curve. A 4-bit binary cap_cmim bank, with adjacent settings overlapping, covers the band at every
corner. In this run its 16 codes reach {low:.3f} to {high:.3f} GHz at {typical}, each code's
levels span {min(spans) * 1e3:.0f} to {max(spans) * 1e3:.0f} MHz there, and the code nearest
1.8 GHz at level 32 is {nearest_text}."""


def find_row(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise InputError(f"the configuration has no row {name}, which the datasheet plots")


def typical_corner(config):
    names = [corner["name"] for corner in config["corners"]]
    typical = [corner["name"] for corner in config["corners"] if corner.get("process", "tt") == "tt"]
    return typical[0] if typical else names[0]


def reflow(text, width=100):
    blocks = []
    for block in text.split("\n\n"):
        if block.lstrip().startswith(("|", "#", "!", "```")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), width, break_on_hyphens=False))
    return "\n\n".join(blocks)


def render(context):
    config, run_text = context["config"], context["run_text"]
    corners = [corner["name"] for corner in config["corners"]]
    supplies = [corner["vdd"] for corner in config["corners"]]
    temperatures = [corner["temp"] for corner in config["corners"]]
    typical = typical_corner(config)
    typical_vdd = next(corner["vdd"] for corner in config["corners"] if corner["name"] == typical)
    config_range = f"{min(supplies):g} to {max(supplies):g} V"
    rows = config["rows"]
    specification = [row for row in rows if row["origin"] == "specification"]
    own = [row for row in rows if row["origin"] == "project"]
    results = context["results"]
    swing = find_row(config, "buffer_swing").get("min")
    out_folder = context["out"].parent

    def link(path):
        return os.path.relpath(path, out_folder).replace(os.sep, "/")

    pending_lines = "\n".join(f"| `{key}` | {cell(reason)} |" for key, reason in context["pending"])
    if pending_lines:
        pending = ("These rows and parts are open, as `signoff/pending` lists them. No release is cut while "
                   f"one stands.\n\n| Item | Reason |\n|---|---|\n{pending_lines}")
    else:
        pending = "Nothing is open. `signoff/pending` lists no row or part."
    if context["phase_noise"]:
        phase_noise = (f"![Phase noise]({link(PHASE_NOISE)})\n\nThe model's phase-noise spectrum, a Leeson "
                       "estimate of the tank plus the control node's noise, as `make model` writes it.")
    else:
        phase_noise = (f"No phase-noise spectrum is shown, because `{link(PHASE_NOISE)}` is missing. "
                       "`make model` writes it.")
    if context["layout"]:
        layout = (f"![Layout of dco_core]({link(LAYOUT)})\n\nOnly dco_core is drawn (353 by 350 um, Magic, "
                  "from the kit's device generators). The other blocks are simulated from their schematics "
                  "with estimated wire loads.")
    else:
        layout = f"No layout plot is shown, because `{link(LAYOUT)}` is missing."
    coverage_source = results["coverage"]["source"]
    fine_gain_limits = limit_of(find_row(config, "fine_gain"))
    whole = context["whole"]
    whole_text = f" The star is the whole DCO with the modulator running at {whole[0]} (function_typ)." if whole else ""

    return f"""# gainslope-dco datasheet

Generated by `doc/datasheet.py` (`make datasheet`) from the results of {run_text}. Do not edit
this file by hand, because `make datasheet` rewrites it.

## Design

gainslope-dco is a 1.8 GHz digitally controlled LC oscillator on IHP SG13G2 for the
clock-multiplier PLL of an optical-link transceiver. It runs from {config_range} ({typical_vdd:g} V
typical) and {min(temperatures):g} to {max(temperatures):g} C, and covers the band from
{BAND_GHZ[0]} to {BAND_GHZ[1]} GHz. An 18-bit frequency word sets it. The upper
6 bits select a level of a 64-unit current DAC, and a 1-1 MASH clocked at 450 MHz dithers that
level with the lower 12 bits, so one level is {LEVEL_LSB} LSB. A gm-C biquad filters the DAC
output onto the varactor control node (VCTRL) of an NMOS cross-coupled core with a 4-bit cap_cmim
coarse bank, and a CML buffer drives the outputs.

Its main figure is supply rejection. Every node from the DAC load to the varactor, and every bias
of a tank capacitance, is referenced to VSS. The varactors' gates are AC-coupled to the tank and
biased from VBV, a regulated level near 0.93 V, which holds the fine gain over the corners without
a trim.

## Performance

Every figure below comes from one run, {run_text}. A corner column gives the figure at that
corner, and "n/a" marks a corner that the row does not hold. The From column says whether a
figure comes from the model, the schematic or the extracted core. A row marked stretch is
printed and gates nothing.

{corners_table(config["corners"])}

The specification's rows:

{rows_table(specification, corners, results, typical)}

The project's own rows:

{rows_table(own, corners, results, typical)}

Each row measures the following.

{definitions_table(rows)}

## Modes

The DAC's units are selected in one of two ways, set by the static pin DWA. With data-weighted
averaging (the default) each clock takes the units that follow the last one used, so every unit
is used equally and each unit's static error is shaped away from the offsets a PLL passes. With
the thermometer code the units' errors fold the modulator's quantization into lines near the
offset. The phase noise is a density with the lines taken out, and the spurs are judged apart,
both from the model at every corner and mismatch sample of this run (worst shown).{context["modes_note"]}

{modes_table(context["modes"])}

## Open items

{pending}

## Curves

### Frequency against DAC level

![Frequency against DAC level]({link(context["out"].with_name("coverage.png"))})

Each line is one coarse code, labelled at its right end, at DAC levels {", ".join(map(str, LEVELS[:-1]))} and
{LEVELS[-1]} ({coverage_source}). The band from {BAND_GHZ[0]} to {BAND_GHZ[1]} GHz is shaded.

### Fine gain over the corners

![Fine gain over the corners]({link(context["out"].with_name("fine_gain.png"))})

Fine gain at the coarse setting nearest 1.8 GHz from DAC levels 31 to 33, against its limit of
{fine_gain_limits} (dashed).{whole_text}

### Supply rejection against frequency

![Supply rejection against frequency]({link(context["out"].with_name("psrr.png"))})

Rejection from VDD to VCTRL (solid) and to VBV (dotted) at level 32, from the psrr testbench's
AC sweep. The triangle marks the limit at 1 MHz.

### Phase noise

{phase_noise}

### Layout

{layout}

## Pins

{PINS.format(vdd_low=min(supplies), vdd_high=max(supplies), vdd_typical=typical_vdd, swing=swing)}

## Porting notes

{porting_notes(context["reach"], config, config_range)}
"""


def gather(run, config_path, pending_path, run_text, modes_run=None):
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["corners"]]
    values_path = run / "spec/values.csv"
    table_path = run / "spec/table.md"
    values = load_values(values_path, config)
    table = load_table(table_path)
    pending = load_pending(pending_path)
    drawn = drawn_cells(run)

    results = {}
    for row in config["rows"]:
        key = row["about"]
        if key not in table:
            shown = key if len(key) <= 60 else key[:57] + "..."
            raise InputError(f"{table_path}: row {row['name']} ({shown}) is missing")
        entry = table[key]
        status = status_of(entry, table_path)
        found = values.get(row["name"], {})
        if (status.startswith("not measured")) != (not found):
            raise InputError(f"{table_path}: row {row['name']} reads {entry['Status']!r}, but values.csv "
                             f"holds {len(found)} figures for it")
        results[row["name"]] = {"values": found, "status": status, "worst_at": entry["Where"],
                                "pending": is_pending(config, row, pending),
                                "source": source_of(row, run, drawn, bool(found))}

    fine_row, psrr_row, _, _ = [find_row(config, name) for name in ("fine_gain", "psrr", "coverage", "buffer_swing")]
    fine_gain = {corner: value for corner, value in results["fine_gain"]["values"].items() if corner in corners}
    if not fine_gain:
        raise InputError(f"{values_path}: no fine_gain figure at any corner")
    whole = results.get("function_typ", {}).get("values", {})
    whole = next(((place, value) for place, value in whole.items() if place in corners), None)
    reach = load_coverage(run, corners)
    sweeps = load_rejection(run, corners, results["psrr"]["values"])

    modes = load_modes(run, results, modes_run)
    if modes_run is None:
        modes_note = " The supply current with DWA off comes from `make modes`, which this run did not include."
    else:
        modes_note = f" The supply current with DWA off comes from the whole testbench in `{modes_run.name}`."
    return {
        "config": config, "run_text": run_text, "results": results, "pending": pending, "reach": reach, "whole": whole,
        "modes": modes, "modes_note": modes_note,
        "images": {
            "coverage.png": plots.coverage(reach, LEVELS, BAND_GHZ),
            "fine_gain.png": plots.fine_gain(fine_gain, fine_row.get("min"), fine_row.get("max"), whole),
            "psrr.png": plots.rejection(sweeps, psrr_row.get("min"), REJECTION_AT_HZ),
        },
    }


def write(path, data):
    temporary = path.with_name(path.name + ".part")
    temporary.write_bytes(data)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/gainslope_dco"),
                        help="the run folder that signoff run left")
    parser.add_argument("--run", dest="run_text", default="",
                        help='the run that made the folder, e.g. "clean-clone .ci/run of 628b48b, 2026-12-20"')
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--out", default=str(OUT), help="the datasheet; its plots are written beside it")
    parser.add_argument("--modes", default=None,
                        help="the folder of a make modes run, for the supply current with DWA off")
    args = parser.parse_args(argv)

    run_text = " ".join(args.run_text.split())
    if not run_text:
        raise SystemExit('datasheet: name the run that made the folder, as in make datasheet '
                         'RUN="clean-clone .ci/run of 628b48b, 2026-12-20". Nothing was written.')
    run = Path(args.run).absolute()
    out = Path(args.out).resolve()
    try:
        if not (run / "spec").is_dir():
            raise InputError(f"{run / 'spec'} is missing, so {run} is not a finished signoff run folder")
        modes_run = None if args.modes is None else Path(args.modes).absolute()
        if modes_run is not None and not modes_run.is_dir():
            raise InputError(f"{modes_run} is missing")
        context = gather(run, Path(args.config), Path(args.pending), run_text, modes_run)
        if not out.parent.is_dir():
            raise InputError(f"{out.parent} is missing")
    except InputError as error:
        raise SystemExit(f"datasheet: {error}. Nothing was written.") from None
    context.update(out=out, phase_noise=PHASE_NOISE.is_file(), layout=LAYOUT.is_file())
    text = reflow(render(context)).rstrip() + "\n"

    for name, data in context["images"].items():
        write(out.with_name(name), data)
    write(out, text.encode())
    sizes = ", ".join(f"{name} {len(data) / 1024:.0f} kB" for name, data in context["images"].items())
    print(f"datasheet: wrote {out} with {sizes}")


if __name__ == "__main__":
    main()
