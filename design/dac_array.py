#!/usr/bin/env python3
"""Writes design/dac_array.spice: 64 separate dac_unit instances on OUT and DUMP."""
from pathlib import Path

UNITS = 64


def netlist():
    lines = [
        "* dac_array: 64 dac_unit instances, written by design/dac_array.py",
        "* Separate instances, because copies made with m share one mismatch draw.",
        ".subckt dac_array VDD VSS VBP VBPC",
    ]
    for first in range(0, UNITS, 16):
        lines.append("+ " + " ".join(f"T{i}" for i in range(first, first + 16)))
    lines.append("+ OUT DUMP")
    lines += [f"xu{i} VDD VSS VBP VBPC T{i} OUT DUMP dac_unit" for i in range(UNITS)]
    lines.append(".ends dac_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("dac_array.spice").write_text(netlist())
