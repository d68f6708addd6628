#!/usr/bin/env python3
# usage: startup.py [FOLDER]  (default: $SIGNOFF_DIR)

import os
import sys

from envelope import BLOCKS, SETTLE_S, WaveError, periods, pick, read_wrdata, settled, t90
from postlib import run_folder

NAMES = ["outp", "outn"]
# case N of startup_tb: the code and VCTRL of most loss, code 15 at the
# VCTRL of the lowest frequency (band_low), code 0 at VCTRL 0 (band_high)
CASES = ["code 15, VCTRL of most loss", "code 15, VCTRL VDD", "code 0, VCTRL 0"]


def measure(wave, what):
    """t90 of one power-up in s; raises WaveError for a core that does not run or does not settle."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    table = settled(time, diff, what)
    final = table[table[:, 0] >= time[-1] - SETTLE_S / BLOCKS, 2].mean()
    return t90(periods(time, diff), final), final


def main(arguments):
    folder = run_folder(arguments, "startup.py [FOLDER]")
    try:
        results = []
        for index, what in enumerate(CASES):
            results.append(measure(read_wrdata(os.path.join(folder, f"startup_case{index}"), NAMES), what))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for what, (t, final) in zip(CASES, results):
        print(f"case {what}: t90 {t * 1e6:.4f} us, settled at {final:.3f} Vpp")
    worst = pick([t for t, _ in results], "max")
    print(f"t90_us = {results[worst][0] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
