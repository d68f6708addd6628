#!/usr/bin/env python3
import os
import sys

import numpy as np

from envelope import NotRunning, WaveError, pick, power_up, read_wrdata
from postlib import run_folder

NAMES = ["outp", "outn", "vb1", "vb2", "vt", "idd"]
# case N of osc_tb: code 0 or 15, VCTRL at 0 or VDD
CASES = [(0, "0"), (0, "VDD"), (15, "0"), (15, "VDD")]


# BODY LOOP (second review case 4, design review R13, R19)
# The detectors hold VB2 at the lower peak of the outputs and VB1 at the
# upper one; a peak past VSS or VT leaves the node at that rail. The error
# and ripple are figures with rows of their own, so that a lost hold
# capacitor fails a row instead of voiding the run.
def hold(node, design, table, time):
    """Mean, error against the designed level and largest ripple in a period of one hold node."""
    ripple = 0.0
    for start, end in table[:, :2]:
        inside = (time >= start) & (time < end)
        ripple = max(ripple, float(np.ptp(node[inside])))
    inside = (time >= table[0, 0]) & (time < table[-1, 1])
    mean = float(node[inside].mean())
    return mean, abs(mean - design), ripple


def measure(wave, what):
    """t90 of one case and, where it has settled, its steady figures; raises WaveError for a
    waveform that cannot be read and for a core that does not run."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    t90, _, table, reason = power_up(time, diff, what)
    if isinstance(reason, NotRunning):
        raise reason
    out = {"t90": t90, "reason": reason}
    if table is None:
        return out
    inside = (time >= table[0, 0]) & (time < table[-1, 1])
    lows, highs = [], []
    for start, end in table[:, :2]:
        part = (time >= start) & (time < end)
        lows += [wave["outp"][part].min(), wave["outn"][part].min()]
        highs += [wave["outp"][part].max(), wave["outn"][part].max()]
    vt = float(wave["vt"][inside].mean())
    lower, upper = float(np.mean(lows)), float(np.mean(highs))
    vb2, error_2, ripple_2 = hold(wave["vb2"], max(lower, 0.0), table, time)
    vb1, error_1, ripple_1 = hold(wave["vb1"], min(upper, vt), table, time)
    out.update({
        "vpp_diff": float(table[:, 2].mean()),
        "idd_ua": float(-wave["idd"][inside].mean() * 1e6),
        "vb1": vb1, "vb2": vb2, "vt": vt,
        "vfwd_n": float(wave["vb2"][inside].max()),
        "vfwd_p": float((wave["vt"] - wave["vb1"])[inside].max()),
        "lower": lower, "upper": upper,
        "hold_err_vb1_mv": 1e3 * error_1, "hold_err_vb2_mv": 1e3 * error_2,
        "hold_ripple_vb1_mv": 1e3 * ripple_1, "hold_ripple_vb2_mv": 1e3 * ripple_2,
    })
    return out


def report(results):
    """The printed lines: each case, then each row's worst case over the codes and VCTRL ends.
    The steady figures are left out where a case has not settled, which fails their rows."""
    out = []
    for (code, vctrl), r in zip(CASES, results):
        if r["reason"] is not None:
            out.append(f"case code {code} VCTRL {vctrl}: not settled by {r['t90'] * 1e6:g} us, a lower bound of t90 "
                       f"({r['reason']})")
            continue
        out.append(f"case code {code} VCTRL {vctrl}: t90 {r['t90'] * 1e6:.4f} us, {r['vpp_diff']:.3f} Vpp, "
                   f"{r['idd_ua']:.1f} uA, VB2 {r['vb2']:.3f} V (lower peak {r['lower']:.3f}), "
                   f"VB1 {r['vb1']:.3f} V (upper peak {r['upper']:.3f}), VT {r['vt']:.3f} V")
    column = lambda key: [r[key] for r in results]
    figures = [("t90_us", 1e6 * results[pick(column("t90"), "max")]["t90"])]
    if all(r["reason"] is None for r in results):
        worst_n = pick(column("vfwd_n"), "max")
        worst_p = pick(column("vfwd_p"), "max")
        figures += [
            ("vpp_diff", results[pick(column("vpp_diff"), "min")]["vpp_diff"]),
            ("idd_ua", results[pick(column("idd_ua"), "max")]["idd_ua"]),
            ("vfwd_n", results[worst_n]["vfwd_n"]),
            ("vfwd_p", results[worst_p]["vfwd_p"]),
            ("vb2", results[worst_n]["vb2"]),
            ("vb1", results[worst_p]["vb1"]),
            ("vt", results[pick(column("vt"), "min")]["vt"]),
        ]
        for key in ("hold_err_vb1_mv", "hold_err_vb2_mv", "hold_ripple_vb1_mv", "hold_ripple_vb2_mv"):
            figures.append((key, results[pick(column(key), "max")][key]))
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
