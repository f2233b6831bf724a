#!/usr/bin/env python3
"""Merges the per-finger transistors of Magic's extraction of dco_core back into multi-finger
devices, keeping every extracted capacitor and resistor, for simulation.

Magic writes one sg13_lv device for each gate finger, about 2900 of them in the core, which makes
a core transient some 90 times slower than the schematic. Fingers with the same model, gate,
bulk, length, finger width and the same two diffusion nets are one device with ng fingers. Each
net's junction area and perimeter are the sums of what Magic gave the fingers on that net, so the
kit's model takes them as drawn instead of computing them from w and ng."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
MOS = re.compile(r"^x\S*\s", re.I)


class MergeError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MergeError(f"unparsed number: {text}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def parse_device(line):
    """(drain, gate, source, bulk, model, parameters) of an sg13_lv transistor line, or None."""
    fields = line.split()
    if len(fields) < 6 or not MOS.match(line) or not fields[5].startswith("sg13_lv_"):
        return None
    parameters = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"unparsed parameter '{item}' in: {line.strip()}")
        key, text = item.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line.strip()}")
    if parameters.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"m is not 1 in: {line.strip()}")
    return fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """The netlist's lines with each subcircuit's fingers merged, and the counts before and after."""
    output, groups, fingers = [], OrderedDict(), 0
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's netlist")
        device = parse_device(line)
        if device is not None:
            drain, gate, source, bulk, model, parameters = device
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, value(parameters["l"]), value(parameters["w"]), ends)
            group = groups.setdefault(key, {"fingers": 0, "area": dict.fromkeys(ends, 0.0),
                                            "perimeter": dict.fromkeys(ends, 0.0)})
            group["fingers"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] += value(parameters.get(area, "0"))
                group["perimeter"][net] += value(parameters.get(perimeter, "0"))
            fingers += 1
            continue
        if line.strip().lower().startswith(".ends"):
            output += [device_line(index, key, group) for index, (key, group) in enumerate(groups.items())]
            groups = OrderedDict()
        output.append(line if line.endswith("\n") else line + "\n")
    if groups:
        raise MergeError("transistors outside a subcircuit")
    merged = sum(1 for line in output if parse_device(line) is not None)
    return output, fingers, merged


def device_line(index, key, group):
    model, gate, bulk, length, width, (first, second) = key
    count = group["fingers"]
    return (f"Xmerged{index} {first} {gate} {second} {bulk} {model} w={width * count * 1e6:.6g}u "
            f"l={length * 1e6:.6g}u ng={count} ad={group['area'][first]:.6g} "
            f"pd={group['perimeter'][first]:.6g} as={group['area'][second]:.6g} "
            f"ps={group['perimeter'][second]:.6g} pre_layout=0\n")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        output, fingers, merged = merge(source.read_text().splitlines(keepends=True))
    except (OSError, MergeError) as error:
        raise SystemExit(f"merge_fingers: {error}")
    if fingers == 0:
        raise SystemExit(f"merge_fingers: no sg13_lv transistor in {source}")
    target.write_text("* merged by layout/merge_fingers.py from " + source.name + "\n" + "".join(output))
    print(f"merge_fingers: {fingers} fingers into {merged} devices")


if __name__ == "__main__":
    main()
