#!/usr/bin/env python3
"""Unknown bits of T in Icarus from power-up through the documented reset, and T in reset."""

import sys

import mash_bench as bench

model = bench.model

# T is defined from the seventh edge after power-up, since the word takes six clocks from its
# input register to T ("dco_ctrl: MASH and unit selection", Reset).
RESET_CLOCKS = model.LATENCY + 1
AFTER_CLOCKS = 200

# A second reset while DWA runs, long enough for the selection that enters at its first edge
# to reach T on its last.
PULSE_CLOCKS = 2

# dithers over the whole range -1..+2
WORD = 37 * 4096 + 1917


def power_up_sequence(reset_clocks, after_clocks, word=WORD, dwa=1):
    return [(0, word, dwa)] * reset_clocks + [(1, word, dwa)] * after_clocks


def pulse_sequence(word=WORD):
    # DWA on from power-up, the pointer well away from 0 when the pulse comes
    sequence = power_up_sequence(RESET_CLOCKS, AFTER_CLOCKS, word)
    sequence += [(0, word, 1)] * PULSE_CLOCKS
    return sequence + [(1, word, 1)] * AFTER_CLOCKS


def unknown_bits(folder, binary, name, sequence, reset_clocks):
    """Unknown bits of T from the last reset clock on, and the mismatches there."""
    counts, _ = bench.replay(binary, folder, name, sequence, check_from=reset_clocks - 1)
    return counts


def last_reset_clocks(sequence):
    return [index for index, (rst_n, _, _) in enumerate(sequence)
            if not rst_n and (index + 1 == len(sequence) or sequence[index + 1][0])]


def reset_code_errors(folder, binary, name, sequence):
    """Last reset clocks on which T is not the thermometer code of word[17:12], checked against
    that code itself rather than the model."""
    stimulus = [bench.stimulus_line(*inputs) for inputs in sequence]
    expected = [bench.expected_line(None)] * len(sequence)
    for index in last_reset_clocks(sequence):
        upper = model.upper_code(sequence[index][1])
        expected[index] = bench.expected_line(model.thermometer(upper))
    counts, _ = bench.run_vectors(binary, folder, name, stimulus, expected)
    return counts


def pointer_moves(sequence):
    """Whether the model's selection rotates before the pulse, so that the pulse has a pointer to
    clear."""
    dut = model.DcoCtrl()
    codes = [dut.clock(*inputs) for inputs in sequence[:RESET_CLOCKS + AFTER_CLOCKS]]
    return any(code is not None and code & 1 == 0 and code != 0 for code in codes)


def main():
    folder = bench.run_folder()
    binary = bench.compile_testbench(folder)

    unknown = mismatches = 0
    for dwa, mode in ((1, "on"), (0, "off")):
        counts = unknown_bits(folder, binary, f"power_up_{mode}",
                              power_up_sequence(RESET_CLOCKS, AFTER_CLOCKS, dwa=dwa), RESET_CLOCKS)
        print(f"DWA {mode}: reset for {RESET_CLOCKS} clocks, {counts['checked_clocks']} clocks"
              f" checked from its last clock, {counts['unknown_bits']} unknown bits,"
              f" {counts['mismatches']} mismatches against the model")
        unknown += counts["unknown_bits"]
        mismatches += counts["mismatches"]

    sequence = pulse_sequence()
    if not pointer_moves(sequence):
        raise bench.BenchError("the selection never rotates before the reset pulse")
    counts = unknown_bits(folder, binary, "pulse", sequence, RESET_CLOCKS)
    print(f"reset pulse of {PULSE_CLOCKS} clocks with DWA on: {counts['checked_clocks']} clocks"
          f" checked, {counts['unknown_bits']} unknown bits, {counts['mismatches']} mismatches"
          " against the model")
    unknown += counts["unknown_bits"]
    mismatches += counts["mismatches"]

    in_reset = reset_code_errors(folder, binary, "reset_code", sequence)
    if in_reset["checked_clocks"] != 2:
        raise bench.BenchError(f"{in_reset['checked_clocks']} last reset clocks checked, not 2")

    print(f"reset_code_errors = {in_reset['mismatches']}")
    print(f"mismatches = {mismatches}")
    print(f"unknown_bits = {unknown}")
    if in_reset["mismatches"] or mismatches:
        raise bench.BenchError("T in or after reset is not what the model and the thermometer"
                               " code give")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"mash_reset: {error}", file=sys.stderr)
        sys.exit(1)
