#!/usr/bin/env python3
# ==============================================================================
# bpf_synth.py : element synthesis of the bpf265 gm-C filter
# ==============================================================================

import argparse
import copy
import itertools
import json
import math
import multiprocessing
import pathlib
import sys
import tomllib

import numpy as np

import network
from network import (CODE_MID, CODES, CORNERS, F_CENTRE, F_REJECT, FILTER_NODES, FLOATING, W_CENTRE, Network,
                     bank_capacitance, coupling_report, coupling_sign, coupling_zeros, cross_pair, edges,
                     figures, prototype_network, rejection, ripple, span_and_step, sweep, to_db, worst)

# ==============================================================================
# Targets
# ==============================================================================

F_EDGE_LOW       = 205e6
F_EDGE_HIGH      = 343e6
F_ZERO_LOW       = 140e6
F_ZERO_HIGH      = 500e6
GAIN_V3_DB       = 1.6
FBW_TARGET       = 52.0
RIPPLE_TARGET    = 0.5
SHARE_TARGET     = 0.15      # untrimmed share p of a node
CODE_TT          = CODE_MID
GAIN_RATIOS      = (16, 20, 25)

# Score weights of the integer search, per gm unit and per unit of share excess
POWER_WEIGHT     = 0.25
SHARE_WEIGHT     = 0.5
UNIT_BUDGET      = 60        # transconductor units, about 4.8 mA of the 10 mW

HERE = pathlib.Path(__file__).resolve().parent
TABLE = HERE / "unit_figures.toml"
ESTIMATES = HERE / "estimates.toml"
PAIR_LOADS = HERE / "pair_loads.toml"


# ==============================================================================
# Figures
# ==============================================================================

def load(table=TABLE, estimates=ESTIMATES, pair_loads=None):
    """Cell figures of every corner, with the estimates, the calibration and,
    where a file is given, the drawn pair's extracted loads."""
    return network.read_figures(table, estimates, pair_loads)


def build(design, figs, corner="tt", code=CODE_MID, lead_tau=0.0):
    return network.build_network(design, figs[corner], code, lead_tau)


def with_cells(figs, corner, lag_deg=None, g_out_side=None):
    """Copy of the figures with one corner's lag or output conductance replaced."""
    result = copy.deepcopy(figs)
    row = result[corner]
    if lag_deg is not None:
        row["lag_deg"] = lag_deg
    if g_out_side is not None:
        row["g_out_half_side_s"] *= g_out_side / row["g_out_side_s"]
        row["g_out_side_s"] = g_out_side
    return result


# ==============================================================================
# Coupled-resonator prototype
# ==============================================================================

def cells_from_prototype(g_in, g_t1, g_t3, gyrator, cross):
    """Cell list from integer units.

    gyrator maps resonator index to (units V->U, units U->V). cross maps a
    resonator pair (i, j) to (units V_i->U_j, units V_j->U_i, gamma_ij).
    """
    cells = [
        {"name": "gm_in", "from": "in", "to": "v1", "units": g_in, "sign": 1},
        {"name": "gm_t1", "from": "v1", "to": "v1", "units": g_t1, "sign": -1},
        {"name": "gm_t3", "from": "v3", "to": "v3", "units": g_t3, "sign": -1},
    ]
    for k in (1, 2, 3):
        forward, back = gyrator[k]
        cells.append({"name": f"gm_a{k}", "from": f"v{k}", "to": f"u{k}", "units": forward, "sign": 1})
        cells.append({"name": f"gm_b{k}", "from": f"u{k}", "to": f"v{k}", "units": back, "sign": -1})
    for (first, second), (forward, back, gamma) in cross.items():
        cells += cross_pair(first, second, forward, back, gamma)
    return cells


# ==============================================================================
# Least-squares fit
# ==============================================================================

def least_squares(residual, x0, iterations=60):
    """Levenberg-Marquardt on a residual vector, finite-difference Jacobian."""
    x = np.array(x0, dtype=float)
    r = residual(x)
    cost = r @ r
    damping = 1e-2
    for _ in range(iterations):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[k]))
            probe = x.copy()
            probe[k] += step
            jac[:, k] = (residual(probe) - r) / step
        improved = False
        for _ in range(12):
            lhs = jac.T @ jac + damping * np.diag(np.diag(jac.T @ jac) + 1e-12)
            dx = -np.linalg.solve(lhs, jac.T @ r)
            trial = x + dx
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if np.isfinite(cost_trial) and cost_trial < cost:
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(dx)) < 1e-9:
            break
    return x, cost


FIT_BAND = np.linspace(212e6, 336e6, 14)


def target_residual(network, level_db=None):
    """Misfit of a response to the edges, a flat band and the rejections.

    With level_db the band is held at that absolute level, otherwise at its
    own peak.
    """
    freqs = np.concatenate([[F_EDGE_LOW, F_EDGE_HIGH], FIT_BAND, F_REJECT])
    db = to_db(network.response(freqs))
    band = db[2:2 + len(FIT_BAND)]
    level = np.max(band) if level_db is None else level_db
    res = [3 * (db[0] - level + 3), 3 * (db[1] - level + 3)]
    res += list(band - level)
    for value in db[-2:]:
        res.append(max(0.0, value - np.interp(F_CENTRE, FIT_BAND, band) + 34))
    return np.array(res)


def fit_prototype():
    """Normalised three-resonator prototype with the zeros placed."""
    wz1 = (F_ZERO_LOW / F_CENTRE) ** 2
    wz2 = (F_ZERO_HIGH / F_CENTRE) ** 2

    def network(x):
        c1, c3, c12, c23, g11, g22, g33, gt1, gt3 = np.exp(x)
        gamma = np.array([[g11, -c12 * wz1, 0], [-c12 * wz1, g22, -c23 * wz2], [0, -c23 * wz2, g33]])
        net = prototype_network([c1, 1.0, c3], {(0, 1): c12, (1, 2): c23}, gamma * W_CENTRE ** 2,
                                {0: gt1 * W_CENTRE, 2: gt3 * W_CENTRE}, W_CENTRE)
        net.output_gain = 2 * math.sqrt(gt1 * gt3)
        return net

    def residual(x):
        return target_residual(network(x), level_db=-0.05)

    x0 = np.log([1.0, 1.0, 0.45, 0.12, 1.3, 1.3, 1.3, 0.6, 0.6])
    x, cost = least_squares(residual, x0, iterations=200)
    names = ("c1", "c3", "c12", "c23", "g11", "g22", "g33", "gt1", "gt3")
    return dict(zip(names, np.exp(x))), cost, network(x)


