#!/usr/bin/env python3
# ==============================================================================
# bpf_synth.py : element synthesis of the bpf265 gm-C filter
# ==============================================================================

import argparse
import itertools
import json
import math
import pathlib
import sys
import tomllib

import numpy as np

import network
from network import (CODES, CORNERS, F_CENTRE, F_REJECT, FILTER_NODES, FLOATING, W_CENTRE, Network,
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
PARASITIC_X      = 5.0
CODE_TT          = 7
GAIN_RATIOS      = (16, 20, 25)

# Score weights of the integer search, per gm unit and per unit of 5x shortfall
POWER_WEIGHT     = 0.25
PARASITIC_WEIGHT = 0.5
UNIT_BUDGET      = 60        # transconductor units, about 4.8 mA of the 10 mW


UNIT_KEYS = ("g_unit_s", "g_out_s", "c_in_f", "c_out_f", "c_buf_f", "c_clamp_f", "buffer_gain",
             "c_couple_f", "wire_node_f", "wire_pin_f", "g_buf_s", "g_phase_deg")
SIGNED_KEYS = ("g_phase_deg",)
CAP_KEYS  = ("c_fixed_f", "c_lsb_f", "residual_share")
B_KEYS    = ("b_ground_f", "b_ground_step_f")

HERE = pathlib.Path(__file__).resolve().parent


# ==============================================================================
# Unit figures
# ==============================================================================

def load_units(path):
    """Read gm_unit.toml and check every figure the synthesis needs."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)

    def number(table, key, where):
        if key not in table:
            raise KeyError(f"{path}: [{where}] has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: [{where}] {key} is not a number")
        if value <= 0 and key not in ("residual_share", *SIGNED_KEYS):
            raise ValueError(f"{path}: [{where}] {key} must be positive")
        return float(value)

    units = {"source": str(data.get("source", path.name)), "unit": {}, "cap": {}, "corner": {}}
    unit_tables = data.get("unit", {})
    if "tt" not in unit_tables:
        raise KeyError(f"{path}: no [unit.tt] table")
    for corner, table in unit_tables.items():
        units["unit"][corner] = {key: number(table, key, f"unit.{corner}") for key in UNIT_KEYS}
        units["unit"][corner]["estimate"] = bool(table.get("estimate", False))

    for form in ("ground", "floating"):
        table = data.get("cap", {}).get(form)
        if table is None:
            raise KeyError(f"{path}: no [cap.{form}] table")
        keys = CAP_KEYS + (B_KEYS if form == "floating" else ())
        units["cap"][form] = {key: number(table, key, f"cap.{form}") for key in keys}
        if not 0 <= units["cap"][form]["residual_share"] < 0.5:
            raise ValueError(f"{path}: [cap.{form}] residual_share out of range")

    table = data.get("calibration")
    if table is None:
        raise KeyError(f"{path}: no [calibration] table")
    if "gain_offset_db" not in table or isinstance(table["gain_offset_db"], bool) \
            or not isinstance(table["gain_offset_db"], (int, float)) or not math.isfinite(table["gain_offset_db"]):
        raise ValueError(f"{path}: [calibration] gain_offset_db is missing or not a number")
    units["calibration"] = {"gain_offset_db": float(table["gain_offset_db"])}

    for corner in CORNERS:
        table = data.get("corner", {}).get(corner)
        if table is None:
            raise KeyError(f"{path}: no [corner.{corner}] table")
        units["corner"][corner] = {key: number(table, key, f"corner.{corner}")
                                   for key in ("rc_scale", "cap_scale")}
    return units


def unit_at(units, corner):
    """Unit figures of one corner, falling back to tt where none were measured."""
    return units["unit"].get(corner, units["unit"]["tt"])


def corner_figures(units, corner):
    """Network figures of one corner: the tt unit scaled by the kit's R x C spread."""
    unit = unit_at(units, corner)
    spread = units["corner"][corner]
    cap_scale = spread["cap_scale"]
    g_scale = cap_scale / spread["rc_scale"]
    result = {"g_unit_s": unit["g_unit_s"] * g_scale, "g_out_side_s": unit["g_out_s"] * g_scale,
              "lag_deg": unit["g_phase_deg"], "c_in_f": unit["c_in_f"], "c_out_f": unit["c_out_f"],
              "buffer_gain": unit["buffer_gain"], "c_buf_f": unit["c_buf_f"], "g_buf_s": unit["g_buf_s"],
              "c_clamp_f": unit["c_clamp_f"], "c_couple_f": unit["c_couple_f"],
              "wire_node_f": unit["wire_node_f"], "wire_pin_f": unit["wire_pin_f"]}
    result.update({"g_half_s": result["g_unit_s"] / 2, "g_out_half_side_s": result["g_out_side_s"] / 2,
                   "c_in_half_f": result["c_in_f"] / 2, "c_out_half_f": result["c_out_f"] / 2})
    for form in ("ground", "floating"):
        bank = dict(units["cap"][form], r_switch_lsb_ohm=0.0)
        bank["c_fixed_f"] *= cap_scale
        bank["c_lsb_f"] *= cap_scale
        result[form] = bank
    result["floating"]["a_ground_f"] = 0.0
    return result


def build_network(design, units, corner="tt", code=CODE_TT):
    return network.build_network(design, corner_figures(units, corner), code, switch_loss=False)


def node_trim(design, units, name, corner="tt"):
    return network.node_trim(design, corner_figures(units, corner), name)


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
    return cap["c_lsb_f"] * (1 - cap["residual_share"])


def realise(proto, choice, units, node_caps=None):
    """Cells in integer units and continuous node capacitances.

    choice holds g0 (V-level conductance scale, S) and the integer units.
    node_caps, if given, overrides the total per-node capacitances (F).
    """
    unit = unit_at(units, "tt")
    g_u = unit["g_unit_s"]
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


def continuous_network(cells, node_caps, units, corner="tt"):
    """Network with unquantised grounded totals, used while fitting."""
    corner_ = corner_figures(units, corner)
    figures_ = network.load_figures(corner_, cells, floating_estimate(node_caps, units))
    probe = Network(FILTER_NODES, cells, {}, [], "v3", **figures_)
    parasitic = probe.parasitic()
    ground = {name: node_caps[name] - parasitic[name] for name in FILTER_NODES}
    floating = [(a, b, node_caps[key]) for a, b, key in FLOATING]
    return Network(FILTER_NODES, cells, ground, floating, "v3", g_unit=corner_["g_unit_s"],
                   g_out=corner_["g_out_side_s"], output_gain=corner_["buffer_gain"], **figures_)


CAP_NAMES = ("v1", "v2", "v3", "u1", "u2", "u3", "c12", "c23")


def floating_estimate(node_caps, units):
    """Floating banks in fractional units, for the b-side load while fitting."""
    per_unit = bank_capacitance(units["cap"]["floating"], CODE_TT)
    return [{"a": a, "b": b, "units": node_caps[key] / per_unit} for a, b, key in FLOATING]


def fit_caps(cells, node_caps, units, iterations=40):
    """Refit every capacitance to the targets with the cells as quantised."""
    start = np.log([node_caps[name] for name in CAP_NAMES])
    probe = continuous_network(cells, node_caps, units)
    parasitic = probe.parasitic()

    def residual(x):
        caps = dict(zip(CAP_NAMES, np.exp(x)))
        net = continuous_network(cells, caps, units)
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


def node_options(total, parasitic, floating_units, b_units, units):
    """Every (units, fixed_off) that keeps a node's step inside the window."""
    cap_g = units["cap"]["ground"]
    cap_f = units["cap"]["floating"]
    b_step = b_units * cap_f["b_ground_step_f"]
    float_mid = floating_units * (bank_capacitance(cap_f, 0) + bank_capacitance(cap_f, 15)) / 2 + 7.5 * b_step
    float_step = floating_units * unit_step(cap_f) + b_step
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


def quantise(cells, node_caps, units):
    """Design dictionary with every capacitance in bank units, nearest values."""
    per_unit = bank_capacitance(units["cap"]["floating"], CODE_TT)
    floating = []
    for a, b, key in FLOATING:
        floating.append({"a": a, "b": b, "units": max(1, int(round(node_caps[key] / per_unit)))})
    probe = Network(FILTER_NODES, cells, {}, [], "v3",
                    **network.load_figures(corner_figures(units, "tt"), cells, floating))
    parasitic = probe.parasitic()
    ground = []
    for name in FILTER_NODES:
        attached = sum(item["units"] for item in floating if name in (item["a"], item["b"]))
        b_units = sum(item["units"] for item in floating if name == item["b"])
        options = node_options(node_caps[name], parasitic[name], attached, b_units, units)
        if not options:
            raise ValueError(f"no bank realises node {name}")
        at_code, count, omitted = min(options, key=lambda option: abs(option[0] / node_caps[name] - 1))
        ground.append({"node": name, "units": count, "fixed_off": omitted})
    return {"cells": cells, "ground": ground, "floating": floating}


# ==============================================================================
# Integer search
# ==============================================================================

def score(design, units):
    """Scalar misfit of a quantised design at tt, code 7."""
    try:
        fig = figures(build_network(design, units))
    except (ValueError, np.linalg.LinAlgError):
        return 1e9, None
    value = (fig["centre_error_pct"] / 0.5) ** 2 + ((fig["fbw_pct"] - 52) / 1.0) ** 2
    expected_gain = fig["gain_265_db"] + units["calibration"]["gain_offset_db"]
    value += (expected_gain / 0.3) ** 2 + (max(0.0, fig["ripple_db"] - 0.5) / 0.2) ** 2
    for key in ("rejection_50_db", "rejection_570_db"):
        value += (max(0.0, 32 - fig[key]) / 0.5) ** 2
    zeros = fig["zeros_mhz"]
    if len(zeros) != 2:
        return 1e6, fig
    value += ((zeros[0] - F_ZERO_LOW / 1e6) / 10) ** 2 + ((zeros[1] - F_ZERO_HIGH / 1e6) / 40) ** 2
    for ratio in parasitic_rule(design, units).values():
        value += PARASITIC_WEIGHT * max(0.0, PARASITIC_X - ratio) ** 2
    value += max(0, sum(cell["units"] for cell in design["cells"]) - UNIT_BUDGET) ** 2
    return value, fig


def descend(design, units, rounds=6):
    """Coordinate search over the integer capacitor choices and gm_in."""
    best, fig = score(design, units)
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
        moves += [("cell", 0, "units", 1), ("cell", 0, "units", -1)]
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
            if not legal(trial, units):
                continue
            value, trial_fig = score(trial, units)
            if value < best - 1e-9:
                design, best, fig, improved = trial, value, trial_fig, True
        if not improved:
            break
    return design, best, fig


def legal(design, units):
    if any(cell["units"] < 1 for cell in design["cells"]):
        return False
    if any(item["units"] < 1 for item in design["floating"]):
        return False
    for item in design["ground"]:
        if item["units"] < 1 or not 0 <= item["fixed_off"] <= item["units"]:
            return False
    for name in FILTER_NODES:
        values, _ = node_trim(design, units, name)
        _, step = span_and_step(values)
        if not WINDOW[0] <= step <= WINDOW[1]:
            return False
    return True


def candidates(proto, units):
    """Integer unit sets from the prototype over a range of impedance levels."""
    g_u = unit_at(units, "tt")["g_unit_s"]
    gamma = proto_gamma(proto)
    for g0 in np.arange(1.5e-3, 6.01e-3, 0.5e-3):
        for x21, x12, a3, u_cap in itertools.product((1, 2), (1, 2), (2, 3, 4), (1.0e-12, 1.6e-12, 2.4e-12)):
            choice = {"g0": float(g0), "x21": x21, "x12": x12, "a3": a3}
            choice["a1"] = max(1, round(x21 * gamma[0][0] / abs(gamma[0][1])))
            choice["a2"] = max(1, round(x12 * gamma[1][1] / abs(gamma[1][0])))
            choice["x32"] = max(1, round(choice["a2"] * abs(gamma[1][2]) / gamma[1][1]))
            choice["x23"] = max(1, round(a3 * abs(gamma[2][1]) / gamma[2][2]))
            choice["t1"] = max(1, round(proto["gt1"] * g0 / g_u))
            choice["t3"] = max(1, round(proto["gt3"] * g0 / g_u))
            for k in (1, 2, 3):
                per_b = choice[f"a{k}"] * g_u ** 2 / (gamma[k - 1][k - 1] * g0 * W_CENTRE)
                choice[f"b{k}"] = max(1, round(u_cap / per_b))
            matched = 2 * math.sqrt(choice["t1"] * choice["t3"]) * 10 ** (GAIN_V3_DB / 20)
            for extra in (0, 1):
                trial = dict(choice)
                trial["in"] = max(1, int(matched) + extra)
                yield trial


def synthesise(units, log=print, limit=None):
    proto, cost, _ = fit_prototype()
    log(f"prototype fitted, cost {cost:.3g}")
    results = []
    for number, choice in enumerate(candidates(proto, units)):
        if limit is not None and number >= limit:
            break
        cells, caps = realise(proto, choice, units)
        try:
            caps, _ = fit_caps(cells, caps, units)
            design = quantise(cells, caps, units)
        except (ValueError, np.linalg.LinAlgError):
            continue
        value, fig = score(design, units)
        total_units = sum(cell["units"] for cell in cells)
        results.append((value + POWER_WEIGHT * total_units, value, choice, design))
    results.sort(key=lambda item: item[0])
    log(f"{len(results)} unit sets quantised, refining the best 6")
    refined = []
    for _, _, choice, design in results[:6]:
        design, value, fig = descend(design, units)
        total_units = sum(cell["units"] for cell in design["cells"])
        refined.append((value + POWER_WEIGHT * total_units, value, choice, design, fig))
    refined.sort(key=lambda item: item[0])
    return proto, refined[0]


# ==============================================================================
# Input divider
# ==============================================================================

MIM_F_PER_UM2 = 1.5e-15       # cap_cmim area capacitance
RPPD_OHM_SQ   = 260.0         # rppd sheet resistance
TAU_COUPLE_S  = 9e-9          # input high-pass time constant, inside the wake-up window


def set_gain(design, units):
    """Whole input cells bring the expected gain to 0 dB or just above, and a
    shunt capacitor at the gates takes off the rest.

    The expected gain is the model's at tt and code 7 plus the calibration offset.
    """
    design = {key: ([dict(item) for item in value] if isinstance(value, list) else value)
              for key, value in design.items()}
    design["input_shunt_f"] = 0.0
    offset = units["calibration"]["gain_offset_db"]
    cell = next(cell for cell in design["cells"] if cell["from"] == "in")
    while figures(build_network(design, units))["gain_265_db"] + offset < 0:
        cell["units"] += 1
    excess_db = figures(build_network(design, units))["gain_265_db"] + offset
    unit = unit_at(units, "tt")
    gates = unit["c_couple_f"] + cell["units"] * unit["c_in_f"]
    design["input_shunt_f"] = gates * (10 ** (excess_db / 20) - 1)
    return design


def input_coupling(design, units):
    """Drawn sizes of the coupling capacitor, the gate shunt and the bias resistor, in um."""
    unit = unit_at(units, "tt")
    couple = unit["c_couple_f"]
    shunt = design["input_shunt_f"]
    gates = sum(cell["units"] for cell in design["cells"] if cell["from"] == "in") * unit["c_in_f"]
    resistance = TAU_COUPLE_S / (couple + shunt + gates)
    width = 0.5
    side = lambda value: math.sqrt(value / MIM_F_PER_UM2)
    return {"cap_w_um": side(couple), "cap_l_um": side(couple),
            "shunt_w_um": side(shunt) if shunt > 0 else 0.0, "shunt_l_um": side(shunt) if shunt > 0 else 0.0,
            "res_w_um": width, "res_l_um": resistance / RPPD_OHM_SQ * width, "res_ohm": resistance}


# ==============================================================================
# Rules and corner trim
# ==============================================================================

def parasitic_rule(design, units):
    """Node capacitance at code 7 over its own parasitic, per node."""
    net = build_network(design, units)
    cap, _, _ = net.matrices()
    parasitic = net.parasitic()
    return {name: cap[k, k] / parasitic[name] for k, name in enumerate(net.nodes)}


def loss_check(design, units, ratios=GAIN_RATIOS):
    """Loss shift of the cells' output conductance against the lowest pole."""
    base = build_network(design, units)
    poles = base.poles()
    lowest = min(abs(p.real) for p in poles if abs(p.imag) > 0.1 * W_CENTRE)
    cap, _, _ = base.matrices()
    unit = unit_at(units, "tt")
    rows = []
    for ratio in (unit["g_unit_s"] / unit["g_out_s"], *ratios):
        g_out = unit["g_unit_s"] / ratio
        load = {name: 0.0 for name in FILTER_NODES}
        for cell in design["cells"]:
            load[cell["to"]] += cell["units"] * g_out
        shifts = []
        for k in (1, 2, 3):
            v, u = base.index[f"v{k}"], base.index[f"u{k}"]
            shifts.append((load[f"v{k}"] / cap[v, v] + load[f"u{k}"] / cap[u, u]) / 2)
        shift = max(shifts)
        net = build_network(design, units)
        net.g_out = g_out
        try:
            fig = figures(net)
        except ValueError:
            fig = None
        rows.append({"gain_ratio": ratio, "loss_shift_w0": shift / W_CENTRE,
                     "lowest_pole_w0": lowest / W_CENTRE, "predistortable": shift < lowest,
                     "figures": fig})
    return rows


def corner_codes(design, units):
    """Trim code of each corner nearest the centre, with its figures."""
    result = {}
    for corner in CORNERS:
        best = None
        for code in CODES:
            try:
                fig = figures(build_network(design, units, corner, code))
            except ValueError:
                continue
            if best is None or abs(fig["centre_error_pct"]) < abs(best[1]["centre_error_pct"]):
                best = (code, fig)
        if best is None:
            raise ValueError(f"no trim code gives a response at {corner}")
        untrimmed = figures(build_network(design, units, corner, CODE_TT))
        result[corner] = {"code": best[0], "figures": best[1],
                          "untrimmed_centre_error_pct": untrimmed["centre_error_pct"]}
    return result


def node_spans(design, units):
    rows = {}
    for name in FILTER_NODES:
        values, parasitic = node_trim(design, units, name)
        span, step = span_and_step(values)
        rows[name] = {"span_pct": span, "step_pct": step, "c0_f": values[0], "c15_f": values[15],
                      "parasitic_f": parasitic}
        for corner in CORNERS[1:]:
            span, step = span_and_step(node_trim(design, units, name, corner)[0])
            rows[name][f"span_{corner}_pct"] = span
            rows[name][f"step_{corner}_pct"] = step
    for form in ("ground", "floating"):
        values = [bank_capacitance(units["cap"][form], code) for code in CODES]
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


def report(design, units, log=print):
    net = build_network(design, units)
    fig = figures(net)
    couplings = coupling_report(net)
    inductance = np.array(couplings["inductance_h"])
    ratio = parasitic_rule(design, units)
    losses = loss_check(design, units)
    codes = corner_codes(design, units)
    spans = node_spans(design, units)

    log("")
    log("cells (units of %.3g mS)" % (unit_at(units, "tt")["g_unit_s"] * 1e3))
    for cell in design["cells"]:
        log(f"  {cell['name']:8s} {cell['from']:>3s} -> {cell['to']:3s} {cell['units']:3d}  sign {cell['sign']:+d}")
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
    log("R9 node capacitance over own parasitic (rule 5x)")
    for name, value in ratio.items():
        log(f"  {name:3s} {value:6.2f}  {'met' if value >= PARASITIC_X else 'MISSED'}")

    log("")
    log("R4 loss shift against lowest pole real part (per w0)")
    for row in losses:
        extra = ""
        if row["figures"]:
            extra = f"  gain {row['figures']['gain_265_db']:+.2f} dB  fbw {row['figures']['fbw_pct']:.1f} %"
        log(f"  A = {row['gain_ratio']:5.0f}  shift {row['loss_shift_w0']:.4f}  pole {row['lowest_pole_w0']:.4f}"
            f"  {'ok' if row['predistortable'] else 'NOT PREDISTORTABLE'}{extra}")

    log("")
    log("R14 and R1 trim code per corner, C12 and C23 trimmed too")
    for corner, row in codes.items():
        f = row["figures"]
        log(f"  {corner:8s} code {row['code']:2d}  centre {f['centre_error_pct']:+5.2f} %  fbw {f['fbw_pct']:5.1f} %"
            f"  gain {f['gain_265_db']:+5.2f} dB  rej {f['rejection_50_db']:4.1f}/{f['rejection_570_db']:4.1f} dB"
            f"  untrimmed {row['untrimmed_centre_error_pct']:+5.2f} %")

    log("")
    log("trim span and step, parasitic included")
    log("  mean step, tt; span and step also at ss_cold and ff_hot for the nodes")
    for name, row in spans.items():
        line = (f"  {name:14s} span {row['span_pct']:6.2f} %  step {row['step_pct']:5.2f} %"
                f"  {row['c0_f'] * 1e15:7.1f} to {row['c15_f'] * 1e15:7.1f} fF")
        if "span_ss_cold_pct" in row:
            line += "".join(f"  {corner} {row[f'span_{corner}_pct']:5.2f} / {row[f'step_{corner}_pct']:4.2f}"
                            for corner in CORNERS[1:])
        log(line)

    return {"figures": fig, "couplings": couplings, "parasitic_ratio": ratio, "loss_check": losses,
            "corners": codes, "trim": spans}


def write_design(design, units, summary, path):
    unit = unit_at(units, "tt")
    output = {
        "generated_by": "synth/bpf_synth.py",
        "note": "Generated file. Edit synth/gm_unit.toml or the script and run it again.",
        "unit_figures": {"source": units["source"], "tt": unit, "cap": units["cap"]},
        "transconductors": [{key: cell[key] for key in ("name", "from", "to", "units", "sign")}
                            for cell in design["cells"]],
        "grounded": design["ground"],
        "floating": design["floating"],
        "input_shunt_f": design["input_shunt_f"],
        "input_coupling": input_coupling(design, units),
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the bpf265 element values.")
    parser.add_argument("--units", default=str(HERE / "gm_unit.toml"))
    parser.add_argument("--out", default=str(HERE / "design.json"))
    parser.add_argument("--design", help="report on an existing design.json instead of searching")
    args = parser.parse_args(argv)

    units = load_units(args.units)
    print(f"unit figures: {args.units} ({units['source']})")
    if args.design:
        with open(args.design) as handle:
            data = json.load(handle)
        design = set_gain({"cells": data["transconductors"], "ground": data["grounded"],
                           "floating": data["floating"]}, units)
    else:
        _, best = synthesise(units)
        design = set_gain(best[3], units)
    summary = report(design, units)
    write_design(design, units, summary, args.out)
    print(f"\nwrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
