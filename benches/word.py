#!/usr/bin/env python3
"""Checks a frequency word, coarse code and DWA setting before a run."""
import sys

WORD_MAX = (1 << 18) - 1
COARSE_MAX = 15


def check(word_text, coarse_text, dwa_text="1"):
    """Returns warnings, or raises ValueError naming the range that was left."""
    try:
        word = int(word_text, 0)
    except ValueError:
        raise ValueError(f"WORD={word_text} is not a whole number in 0..{WORD_MAX}") from None
    try:
        coarse = int(coarse_text, 0)
    except ValueError:
        raise ValueError(f"COARSE={coarse_text} is not a whole number in 0..{COARSE_MAX}") from None
    if not 0 <= word <= WORD_MAX:
        raise ValueError(f"WORD={word} is outside 0..{WORD_MAX}")
    if not 0 <= coarse <= COARSE_MAX:
        raise ValueError(f"COARSE={coarse} is outside 0..{COARSE_MAX}")
    if dwa_text not in ("0", "1"):
        raise ValueError(f"DWA={dwa_text} is neither 0 (thermometer code) nor 1 (data-weighted averaging)")
    upper = word >> 12
    if upper in (0, 63):
        return [f"upper code {upper} lies outside the usable range 1..62; the dither is clamped there"]
    return []


if __name__ == "__main__":
    try:
        for warning in check(*sys.argv[1:4]):
            print(f"warning: {warning}", file=sys.stderr)
    except (ValueError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