# ==============================================================================
# Realisation in units
# ==============================================================================

def unit_step(cap):
    """Mean step of one bank unit."""
    return (bank_capacitance(cap, 15, False) - bank_capacitance(cap, 0, False)) / 15


def in_steps(value, quantum):
    """Nearest multiple of the quantum, at least one quantum."""
    return max(quantum, round(value / quantum) * quantum)


def realise(proto, choice, figs, node_caps=None):
    """Cells in units and continuous node capacitances.

    choice holds g0 (V-level conductance scale, S) and the unit counts.
    node_caps, if given, overrides the total per-node capacitances (F).
    """
    g_u = figs["tt"]["g_unit_s"]
    g0 = choice["g0"]
    w = W_CENTRE
    gamma = proto_gamma(proto)
    cells = cells_from_prototype(
        choice["in"], choice["t1"], choice["t3"],
        {k: (choice[f"a{k}"], choice[f"b{k}"]) for k in (1, 2, 3)},
        {(1, 2): (choice["x12"], choice["x21"], gamma[0][1]),
         (2, 3): (choice["x23"], choice["x32"], gamma[1][2])})
    if node_caps is None:
        scale = g0 / w
        node_caps = {"v1": proto["c1"] * scale, "v2": scale, "v3": proto["c3"] * scale,
                     "c12": proto["c12"] * scale, "c23": proto["c23"] * scale}
        for k in (1, 2, 3):
            node_caps[f"u{k}"] = choice[f"a{k}"] * choice[f"b{k}"] * g_u ** 2 / (gamma[k - 1][k - 1] * g0 * w)
    return cells, dict(node_caps)


def proto_gamma(proto):
    wz1 = (F_ZERO_LOW / F_CENTRE) ** 2
    wz2 = (F_ZERO_HIGH / F_CENTRE) ** 2
    return [[proto["g11"], -proto["c12"] * wz1, 0.0],
            [-proto["c12"] * wz1, proto["g22"], -proto["c23"] * wz2],
            [0.0, -proto["c23"] * wz2, proto["g33"]]]


def with_drawn_loads(figs, corner, cells, floating):
    """Corner figures with the drawn pair's wiring composed for these cells.

    While fitting, the bank counts are not known yet, so the banks are taken
    as extracted and the floating ones rounded; the score composes every
    count of the quantised design.
    """
    row = figs[corner]
    pair = row.get("pair")
    if not pair or "remainder" not in pair:
        return row
    ground = [{"node": node, "units": pair["nodes"][node]["bank_units"], "fixed_off": 0} for node in network.PAIR_NODES]
    rounded_floating = [dict(item, units=max(1, round(item["units"]))) for item in floating]
    return network.with_pair_for({"cells": cells, "ground": ground, "floating": rounded_floating}, row)


def continuous_network(cells, node_caps, figs, corner="tt"):
    """Network with unquantised grounded totals, used while fitting."""
    floating = floating_estimate(node_caps, figs)
    row = with_drawn_loads(figs, corner, cells, floating)
    loads = network.load_figures(row, cells, floating)
    probe = Network(FILTER_NODES, cells, {}, [], "v3", **loads)
    parasitic = probe.parasitic()
    ground = {name: node_caps[name] - parasitic[name] for name in FILTER_NODES}
    floating = [(a, b, node_caps[key]) for a, b, key in FLOATING]
    return Network(FILTER_NODES, cells, ground, floating, "v3", g_unit=row["g_unit_s"],
                   g_out=row["g_out_side_s"], output_gain=row["buffer_gain"], **loads)


CAP_NAMES = ("v1", "v2", "v3", "u1", "u2", "u3", "c12", "c23")


def floating_estimate(node_caps, figs):
    """Floating banks in fractional units, for the side loads while fitting."""
    result = []
    for a, b, key in FLOATING:
        per_unit = bank_capacitance(network.floating_bank(figs["tt"], {"a": a, "b": b}), CODE_TT)
        result.append({"a": a, "b": b, "units": node_caps[key] / per_unit})
    return result


def fit_caps(cells, node_caps, figs, iterations=40):
    """Refit every capacitance to the targets with the cells as quantised."""
    start = np.log([node_caps[name] for name in CAP_NAMES])
    probe = continuous_network(cells, node_caps, figs)
    parasitic = probe.parasitic()

    def residual(x):
        caps = dict(zip(CAP_NAMES, np.exp(x)))
        net = continuous_network(cells, caps, figs)
        res = list(target_residual(net))
        low, high = coupling_zeros(net)
        res += [2 * math.log(abs(low) / F_ZERO_LOW), 2 * math.log(abs(high) / F_ZERO_HIGH)]
        res += [10 * max(0.0, math.log(1.6 * parasitic[name] / caps[name])) for name in FILTER_NODES]
        return np.concatenate([res, 0.02 * (x - start)])

    x, cost = least_squares(residual, start, iterations)
    return dict(zip(CAP_NAMES, np.exp(x))), cost


# The bank's largest step is about 1 % above its mean, and a node's parasitic
# share moves its step by a few percent at the corners, so the mean is held low.
WINDOW = (3.34, 3.47)


def node_options(name, total, parasitic, floating, figs):
    """Every (units, fixed_off) that keeps a node's step inside the window."""
    cap_g = network.node_bank(figs["tt"], name)
    b_step = float_mid = float_step = 0.0
    for item in floating:
        if name not in (item["a"], item["b"]):
            continue
        cap_f = network.floating_bank(figs["tt"], item)
        if name == item["b"]:
            b_step += item["units"] * cap_f["b_ground_step_f"]
        float_mid += item["units"] * (bank_capacitance(cap_f, 0) + bank_capacitance(cap_f, 15)) / 2
        float_step += item["units"] * unit_step(cap_f)
    float_mid += 7.5 * b_step
    float_step += b_step
    switched_mid = (bank_capacitance(cap_g, 0, False) + bank_capacitance(cap_g, 15, False)) / 2
    options = []
    top = int(2 * total / (cap_g["c_fixed_f"] + switched_mid)) + 12
    for count in range(1, top):
        for omitted in range(0, count + 1):
            middle = count * switched_mid + (count - omitted) * cap_g["c_fixed_f"] + parasitic + float_mid
            step = (count * unit_step(cap_g) + float_step) / middle * 100
            if WINDOW[0] <= step <= WINDOW[1]:
                at_code = (count * bank_capacitance(cap_g, CODE_TT, False)
                           + (count - omitted) * cap_g["c_fixed_f"] + parasitic + CODE_TT * b_step)
                options.append((at_code, count, omitted))
    options.sort()
    return options


