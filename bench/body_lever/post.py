#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

# the bench folder's shared helpers
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from postlib import read_text  # noqa: E402

CORE_COLUMNS = [
    "v-sweep", "v(vdd)", "v(nb1)", "v(nb2)", "v(cm)",
    "@n.xn1.nsg13_lv_nmos[gm]", "@n.xp1.nsg13_lv_pmos[gm]",
    "@n.xn1.nsg13_lv_nmos[ids]", "@n.xp1.nsg13_lv_pmos[ids]",
    "@n.xn1.nsg13_lv_nmos[vth]", "@n.xp1.nsg13_lv_pmos[vth]",
    "i(vib2)", "i(vib1)", "i(viso)",
    "i(vdn_hi)", "i(vdn_lo)", "i(vdp_hi)", "i(vdp_lo)",
]
VTH_COLUMNS = ["v-sweep", "v(b)", "@n.xm1.nsg13_lv_nmos[vth]", "@n.xm1.nsg13_lv_nmos[ids]"]

GRID_TOLERANCE = 1e-6
GM_STEP = 1e-3
GM_AGREEMENT = 0.02
FORWARD = 0.35
CORNERS = ["tt", "ss_hot", "ff_cold", "fs", "sf"]
TABLE_VDD = [1.08, 1.2, 1.32]
NOMINAL = {"tt": 1.2, "ss_hot": 1.08, "ff_cold": 1.32, "fs": 1.2, "sf": 1.2}
JUNCTION_FWD = [0.0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.5]


class StudyError(Exception):
    pass


# READING
def read_grid(path):
    if not os.path.isfile(path):
        raise StudyError(f"missing grid file {path}")
    grid = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words:
                grid[words[0]] = words[1:]
    if "kind" not in grid:
        raise StudyError(f"{path}: no kind line")
    return grid


def axis(grid, key, path):
    try:
        start, stop, step = (float(word) for word in grid[key])
    except (KeyError, ValueError):
        raise StudyError(f"{path}: no sweep 'start stop step' for {key}")
    count = (stop - start) / step
    if step <= 0 or abs(count - round(count)) > 1e-6:
        raise StudyError(f"{path}: {key} sweep is not a whole number of steps")
    return start + step * np.arange(round(count) + 1)


