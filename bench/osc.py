#!/usr/bin/env python3
# usage: osc.py [FOLDER]  (default: $SIGNOFF_DIR)

import os
import sys

import numpy as np

from envelope import WaveError, frequency, pick, read_wrdata, settled
from postlib import run_folder

NAMES = ["outp", "outn", "vb1", "vb2", "vt", "idd"]
# case N of osc_tb: code 0 or 15, VCTRL at 0 or VDD
CASES = [(0, "0"), (0, "VDD"), (15, "0"), (15, "VDD")]

# BODY LOOP (second review case 4, design review R13)
# The detectors hold VB2 at the lower peak of the outputs and VB1 at the
# upper one; a peak past VSS or VT leaves the node at that rail. The divider
# of corebias pulls each node off the peak by up to 75 mV on the schematic,
# and C1 and C2 hold the ripple to 21 mV; without C2 VB2 ripples by 166 mV
# at tt (doc/vco.md).
HOLD_ERROR = 0.1
HOLD_RIPPLE = 0.05


def hold_check(name, node, design, table, time, what):
    """Mean, error against the designed level and ripple of one hold node; raises WaveError past the bounds."""
    ripple = 0.0
    for start, end in table[:, :2]:
        inside = (time >= start) & (time < end)
        ripple = max(ripple, np.ptp(node[inside]))
    inside = (time >= table[0, 0]) & (time < table[-1, 1])
    mean = node[inside].mean()
    error = abs(mean - design)
    if error > HOLD_ERROR:
        raise WaveError(f"{what}: {name} at {mean:.3f} V, {error * 1e3:.0f} mV off the {design:.3f} V that the "
                        f"detectors give for the output peaks, more than {HOLD_ERROR * 1e3:.0f} mV: the body loop is dead "
                        "or miswired")
    if ripple > HOLD_RIPPLE:
        raise WaveError(f"{what}: {name} ripples {ripple * 1e3:.0f} mV in a period, more than "
                        f"{HOLD_RIPPLE * 1e3:.0f} mV: its hold capacitor is lost")
    return mean, error, ripple


def measure(wave, what):
    """The steady figures of one case; raises WaveError for a core that does not run or a dead body loop."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    table = settled(time, diff, what)
    inside = (time >= table[0, 0]) & (time < table[-1, 1])
    lows, highs = [], []
    for start, end in table[:, :2]:
        part = (time >= start) & (time < end)
        lows += [wave["outp"][part].min(), wave["outn"][part].min()]
        highs += [wave["outp"][part].max(), wave["outn"][part].max()]
    vt = wave["vt"][inside].mean()
    lower, upper = float(np.mean(lows)), float(np.mean(highs))
    vb2, error_2, ripple_2 = hold_check("VB2", wave["vb2"], max(lower, 0.0), table, time, what)
    vb1, error_1, ripple_1 = hold_check("VB1", wave["vb1"], min(upper, vt), table, time, what)
    return {
        "f_ghz": frequency(table) / 1e9,
        "vpp_diff": float(table[:, 2].mean()),
        "idd_ua": float(-wave["idd"][inside].mean() * 1e6),
        "vb1": vb1, "vb2": vb2, "vt": float(vt),
        "vfwd_n": float(wave["vb2"][inside].max()),
        "vfwd_p": float((wave["vt"] - wave["vb1"])[inside].max()),
        "lower": lower, "upper": upper,
        "hold_err_mv": 1e3 * max(error_1, error_2), "hold_ripple_mv": 1e3 * max(ripple_1, ripple_2),
    }


def report(results):
    """The printed figures: each row's worst case over the codes and VCTRL ends."""
    out = []
    for (code, vctrl), r in zip(CASES, results):
        out.append(f"case code {code} VCTRL {vctrl}: {r['f_ghz']:.4f} GHz, {r['vpp_diff']:.3f} Vpp, {r['idd_ua']:.1f} uA, "
                   f"VB2 {r['vb2']:.3f} V (lower peak {r['lower']:.3f}), VB1 {r['vb1']:.3f} V (upper peak {r['upper']:.3f}), "
                   f"VT {r['vt']:.3f} V")
    column = lambda key: [r[key] for r in results]
    worst_n = pick(column("vfwd_n"), "max")
    worst_p = pick(column("vfwd_p"), "max")
    figures = [
        ("f_min_ghz", results[pick(column("f_ghz"), "min")]["f_ghz"]),
        ("f_max_ghz", results[pick(column("f_ghz"), "max")]["f_ghz"]),
        ("vpp_diff", results[pick(column("vpp_diff"), "min")]["vpp_diff"]),
        ("idd_ua", results[pick(column("idd_ua"), "max")]["idd_ua"]),
        ("vfwd_n", results[worst_n]["vfwd_n"]),
        ("vfwd_p", results[worst_p]["vfwd_p"]),
        ("vb2", results[worst_n]["vb2"]),
        ("vb1", results[worst_p]["vb1"]),
        ("vt", results[pick(column("vt"), "min")]["vt"]),
        ("hold_err_mv", results[pick(column("hold_err_mv"), "max")]["hold_err_mv"]),
        ("hold_ripple_mv", results[pick(column("hold_ripple_mv"), "max")]["hold_ripple_mv"]),
    ]
    out += [f"{name} = {value:.6g}" for name, value in figures]
    return out


def main(arguments):
    folder = run_folder(arguments, "osc.py [FOLDER]")
    try:
        results = []
        for index, (code, vctrl) in enumerate(CASES):
            path = os.path.join(folder, f"osc_case{index}")
            results.append(measure(read_wrdata(path, NAMES), f"code {code}, VCTRL {vctrl}"))
        lines = report(results)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