def quantise(cells, node_caps, figs):
    """Design dictionary with every capacitance in bank units, nearest values."""
    floating = []
    for a, b, key in FLOATING:
        per_unit = bank_capacitance(network.floating_bank(figs["tt"], {"a": a, "b": b}), CODE_TT)
        floating.append({"a": a, "b": b, "units": max(1, int(round(node_caps[key] / per_unit)))})
    probe = Network(FILTER_NODES, cells, {}, [], "v3",
                    **network.load_figures(with_drawn_loads(figs, "tt", cells, floating), cells, floating))
    parasitic = probe.parasitic()
    ground = []
    for name in FILTER_NODES:
        options = node_options(name, node_caps[name], parasitic[name], floating, figs)
        if not options:
            raise ValueError(f"no bank realises node {name}")
        at_code, count, omitted = min(options, key=lambda option: abs(option[0] / node_caps[name] - 1))
        ground.append({"node": name, "units": count, "fixed_off": omitted})
    return {"cells": cells, "ground": ground, "floating": floating}


# ==============================================================================
# Trim code of a corner
# ==============================================================================

def corner_figures(design, figs, corner, code, lead_tau=0.0):
    try:
        return figures(build(design, figs, corner, code, lead_tau))
    except (ValueError, np.linalg.LinAlgError):
        return None


# Trim code that each corner's benches fix, when the design is placed for them
BENCH_CODES = {}


def best_code(design, figs, corner, lead_tau=0.0):
    """Code whose centre lies nearest 265 MHz, by a walk from the mid code, or
    the corner's bench code where one is fixed.

    The centre falls as the code rises, about 1.7 % a code, so the walk starts
    at the code that the mid code's error points to.
    """
    if corner in BENCH_CODES:
        code = BENCH_CODES[corner]
        return code, corner_figures(design, figs, corner, code, lead_tau)
    seen = {}

    def error(code):
        if code not in seen:
            seen[code] = corner_figures(design, figs, corner, code, lead_tau)
        fig = seen[code]
        return math.inf if fig is None else abs(fig["centre_error_pct"])

    start = seen.setdefault(CODE_MID, corner_figures(design, figs, corner, CODE_MID, lead_tau))
    code = CODE_MID
    if start is not None:
        code = min(15, max(0, CODE_MID + round(start["centre_error_pct"] / 1.7)))
    while True:
        here = error(code)
        moves = [c for c in (code - 1, code + 1) if 0 <= c <= 15 and error(c) < here]
        if not moves:
            break
        code = min(moves, key=error)
    if seen.get(code) is None:
        for candidate in CODES:
            error(candidate)
        found = [c for c in CODES if seen[c] is not None]
        if not found:
            return None, None
        code = min(found, key=error)
    return code, seen[code]


def corner_codes(design, figs, lead_tau=0.0):
    """Trim code of each corner nearest the centre, with its figures."""
    result = {}
    for corner in CORNERS:
        code, fig = best_code(design, figs, corner, lead_tau)
        if fig is None:
            raise ValueError(f"no trim code gives a response at {corner}")
        untrimmed = corner_figures(design, figs, corner, CODE_MID, lead_tau)
        result[corner] = {"code": code, "figures": fig,
                          "untrimmed_centre_error_pct": untrimmed["centre_error_pct"] if untrimmed else None}
    return result


# ==============================================================================
# Integer search
# ==============================================================================

def corner_score(fig, offset):
    expected = fig["gain_265_db"] + offset
    value = (fig["centre_error_pct"] / 0.5) ** 2 + ((fig["fbw_pct"] - FBW_TARGET) / 1.0) ** 2
    value += (expected / 0.3) ** 2 + (max(0.0, fig["ripple_db"] - RIPPLE_TARGET) / 0.2) ** 2
    for key in ("rejection_50_db", "rejection_570_db"):
        value += (max(0.0, 32 - fig[key]) / 0.5) ** 2
    zeros = fig["zeros_mhz"]
    if len(zeros) != 2:
        return 1e6
    value += ((zeros[0] - F_ZERO_LOW / 1e6) / 10) ** 2 + ((zeros[1] - F_ZERO_HIGH / 1e6) / 40) ** 2
    return value


def score(design, figs, lead_tau=0.0):
    """Misfit of a quantised design at all three corners, each at its own code."""
    offset = figs["calibration"]["gain_offset_db"]
    value = 0.0
    result = {}
    for corner in CORNERS:
        code, fig = best_code(design, figs, corner, lead_tau)
        if fig is None:
            return 1e9, None
        value += corner_score(fig, offset)
        result[corner] = dict(fig, code=code)
    for share in network.untrimmed_share(design, figs["tt"]).values():
        value += SHARE_WEIGHT * (max(0.0, share - SHARE_TARGET) / 0.05) ** 2
    value += max(0, total_units(design) - UNIT_BUDGET) ** 2
    return value, result


def total_units(design):
    return sum(cell["units"] for cell in design["cells"])


def descend(design, figs, quantum=1.0, rounds=6, log=None):
    """Coordinate search over the capacitor choices and the cell counts.

    With whole units only gm_in moves among the cells, as before; with half
    units every cell may move by a half.
    """
    best, fig = score(design, figs)
    for _ in range(rounds):
        improved = False
        moves = []
        for k in range(len(design["ground"])):
            for field, delta in (("units", 1), ("units", -1), ("fixed_off", 1), ("fixed_off", -1)):
                moves.append(("ground", k, field, delta))
            moves.append(("pair", k, None, 1))
            moves.append(("pair", k, None, -1))
        for k in range(len(design["floating"])):
            moves += [("floating", k, "units", 1), ("floating", k, "units", -1)]
        movable = range(len(design["cells"])) if quantum < 1 else [0]
        for k in movable:
            moves += [("cell", k, "units", quantum), ("cell", k, "units", -quantum)]
        for kind, k, field, delta in moves:
            trial = json.loads(json.dumps(design))
            if kind == "ground":
                trial["ground"][k][field] += delta
            elif kind == "pair":
                trial["ground"][k]["units"] += delta
                trial["ground"][k]["fixed_off"] += delta
            elif kind == "floating":
                trial["floating"][k][field] += delta
            else:
                trial["cells"][k][field] += delta
            if not legal(trial, figs, quantum):
                continue
            value, trial_fig = score(trial, figs)
            if value < best - 1e-9:
                design, best, fig, improved = trial, value, trial_fig, True
        if log:
            log(f"  round score {best:.2f}")
        if not improved:
            break
    return design, best, fig