def read_table(path, columns):
    text = read_text(path, "simulation output", StudyError)
    lines = text.splitlines()
    header = lines[0].split()
    if header != columns:
        raise StudyError(f"{path}: garbled header, expected {len(columns)} columns "
                         f"{columns[:3]}..., found {header[:3]}...")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise StudyError(f"{path}: line {number} has {len(words)} values, "
                             f"expected {len(columns)} (garbled or truncated)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}: line {number} is garbled: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise StudyError(f"{path}: header only, no data")
    return np.array(rows)


def match_axis(values, expected, name, path):
    if values.shape != expected.shape or np.max(np.abs(values - expected)) > GRID_TOLERANCE:
        raise StudyError(f"{path}: {name} does not follow the grid of the run")


# CORE SWEEP
def load_core(run):
    dat = os.path.join(run, "sweep.dat")
    grid_path = os.path.join(run, "grid.txt")
    return load_core_files(dat, grid_path)


def load_core_files(dat, grid_path):
    grid = read_grid(grid_path)
    if grid["kind"] != ["core"]:
        raise StudyError(f"{grid_path}: not a core sweep")
    mode = grid.get("mode", [""])[0]
    if mode not in ("n", "p", "both"):
        raise StudyError(f"{grid_path}: unknown mode {mode}")
    vdd_axis = axis(grid, "vdd", grid_path)
    fwd_axis = axis(grid, "fwd", grid_path)
    table = read_table(dat, CORE_COLUMNS)

    expected = len(vdd_axis) * len(fwd_axis)
    if len(table) != expected:
        raise StudyError(f"{dat}: truncated, {len(table)} of {expected} sweep points")
    column = {name: table[:, index].reshape(len(fwd_axis), len(vdd_axis))
              for index, name in enumerate(CORE_COLUMNS)}

    # VDD inner, forward bias outer, as ngspice nests the two sources
    vdd = column["v(vdd)"]
    match_axis(vdd, np.tile(vdd_axis, (len(fwd_axis), 1)), "VDD", dat)
    fwd_grid = np.tile(fwd_axis[:, None], (1, len(vdd_axis)))
    zero = np.zeros_like(fwd_grid)
    fwd_n = column["v(nb2)"]
    fwd_p = vdd - column["v(nb1)"]
    match_axis(fwd_n, fwd_grid if mode in ("n", "both") else zero, "VB2", dat)
    match_axis(fwd_p, fwd_grid if mode in ("p", "both") else zero, "VDD - VB1", dat)

    core = {
        "corner": grid.get("corner", ["?"])[0],
        "mode": mode,
        "temp": float(grid.get("temp", ["nan"])[0]),
        "vdd_axis": vdd_axis,
        "fwd_axis": fwd_axis,
        "vcm": column["v(cm)"],
        "gm_n": column["@n.xn1.nsg13_lv_nmos[gm]"],
        "gm_p": column["@n.xp1.nsg13_lv_pmos[gm]"],
        "vth_n": column["@n.xn1.nsg13_lv_nmos[vth]"],
        "vth_p": column["@n.xp1.nsg13_lv_pmos[vth]"],
        "current": 2 * column["@n.xn1.nsg13_lv_nmos[ids]"],
        "body_n": column["i(vib2)"],
        "body_n_iso": column["i(viso)"],
        "body_n_psp": column["i(vib2)"] - column["i(viso)"],
        "body_p": -column["i(vib1)"],
    }

    # Both pairs carry one current, apart from the drain junctions on cm.
    ids_n = column["@n.xn1.nsg13_lv_nmos[ids]"]
    ids_p = np.abs(column["@n.xp1.nsg13_lv_pmos[ids]"])
    if np.any(ids_n <= 0) or np.any(np.abs(ids_n - ids_p) > 1e-3 * ids_n + 1e-9):
        raise StudyError(f"{dat}: NMOS and PMOS currents differ, no common operating point")

    # model gm against the 1 mV copies
    fd_n = (column["i(vdn_hi)"] - column["i(vdn_lo)"]) / (2 * GM_STEP)
    fd_p = (column["i(vdp_lo)"] - column["i(vdp_hi)"]) / (2 * GM_STEP)
    for name, model, step in (("NMOS", core["gm_n"], fd_n), ("PMOS", core["gm_p"], fd_p)):
        if np.any(model <= 0):
            raise StudyError(f"{dat}: {name} gm is not positive")
        error = np.max(np.abs(step / model - 1))
        if error > GM_AGREEMENT:
            raise StudyError(f"{dat}: {name} gm and its 1 mV difference differ by {error:.1%}")
        core[f"gm_check_{name.lower()}"] = error
    return core


def at(core, name, vdd, fwd):
    row = np.flatnonzero(np.abs(core["fwd_axis"] - fwd) < GRID_TOLERANCE)
    col = np.flatnonzero(np.abs(core["vdd_axis"] - vdd) < GRID_TOLERANCE)
    if len(row) != 1 or len(col) != 1:
        raise StudyError(f"{core['corner']} {core['mode']}: no point at VDD {vdd} V, "
                         f"forward bias {fwd} V")
    return core[name][row[0], col[0]]


# EQ. 3
def eq3(dat, grid_path):
    grid = read_grid(grid_path)
    if grid["kind"] != ["vth"]:
        raise StudyError(f"{grid_path}: not a threshold sweep")
    vb_axis = axis(grid, "vb", grid_path)
    table = read_table(dat, VTH_COLUMNS)
    if len(table) != len(vb_axis):
        raise StudyError(f"{dat}: truncated, {len(table)} of {len(vb_axis)} sweep points")
    match_axis(table[:, 1], vb_axis, "body voltage", dat)

    def vth(vsb):
        row = np.flatnonzero(np.abs(table[:, 1] + vsb) < GRID_TOLERANCE)
        if len(row) != 1:
            raise StudyError(f"{dat}: no point at V_sb = {vsb} V")
        return table[row[0], 2]

    vth_0, vth_half, vth_one, vth_fwd = vth(0.0), vth(0.5), vth(1.0), vth(-0.3)

    # Two reverse biases fix 2 phi_F through the ratio of their shifts, which
    # runs from sqrt(2) (2 phi_F -> 0) to 2 (2 phi_F -> infinity).
    ratio = (vth_one - vth_0) / (vth_half - vth_0)
    shape = lambda p: (math.sqrt(p + 1) - math.sqrt(p)) / (math.sqrt(p + 0.5) - math.sqrt(p))
    low, high = 1e-6, 100.0
    if not shape(low) < ratio < shape(high):
        raise StudyError(f"{dat}: shift ratio {ratio:.4f} has no Eq. 3 solution")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if shape(middle) < ratio:
            low = middle
        else:
            high = middle
    two_phi = 0.5 * (low + high)
    gamma = (vth_half - vth_0) / (math.sqrt(two_phi + 0.5) - math.sqrt(two_phi))
    if two_phi <= 0.3:
        raise StudyError(f"{dat}: 2 phi_F = {two_phi:.3f} V, Eq. 3 undefined at V_sb = -0.3 V")
    hand = gamma * (math.sqrt(two_phi - 0.3) - math.sqrt(two_phi))
    return {
        "vth_sb0": vth_0, "vth_sb_rev0p5": vth_half, "vth_sb_rev1": vth_one,
        "vth_sb_fwd0p3": vth_fwd, "shift_ratio": ratio, "two_phi_f": two_phi,
        "gamma": gamma, "shift_sim_mv": 1e3 * (vth_fwd - vth_0), "shift_hand_mv": 1e3 * hand,
    }


# TABLES
def load_all(root):
    runs = {}
    for corner in CORNERS:
        for mode in ("n", "p", "both"):
            runs[corner, mode] = load_core(os.path.join(root, f"core_{corner}_{mode}"))
    for mode in ("n", "p"):
        runs["tt_hot", mode] = load_core(os.path.join(root, f"core_tt_hot_{mode}"))
    for mode in ("n", "p", "both"):
        runs["low", mode] = load_core(os.path.join(root, f"low_tt_{mode}"))
    return runs


def ratios(run, vdd):
    return {name: at(run, name, vdd, FORWARD) / at(run, name, vdd, 0.0)
            for name in ("current", "gm_n", "gm_p")}


def tables(root):
    runs = load_all(root)
    figures = {}
    lines = ["Gm of one device and core current, zero and 0.35 V forward bias on both pairs", "",
             "| Corner | VDD | Gm_NMOS 0 | Gm_NMOS 0.35 | Gm_PMOS 0 | Gm_PMOS 0.35 "
             "| Current 0 | Current 0.35 | V_cm 0 |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        run = runs[corner, "both"]
        for vdd in TABLE_VDD:
            cells = [corner, f"{vdd:.2f} V"]
            for name, scale, unit, digits in (("gm_n", 1e3, "mS", 3), ("gm_p", 1e3, "mS", 3),
                                              ("current", 1e6, "µA", 1)):
                for fwd in (0.0, FORWARD):
                    cells.append(f"{scale * at(run, name, vdd, fwd):.{digits}f} {unit}")
            cells.append(f"{at(run, 'vcm', vdd, 0.0):.3f} V")
            lines.append("| " + " | ".join(cells) + " |")
            tag = f"{corner}_{vdd:.2f}".replace(".", "p")
            figures[f"gm_n_{tag}_ms"] = 1e3 * at(run, "gm_n", vdd, 0.0)
            figures[f"gm_p_{tag}_ms"] = 1e3 * at(run, "gm_p", vdd, 0.0)
            figures[f"current_{tag}_ua"] = 1e6 * at(run, "current", vdd, 0.0)

    lines += ["", "Ratio that 0.35 V of forward bias buys, at the corner's own supply", "",
              "| Corner | VDD | Bias on | Current | Gm_NMOS | Gm_PMOS |", "|---|---|---|---|---|---|"]
    cases = [("ss_hot", 1.08), ("ff_cold", 1.32), ("tt", 1.2), ("low", 0.6)]
    for corner, vdd in cases:
        for mode, label in (("n", "NMOS"), ("p", "PMOS"), ("both", "both")):
            result = ratios(runs[corner, mode], vdd)
            name = "tt, paper supply" if corner == "low" else corner
            lines.append(f"| {name} | {vdd:.2f} V | {label} | {result['current']:.3f} "
                         f"| {result['gm_n']:.3f} | {result['gm_p']:.3f} |")
            for key, value in result.items():
                figures[f"ratio_{corner}_{mode}_{key}"] = value

    lines += ["", "gm/Id of the NMOS device at zero bias", "", "| Corner | VDD | gm/Id |", "|---|---|---|"]
    for corner, vdd in cases:
        run = runs[corner, "both"]
        value = at(run, "gm_n", vdd, 0.0) / (at(run, "current", vdd, 0.0) / 2)
        lines.append(f"| {'tt, paper supply' if corner == 'low' else corner} | {vdd:.2f} V "
                     f"| {value:.1f} 1/V |")
        figures[f"gm_over_id_{corner}"] = value

    lines += ["", "Body current against forward bias (nA), positive when forward", "",
              "| Forward bias | ss 125 C p-well, PSP | ss 125 C p-well, isolbox | ss 125 C n-well "
              "| tt 125 C p-well, PSP | tt 125 C n-well | tt 27 C p-well, PSP | tt 27 C n-well |",
              "|---|---|---|---|---|---|---|---|"]
    sources = [(runs["ss_hot", "n"], "body_n_psp", 1.08), (runs["ss_hot", "n"], "body_n_iso", 1.08),
               (runs["ss_hot", "p"], "body_p", 1.08), (runs["tt_hot", "n"], "body_n_psp", 1.2),
               (runs["tt_hot", "p"], "body_p", 1.2), (runs["tt", "n"], "body_n_psp", 1.2),
               (runs["tt", "p"], "body_p", 1.2)]
    for fwd in JUNCTION_FWD:
        cells = [f"{fwd:.2f} V"] + [f"{1e9 * at(run, name, vdd, fwd):.3g}"
                                    for run, name, vdd in sources]
        lines.append("| " + " | ".join(cells) + " |")
    for run, name, vdd in sources:
        figures[f"junction_{run['corner']}_{name}_0p35_na"] = 1e9 * at(run, name, vdd, FORWARD)
    figures["junction_ss_hot_body_n_0p35_na"] = 1e9 * at(runs["ss_hot", "n"], "body_n", 1.08, FORWARD)
    lines.append("")
    for name in ("body_n_psp", "body_p"):
        hot = figures[f"junction_tt_hot_{name}_0p35_na"]
        cold = figures[f"junction_tt_{name}_0p35_na"]
        figures[f"junction_growth_27_to_125_{name}"] = hot / cold
        lines.append(f"- tt, 0.35 V, {name}: 125 C over 27 C = {hot / cold:.0f}")

    result = eq3(os.path.join(root, "vth", "sweep.dat"), os.path.join(root, "vth", "grid.txt"))
    lines += ["", "Eq. 3 at V_sb = -0.3 V, tt, 27 C", ""]
    lines += [f"- {key} = {value:.5g}" for key, value in result.items()]
    figures.update(result)

    worst = max(max(run["gm_check_nmos"], run["gm_check_pmos"]) for run in runs.values())
    figures["gm_check_worst"] = worst
    lines += ["", f"Model gm against the 1 mV difference, worst of all points: {worst:.2%}"]
    return "\n".join(lines) + "\n", figures


# COMMANDS
def main(argv):
    if len(argv) < 2:
        raise StudyError("usage: post.py check DAT GRID | eq3 DAT GRID | tables RUN_ROOT")
    command = argv[1]
    if command == "check" and len(argv) == 4:
        core = load_core_files(argv[2], argv[3])
        print(f"points = {core['gm_n'].size}")
        print(f"gm_check_nmos = {core['gm_check_nmos']:.5f}")
        print(f"gm_check_pmos = {core['gm_check_pmos']:.5f}")
    elif command == "eq3" and len(argv) == 4:
        for key, value in eq3(argv[2], argv[3]).items():
            print(f"{key} = {value:.6g}")
    elif command == "tables" and len(argv) == 3:
        text, figures = tables(argv[2])
        with open(os.path.join(argv[2], "tables.md"), "w") as handle:
            handle.write(text)
        with open(os.path.join(argv[2], "figures.txt"), "w") as handle:
            for key, value in figures.items():
                handle.write(f"{key} = {value:.6g}\n")
        print(text, end="")
    else:
        raise StudyError(f"bad arguments: {' '.join(argv[1:])}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
