#!/usr/bin/env python3
import os
import sys

import numpy as np

# A 500 MHz oscillation around 0.5 V, 20 points a period. A clean start grows
# as 1.0 (1 - exp(-(t - 60 ns) / 20 ns)) Vpp and stops at the 500 ns pause,
# so t90 is 60 ns + 20 ns ln 10 = 106.05 ns; a late one starts at 1.2 us and
# runs on to 2.3 us, t90 1.24605 us.
TAU, FINAL = 20e-9, 1.0
FREQUENCY, STEP = 0.5e9, 100e-12
FIRST, LAST = 500e-9, 2.3e-6

# kind: start of growth, end of the waveform
KINDS = {
    "clean": (60e-9, FIRST),
    "late": (1.2e-6, LAST),
    "never": (None, LAST),
    "growing": (None, LAST),
    "squeg": (60e-9, LAST),
    "stopped_unsettled": (None, FIRST),
    "garbled": (60e-9, FIRST),
    "missing": (60e-9, FIRST),
    "late_start": (60e-9, FIRST),
    "moved_085": (60e-9, LAST),
    "moved_115": (60e-9, LAST),
}
# growth over the last 300 ns that spreads the rms of its six parts by 0.85%
# and by 1.15% of the last part
LAST_GROWTH = {"moved_085": 0.0103, "moved_115": 0.0140}


def envelope(time, kind, start):
    if kind == "never":
        return 1e-3 * np.exp(-time / TAU)
    if kind in ("growing", "stopped_unsettled"):
        return FINAL * np.clip(time / 2.5e-6, 0, None)
    grown = FINAL * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
    if kind in LAST_GROWTH:
        return grown * (1 + LAST_GROWTH[kind] * np.clip((time - (LAST - 300e-9)) / 300e-9, 0, 1))
    if kind == "squeg":
        return grown * (1 + 0.1 * np.sin(2 * np.pi * 5e6 * time))
    return grown


def main(folder, kind):
    os.makedirs(folder, exist_ok=True)
    start, end = KINDS[kind]
    time = np.arange(0, end + 1e-12, STEP)
    half = envelope(time, kind, start) / 4 * np.sin(2 * np.pi * FREQUENCY * time)
    if kind == "late_start":
        time, half = time[time >= 20e-9], half[time >= 20e-9]
    if kind == "missing":
        return
    with open(os.path.join(folder, "startup_wave"), "w") as handle:
        np.savetxt(handle, np.column_stack([time, 0.5 + half, time, 0.5 - half]), fmt=["%.7e", "%.6e"] * 2)
        if kind == "garbled":
            handle.write("5.0e-7 0.5 0.5\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
