#!/usr/bin/env python3
import sys

import numpy as np

from postlib import input_path, read_codes

CODES = 16
FILE_NAME = "bank_codes.txt"


class CodesError(Exception):
    pass


# STEPS
# LSB = (C(15) - C(0)) / 15. The step error of a code k is
# (C(k) - C(0)) - k * LSB, the endpoint error of its step from code 0, so it
# is zero at codes 0 and 15 by construction. step_err_pct is the largest
# absolute step error over all codes, in percent of LSB, and dnl_worst_code is
# the code where it lies (the lowest code on a tie, searched over 1 to 14).
def steps(capacitance):
    lsb = (capacitance[-1] - capacitance[0]) / (CODES - 1)
    if not lsb > 0:
        raise CodesError(f"C(15) = {capacitance[-1]:g} fF is not above C(0) = {capacitance[0]:g} fF, so there is no LSB")
    codes = np.arange(CODES)
    error = (capacitance - capacitance[0]) - codes * lsb
    inner = np.abs(error[1:-1])
    worst = 1 + int(np.argmax(inner))
    monotonic = bool(np.all(np.diff(capacitance) > 0))
    return 100 * inner[worst - 1] / lsb, monotonic, worst


def main(arguments):
    path = input_path(arguments, FILE_NAME, "bank_steps.py [CODES_FILE]", "codes file")
    try:
        error_pct, monotonic, worst = steps(np.array(read_codes(path, CODES, "capacitance", "codes file", CodesError)))
    except CodesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"step_err_pct = {error_pct:.6g}")
    print(f"monotonic = {int(monotonic)}")
    print(f"dnl_worst_code = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
