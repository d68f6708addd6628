#!/usr/bin/env python3
import os
import sys

import numpy as np

from postlib import input_path, line_numbers, read_text

FILE_NAME = "varactor_cv.txt"
LEAST_POINTS = 3
VCTRL_TOLERANCE = 1e-6


class CurveError(Exception):
    pass


# READING
def read_curve(path, supply=None):
    text = read_text(path, "C-V file", CurveError)
    lines = text.splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 2:
            raise CurveError(f"{path}: garbled line {number}, expected VCTRL and C, found {len(words)} words")
        row = line_numbers(words, path, number, CurveError)
        if not all(np.isfinite(row)):
            raise CurveError(f"{path}: non-finite value on line {number}")
        rows.append(row)
    if len(rows) < LEAST_POINTS:
        raise CurveError(f"{path}: truncated, {len(rows)} points, at least {LEAST_POINTS} needed")
    curve = np.array(rows)
    vctrl, capacitance = curve[:, 0], curve[:, 1]
    rising = np.diff(vctrl) > 0
    if not rising.all():
        raise CurveError(f"{path}: VCTRL does not increase at line {2 + int(np.argmin(rising))}")
    if not (capacitance > 0).all():
        raise CurveError(f"{path}: capacitance not positive on line {1 + int(np.argmin(capacitance > 0))}")

    # A run cut short at a line end leaves a well-formed file, so under signoff
    # the sweep must also span 0 to the corner's VDD.
    if supply is not None:
        if abs(vctrl[0]) > VCTRL_TOLERANCE:
            raise CurveError(f"{path}: truncated, VCTRL starts at {vctrl[0]:g} V, not at 0")
        if abs(vctrl[-1] - supply) > VCTRL_TOLERANCE:
            raise CurveError(f"{path}: truncated, VCTRL ends at {vctrl[-1]:g} V, not at VDD = {supply:g} V")
    return vctrl, capacitance


# FIGURES
# vctrl_half is the first crossing of (C_min + C_max) / 2 from the low end,
# interpolated linearly between the two points around it. The steepest slope
# keeps its sign, so a falling curve reads negative.
def crossing(vctrl, capacitance, level):
    offset = capacitance - level
    for index in range(len(offset)):
        if offset[index] == 0:
            return vctrl[index]
        if index and offset[index - 1] * offset[index] < 0:
            share = offset[index - 1] / (offset[index - 1] - offset[index])
            return vctrl[index - 1] + share * (vctrl[index] - vctrl[index - 1])
    raise CurveError(f"C never reaches {level:g} fF")


def figures(vctrl, capacitance):
    low = capacitance.min()
    high = capacitance.max()
    if not high > low:
        raise CurveError(f"flat curve, C is {low:g} fF at every point, so it has no middle")
    slope = np.diff(capacitance) / np.diff(vctrl)
    return {
        "c_min_ff": low,
        "c_max_ff": high,
        "c_ratio": high / low,
        "monotonic": int(np.all(slope > 0)),
        "vctrl_half": crossing(vctrl, capacitance, (low + high) / 2),
        "slope_max_ff_per_v": slope[np.argmax(np.abs(slope))],
    }


def main(arguments):
    path = input_path(arguments, FILE_NAME, "varactor_cv.py [CV_FILE]", "C-V file")
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        if supply is not None:
            try:
                supply = float(supply)
            except ValueError:
                raise CurveError(f"SIGNOFF_VDD = {supply!r} is not a number")
        results = figures(*read_curve(path, supply))
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
