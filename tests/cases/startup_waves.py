#!/usr/bin/env python3
# usage: startup_waves.py FOLDER KIND: writes startup_case0..2 as the start-up bench does, for tests/startup.test.
# A 1 GHz oscillation around 0.5 V, 20 points a period over 1 us; a clean
# start grows as 1.0 (1 - exp(-(t - 100 ns) / 50 ns)) Vpp, so t90 is
# 100 ns + 50 ns ln 10 = 215.13 ns.

import os
import sys

import numpy as np

T0, TAU, FINAL = 100e-9, 50e-9, 1.0


def envelope(time, kind):
    grown = FINAL * (1 - np.exp(-np.clip(time - T0, 0, None) / TAU))
    if kind == "never":
        return 1e-3 * np.exp(-time / TAU)
    if kind == "growing":
        return FINAL * np.clip(time / 1.2e-6, 0, None)
    if kind == "squeg":
        return grown * (1 + 0.1 * np.sin(2 * np.pi * 5e6 * time))
    return grown


def main(folder, kind):
    os.makedirs(folder, exist_ok=True)
    time = np.arange(0, 1e-6, 50e-12)
    half = envelope(time, kind) / 4 * np.sin(2 * np.pi * 1e9 * time)
    for index in range(3):
        with open(os.path.join(folder, f"startup_case{index}"), "w") as handle:
            for t, h in zip(time, half):
                handle.write(f"{t:.6e} {0.5 + h:.6e} {t:.6e} {0.5 - h:.6e}\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