def legal(design, figs, quantum=1.0):
    if any(cell["units"] < quantum for cell in design["cells"]):
        return False
    if any(item["units"] < 1 for item in design["floating"]):
        return False
    for item in design["ground"]:
        if item["units"] < 1 or not 0 <= item["fixed_off"] <= item["units"]:
            return False
    for name in FILTER_NODES:
        values, _ = network.node_trim(design, figs["tt"], name)
        _, step = span_and_step(values)
        if "code_f" in network.node_bank(figs["tt"], name):
            step = mean_step(values)
        if not WINDOW[0] <= step <= WINDOW[1]:
            return False
    return True


def mean_step(values):
    """Mean step over mid range, in percent.

    A drawn node is held to its mean step, because the wiring onto the bits'
    bottom plates is not binary weighted and no unit count moves the ratio of
    its largest step to its mean.
    """
    return (values[15] - values[0]) / 15 / ((values[0] + values[15]) / 2) * 100


def candidates(proto, figs, quantum=1.0):
    """Unit sets from the prototype over a range of impedance levels."""
    g_u = figs["tt"]["g_unit_s"]
    gamma = proto_gamma(proto)
    steps = (1, 2) if quantum == 1 else (0.5, 1, 1.5, 2)
    for g0 in np.arange(1.5e-3, 6.01e-3, 0.5e-3):
        for x21, x12, a3, u_cap in itertools.product(steps, steps, (2, 3, 4), (1.0e-12, 1.6e-12, 2.4e-12)):
            choice = {"g0": float(g0), "x21": x21, "x12": x12, "a3": a3}
            choice["a1"] = in_steps(x21 * gamma[0][0] / abs(gamma[0][1]), quantum)
            choice["a2"] = in_steps(x12 * gamma[1][1] / abs(gamma[1][0]), quantum)
            choice["x32"] = in_steps(choice["a2"] * abs(gamma[1][2]) / gamma[1][1], quantum)
            choice["x23"] = in_steps(a3 * abs(gamma[2][1]) / gamma[2][2], quantum)
            choice["t1"] = in_steps(proto["gt1"] * g0 / g_u, quantum)
            choice["t3"] = in_steps(proto["gt3"] * g0 / g_u, quantum)
            for k in (1, 2, 3):
                per_b = choice[f"a{k}"] * g_u ** 2 / (gamma[k - 1][k - 1] * g0 * W_CENTRE)
                choice[f"b{k}"] = in_steps(u_cap / per_b, quantum)
            matched = 2 * math.sqrt(choice["t1"] * choice["t3"]) * 10 ** (GAIN_V3_DB / 20)
            for extra in (0, quantum):
                trial = dict(choice)
                trial["in"] = max(quantum, math.floor(matched / quantum) * quantum + extra)
                yield trial


def place(job):
    """Fitted, quantised and scored design of one unit set, or None."""
    proto, choice, figs = job
    cells, caps = realise(proto, choice, figs)
    try:
        caps, _ = fit_caps(cells, caps, figs)
        design = quantise(cells, caps, figs)
    except (ValueError, np.linalg.LinAlgError):
        return None
    value, _ = score(design, figs)
    return value + POWER_WEIGHT * total_units(design), value, choice, design


def refine(job):
    design, figs, quantum = job
    design, value, fig = descend(design, figs, quantum)
    return value + POWER_WEIGHT * total_units(design), value, design, fig


def synthesise(figs, quantum=1.0, log=print, limit=None, keep=6, jobs=1):
    proto, cost, _ = fit_prototype()
    log(f"prototype fitted, cost {cost:.3g}")
    choices = list(candidates(proto, figs, quantum))[:limit]
    work = [(proto, choice, figs) for choice in choices]
    if jobs > 1:
        with multiprocessing.Pool(jobs) as pool:
            results = pool.map(place, work, chunksize=4)
    else:
        results = [place(job) for job in work]
    results = sorted((row for row in results if row is not None), key=lambda item: item[0])
    log(f"{len(choices)} unit sets, {len(results)} quantised, refining the best {keep}")
    work = [(design, figs, quantum) for _, _, _, design in results[:keep]]
    if jobs > 1:
        with multiprocessing.Pool(min(jobs, len(work))) as pool:
            refined = pool.map(refine, work)
    else:
        refined = [refine(job) for job in work]
    for total, value, design, _ in refined:
        log(f"  refined to score {value:.2f}, {total_units(design):g} units")
    refined.sort(key=lambda item: item[0])
    return proto, refined[0]


# ==============================================================================
# Input divider
# ==============================================================================

MIM_F_PER_UM2 = 1.5e-15       # cap_cmim area capacitance
RPPD_OHM_SQ   = 260.0         # rppd sheet resistance
TAU_COUPLE_S  = 9e-9          # input high-pass time constant, inside the wake-up window


def input_gates(design, row):
    return network.input_gate_f(row, design["cells"])


def set_gain(design, figs, quantum=1.0):
    """Input cells in steps of the quantum bring the expected gain at tt to the
    target (0 dB unless the calibration sets gain_target_db) or just above, and
    a shunt capacitor at the gates takes off the rest.

    The expected gain is the model's at tt and its own code plus the calibration offset.
    """
    design = {key: ([dict(item) for item in value] if isinstance(value, list) else value)
              for key, value in design.items()}
    design["input_shunt_f"] = 0.0
    # The drawn input sizes follow from the shunt, so sizes read with the design go stale here.
    design.pop("input_coupling", None)
    offset = figs["calibration"]["gain_offset_db"]
    cell = next(cell for cell in design["cells"] if cell["from"] == "in")

    def expected():
        _, fig = best_code(design, figs, "tt")
        return fig["gain_265_db"] + offset

    target = figs["calibration"].get("gain_target_db", 0.0)
    while expected() < target:
        cell["units"] += quantum
    excess_db = expected() - target
    gates = figs["tt"]["c_couple_f"] + input_gates(design, figs["tt"])
    design["input_shunt_f"] = gates * (10 ** (excess_db / 20) - 1)
    return design


