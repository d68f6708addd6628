#!/usr/bin/env python3
# usage: osc_waves.py FOLDER KIND: writes osc_case0..3 as the osc bench does, for tests/osc.test.
# A 1 GHz oscillation of 1.0 Vpp differential around 0.5 V, 20 points a
# period over 350 ns; VT 0.9 V, lower peak 0.25 V, upper peak 0.75 V, VB2
# and VB1 held 50 mV inside the peaks with 5 mV of ripple at 2f.

import os
import sys

import numpy as np

KINDS = {
    "good": {},
    "vb2_stuck": {"vb2": 0.0},
    "vb1_past": {"vb1_off": 0.101},
    "vb1_under": {"vb1_off": 0.099},
    "ripple_past": {"ripple": 0.051},
    "ripple_under": {"ripple": 0.049},
    "dead": {"amplitude": 0.0},
    "growing": {"growth": 0.05},
    "garbled": {},
    "missing": {},
    "vpp_order_a": {"vpp": [1.0, 0.9, 1.1, 1.2]},
    "vpp_order_b": {"vpp": [1.2, 1.1, 0.9, 1.0]},
    "vpp_tie": {"vpp": [1.0, 0.9, 0.9, 1.2]},
}


def wave(index, options):
    time = np.arange(0, 350e-9, 50e-12)
    vpp = options.get("vpp", [1.0] * 4)[index] * (1.0 if options.get("amplitude", 1.0) else 0.0)
    grow = 1.0 + options.get("growth", 0.0) * time / time[-1]
    phase = 2 * np.pi * 1e9 * time
    half = vpp / 4 * grow * np.sin(phase)
    outp, outn = 0.5 + half, 0.5 - half
    lower, upper = 0.5 - vpp / 4, 0.5 + vpp / 4
    ripple = options.get("ripple", 0.005) / 2 * np.cos(2 * phase)
    vb2 = np.full_like(time, options["vb2"]) if "vb2" in options else lower + 0.05 + ripple
    vb1 = upper - options.get("vb1_off", 0.05) + ripple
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
        with open(path, "w") as handle:
            for k, t in enumerate(time):
                handle.write(" ".join(f"{t:.6e} {c[k]:.6e}" for c in columns) + "\n")
            if kind == "garbled" and index == 1:
                handle.write("1.0e-6 0.5 0.5\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
