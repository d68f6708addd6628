#!/usr/bin/env python3
# usage: tune_waves.py FOLDER KIND: writes tune_wave as the tune bench does, for tests/tune.test.
# Each dwell of bench/tune.py's schedule oscillates at 1.0 Vpp and
# f = 2.62 - 0.02 code - 0.03 VCTRL/VDD GHz, sampled at 40 ps; KIND dead
# stops the oscillation in the dwell of code 7 at VCTRL = 0.

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
from tune import DWELL_S, POWER_UP_S, SCHEDULE  # noqa: E402


def main(folder, kind):
    os.makedirs(folder, exist_ok=True)
    time = np.arange(0, POWER_UP_S + len(SCHEDULE) * DWELL_S + 1e-12, 40e-12)
    index = np.clip(((time - POWER_UP_S) // DWELL_S).astype(int), 0, len(SCHEDULE) - 1)
    index[time < POWER_UP_S] = 0
    codes = np.array([c for c, _ in SCHEDULE])[index]
    vctrl = np.array([v for _, v in SCHEDULE])[index]
    f = (2.62 - 0.02 * codes - 0.03 * vctrl) * 1e9
    phase = 2 * np.pi * np.cumsum(f) * 40e-12
    amplitude = np.where((kind == "dead") & (codes == 7) & (vctrl == 0.0), 0.0, 0.25)
    half = amplitude * np.sin(phase)
    with open(os.path.join(folder, "tune_wave"), "w") as handle:
        for t, h in zip(time, half):
            handle.write(f"{t:.7e} {0.5 + h:.6e} {t:.7e} {0.5 - h:.6e}\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
