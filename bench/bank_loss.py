#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

from postlib import input_path, printed, read_codes, read_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 16
FILE_NAME = "bank_conductance.txt"
FIGURES = os.path.join(ROOT, "build", "study", "inductor", "figures.txt")
G_L_KEY = "g_l_125"  # siemens, at 2.44 GHz
USAGE = "bank_loss.py [CONDUCTANCE_FILE [FIGURES_FILE]]"
FIGURE_LINE = re.compile(r"\s*([\w.-]+)\s*=\s*(\S+)\s*")


class LossError(Exception):
    pass


# READING
def read_g_l(path):
    text = read_text(path, "figures file", LossError)
    for number, line in enumerate(text.splitlines(), start=1):
        if not FIGURE_LINE.fullmatch(line):
            raise LossError(f"{path}: garbled line {number}, expected 'name = value': {line!r}")
    value = printed(text, G_L_KEY, path, LossError)
    if not value > 0:
        raise LossError(f"{path}: {G_L_KEY} = {value:g} is not positive")
    return value


def read_conductance(path):
    conductance = np.array(read_codes(path, CODES, "conductance", "conductance file", LossError))
    for code, value in enumerate(conductance):
        if not value > 0:
            raise LossError(f"{path}: conductance {value:g} uS at code {code} is not positive")
    return conductance


# LOSS
# On a tie the lowest code is the worst, as argmax takes the first.
def loss(conductance, g_l):
    worst = int(np.argmax(conductance))
    share_pct = 100 * conductance[worst] * 1e-6 / g_l
    return share_pct, worst, 1e3 / conductance[worst]


def main(arguments):
    if len(arguments) > 2:
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2
    path = input_path(arguments[:1], FILE_NAME, USAGE, "conductance file")
    figures = arguments[1] if len(arguments) > 1 else FIGURES
    try:
        share_pct, worst, r_p_kohm = loss(read_conductance(path), read_g_l(figures))
    except LossError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"loss_share_pct = {share_pct:.6g}")
    print(f"loss_worst_code = {worst}")
    print(f"r_p_min_kohm = {r_p_kohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
