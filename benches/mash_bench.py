#!/usr/bin/env python3
"""dco_ctrl's RTL in Icarus against the bit-true model, clock for clock."""

import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import dco_ctrl_model as model  # noqa: E402

SOURCES = [ROOT / "rtl" / "mash11.sv", ROOT / "rtl" / "dco_ctrl.sv"]
TESTBENCH = ROOT / "benches" / "dco_ctrl_tb.sv"
COUNTS = ("checked_clocks", "mismatches", "unknown_bits")
MAX_VECTORS = 1 << 16  # the testbench's MaxVectors

# An odd fraction repeats only after 2 * 4096 clocks, because the second accumulator gains
# 4096/2 over each period of the first.
SEQUENCE_CLOCKS = 2 * model.MODULUS
RESET_CLOCKS = 8
STRETCH_CLOCKS = 4096

# 24.5 and 40.5 are the whole testbench's words, 1 * 4096 and 62 * 4096 + 4095 the ends of the
# usable range, and 0 + 4095 and 63 * 4096 + 4095 clamp at level 0 and 64.
WORDS = [
    24 * 4096 + 2048,
    40 * 4096 + 2048,
    32 * 4096 + 9,
    32 * 4096 + 1,
    32 * 4096 + 4095,
    32 * 4096 + 1365,
    1 * 4096,
    62 * 4096 + 4095,
    4095,
    63 * 4096 + 4095,
]


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    return Path(folder)


def compile_testbench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    binary = folder / "dco_ctrl_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                             str(TESTBENCH), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def vectors(sequence, check_from=None):
    """Stimulus and expected lines for (rst_n, word) pairs, and the number of checked clocks.

    Clocks where the model has a value are checked, or with check_from every clock from there on.
    Where the model has no value yet, T is checked against 0, so an unknown T is still counted.
    """
    dut = model.DcoCtrl()
    stimulus, expected = [], []
    checked = 0
    for index, (rst_n, word) in enumerate(sequence):
        t = dut.clock(rst_n, word)
        stimulus.append(f"{(rst_n << 20) | word:06x}")
        checking = t is not None if check_from is None else index >= check_from
        if checking:
            expected.append(f"{(1 << 64) | (t or 0):017x}")
            checked += 1
        else:
            expected.append("0" * 17)
    return stimulus, expected, checked


def replay(binary, folder, name, sequence, check_from=None):
    """Runs one sequence through the testbench and returns its counts and log."""
    if len(sequence) > MAX_VECTORS:
        raise BenchError(f"{name}: {len(sequence)} clocks, the testbench holds {MAX_VECTORS}")
    stimulus, expected, checked = vectors(sequence, check_from)
    stimulus_file = folder / f"{name}.stimulus.hex"
    expected_file = folder / f"{name}.expected.hex"
    stimulus_file.write_text("\n".join(stimulus) + "\n")
    expected_file.write_text("\n".join(expected) + "\n")

    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_file}",
                             f"+expected={expected_file}", f"+count={len(sequence)}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}\n{log}")
    if "error" in log.lower() or "warning" in log.lower():
        raise BenchError(f"{name}: the testbench reported a problem\n{log}")

    return parse_counts(name, result.stdout, checked), log


def parse_counts(name, text, checked):
    """The testbench's three counts, each exactly once, with the checked clocks as planned."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in COUNTS:
            if len(fields) != 2 or fields[0] in counts or not fields[1].isdigit():
                raise BenchError(f"{name}: unreadable line '{line}'")
            counts[fields[0]] = int(fields[1])
    missing = set(COUNTS) - set(counts)
    if missing:
        raise BenchError(f"{name}: no {', '.join(sorted(missing))} in the log\n{text}")
    if counts["checked_clocks"] != checked:
        raise BenchError(f"{name}: {counts['checked_clocks']} clocks checked, {checked} expected")
    return counts


# sequences

def static_word(word):
    # enough clocks for the whole sequence to leave the pipeline
    running = SEQUENCE_CLOCKS + model.LATENCY + 1
    return [(0, word)] * RESET_CLOCKS + [(1, word)] * running


def changing_words(seed):
    generator = random.Random(seed)
    sequence = [(0, WORDS[0])] * RESET_CLOCKS
    sequence += [(1, generator.randrange(1 << 18)) for _ in range(STRETCH_CLOCKS)]
    return sequence


def reset_pulses(seed):
    # pulses of one to eight clocks, and a new word now and then
    generator = random.Random(seed)
    sequence = [(0, WORDS[2])] * RESET_CLOCKS
    word = WORDS[0]
    while len(sequence) < RESET_CLOCKS + STRETCH_CLOCKS:
        if generator.random() < 0.03:
            word = generator.randrange(1 << 18)
        if generator.random() < 0.02:
            sequence += [(0, word)] * generator.randint(1, 8)
        else:
            sequence.append((1, word))
    return sequence


def segments():
    named = [(f"word_{word:05x}", static_word(word)) for word in WORDS]
    named.append(("changing", changing_words(11)))
    named.append(("reset_pulses", reset_pulses(23)))
    return named


def main():
    folder = run_folder()
    binary = compile_testbench(folder)

    total = {name: 0 for name in COUNTS}
    for name, sequence in segments():
        counts, log = replay(binary, folder, name, sequence)
        for key in COUNTS:
            total[key] += counts[key]
        print(f"{name}: {counts['checked_clocks']} clocks checked, {counts['mismatches']} mismatches,"
              f" {counts['unknown_bits']} unknown bits")
        if counts["mismatches"]:
            print("\n".join(line for line in log.splitlines() if line.startswith("mismatch at")))

    print(f"mismatches = {total['mismatches']}")
    print(f"checked_clocks = {total['checked_clocks']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"mash_bench: {error}", file=sys.stderr)
        sys.exit(1)
