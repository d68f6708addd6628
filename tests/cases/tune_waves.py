#!/usr/bin/env python3
import os
import sys

import numpy as np

# A power-up dwell of 30 ns at code 0 and VCTRL 0, then one dwell of 15 ns
# for each other point that bench/tune.py needs. Each oscillates at 1.0 Vpp
# and f = 2.62 - 0.02 code - 0.03 VCTRL/VDD GHz, read 0.3% low in the fine
# run and 1.2% low in the coarse one, as the trapezoidal rule reads at 12.5
# and 25 ps; sampled at 20 ps. KIND changes the dwell of code 7 at VCTRL 0.
STEP = 20e-12
LOW = 0.003
POINTS = ([(0, 0.0), (0, 0.25), (0, 0.5), (0, 0.75), (0, 1.0)]
          + [(code, share) for code in range(1, 15) for share in (0.0, 1.0)]
          + [(15, 0.0), (15, 0.25), (15, 0.5), (15, 0.75), (15, 1.0), (8, 0.5)])
ODD = (7, 0.0)


def schedule():
    start = [0.0, 30e-9]
    for _ in POINTS[1:]:
        start.append(start[-1] + 15e-9)
    return [(code, share, start[k], start[k + 1]) for k, (code, share) in enumerate(POINTS)]


def waves(kind, low, coarse=False):
    rows = schedule()
    time = np.arange(0, rows[-1][3] + STEP / 2, STEP)
    f = np.zeros_like(time)
    vpp = np.ones_like(time)
    for code, share, start, end in rows:
        inside = (time >= start) & (time < end + STEP / 2)
        f[inside] = (2.62 - 0.02 * code - 0.03 * share) * 1e9
        if (code, share) != ODD:
            continue
        # the sample at the dwell's start closes the window of the dwell before
        inside &= time > start + STEP / 2
        second = inside & (time >= end - 6e-9)
        if kind == "halves_004":
            f[second] *= 1.0004
        if kind == "halves_006":
            f[second] *= 1.0006
        if kind == "coarse_halves_010" and coarse:
            f[second] *= 1.0010
        if kind == "amplitude_2pct":
            vpp[inside] = 1.0 + 0.02 * (time[inside] - start) / (end - start)
        if kind == "dead":
            vpp[inside] = 0.0
        if kind == "small":
            vpp[inside] = 0.39
        if kind == "few":
            f[inside] = 1.5e9
    phase = 2 * np.pi * np.cumsum(f * (1 - low)) * STEP
    half = vpp / 4 * np.sin(phase)
    return time, half


def write_wave(path, time, half):
    with open(path, "w") as handle:
        np.savetxt(handle, np.column_stack([time, 0.5 + half, time, 0.5 - half]), fmt=["%.8e", "%.6e"] * 2)


def main(folder, kind):
    os.makedirs(folder, exist_ok=True)
    rows = schedule()
    if kind == "missing_point":
        # the dwell before takes over the time of code 5 at VDD
        k = [(row[0], row[1]) for row in rows].index((5, 1.0))
        rows[k - 1] = rows[k - 1][:3] + (rows[k][3],)
        del rows[k]
    with open(os.path.join(folder, "tune_schedule"), "w") as handle:
        handle.write("dwell code vctrl_share start_s end_s\n")
        for k, (code, share, start, end) in enumerate(rows):
            handle.write(f"{k} {code} {share:g} {start:.6g} {end:.6g}\n")
        if kind == "garbled_schedule":
            handle.write("39 7 0 5.9e-07\n")
    fine = waves(kind, LOW)
    coarse = waves(kind, 4 * LOW, coarse=True)
    if kind == "swapped":
        fine, coarse = coarse, fine
    write_wave(os.path.join(folder, "tune_fine"), *fine)
    time, half = coarse
    if kind == "truncated":
        time, half = time[: len(time) // 2], half[: len(half) // 2]
    write_wave(os.path.join(folder, "tune_coarse"), time, half)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