def input_coupling(design, figs):
    """Drawn sizes of the coupling capacitor, the gate shunt and the bias resistor, in um."""
    row = figs["tt"]
    couple = row["c_couple_f"]
    shunt = design["input_shunt_f"]
    resistance = TAU_COUPLE_S / (couple + shunt + input_gates(design, row))
    width = 0.5
    side = lambda value: math.sqrt(value / MIM_F_PER_UM2)
    return {"cap_w_um": side(couple), "cap_l_um": side(couple),
            "shunt_w_um": side(shunt) if shunt > 0 else 0.0, "shunt_l_um": side(shunt) if shunt > 0 else 0.0,
            "res_w_um": width, "res_l_um": resistance / RPPD_OHM_SQ * width, "res_ohm": resistance}


# ==============================================================================
# Rules, sensitivities and the lead
# ==============================================================================

def parasitic_rule(design, figs, corner="tt"):
    """Node capacitance at code 7 over its own parasitic, per node."""
    net = build(design, figs, corner)
    cap, _, _ = net.matrices()
    parasitic = net.parasitic()
    return {name: cap[k, k] / parasitic[name] for k, name in enumerate(net.nodes)}


def loss_check(design, figs, ratios=GAIN_RATIOS):
    """Loss shift of the cells' output conductance against the lowest pole."""
    base = build(design, figs)
    poles = base.poles()
    lowest = min(abs(p.real) for p in poles if abs(p.imag) > 0.1 * W_CENTRE)
    cap, _, _ = base.matrices()
    row = figs["tt"]
    rows = []
    for ratio in (row["g_unit_s"] / row["g_out_side_s"], *ratios):
        g_out = row["g_unit_s"] / ratio
        load = {name: 0.0 for name in FILTER_NODES}
        for cell in design["cells"]:
            load[cell["to"]] += cell["units"] * g_out
        shifts = []
        for k in (1, 2, 3):
            v, u = base.index[f"v{k}"], base.index[f"u{k}"]
            shifts.append((load[f"v{k}"] / cap[v, v] + load[f"u{k}"] / cap[u, u]) / 2)
        shift = max(shifts)
        try:
            fig = figures(build(design, with_cells(figs, "tt", g_out_side=g_out)))
        except ValueError:
            fig = None
        rows.append({"gain_ratio": ratio, "loss_shift_w0": shift / W_CENTRE,
                     "lowest_pole_w0": lowest / W_CENTRE, "predistortable": shift < lowest,
                     "figures": fig})
    return rows


LAG_PROBE_DEG = 0.25
GOUT_PROBE_S  = 0.5e-6


def sensitivities(design, figs, corner, code, lead_tau=0.0):
    """Slope of the 265 MHz gain against the lag (dB per degree) and against the
    per-side output conductance of a unit (dB per uS), at a fixed code."""
    row = figs[corner]

    def gain(changed):
        fig = corner_figures(design, changed, corner, code, lead_tau)
        return math.nan if fig is None else fig["gain_265_db"]

    lag = (gain(with_cells(figs, corner, lag_deg=row["lag_deg"] + LAG_PROBE_DEG))
           - gain(with_cells(figs, corner, lag_deg=row["lag_deg"] - LAG_PROBE_DEG))) / (2 * LAG_PROBE_DEG)
    g_out = (gain(with_cells(figs, corner, g_out_side=row["g_out_side_s"] + GOUT_PROBE_S))
             - gain(with_cells(figs, corner, g_out_side=row["g_out_side_s"] - GOUT_PROBE_S))) / (2 * GOUT_PROBE_S * 1e6)
    return {"db_per_deg": -lag, "db_per_us": g_out}


def lead_tau(figs, corner, r_unit):
    """Time constant of a lead of r_unit ohm behind one unit's fixed plate."""
    return r_unit * figs[corner]["ground"]["c_fixed_f"]


def lead_study(design, figs, resistances, codes=None):
    """Gain and bandwidth at each corner with a lead behind every fixed plate.

    resistances holds the lead resistance per unit of fixed plate (one bpf_cap's
    fixed plate), the same at every corner. codes fixes each corner's code,
    otherwise each corner takes its own best code.
    """
    rows = []
    for resistance in resistances:
        row = {"r_unit_ohm": resistance}
        for corner in CORNERS:
            tau = lead_tau(figs, corner, resistance)
            if codes:
                code, fig = codes[corner], corner_figures(design, figs, corner, codes[corner], tau)
            else:
                code, fig = best_code(design, figs, corner, tau)
            row[corner] = None if fig is None else dict(fig, code=code)
        rows.append(row)
    return rows


