#!/usr/bin/env python3
# ==============================================================================
# unit_table.py : corner figure table of the cells for the synthesis
# ==============================================================================

import argparse
import hashlib
import math
import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_LINES = {"tt": "* run at tt, 1.2 V, 27 C",
                "ss_cold": "* run at ss, 1.08 V, -20 C",
                "ff_hot": "* run at ff, 1.32 V, 85 C"}
W_TRIM  = 2 * math.pi * 265e6

# ------------------------------------------------------------------------------
# Bench figures to parameters
# ------------------------------------------------------------------------------

# parameter: (bench, figure, factor, how it is read). G is differential, every
# other figure per side. The unit's G, output conductance and lag come from
# gmtrack, where bpf_bias sets the unit's current as in the filter. gmtrack
# reads the conductance across both outputs and prints it doubled, per side.
CELL_FIGURES = {
    "g_unit_s":     ("gmtrack", "gm_us",          1e-6,  "differential, under bpf_bias"),
    "g_out_side_s": ("gmtrack", "gout_side_265_us", 1e-6, "per side at 265 MHz"),
    "lag_deg":      ("gmtrack", "gm_phase_deg",   1.0,   "phase of G at 265 MHz, under bpf_bias"),
    "c_in_f":       ("gm",      "cin_unit_ff",    1e-15, "per side"),
    "c_out_f":      ("gm",      "cout_unit_ff",   1e-15, "per side"),
    "c_buf_f":      ("buf",     "cin_ff",         1e-15, "per side at 265 MHz"),
    "g_buf_s":      ("buf",     "gin_us",         1e-6,  "per side at 265 MHz"),
    "c_clamp_f":    ("clamp",   "cpar_ff",        1e-15, "one side driven, the other held"),
}

# Figures of a half cell, or half the unit's where the bench prints none
HALF_FIGURES = {
    "g_half_s":          ("gm", "gm_half_us",   1e-6,  "g_unit_s"),
    "g_out_half_side_s": ("gm", "gout_half_side_us", 1e-6, "g_out_side_s"),
    "c_in_half_f":       ("gm", "cin_half_ff",  1e-15, "c_in_f"),
    "c_out_half_f":      ("gm", "cout_half_ff", 1e-15, "c_out_f"),
}

# Printed only once the lead is drawn
OPTIONAL_FIGURES = {
    "lead_r_ohm": ("gm", "lead_r_ohm", 1.0, "lead resistance of one unit of fixed plate"),
}

BUFFER_GAIN = ("buf", "gain_db")

# Trim bench: per-side capacitance of one unit at codes 0 to 15, the lowest bit
# Q, and the loads a floating unit puts on its own sides
BANK_FIGURES = {
    "ground":   {"vector": "cg_ff", "q": "q_cap",  "cell": "bpf_cap"},
    "floating": {"vector": "cf_ff", "q": "q_capf", "cell": "bpf_capf"},
}
FLOATING_LOADS = ("capf_a_ground_ff", "capf_b0_ground_ff", "capf_b15_ground_ff")

BENCHES = ("gm", "gmtrack", "trim", "buf", "clamp")

# cap_cmim sidewall capacitance, the same at every corner (cmim_core CJSW)
MIM_EDGE_F_PER_UM = 0.04e-15

NAME_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(Exception):
    pass


# ==============================================================================
# Run logs
# ==============================================================================

