#!/usr/bin/env python3
# usage: tune.py [FOLDER]  (default: $SIGNOFF_DIR)

import os
import sys

from coverage import CoverageError, coverage, slope
from envelope import WaveError, frequency, read_wrdata, settled
from postlib import run_folder

# the dwells of tune_tb, (code, VCTRL / VDD) each, after 300 ns of power-up
SCHEDULE = ([(code, 0.0) for code in range(16)] + [(15, 0.25), (15, 0.5), (15, 0.75)]
            + [(code, 1.0) for code in range(15, -1, -1)] + [(0, 0.75), (0, 0.5), (0, 0.25), (8, 0.5)])
POWER_UP_S = 300e-9
DWELL_S = 250e-9
# each dwell must hold still over its last part (architecture, Benches and figures)
MEASURE_S = 100e-9
FIXED_POINT = (8, 0.5)


def dwell_frequencies(wave):
    """{(code, VCTRL / VDD): frequency in GHz}; raises WaveError for a dwell that does not run or settle."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    end_expected = POWER_UP_S + len(SCHEDULE) * DWELL_S
    if time[-1] < end_expected * (1 - 1e-6):
        raise WaveError(f"truncated, the waveform ends at {time[-1] * 1e9:.1f} ns, {end_expected * 1e9:.1f} ns needed")
    out = {}
    for index, point in enumerate(SCHEDULE):
        end = POWER_UP_S + (index + 1) * DWELL_S
        inside = (time > end - MEASURE_S - 1e-12) & (time <= end)
        what = f"dwell {index}, code {point[0]}, VCTRL {point[1]:g} VDD"
        table = settled(time[inside], diff[inside], what, MEASURE_S)
        out[point] = frequency(table) / 1e9
    return out


def figures(found):
    """The printed figures from the dwell frequencies."""
    ranges = {code: (found[(code, 0.0)], found[(code, 1.0)]) for code in range(16)}
    f_low, f_high, hole = coverage(ranges)
    reversals = 0
    for code in (0, 15):
        sweep = [found[(code, v)] for v in (0.0, 0.25, 0.5, 0.75, 1.0)]
        reversals = max(reversals, slope(sweep)[1])
    return [("f_low_ghz", f_low), ("f_high_ghz", f_high), ("hole_mhz", hole),
            ("f_fix_ghz", found[FIXED_POINT]), ("slope_reversals", reversals)]


def main(arguments):
    folder = run_folder(arguments, "tune.py [FOLDER]")
    try:
        found = dwell_frequencies(read_wrdata(os.path.join(folder, "tune_wave"), ["outp", "outn"]))
        lines = figures(found)
    except (WaveError, CoverageError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code in range(16):
        print(f"code {code}: {found[(code, 0.0)]:.4f} GHz at VCTRL 0, {found[(code, 1.0)]:.4f} GHz at VDD")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