def lead_for_gain(design, figs, corner, code, target_db, low=0.0, high=5000.0):
    """Lead resistance per unit of fixed plate that brings the 265 MHz gain to target_db."""
    def gain(resistance):
        fig = corner_figures(design, figs, corner, code, lead_tau(figs, corner, resistance))
        return math.nan if fig is None else fig["gain_265_db"]

    g_low, g_high = gain(low), gain(high)
    if not (g_low >= target_db >= g_high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        if gain(middle) > target_db:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def print_lead(design, figs, resistances, codes, log=print):
    """Gain and bandwidth per corner against the lead, at fixed and at re-chosen codes."""
    offset = figs["calibration"]["gain_offset_db"]
    log("")
    log("lead behind every fixed plate, R per unit of fixed plate (model)")
    log(f"  {'R (ohm)':>8s}" + "".join(f"{corner + ' gain / fbw':>22s}" for corner in CORNERS))
    for fixed, label in ((codes, "codes held"), (None, "codes re-chosen")):
        log(f"  {label}")
        for row in lead_study(design, figs, resistances, fixed):
            cells = []
            for corner in CORNERS:
                fig = row[corner]
                cells.append(f"{'none':>22s}" if fig is None else
                             f"{fig['gain_265_db'] + offset:+9.2f} / {fig['fbw_pct']:4.1f} @{fig['code']:2d}")
            log(f"  {row['r_unit_ohm']:8.0f}" + "".join(f"{cell:>22s}" for cell in cells))
    log("  R per unit of fixed plate for 0 dB expected gain at the held code")
    for corner in CORNERS:
        resistance = lead_for_gain(design, figs, corner, codes[corner], -offset)
        text = "not reached" if resistance is None else f"{resistance:.0f} ohm, tau {lead_tau(figs, corner, resistance) * 1e12:.2f} ps"
        log(f"  {corner:8s} {text}")
    log("  R at tt and ss_cold that brings their gain to that of ff_hot, codes held")
    log(f"  {'ff_hot':>8s}{'gain':>8s}{'tt':>8s}{'ss_cold':>9s}{'ss/ff':>7s}{'tt/ff':>7s}{'fbw tt/ss/ff (%)':>20s}")
    for row in lead_match(design, figs, codes, resistances):
        if row is None:
            continue
        ratio = lambda value: f"{value / row['ff_hot']:7.2f}" if row["ff_hot"] > 0 else f"{'':7s}"
        log(f"  {row['ff_hot']:8.0f}{row['gain_db'] + offset:+8.2f}{row['tt']:8.0f}{row['ss_cold']:9.0f}"
            f"{ratio(row['ss_cold'])}{ratio(row['tt'])}{row['fbw']:>20s}")


def lead_match(design, figs, codes, resistances):
    """For each lead at ff_hot, the leads at tt and ss_cold that give the same 265 MHz gain."""
    rows = []
    for resistance in resistances:
        fig = corner_figures(design, figs, "ff_hot", codes["ff_hot"], lead_tau(figs, "ff_hot", resistance))
        if fig is None:
            rows.append(None)
            continue
        row = {"ff_hot": resistance, "gain_db": fig["gain_265_db"]}
        widths = []
        for corner in ("tt", "ss_cold"):
            found = lead_for_gain(design, figs, corner, codes[corner], fig["gain_265_db"], high=20000.0)
            row[corner] = math.nan if found is None else found
            other = None if found is None else corner_figures(design, figs, corner, codes[corner],
                                                               lead_tau(figs, corner, found))
            widths.append("none" if other is None else f"{other['fbw_pct']:.1f}")
        row["fbw"] = "/".join(widths + [f"{fig['fbw_pct']:.1f}"])
        rows.append(row)
    return rows


def node_spans(design, figs):
    rows = {}
    for name in FILTER_NODES:
        row = {}
        for corner in CORNERS:
            values, parasitic = network.node_trim(design, figs[corner], name)
            span, step = span_and_step(values)
            suffix = "" if corner == "tt" else f"_{corner}"
            row[f"span{suffix}_pct"] = span
            row[f"step{suffix}_pct"] = step
            if corner == "tt":
                row.update({"c0_f": values[0], "c15_f": values[15], "parasitic_f": parasitic})
        rows[name] = row
    for form in ("ground", "floating"):
        values = [bank_capacitance(figs["tt"][form], code) for code in CODES]
        span, step = span_and_step(values)
        rows[f"bank_{form}"] = {"span_pct": span, "step_pct": step, "c0_f": values[0], "c15_f": values[15],
                                "parasitic_f": 0.0}
    return rows


# ==============================================================================
# Report
# ==============================================================================

def rounded(value, digits=4):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{digits}g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def corner_table(design, figs, codes, log=print, lead=0.0):
    """Predicted figures, gain slopes and untrimmed shares per corner."""
    offset = figs["calibration"]["gain_offset_db"]
    rows = {}
    for corner in CORNERS:
        tau = lead_tau(figs, corner, lead)
        code = codes[corner]
        fig = corner_figures(design, figs, corner, code, tau)
        if fig is None:
            rows[corner] = None
            continue
        slopes = sensitivities(design, figs, corner, code, tau)
        rows[corner] = dict(fig, code=code, expected_gain_db=fig["gain_265_db"] + offset, **slopes,
                            share=network.untrimmed_share(design, figs[corner]))
    names = [("code", "code", "{:.0f}"),
             ("gain_265_db", "gain at 265 MHz, model (dB)", "{:+.2f}"),
             ("expected_gain_db", "gain with calibration (dB)", "{:+.2f}"),
             ("fbw_pct", "bandwidth (%)", "{:.1f}"),
             ("centre_error_pct", "centre error (%)", "{:+.2f}"),
             ("rejection_50_db", "rejection 50 MHz (dB)", "{:.1f}"),
             ("rejection_570_db", "rejection 570 MHz (dB)", "{:.1f}"),
             ("ripple_db", "ripple (dB)", "{:.2f}"),
             ("peaking_db", "in-band peaking (dB)", "{:.2f}"),
             ("db_per_deg", "gain per degree more lag (dB)", "{:+.2f}"),
             ("db_per_us", "gain per uS more g_out a side (dB)", "{:+.3f}")]
    log(f"  {'':36s}" + "".join(f"{corner:>10s}" for corner in CORNERS))
    for key, label, form in names:
        cells = [form.format(rows[c][key]) if rows[c] else "none" for c in CORNERS]
        log(f"  {label:36s}" + "".join(f"{cell:>10s}" for cell in cells))
    for name in FILTER_NODES:
        cells = [f"{rows[c]['share'][name]:.3f}" if rows[c] else "none" for c in CORNERS]
        log(f"  {'untrimmed share p, ' + name:36s}" + "".join(f"{cell:>10s}" for cell in cells))
    return rows


def report(design, figs, log=print):
    net = build(design, figs)
    fig = figures(net)
    couplings = coupling_report(net)
    ratio = parasitic_rule(design, figs)
    losses = loss_check(design, figs)
    codes = corner_codes(design, figs)
    spans = node_spans(design, figs)

    log("")
    log("cells (units of %.3g mS at tt)" % (figs["tt"]["g_unit_s"] * 1e3))
    for cell in design["cells"]:
        log(f"  {cell['name']:8s} {cell['from']:>3s} -> {cell['to']:3s} {cell['units']:5g}  sign {cell['sign']:+d}")
    log(f"  {total_units(design):g} units in all")
    log("grounded banks (per side)")
    for item in design["ground"]:
        log(f"  {item['node']:3s} {item['units']:3d} units, {item['fixed_off']:2d} with fixed plate off")
    log("floating banks (per side)")
    for item in design["floating"]:
        log(f"  {item['a']}-{item['b']} {item['units']:3d} units")

    log("")
    log("response at tt, code 7, as built")
    for key in ("edge_low_mhz", "edge_high_mhz", "centre_mhz", "fbw_pct", "gain_265_db", "ripple_db",
                "rejection_50_db", "rejection_570_db"):
        log(f"  {key:18s} {fig[key]:9.2f}")
    log(f"  {'zeros_mhz':18s} {', '.join(f'{z:.1f}' for z in fig['zeros_mhz'])}")
    log("  resonators from L = Gamma^-1: " + ", ".join(f"{f:.1f}" for f in couplings["f0_mhz"]) + " MHz")
    log(f"  K12 {couplings['k']['12']:+.3f}  K23 {couplings['k']['23']:+.3f}  K13 {couplings['k']['13']:+.4f}"
        f"  M13 {couplings['k']['m13_h'] * 1e9:+.3f} nH")

    log("")
    log("each corner at its own trim code (model, corner figures)")
    table = corner_table(design, figs, {corner: codes[corner]["code"] for corner in CORNERS}, log)

    log("")
    log("node capacitance over own parasitic at tt, code 7")
    log("  " + "  ".join(f"{name} {value:5.2f}" for name, value in ratio.items()))

    log("")
    log("loss shift against lowest pole real part (per w0), tt")
    for row in losses:
        extra = ""
        if row["figures"]:
            extra = f"  gain {row['figures']['gain_265_db']:+.2f} dB  fbw {row['figures']['fbw_pct']:.1f} %"
        log(f"  A = {row['gain_ratio']:5.0f}  shift {row['loss_shift_w0']:.4f}  pole {row['lowest_pole_w0']:.4f}"
            f"  {'ok' if row['predistortable'] else 'NOT PREDISTORTABLE'}{extra}")

    log("")
    log("trim span and largest step per node, parasitic included")
    for name, row in spans.items():
        line = f"  {name:14s} tt {row['span_pct']:6.2f} / {row['step_pct']:4.2f} %"
        if "span_ss_cold_pct" in row:
            line += "".join(f"  {corner} {row[f'span_{corner}_pct']:5.2f} / {row[f'step_{corner}_pct']:4.2f}"
                            for corner in CORNERS[1:])
        log(line)

    return {"figures": fig, "couplings": couplings, "parasitic_ratio": ratio, "loss_check": losses,
            "corners": codes, "corner_table": table, "trim": spans}


def compare_bench(design, figs, bench, log=print):
    """Model beside the ac bench at the bench's codes, for the design the bench ran."""
    offset = figs["calibration"]["gain_offset_db"]
    log("")
    log(f"model against the ac bench ({bench['source']})")
    log(f"  {'':28s}" + "".join(f"{corner + ' model':>16s}{'bench':>8s}" for corner in CORNERS))
    rows = {}
    for corner in CORNERS:
        rows[corner] = corner_figures(design, figs, corner, int(bench[corner]["code"]))
    for key, label in (("gain_265_db", "gain at 265 MHz (dB)"), ("fbw_pct", "bandwidth (%)"),
                       ("centre_error_pct", "centre error (%)")):
        cells = []
        for corner in CORNERS:
            model = rows[corner][key] + (offset if key == "gain_265_db" else 0.0)
            cells.append(f"{model:>16.2f}{bench[corner][key]:>8.2f}")
        log(f"  {label:28s}" + "".join(cells))
    spread_model = rows["ss_cold"]["gain_265_db"] - rows["ff_hot"]["gain_265_db"]
    spread_bench = bench["ss_cold"]["gain_265_db"] - bench["ff_hot"]["gain_265_db"]
    log(f"  gain spread ss_cold less ff_hot: model {spread_model:.2f} dB, bench {spread_bench:.2f} dB")
    return rows


def wire_source(figs):
    """Where the wire loads of the design came from, for design.json."""
    pair = figs.get("pair")
    estimate = "synth/estimates.toml, 10 fF a node side and 1.5 fF a unit pin"
    if pair is None:
        return {"all_nodes": estimate}
    source = pair["source"]
    units = ("; bank units of v3, u3 and C23 with the drawn unit's own wiring from the same file"
             if network.drawn_unit(pair, "ground") and network.unit_pins(pair, "ground") else "")
    cells = ("; cells placed outside the pair, on any node and the input gates, with their drawn leaf's"
             " own wiring from the same file" if "leaves" in pair else "")
    return {"v1_u1_v2_u2": {"file": relative(source["file"]), "extracted": source.get("extracted"),
                            "sha256": source.get("sha256"), "run": source.get("run")},
            "v3_u3": estimate + units + cells}


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(HERE.parent))
    except ValueError:
        return str(path)


