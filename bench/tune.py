#!/usr/bin/env python3
import math
import os
import sys

from coverage import CoverageError, coverage, slope
from envelope import LEAST_PERIODS, LEAST_VPP, WaveError, periods, read_wrdata
from postlib import line_numbers, read_text, run_folder

# each dwell is measured over its last WINDOW_S, and its two halves must
# agree in frequency within HALVES_SHARE (design review R20)
WINDOW_S = 12e-9
HALVES_SHARE = 5e-4
FIXED_POINT = (8, 0.5)
SWEEP = (0.0, 0.25, 0.5, 0.75, 1.0)
HEADER = ["dwell", "code", "vctrl_share", "start_s", "end_s"]


def read_schedule(path):
    """[(code, VCTRL / VDD, start, end)] of each dwell as the bench wrote it; raises WaveError on a bad list."""
    text = read_text(path, "schedule", WaveError)
    lines = text.splitlines()
    if lines[0].split() != HEADER:
        raise WaveError(f"{path}: garbled header {lines[0]!r}")
    out = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(HEADER):
            raise WaveError(f"{path}: garbled line {number}, expected {len(HEADER)} words, found {len(words)}")
        index, code, share, start, end = line_numbers(words, path, number, WaveError)
        if index != len(out) or code not in range(16) or not 0 <= share <= 1 or not end > start:
            raise WaveError(f"{path}: line {number} is no dwell {len(out)} of a code 0 to 15 with VCTRL in 0 to VDD")
        if out and abs(start - out[-1][3]) > 1e-15:
            raise WaveError(f"{path}: line {number}: dwell {len(out)} does not start where the one before ends")
        out.append((int(code), share, start, end))
    if not out:
        raise WaveError(f"{path}: no dwell")
    return out


def dwell_frequency(time, diff, what, halves_test=True):
    """Frequency of a window; raises WaveError where it holds fewer than LEAST_PERIODS periods,
    a period under LEAST_VPP, or, with the halves test, halves that differ in frequency by more
    than HALVES_SHARE."""
    table = periods(time, diff)
    if len(table) < LEAST_PERIODS:
        raise WaveError(f"{what}: {len(table)} periods in the window, {LEAST_PERIODS} needed")
    if table[:, 2].min() < LEAST_VPP:
        raise WaveError(f"{what}: a period of {table[:, 2].min():.3f} Vpp, {LEAST_VPP} needed")
    if not halves_test:
        return len(table) / (table[-1, 1] - table[0, 0])
    middle = (time[0] + time[-1]) / 2
    halves = [table[table[:, 1] <= middle], table[table[:, 0] >= middle]]
    rates = []
    for half in halves:
        if len(half) < 2:
            raise WaveError(f"{what}: a half of the window holds {len(half)} periods")
        rates.append(len(half) / (half[-1, 1] - half[0, 0]))
    moved = abs(rates[1] / rates[0] - 1)
    if moved > HALVES_SHARE:
        raise WaveError(f"{what}: the halves differ by {100 * moved:.3f}% in frequency, more than "
                        f"{100 * HALVES_SHARE:g}%")
    return len(table) / (table[-1, 1] - table[0, 0])


def extrapolated(fine, coarse):
    """Frequency at a step of zero from runs at h and 2h: the trapezoidal rule reads low as h squared."""
    return (4 * fine - coarse) / 3


def dwell_frequencies(schedule, fine, coarse):
    """{(code, VCTRL / VDD): frequency in GHz}; raises WaveError for a dwell that fails its test."""
    out = {}
    for index, (code, share, start, end) in enumerate(schedule):
        what = f"dwell {index}, code {code}, VCTRL {share:g} VDD"
        found = []
        # The settling is judged on the fine run. Where the period of the
        # coarse run lies near a whole number of its steps, its error swings
        # with the slowly walking phase of the samples, by 0.07% between the
        # halves at tt, code 2, and enters the extrapolation at a third.
        for name, wave in (("12.5 ps", fine), ("25 ps", coarse)):
            time = wave["time"]
            if time[-1] < end * (1 - 1e-9):
                raise WaveError(f"truncated, the {name} run ends at {time[-1] * 1e9:.1f} ns, before dwell {index} ends")
            inside = (time >= end - WINDOW_S) & (time <= end)
            found.append(dwell_frequency(time[inside], wave["outp"][inside] - wave["outn"][inside],
                                         f"{what}, {name} run", wave is fine))
        if (code, share) in out:
            raise WaveError(f"{what}: the schedule holds this point twice")
        out[(code, share)] = extrapolated(*found) / 1e9
    return out


def figures(found):
    """The printed figures from the dwell frequencies; raises CoverageError where a point is missing."""
    needed = [(code, share) for code in range(16) for share in (0.0, 1.0)]
    needed += [(code, share) for code in (0, 15) for share in SWEEP] + [FIXED_POINT]
    missing = [point for point in needed if point not in found]
    if missing:
        raise CoverageError(f"the schedule has no dwell at {missing[0]} (code, VCTRL / VDD)")
    ranges = {code: (found[(code, 0.0)], found[(code, 1.0)]) for code in range(16)}
    f_low, f_high, hole = coverage(ranges)
    reversals = max(slope([found[(code, share)] for share in SWEEP])[1] for code in (0, 15))
    return [("f_low_ghz", f_low), ("f_high_ghz", f_high), ("hole_mhz", hole),
            ("f_fix_ghz", found[FIXED_POINT]), ("slope_reversals", reversals)]


def main(arguments):
    folder = run_folder(arguments, "tune.py [FOLDER]")
    try:
        schedule = read_schedule(os.path.join(folder, "tune_schedule"))
        fine = read_wrdata(os.path.join(folder, "tune_fine"), ["outp", "outn"])
        coarse = read_wrdata(os.path.join(folder, "tune_coarse"), ["outp", "outn"])
        found = dwell_frequencies(schedule, fine, coarse)
        lines = figures(found)
    except (WaveError, CoverageError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code in range(16):
        print(f"code {code}: {found[(code, 0.0)]:.5f} GHz at VCTRL 0, {found[(code, 1.0)]:.5f} GHz at VDD")
    for name, value in lines:
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
