#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

from postlib import NUMBER, input_path, printed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG_NAME = "run.log"
SUBCIRCUIT = os.path.join("build", "study", "inductor", "inductor3.spice")
FREQUENCY = 2.44e9  # the deck's
BENCH_FIGURES = ("l_nh", "q", "srf_ghz")
MODEL_FIGURES = {"l_nh": "l_eff_nh", "q": "q_l", "srf_ghz": "srf_ghz"}


class InputError(Exception):
    pass


# READING
def read_log(path):
    if not os.path.isfile(path):
        raise InputError(f"missing bench log {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise InputError(f"empty bench log {path}")
    return {name: printed(text, name, path, InputError) for name in BENCH_FIGURES}


# THE MODEL'S OWN FIGURES
def pick():
    done = subprocess.run(["tclsh", os.path.join(ROOT, "sizing", "args.tcl"), "spiral"],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise InputError(f"sizing/args.tcl spiral failed: {done.stderr.strip()}")
    words = done.stdout.split()
    sizes = dict(zip(words[::2], words[1::2]))
    if sorted(sizes) != ["-d_out", "-n", "-s", "-w"]:
        raise InputError(f"sizing/args.tcl spiral gave {done.stdout.strip()!r}")
    return sizes


# The attached subcircuit must belong to the spiral that the model is run for.
def check_subcircuit(sizes):
    path = os.path.join(ROOT, SUBCIRCUIT)
    if not os.path.isfile(path):
        raise InputError(f"missing subcircuit {SUBCIRCUIT}")
    with open(path) as handle:
        head = handle.readline()
    found = re.match(r"\* inductor3: N (\S+), W (\S+) um, S (\S+) um, d_out (\S+) um", head)
    if not found:
        raise InputError(f"{SUBCIRCUIT}: garbled first line {head.strip()!r}")
    drawn = dict(zip(["-n", "-w", "-s", "-d_out"], found.groups()))
    for key, value in drawn.items():
        if not math.isclose(float(value), float(sizes[key]), rel_tol=1e-9):
            raise InputError(f"{SUBCIRCUIT} is for {key} {value}, the pick has {sizes[key]}")


def model(sizes, temperature):
    command = ["tclsh", os.path.join(ROOT, "model", "inductor.tcl")]
    for key, value in sizes.items():
        command += [key, value]
    command += ["-f", f"{FREQUENCY:g}", "-temp", f"{temperature:g}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise InputError(f"model/inductor.tcl failed: {done.stderr.strip()}")
    return {name: printed(done.stdout, key, "model/inductor.tcl", InputError) for name, key in MODEL_FIGURES.items()}


def main(arguments):
    path = input_path(arguments, LOG_NAME, "spiral_errors.py [RUN_LOG]", "bench log")
    try:
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise InputError("SIGNOFF_TEMP is not set, so the model has no temperature")
        if not NUMBER.fullmatch(temperature.strip()):
            raise InputError(f"SIGNOFF_TEMP = {temperature!r} is not a number")
        bench = read_log(path)
        sizes = pick()
        check_subcircuit(sizes)
        own = model(sizes, float(temperature))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"l_model_nh = {own['l_nh']:.6g}")
    print(f"q_model = {own['q']:.6g}")
    print(f"srf_model_ghz = {own['srf_ghz']:.6g}")
    print(f"l_err_pct = {100 * (bench['l_nh'] / own['l_nh'] - 1):.6g}")
    print(f"q_err_pct = {100 * (bench['q'] / own['q'] - 1):.6g}")
    print(f"srf_err_pct = {100 * (bench['srf_ghz'] / own['srf_ghz'] - 1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