def pair_counts(design, figs, log=print):
    """Bank units of the drawn nodes against those of the extraction the loads came from.

    Loads composed from the leaves follow the design's own counts, so there
    only the composed wiring of each node is printed.
    """
    pair = figs.get("pair")
    if pair is None:
        return True
    if "remainder" in pair:
        composed = network.compose_pair(pair, design)
        log("drawn nodes' wiring composed for these counts (fF a side, fixed part): " + ", ".join(
            f"{node} {composed['nodes'][node]['fixed_f'] * 1e15:.1f}" for node in network.PAIR_NODES))
        return True
    moved = []
    for item in design["ground"]:
        node = pair["nodes"].get(item["node"])
        if node is not None and node["bank_units"] != item["units"]:
            moved.append(f"{item['node']} {node['bank_units']} -> {item['units']}")
    if moved:
        log("bank units moved from the extracted pair (" + ", ".join(moved) + "): build, extract and run again")
    return not moved


def write_design(design, figs, summary, path):
    output = {
        "generated_by": "synth/bpf_synth.py",
        "note": "Generated file. Edit synth/estimates.toml, make unit-table or the script and run it again.",
        "wire_loads": wire_source(figs),
        "unit_figures": {"source": "synth/unit_figures.toml",
                         **{corner: {key: value for key, value in figs[corner].items() if key != "pair"}
                            for corner in CORNERS}},
        "transconductors": [{key: cell[key] for key in ("name", "from", "to", "units", "sign")}
                            for cell in design["cells"]],
        "grounded": design["ground"],
        "floating": design["floating"],
        "input_shunt_f": design["input_shunt_f"],
        "input_coupling": design.get("input_coupling") or input_coupling(design, figs),
        "codes": {corner: summary["corners"][corner]["code"] for corner in CORNERS},
        "predicted_tt": summary["figures"],
        "predicted_at_code": {corner: summary["corners"][corner]["figures"] for corner in CORNERS},
        "couplings": {"f0_mhz": summary["couplings"]["f0_mhz"],
                      "k12": summary["couplings"]["k"]["12"], "k23": summary["couplings"]["k"]["23"],
                      "k13": summary["couplings"]["k"]["13"], "m13_h": summary["couplings"]["k"]["m13_h"]},
        "parasitic_ratio": summary["parasitic_ratio"],
        "loss_check": [{key: row[key] for key in ("gain_ratio", "loss_shift_w0", "lowest_pole_w0", "predistortable")}
                       for row in summary["loss_check"]],
        "trim": summary["trim"],
    }
    with open(path, "w") as handle:
        json.dump(rounded(output), handle, indent=1)
        handle.write("\n")