def read_log(path):
    """Figures of one run log: `name = number` lines and printed vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no run log")
    scalars = {}
    vectors = {}
    columns = None
    for line in path.read_text(errors="replace").splitlines():
        match = NAME_LINE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if not math.isfinite(value):
                raise TableError(f"{path}: {name} is not finite")
            if name in scalars and scalars[name] != value:
                raise TableError(f"{path}: {name} printed twice with different values")
            scalars[name] = value
            columns = None
            continue
        words = line.split()
        if words and words[0] == "Index" and len(words) > 1:
            columns = words[1:]
            for name in columns:
                vectors.setdefault(name, {})
            continue
        if columns and words and re.fullmatch(r"\d+", words[0]):
            if len(words) != len(columns) + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
                raise TableError(f"{path}: garbled row of {', '.join(columns)}: {line.strip()}")
            for name, word in zip(columns, words[1:]):
                vectors[name][int(words[0])] = float(word)
    return scalars, vectors


def run_dir(runs, bench, corner):
    return pathlib.Path(runs) / f"{bench}_{corner}"


def run_log(runs, bench, corner):
    return run_dir(runs, bench, corner) / "spec" / bench / corner / "run.log"


def corner_line(runs, bench, corner):
    """First line of the run's deck, which must name the corner's process, supply and temperature."""
    deck = run_log(runs, bench, corner).with_name("run.sp")
    if not deck.is_file():
        raise TableError(f"{deck}: no deck beside the run log")
    lines = deck.read_text(errors="replace").splitlines()
    line = lines[0].strip() if lines else ""
    if not line.startswith(CORNER_LINES[corner]):
        raise TableError(f"{deck}: deck ran at '{line}', not at {corner}")
    return line


def netlists(runs, bench, corner):
    """Cell netlists a run used, with a short hash of each."""
    folder = run_dir(runs, bench, corner) / "netlists"
    rows = []
    for path in sorted(folder.glob("*.spice")) if folder.is_dir() else []:
        digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
        rows.append((path.name.replace(".spice", ""), digest))
    return rows


def figure(logs, bench, corner, name):
    scalars = logs[(bench, corner)][0]
    if name not in scalars:
        raise TableError(f"{bench} at {corner}: no figure {name} in its run log")
    return scalars[name]


# ==============================================================================
# Capacitor banks
# ==============================================================================

def mim_plates(netlist_text, cell):
    """cap_cmim plates of a bank cell as (area um2, edge um, fixed) rows.

    The fixed plate is the one whose second terminal is not a bit node n0 to n3.
    """
    inside = False
    plates = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or "cap_cmim" not in words:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width = float(params["w"].rstrip("u")) * (1 if params["w"].endswith("u") else 1e6)
            length = float(params["l"].rstrip("u")) * (1 if params["l"].endswith("u") else 1e6)
            count = int(float(params.get("m", "1")))
        except (KeyError, ValueError) as error:
            raise TableError(f"{cell}: unreadable cap_cmim line: {line.strip()}") from error
        terminals = words[1:3]
        fixed = not any(re.fullmatch(r"n\d", terminal) for terminal in terminals)
        plates.append((count * width * length, count * 2 * (width + length), fixed))
    if not any(row[2] for row in plates) or all(row[2] for row in plates):
        raise TableError(f"{cell}: no fixed plate and bit plates found in its netlist")
    return plates


def bank(values, q_min, plates):
    """Bank parameters from the 16 per-side capacitances of one unit.

    Code 15 holds all the MIM, so it sets the corner's area capacitance, and the
    drawn plates split it into the fixed plate and the bits. The bit switches'
    series resistance follows from the lowest bit Q at 265 MHz.
    """
    if sorted(values) != list(range(16)):
        raise TableError(f"bank sweep has codes {sorted(values)}, not 0 to 15")
    caps = [values[code] for code in range(16)]
    if any(not math.isfinite(value) or value <= 0 for value in caps):
        raise TableError("bank sweep holds a non-positive capacitance")
    if any(later <= earlier for earlier, later in zip(caps, caps[1:])):
        raise TableError("bank capacitance does not rise with the code")
    mean = sum(range(16)) / 16
    slope = sum((code - mean) * (caps[code] - sum(caps) / 16) for code in range(16)) \
        / sum((code - mean) ** 2 for code in range(16))
    fixed_area = sum(area for area, _, fixed in plates if fixed)
    fixed_edge = sum(edge for _, edge, fixed in plates if fixed)
    bit_area = sum(area for area, _, fixed in plates if not fixed)
    bit_edge = sum(edge for _, edge, fixed in plates if not fixed)
    full = caps[15]
    density = (full - MIM_EDGE_F_PER_UM * (fixed_edge + bit_edge)) / (fixed_area + bit_area)
    c_fixed = density * fixed_area + MIM_EDGE_F_PER_UM * fixed_edge
    c_lsb = (full - c_fixed) / 15
    residual = 1 - slope / c_lsb
    if not -0.01 <= residual < 0.5 or not q_min > 0:
        raise TableError(f"bank figures out of range: residual share {residual:.3g}, Q {q_min:.3g}")

    # A share within 1 % below zero is the plate split's rounding, and is held at zero.
    return {"c_fixed_f": c_fixed, "c_lsb_f": c_lsb, "residual_share": max(0.0, residual),
            "r_switch_lsb_ohm": 1 / (W_TRIM * q_min * c_lsb)}


# ==============================================================================
# Table
# ==============================================================================

def build(runs):
    """Parameters per corner and the record of the runs they came from."""
    logs = {}
    record = []
    for bench in BENCHES:
        for corner in CORNERS:
            path = run_log(runs, bench, corner)
            logs[(bench, corner)] = read_log(path)
            corner_line(runs, bench, corner)
            record.append((bench, corner, path, netlists(runs, bench, corner)))

    table = {}
    for corner in CORNERS:
        row = {}
        for key, (bench, name, factor, _) in CELL_FIGURES.items():
            row[key] = figure(logs, bench, corner, name) * factor
        for key, (bench, name, factor, whole) in HALF_FIGURES.items():
            scalars = logs[(bench, corner)][0]
            row[key] = scalars[name] * factor if name in scalars else row[whole] / 2
        for key, (bench, name, factor, _) in OPTIONAL_FIGURES.items():
            scalars = logs[(bench, corner)][0]
            if name in scalars:
                row[key] = scalars[name] * factor
        row["buffer_gain"] = 10 ** (figure(logs, *BUFFER_GAIN[:1], corner, BUFFER_GAIN[1]) / 20)

        netlist_folder = run_dir(runs, "trim", corner) / "netlists"
        vectors = logs[("trim", corner)][1]
        for form, names in BANK_FIGURES.items():
            if names["vector"] not in vectors:
                raise TableError(f"trim at {corner}: no vector {names['vector']} in its run log")
            source = netlist_folder / f"{names['cell']}.schematic.spice"
            if (netlist_folder / f"{names['cell']}.spice").is_file():
                raise TableError(f"trim at {corner}: {names['cell']} ran from its extraction; the bank figures are "
                                 "those of the unit without its wiring, which the synthesis adds itself")
            if not source.is_file():
                raise TableError(f"trim at {corner}: no netlist {source}")
            plates = mim_plates(source.read_text(), names["cell"])
            values = {code: value * 1e-15 for code, value in vectors[names["vector"]].items()}
            row[form] = bank(values, figure(logs, "trim", corner, names["q"]), plates)
        a_side, b_low, b_high = (figure(logs, "trim", corner, name) * 1e-15 for name in FLOATING_LOADS)
        row["floating"].update({"a_ground_f": a_side, "b_ground_f": b_low, "b_ground_step_f": (b_high - b_low) / 15})
        check(row, corner)
        table[corner] = row
    return table, record


LIMITS = {
    "g_unit_s": (50e-6, 5e-3), "g_out_side_s": (0.1e-6, 100e-6), "lag_deg": (-30.0, 5.0),
    "c_in_f": (1e-15, 200e-15), "c_out_f": (1e-15, 300e-15), "c_buf_f": (1e-15, 500e-15),
    "g_buf_s": (0.0, 1e-3), "c_clamp_f": (0.0, 100e-15), "buffer_gain": (0.1, 10.0),
}


def check(row, corner):
    """Every parameter finite and of the right order, to catch a unit or scale slip."""
    for key, (low, high) in LIMITS.items():
        value = row[key]
        if not math.isfinite(value) or not low <= value <= high:
            raise TableError(f"{corner}: {key} = {value:.4g} outside {low:.3g} to {high:.3g}")


def fmt(value):
    return f"{value:.6g}"


def write(table, record, command, path):
    rule = "# " + "=" * 78
    lines = [rule, "# unit_figures.toml : cell figures per corner for the synthesis", rule, "#",
             "# Generated by `make unit-table`, which runs the benches below and then", f"# `{command}`. Do not edit.", "#",
             "# Runs (signoff sim, schematic netlists with a short sha256 of each):"]
    for bench, corner, log, cells in record:
        lines.append(f"#   {bench:8s} {corner:8s} {log}")
        if cells:
            lines.append("#            " + ", ".join(f"{name} {digest}" for name, digest in cells))
    lines += ["#", "# Every deck's first line names its corner:"]
    lines += [f"#   {corner:8s} {CORNER_LINES[corner][2:]}" for corner in CORNERS]
    lines += ["#", "# Figures read (bench figure x factor):"]
    for key, (bench, name, factor, how) in CELL_FIGURES.items():
        lines.append(f"#   {key:18s} {bench} {name} x {factor:g}, {how}")
    for key, (bench, name, factor, whole) in HALF_FIGURES.items():
        lines.append(f"#   {key:18s} {bench} {name} x {factor:g}, or half of {whole} where not printed")
    for key, (bench, name, factor, how) in OPTIONAL_FIGURES.items():
        lines.append(f"#   {key:18s} {bench} {name} x {factor:g} where printed, {how}")
    lines.append(f"#   {'buffer_gain':18s} {BUFFER_GAIN[0]} {BUFFER_GAIN[1]}, as a ratio")
    lines.append("#   banks              trim cg_ff and cf_ff (per side, one unit, codes 0 to 15), q_cap and q_capf,")
    lines.append("#                      the drawn cap_cmim plates of bpf_cap and bpf_capf, and the capf side loads;")
    lines.append("#                      r_switch_lsb_ohm x c_lsb_f is the bits' time constant 1/(w Q) at 265 MHz")
    lines += ["#", "# Conductances in S, capacitances in F, resistances in ohm, lag in degrees at", "# 265 MHz.",
              "# G is differential, every other figure per side.", ""]
    for corner in CORNERS:
        row = table[corner]
        lines.append(f"[corner.{corner}]")
        scalars = [key for key in row if not isinstance(row[key], dict)]
        width = max(len(key) for key in scalars)
        lines += [f"{key:{width}s} = {fmt(row[key])}" for key in scalars]
        for form in BANK_FIGURES:
            lines += ["", f"[corner.{corner}.{form}]"]
            width = max(len(key) for key in row[form])
            lines += [f"{key:{width}s} = {fmt(value)}" for key, value in row[form].items()]
        lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the corner figure table of the cells.")
    parser.add_argument("--runs", default="build/sim", help="folder of BENCH_CORNER run folders")
    parser.add_argument("--out", default="synth/unit_figures.toml")
    args = parser.parse_args(argv)
    try:
        table, record = build(args.runs)
    except TableError as error:
        print(f"unit_table: {error}", file=sys.stderr)
        return 1
    command = f"python3 scripts/unit_table.py --runs {args.runs} --out {args.out}"
    write(table, record, command, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
