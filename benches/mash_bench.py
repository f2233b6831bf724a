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
# usable range, and 0 + 4095 and 63 * 4096 + 4095 clamp at level 0 and 64. 32 + 1/4096 and
# 31 + 4095/4096 sit on either side of mid code, where DWA's count of changing units has its kink.
WORDS = [
    24 * 4096 + 2048,
    40 * 4096 + 2048,
    32 * 4096 + 9,
    32 * 4096 + 1,
    32 * 4096 + 4095,
    32 * 4096 + 1365,
    1 * 4096,
    62 * 4096 + 4095,
    31 * 4096 + 4095,
    4095,
    63 * 4096 + 4095,
]

# runs with the pin toggled after half the sequence, one in each direction
TOGGLED_WORDS = [(32 * 4096 + 1, 0), (31 * 4096 + 4095, 1)]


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


def stimulus_line(rst_n, word, dwa):
    return f"{(dwa << 21) | (rst_n << 20) | word:06x}"


def expected_line(t):
    """A checked clock with T as the model gives it, or an unchecked clock for None."""
    return "0" * 17 if t is None else f"{(1 << 64) | t:017x}"


def vectors(sequence, check_from=None):
    """Stimulus and expected lines for (rst_n, word, dwa) triples.

    Clocks where the model has a value are checked, or with check_from every clock from there on.
    Where the model has no value yet, T is checked against 0, so an unknown T is still counted.
    """
    dut = model.DcoCtrl()
    stimulus, expected = [], []
    for index, (rst_n, word, dwa) in enumerate(sequence):
        t = dut.clock(rst_n, word, dwa)
        stimulus.append(stimulus_line(rst_n, word, dwa))
        if check_from is None:
            expected.append(expected_line(t))
        else:
            expected.append(expected_line(t or 0) if index >= check_from else expected_line(None))
    return stimulus, expected


def run_vectors(binary, folder, name, stimulus, expected):
    """Runs stimulus and expected lines through the testbench and returns its counts and log."""
    if len(stimulus) != len(expected):
        raise BenchError(f"{name}: {len(stimulus)} stimulus lines, {len(expected)} expected")
    if len(stimulus) > MAX_VECTORS:
        raise BenchError(f"{name}: {len(stimulus)} clocks, the testbench holds {MAX_VECTORS}")
    checked = sum(line[0] == "1" for line in expected)
    stimulus_file = folder / f"{name}.stimulus.hex"
    expected_file = folder / f"{name}.expected.hex"
    stimulus_file.write_text("\n".join(stimulus) + "\n")
    expected_file.write_text("\n".join(expected) + "\n")

    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_file}",
                             f"+expected={expected_file}", f"+count={len(stimulus)}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}\n{log}")
    if "error" in log.lower() or "warning" in log.lower():
        raise BenchError(f"{name}: the testbench reported a problem\n{log}")

    return parse_counts(name, result.stdout, checked), log


def replay(binary, folder, name, sequence, check_from=None):
    """Runs one sequence through the testbench against the model."""
    stimulus, expected = vectors(sequence, check_from)
    return run_vectors(binary, folder, name, stimulus, expected)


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

def static_word(word, dwa=0, toggle_at=None):
    # enough clocks for the whole sequence to leave the pipeline
    running = SEQUENCE_CLOCKS + model.LATENCY + 1
    sequence = [(0, word, dwa)] * RESET_CLOCKS + [(1, word, dwa)] * running
    if toggle_at is not None:
        sequence[toggle_at:] = [(rst_n, word, 1 - dwa) for rst_n, word, _ in sequence[toggle_at:]]
    return sequence


def changing_words(seed, dwa=0, toggling=False):
    # with toggling, the pin changes after 1 to 200 clocks each time
    generator = random.Random(seed)
    sequence = [(0, WORDS[0], dwa)] * RESET_CLOCKS
    hold = generator.randint(1, 200) if toggling else None
    while len(sequence) < RESET_CLOCKS + STRETCH_CLOCKS:
        if toggling:
            hold -= 1
            if hold == 0:
                dwa = 1 - dwa
                hold = generator.randint(1, 200)
        sequence.append((1, generator.randrange(1 << 18), dwa))
    return sequence


def reset_pulses(seed, dwa=0):
    # pulses of one to eight clocks, and a new word now and then
    generator = random.Random(seed)
    sequence = [(0, WORDS[2], dwa)] * RESET_CLOCKS
    word = WORDS[0]
    while len(sequence) < RESET_CLOCKS + STRETCH_CLOCKS:
        if generator.random() < 0.03:
            word = generator.randrange(1 << 18)
        if generator.random() < 0.02:
            sequence += [(0, word, dwa)] * generator.randint(1, 8)
        else:
            sequence.append((1, word, dwa))
    return sequence


def segments():
    named = []
    for dwa, mode in ((0, "off"), (1, "on")):
        named += [(f"word_{word:05x}_{mode}", static_word(word, dwa)) for word in WORDS]
    for word, dwa in TOGGLED_WORDS:
        direction = "on" if dwa == 0 else "off"
        named.append((f"word_{word:05x}_to_{direction}",
                      static_word(word, dwa, toggle_at=RESET_CLOCKS + SEQUENCE_CLOCKS // 2)))
    named.append(("changing_off", changing_words(11)))
    named.append(("changing_on", changing_words(11, dwa=1)))
    named.append(("changing_toggled", changing_words(17, toggling=True)))
    named.append(("reset_pulses_off", reset_pulses(23)))
    named.append(("reset_pulses_on", reset_pulses(23, dwa=1)))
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
