#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from startup_waves import FIRST, FREQUENCY, LAST, STEP, TAU  # noqa: E402

# A 500 MHz oscillation around 0.5 V, 20 points a period, that grows as
# vpp (1 - exp(-(t - 60 ns) / 20 ns)) from t = 0 and stops at the 500 ns
# pause, so t90 is 60 ns + 20 ns ln 10 = 106.05 ns, as in startup_waves.py.
# VT 0.9 V; VB2 and VB1 held 50 mV inside the lower and upper peaks with
# 5 mV of ripple at 2f.
START = 60e-9

# options: vpp per case, offsets and ripple of the hold nodes (one value, or
# one a case), start of growth and end of the waveform
KINDS = {
    "good": {},
    "vb2_stuck": {"vb2": 0.0},
    "vb1_err_99": {"vb1_off": 0.099},
    "vb1_err_101": {"vb1_off": 0.101},
    "vb2_err_99": {"vb2_off": 0.099},
    "vb2_err_101": {"vb2_off": 0.101},
    "vb1_ripple_49": {"vb1_ripple": 0.049},
    "vb1_ripple_51": {"vb1_ripple": 0.051},
    "vb2_ripple_49": {"vb2_ripple": 0.049},
    "vb2_ripple_51": {"vb2_ripple": 0.051},
    "ripple_order_a": {"vb2_ripple": [0.005, 0.030, 0.020, 0.005]},
    "ripple_order_b": {"vb2_ripple": [0.005, 0.020, 0.030, 0.005]},
    "error_order_a": {"vb1_off": [0.05, 0.08, 0.06, 0.05]},
    "error_order_b": {"vb1_off": [0.05, 0.06, 0.08, 0.05]},
    "dead": {"vpp": [1.0, 1.0, 0.0, 1.0], "end": LAST},
    "growing": {"growth": [0.0, 0.0, 0.0, 1.0], "end": LAST},
    "late": {"start": [START, START, 1.2e-6, START], "end": LAST},
    "garbled": {},
    "missing": {},
    "vpp_order_a": {"vpp": [1.0, 0.9, 1.1, 1.2]},
    "vpp_order_b": {"vpp": [1.2, 1.1, 0.9, 1.0]},
    "vpp_tie": {"vpp": [1.0, 0.9, 0.9, 1.2]},
}


def of_case(value, index):
    return value[index] if isinstance(value, list) else value


def wave(index, options):
    end = options.get("end", FIRST)
    time = np.arange(0, end + 1e-12, STEP)
    vpp = of_case(options.get("vpp", 1.0), index)
    start = of_case(options.get("start", START), index)
    if of_case(options.get("growth", 0.0), index):
        size = vpp * time / (1.2 * end)
    else:
        size = vpp * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
    phase = 2 * np.pi * FREQUENCY * time
    half = size / 4 * np.sin(phase)
    outp, outn = 0.5 + half, 0.5 - half
    lower, upper = 0.5 - vpp / 4, 0.5 + vpp / 4
    ripple_1 = of_case(options.get("vb1_ripple", 0.005), index) / 2 * np.cos(2 * phase)
    ripple_2 = of_case(options.get("vb2_ripple", 0.005), index) / 2 * np.cos(2 * phase)
    if "vb2" in options:
        vb2 = np.full_like(time, options["vb2"])
    else:
        vb2 = lower + of_case(options.get("vb2_off", 0.05), index) + ripple_2
    vb1 = upper - of_case(options.get("vb1_off", 0.05), index) + ripple_1
    vt = np.full_like(time, 0.9)
    idd = np.full_like(time, -300e-6 - 10e-6 * index)
    return time, [outp, outn, vb1, vb2, vt, idd]


def main(folder, kind):
    options = KINDS[kind]
    os.makedirs(folder, exist_ok=True)
    for index in range(4):
        path = os.path.join(folder, f"osc_case{index}")
        if kind == "missing" and index == 2:
            continue
        time, columns = wave(index, options)
        table = np.column_stack([v for c in columns for v in (time, c)])
        with open(path, "w") as handle:
            np.savetxt(handle, table, fmt=["%.7e", "%.6e"] * len(columns))
            if kind == "garbled" and index == 1:
                handle.write("1.0e-6 0.5 0.5\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