def read_design(path):
    with open(path) as handle:
        data = json.load(handle)
    design = {"cells": data["transconductors"], "ground": data["grounded"], "floating": data["floating"],
              "input_shunt_f": data.get("input_shunt_f", 0.0)}
    if "input_coupling" in data:
        design["input_coupling"] = data["input_coupling"]
    return design


def read_bench(path=ESTIMATES):
    """ac bench figures of the design it ran, or None where none are recorded."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    bench = data.get("bench_ac")
    if bench is None:
        return None
    for corner in CORNERS:
        row = bench.get(corner)
        if row is None:
            raise KeyError(f"{path}: no [bench_ac.{corner}] table")
        for key in ("code", "gain_265_db", "fbw_pct", "centre_error_pct"):
            if isinstance(row.get(key), bool) or not isinstance(row.get(key), (int, float)):
                raise ValueError(f"{path}: [bench_ac.{corner}] {key} is missing or not a number")
    return bench


def same_cells(design, bench):
    """Whether a design holds the cell and bank counts that the bench ran."""
    counts = [cell["units"] for cell in design["cells"]] + [item["units"] for item in design["ground"]] \
        + [item["fixed_off"] for item in design["ground"]] + [item["units"] for item in design["floating"]]
    return counts == list(bench.get("counts", []))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the bpf265 element values.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--estimates", default=str(ESTIMATES))
    parser.add_argument("--pair-loads", default=str(PAIR_LOADS),
                        help="extracted loads of the drawn pair, taken when the file exists")
    parser.add_argument("--estimated-wires", action="store_true",
                        help="leave the extracted loads out and take the wire estimate on every node")
    parser.add_argument("--out", default=str(HERE / "design.json"))
    parser.add_argument("--design", help="report on an existing design.json instead of searching")
    parser.add_argument("--set-gain", action="store_true",
                        help="with --design, set its input cell and gate shunt again for the present calibration")
    parser.add_argument("--half", action="store_true", help="quantise the cells in half units")
    parser.add_argument("--candidate", default="build/synth/candidate.json",
                        help="where a searched design goes when it does not beat the one in --out")
    parser.add_argument("--replace", action="store_true",
                        help="let a searched design that wins at every corner replace the one in --out")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes for the search")
    parser.add_argument("--refine", action="store_true",
                        help="start from the design in --out and move its counts by the coordinate search")
    parser.add_argument("--bench-codes", help="trim codes that the benches fix at tt, ss_cold and ff_hot, "
                        "comma separated; the design is placed and judged at them")
    parser.add_argument("--lead", help="lead resistances per unit of fixed plate to study, ohm, comma separated")
    args = parser.parse_args(argv)

    pair_loads = None
    if not args.estimated_wires and pathlib.Path(args.pair_loads).exists():
        pair_loads = args.pair_loads
    if args.bench_codes:
        codes = [int(value) for value in args.bench_codes.split(",")]
        if len(codes) != len(CORNERS) or not all(0 <= code <= 15 for code in codes):
            parser.error("--bench-codes takes three codes of 0 to 15")
        BENCH_CODES.update(zip(CORNERS, codes))
    figs = load(args.table, args.estimates, pair_loads)
    quantum = 0.5 if args.half else 1.0
    print(f"cell figures: {args.table}, estimates: {args.estimates}, "
          f"wire loads of v1, u1, v2, u2: {pair_loads or 'estimate'}")
    out = pathlib.Path(args.out)
    if args.design:
        design = read_design(args.design)
        if args.set_gain:
            design = set_gain(design, figs, quantum)
    elif args.refine:
        design, value, _ = descend(read_design(out), figs, quantum, log=print)
        print(f"refined {out}, score {value:.2f}, {total_units(design):g} units")
        design = set_gain(design, figs, quantum)
    else:
        _, best = synthesise(figs, quantum, jobs=args.jobs)
        design = set_gain(best[2], figs, quantum)
    summary = report(design, figs)
    pair_counts(design, figs)
    bench = read_bench(args.estimates)
    if bench and same_cells(design, bench):
        compare_bench(design, figs, bench)
    if args.lead:
        print_lead(design, figs, [float(value) for value in args.lead.split(",")],
                   {corner: summary["corners"][corner]["code"] for corner in CORNERS})

    # A searched design replaces the one in --out only when asked and only if it
    # scores better at every corner. spice/gen_core.py cannot yet build half cells.
    if not args.design and out.exists():
        old = read_design(out)
        print("")
        print(f"design in {out}")
        old_codes = corner_codes(old, figs)
        corner_table(old, figs, {corner: old_codes[corner]["code"] for corner in CORNERS})
        better = better_everywhere(design, old, figs)
        print("corner scores, new against old: " + ", ".join(
            f"{corner} {new:.1f} / {previous:.1f}" for corner, (new, previous) in better["scores"].items()))
        if not better["all"] or not args.replace:
            out = pathlib.Path(args.candidate)
            out.parent.mkdir(parents=True, exist_ok=True)
            reason = "it is not better at every corner" if not better["all"] else "--replace was not given"
            print(f"{args.out} is kept, because {reason}")
    write_design(design, figs, summary, out)
    print(f"\nwrote {out}")
    return 0


def better_everywhere(design, old, figs):
    """Corner scores of two designs, each corner at its own code, and whether the first wins at all three."""
    offset = figs["calibration"]["gain_offset_db"]
    scores = {}
    for corner in CORNERS:
        values = []
        for candidate in (design, old):
            _, fig = best_code(candidate, figs, corner)
            values.append(math.inf if fig is None else corner_score(fig, offset))
        scores[corner] = tuple(values)
    return {"scores": scores, "all": all(new < previous for new, previous in scores.values())}


if __name__ == "__main__":
    sys.exit(main())
