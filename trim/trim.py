#!/usr/bin/env python3
"""Offset trim code from one test-mode count of blendsm."""

import re
import sys

MID_COUNT = 128
MAX_COUNT = 256
MID_CODE = 32
MAX_CODE = 63

# One count is VDD/256 and one trim step is VDD/312, so the gain is 312/256.
GAIN_NUMERATOR = 312
GAIN_DENOMINATOR = 256


def round_half_away(numerator, denominator):
    """Nearest integer to numerator/denominator, halves away from zero."""
    magnitude = (2 * abs(numerator) + denominator) // (2 * denominator)
    return magnitude if numerator >= 0 else -magnitude


def code_for_count(count):
    """Trim code that cancels the offset seen as a count of ones over 256 cycles."""
    if isinstance(count, bool) or not isinstance(count, int):
        raise ValueError(f"count must be an integer, not {count!r}")
    if not 0 <= count <= MAX_COUNT:
        raise ValueError(f"count {count} lies outside 0 to {MAX_COUNT}")

    # Integer arithmetic keeps the halves exact (count 112 and 144).
    correction = round_half_away(GAIN_NUMERATOR * (count - MID_COUNT), GAIN_DENOMINATOR)
    return min(MAX_CODE, max(0, MID_CODE - correction))


def parse_count(text):
    stripped = text.strip()
    if not re.fullmatch(r"[0-9]+", stripped):
        raise ValueError(f"count must be a whole number from 0 to {MAX_COUNT}, not '{text}'")
    return int(stripped)


def main(arguments):
    if len(arguments) != 1:
        print("usage: trim.py COUNT  (ones over 256 cycles, 0 to 256)", file=sys.stderr)
        return 2
    try:
        code = code_for_count(parse_count(arguments[0]))
    except ValueError as problem:
        print(f"trim.py: {problem}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
