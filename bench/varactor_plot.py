#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from varactor_cv import FILE_NAME, CurveError, read_curve

CORNERS = ["tt", "ss_hot", "ff_cold", "fs", "sf"]
RUNS = "build/signoff/primitives/spec/varactor"
OUTPUT = "doc/varactor-cv.png"


def main(arguments):
    parser = argparse.ArgumentParser(description="differential C-V of the varactor at the five corners")
    parser.add_argument("--runs", default=RUNS, help=f"folder of the corner run folders (default {RUNS})")
    parser.add_argument("--out", default=OUTPUT, help=f"PNG to write (default {OUTPUT})")
    options = parser.parse_args(arguments)

    # READ EVERY CORNER FIRST
    curves = {}
    try:
        for corner in CORNERS:
            curves[corner] = read_curve(os.path.join(options.runs, corner, FILE_NAME))
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # PLOT
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (vctrl, capacitance) in curves.items():
        axes.plot(vctrl, capacitance, marker=".", linewidth=1.2, label=corner)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("differential C (fF)")
    axes.set_title("varactor, extracted, 2.44 GHz small signal, NW on VDD", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(loc="upper left", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
    figure.savefig(options.out)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
