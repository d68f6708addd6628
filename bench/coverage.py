#!/usr/bin/env python3
import sys

from postlib import line_numbers, read_text

BAND_GHZ = (2.34, 2.53)


class CoverageError(Exception):
    pass


def read_ranges(path):
    """{code: (f_low, f_high)} in GHz from lines "code f_a f_b", the frequencies at VCTRL = 0 and VDD in
    either order; raises CoverageError on an empty, garbled or doubled list."""
    text = read_text(path, "frequency list", CoverageError)
    ranges = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 3:
            raise CoverageError(f"{path}: garbled line {number}, expected code and two frequencies, found {len(words)} words")
        code, f_a, f_b = line_numbers(words, path, number, CoverageError)
        if code != int(code) or code in ranges:
            raise CoverageError(f"{path}: line {number}: code {words[0]} is not a new whole number")
        if not (f_a > 0 and f_b > 0):
            raise CoverageError(f"{path}: line {number}: frequency not positive")
        ranges[int(code)] = (min(f_a, f_b), max(f_a, f_b))
    return ranges


def coverage(ranges, band=BAND_GHZ):
    """Lowest and highest frequency and the MHz of the band that no range covers."""
    if not ranges:
        raise CoverageError("no frequency range")
    ranges = {code: (min(pair), max(pair)) for code, pair in ranges.items()}
    low, high = band
    uncovered = 0.0
    reach = low
    for lo, hi in sorted(ranges.values()):
        if lo > reach:
            uncovered += max(0.0, min(lo, high) - reach)
        reach = max(reach, hi)
        if reach >= high:
            break
    uncovered += max(0.0, high - reach)
    f_low = min(lo for lo, _ in ranges.values())
    f_high = max(hi for _, hi in ranges.values())
    return f_low, f_high, uncovered * 1e3


def slope(frequencies):
    """Sign of df/dVCTRL over a sweep in VCTRL order: -1 falling, +1 rising, 0 where it reverses; and the number of reversals."""
    steps = [b - a for a, b in zip(frequencies[:-1], frequencies[1:])]
    if not steps or any(step == 0 for step in steps):
        raise CoverageError("a sweep of at least two distinct frequencies is needed")
    signs = [1 if step > 0 else -1 for step in steps]
    reversals = sum(1 for a, b in zip(signs[:-1], signs[1:]) if a != b)
    return (signs[0] if reversals == 0 else 0), reversals


def main(arguments):
    if len(arguments) != 1:
        print("usage: coverage.py RANGES", file=sys.stderr)
        return 2
    try:
        f_low, f_high, hole = coverage(read_ranges(arguments[0]))
    except CoverageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f_low_ghz = {f_low:.6g}")
    print(f"f_high_ghz = {f_high:.6g}")
    print(f"hole_mhz = {hole:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
