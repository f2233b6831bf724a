#!/usr/bin/env python3
"""Unknown bits of T in Icarus, from power-up through the documented reset and after it."""

import sys

import mash_bench as bench

# T is defined from the seventh edge after power-up, since the word takes six clocks from its
# input register to T ("dco_ctrl: MASH and thermometer control", Reset).
RESET_CLOCKS = bench.model.LATENCY + 1
AFTER_CLOCKS = 200

# dithers over the whole range -1..+2
WORD = 37 * 4096 + 1917


def power_up_sequence(reset_clocks, after_clocks, word=WORD):
    return [(0, word)] * reset_clocks + [(1, word)] * after_clocks


def unknown_bits(folder, binary, name, sequence, reset_clocks):
    """Unknown bits of T from the last reset clock on, and the mismatches there."""
    counts, _ = bench.replay(binary, folder, name, sequence, check_from=reset_clocks - 1)
    return counts


def main():
    folder = bench.run_folder()
    binary = bench.compile_testbench(folder)
    counts = unknown_bits(folder, binary, "power_up", power_up_sequence(RESET_CLOCKS, AFTER_CLOCKS),
                          RESET_CLOCKS)
    print(f"reset for {RESET_CLOCKS} clocks, {counts['checked_clocks']} clocks checked from its"
          f" last clock, {counts['mismatches']} mismatches against the model")
    print(f"unknown_bits = {counts['unknown_bits']}")
    print(f"checked_clocks = {counts['checked_clocks']}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"mash_reset: {error}", file=sys.stderr)
        sys.exit(1)
