# ==============================================================================
# network.py : gm-C network of bpf265 as built, and its response
# ==============================================================================

import math
import pathlib
import tomllib

import numpy as np

# ==============================================================================
# Constants
# ==============================================================================

F_CENTRE     = 265e6
W_CENTRE     = 2 * math.pi * F_CENTRE
F_REJECT     = (50e6, 570e6)
F_PEAKING    = (206.9e6, 339.4e6)     # band that bench ac searches for its peak
CODES        = range(16)
CODE_MID     = 7
FILTER_NODES = ("v1", "v2", "v3", "u1", "u2", "u3")
CORNERS      = ("tt", "ss_cold", "ff_hot")
FLOATING     = (("v1", "v2", "c12"), ("v3", "v2", "c23"))
PAIR_NODES   = ("v1", "u1", "v2", "u2")
BITS         = 4

# ==============================================================================
# Figures per corner
# ==============================================================================

# Conductances and transconductances in S, capacitances in F, resistances in ohm,
# the lag in degrees at 265 MHz. G is differential, everything else per side.
CELL_KEYS = ("g_unit_s", "g_out_side_s", "lag_deg", "c_in_f", "c_out_f",
             "g_half_s", "g_out_half_side_s", "c_in_half_f", "c_out_half_f",
             "buffer_gain", "c_buf_f", "g_buf_s", "c_clamp_f")
GROUND_KEYS   = ("c_fixed_f", "c_lsb_f", "residual_share", "r_switch_lsb_ohm")
FLOATING_KEYS = ("c_fixed_f", "c_lsb_f", "residual_share", "r_switch_lsb_ohm",
                 "a_ground_f", "b_ground_f", "b_ground_step_f")
ESTIMATE_KEYS = ("c_couple_f", "wire_node_f", "wire_pin_f", "bit_bottom_f")
SIGNED_KEYS   = ("lag_deg", "residual_share", "gain_offset_db", "gain_target_db")
OPTIONAL_KEYS = ("lead_r_ohm",)


def _number(table, key, where, path):
    if key not in table:
        raise KeyError(f"{path}: [{where}] has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: [{where}] {key} is not a number")
    if value <= 0 and key not in SIGNED_KEYS:
        raise ValueError(f"{path}: [{where}] {key} must be positive")
    return float(value)


def _load(path):
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        return path, tomllib.load(handle)


def read_figures(table_path, estimates_path, pair_path=None):
    """Per-corner cell figures from the generated table, with the wire and input estimates.

    Returns {corner: {key: value, "ground": {...}, "floating": {...}}} and the
    calibration and source notes under "calibration" and "source". With
    pair_path every corner also carries the drawn pair's extracted loads under
    "pair", which replace the wire estimate on v1, u1, v2 and u2.
    """
    table_path, table = _load(table_path)
    estimates_path, estimates = _load(estimates_path)

    common = estimates.get("estimate")
    if common is None:
        raise KeyError(f"{estimates_path}: no [estimate] table")
    common = {key: _number(common, key, "estimate", estimates_path) for key in ESTIMATE_KEYS}
    calibration = estimates.get("calibration")
    if calibration is None:
        raise KeyError(f"{estimates_path}: no [calibration] table")
    offset = _number(calibration, "gain_offset_db", "calibration", estimates_path)
    target = _number(calibration, "gain_target_db", "calibration", estimates_path) \
        if "gain_target_db" in calibration else 0.0

    result = {"source": table.get("source", {}),
              "calibration": {"gain_offset_db": offset, "gain_target_db": target}}
    for corner in CORNERS:
        data = table.get("corner", {}).get(corner)
        if data is None:
            raise KeyError(f"{table_path}: no [corner.{corner}] table")
        figures_ = {key: _number(data, key, f"corner.{corner}", table_path) for key in CELL_KEYS}
        for key in OPTIONAL_KEYS:
            if key in data:
                figures_[key] = _number(data, key, f"corner.{corner}", table_path)
        for form, keys in (("ground", GROUND_KEYS), ("floating", FLOATING_KEYS)):
            bank = data.get(form)
            if bank is None:
                raise KeyError(f"{table_path}: no [corner.{corner}.{form}] table")
            figures_[form] = {key: _number(bank, key, f"corner.{corner}.{form}", table_path) for key in keys}
            if not 0 <= figures_[form]["residual_share"] < 0.5:
                raise ValueError(f"{table_path}: [corner.{corner}.{form}] residual_share out of range")
        figures_.update(common)
        result[corner] = figures_
    if pair_path is not None:
        pair = read_pair_loads(pair_path)
        result["pair"] = pair
        for corner in CORNERS:
            result[corner]["pair"] = pair
    return result


# ==============================================================================
# Extracted loads of the drawn pair
# ==============================================================================

SIDE_KEYS  = ("total_f", "quiet_f", "cell_inner_f", "other_side_f", "float_switch_f", "other_bank_f")
BIT_KEYS   = ("bank_bit_f", "bank_bottom_f", "float_bit_f", "float_bottom_f", "float_switch_bit_f")
PLATE_KEYS = ("bank_plate_f", "float_plate_f")


def _capacitance(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value >= 0


def _plate_matrix(value, where):
    """Symmetric coupling between the four bit plates of a unit, zero diagonal."""
    if (not isinstance(value, list) or len(value) != BITS
            or any(not isinstance(line, list) or len(line) != BITS or not all(map(_capacitance, line))
                   for line in value)):
        raise ValueError(f"{where} is not four rows of four capacitances")
    for j in range(BITS):
        if value[j][j] != 0:
            raise ValueError(f"{where} couples bit {j} to itself")
        for k in range(j):
            if abs(value[j][k] - value[k][j]) > 1e-6 * max(value[j][k], value[k][j]):
                raise ValueError(f"{where} is not symmetric between bits {k} and {j}")
    return [[float(item) for item in line] for line in value]


def _side_row(sides, side, path):
    row = sides.get(side)
    if row is None:
        raise KeyError(f"{path}: no [side.{side}] table")
    result = {}
    for key in SIDE_KEYS:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: [side.{side}] {key} is missing or not a capacitance")
        result[key] = float(value)
    for key in ("bank_units", "float_units"):
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{path}: [side.{side}] {key} is missing or not a count")
        result[key] = value
    for key in BIT_KEYS:
        value = row.get(key)
        if not isinstance(value, list) or len(value) != BITS or not all(map(_capacitance, value)):
            raise ValueError(f"{path}: [side.{side}] {key} is not four capacitances")
        result[key] = [float(item) for item in value]
    for key in PLATE_KEYS:
        result[key] = _plate_matrix(row.get(key), f"{path}: [side.{side}] {key}")
    nodes = row.get("node_f")
    if not isinstance(nodes, dict):
        raise KeyError(f"{path}: no [side.{side}.node_f] table")
    result["node_f"] = {}
    for other, value in nodes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"{path}: [side.{side}.node_f] {other} is not a capacitance")
        result["node_f"][other] = float(value)
    parts = (sum(result[key] for key in SIDE_KEYS[1:]) + sum(result["node_f"].values())
             + result["bank_units"] * sum(result["bank_bit_f"]) + result["float_units"] * sum(result["float_bit_f"]))
    if abs(parts - result["total_f"]) > 1e-3 * result["total_f"] + 1e-18:
        raise ValueError(f"{path}: [side.{side}] parts add up to {parts:.4g} F, not to total_f")
    return result


def read_pair_loads(path):
    """Per-side loads of each drawn node, the p and n sides averaged.

    The p-to-n capacitance counts twice for the differential mode. Between two
    nodes, a capacitor joining like sides is a floating capacitor, and one
    joining opposite sides puts twice its value on each node to ground and its
    value as a negative floating capacitor. Returns {"source", "nodes": {node:
    {...}}, "coupling": [(a, b, F)]}, and where the file holds the leaves'
    own wiring also "sides", "leaves" and "remainder", from which
    compose_pair takes the loads of another design.
    """
    path, data = _load(path)
    source = data.get("source")
    if not isinstance(source, dict) or "generator" not in source:
        raise KeyError(f"{path}: no [source] table naming its generator")
    sides = data.get("side")
    if not isinstance(sides, dict):
        raise KeyError(f"{path}: no [side] tables")
    rows = {node + half: _side_row(sides, node + half, path) for node in PAIR_NODES for half in "pn"}
    result = {"source": {"file": str(path), **source}, **_reduce(rows, path)}
    if "leaf" in data or "remainder" in data:
        result["sides"] = rows
        result["leaves"] = _read_leaves(data.get("leaf"), path)
        result["remainder"] = _read_remainder(data.get("remainder"), path)
    return result


def _reduce(rows, path):
    """Differential loads of the four drawn nodes from the eight side rows."""
    def between(a, b):
        try:
            return rows[a]["node_f"][b]
        except KeyError:
            raise KeyError(f"{path}: [side.{a}.node_f] has no {b}") from None

    nodes = {}
    for node in PAIR_NODES:
        p, n = rows[node + "p"], rows[node + "n"]
        if p["bank_units"] != n["bank_units"] or p["float_units"] != n["float_units"]:
            raise ValueError(f"{path}: {node} has unlike bank counts on its two sides")
        mean = lambda key: (p[key] + n[key]) / 2
        fixed = mean("quiet_f") + mean("cell_inner_f") + mean("other_bank_f")
        fixed += 2 * mean("other_side_f")
        for other in PAIR_NODES:
            if other != node:
                fixed += between(node + "p", other + "n") + between(node + "n", other + "p")
        nodes[node] = {"fixed_f": fixed, "bank_units": p["bank_units"], "float_units": p["float_units"],
                       **{key: [(a + b) / 2 for a, b in zip(p[key], n[key])] for key in BIT_KEYS},
                       **{key: [[(a + b) / 2 for a, b in zip(row_p, row_n)] for row_p, row_n in zip(p[key], n[key])]
                          for key in PLATE_KEYS}}

    # The wiring from the switch side onto the C12 bit plates enters the C12
    # unit, so it must be the switch sides' float_switch_f exactly.
    switch_side = sum((rows[node + "p"]["float_switch_f"] + rows[node + "n"]["float_switch_f"]) / 2 for node in PAIR_NODES)
    plate_side = sum(nodes[node]["float_units"] * sum(nodes[node]["float_switch_bit_f"]) for node in PAIR_NODES)
    if abs(switch_side - plate_side) > 1e-3 * max(switch_side, plate_side) + 1e-18:
        raise ValueError(f"{path}: float_switch_f adds up to {switch_side:.4g} F, the C12 plates to {plate_side:.4g} F")
    coupling = []
    for k, node in enumerate(PAIR_NODES):
        for other in PAIR_NODES[k + 1:]:
            same = (between(node + "p", other + "p") + between(node + "n", other + "n")) / 2
            cross = (between(node + "p", other + "n") + between(node + "n", other + "p")) / 2
            coupling.append((node, other, same - cross))
    return {"nodes": nodes, "coupling": coupling}


# ==============================================================================
# Pair loads composed from the leaves
# ==============================================================================

PAIR_SIDES = tuple(node + half for node in PAIR_NODES for half in "pn")
CMFB       = "bpf_cmfb"


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _read_leaves(table, path):
    """Wiring of each drawn leaf extracted alone: {leaf: {"units", "pin": {pin: {net: F}}}}.

    A net is another pin of the leaf or "inner" for the leaf's own nets, which
    count to ground. The bank units' bit plates are left out, since their
    wiring is counted per unit in the side rows.
    """
    if not isinstance(table, dict) or not table:
        raise KeyError(f"{path}: no [leaf] tables")
    leaves = {}
    for name, leaf in table.items():
        pins = leaf.get("pin") if isinstance(leaf, dict) else None
        if not isinstance(pins, dict) or not pins:
            raise KeyError(f"{path}: [leaf.{name}] has no pin tables")
        entry = {"units": None, "pin": {}}
        if name.startswith(CMFB + "_"):
            units = leaf.get("units")
            if not _finite(units) or units <= 0:
                raise ValueError(f"{path}: [leaf.{name}] units is missing or not a count")
            entry["units"] = float(units)
        for pin, nets in pins.items():
            if not isinstance(nets, dict):
                raise ValueError(f"{path}: [leaf.{name}.pin.{pin}] is not a table")
            for net, value in nets.items():
                if not _capacitance(value):
                    raise ValueError(f"{path}: [leaf.{name}.pin.{pin}] {net} is not a capacitance")
                if net != "inner" and net not in pins:
                    raise ValueError(f"{path}: [leaf.{name}.pin.{pin}] names {net}, not a pin of the leaf")
            entry["pin"][pin] = {net: float(value) for net, value in nets.items()}
        leaves[name] = entry
    return leaves


def _read_remainder(table, path):
    """Wiring of each side that the leaves alone do not hold (trunks, port lines, straps)."""
    if not isinstance(table, dict):
        raise KeyError(f"{path}: no [remainder] tables")
    result = {}
    for side in PAIR_SIDES:
        row = table.get(side)
        if not isinstance(row, dict):
            raise KeyError(f"{path}: no [remainder.{side}] table")
        entry = {}
        for key in ("ground_f", "other_side_f"):
            if not _finite(row.get(key)):
                raise ValueError(f"{path}: [remainder.{side}] {key} is missing or not a number")
            entry[key] = float(row[key])
        nodes = row.get("node_f")
        if not isinstance(nodes, dict) or set(nodes) != set(PAIR_SIDES) - {side, _partner(side)}:
            raise KeyError(f"{path}: [remainder.{side}.node_f] does not name the six other sides")
        if not all(map(_finite, nodes.values())):
            raise ValueError(f"{path}: [remainder.{side}.node_f] holds a value that is not a number")
        entry["node_f"] = {other: float(value) for other, value in nodes.items()}
        result[side] = entry
    return result


def _partner(side):
    return side[:-1] + ("n" if side.endswith("p") else "p")


def cmfb_leaf(units):
    return f"{CMFB}_{units:g}".replace(".", "p")


def _design_parts(design):
    cells = design.get("cells", design.get("transconductors"))
    banks = design.get("ground", design.get("grounded"))
    if cells is None or banks is None or "floating" not in design:
        raise KeyError("design has no cells, grounded banks or floating banks")
    return cells, banks, design["floating"]


def _sides_of(node):
    return ("gip", "gin") if node == "in" else (node + "p", node + "n")


def _adder(counts):
    """Counts leaf instances by leaf and pin nets, as {(leaf, ((pin, net), ...)): count}."""
    def add(leaf, pins, number=1):
        if number:
            key = (leaf, tuple(sorted(pins.items())))
            counts[key] = counts.get(key, 0) + number
    return add


def _add_transconductor(add, cell):
    """A cell's whole bpf_gm units and its half unit, outputs crossed for sign -1."""
    units = cell["units"]
    if units < 0.5 or (2 * units) % 1:
        raise ValueError(f"cell {cell['name']}: {units} units is not a positive multiple of 0.5")
    in_p, in_n = _sides_of(cell["from"])
    out_p, out_n = _sides_of(cell["to"])
    if cell["sign"] < 0:
        out_p, out_n = out_n, out_p
    pins = {"inp": in_p, "inn": in_n, "outp": out_p, "outn": out_n, "cmg": "cm_" + cell["to"],
            "nb": "nb", "vdda": "vdda", "vssa": "vssa"}
    add("bpf_gm", pins, int(units))
    add("bpf_gmh", pins, int(2 * units % 2))


def _add_node_cells(add, node, cells):
    """A node's one bpf_cmfb, sized by the units that drive it, and its clamp."""
    p, n = _sides_of(node)
    units = sum(cell["units"] for cell in cells if cell["to"] == node)
    if units:
        add(cmfb_leaf(units), {"outp": p, "outn": n, "cmg": "cm_" + node, "nb": "nb",
                               "vcm": "vcm", "vdda": "vdda", "vssa": "vssa"})
    add("bpf_clamp", {"p": p, "n": n, "cmg": "cm_" + node, "en": "en", "hold": "hold",
                      "vdda": "vdda", "vssa": "vssa"})


def _in_pair(cell):
    return cell["from"] in PAIR_NODES and cell["to"] in PAIR_NODES and cell["from"] != cell["to"]


def pair_instances(design):
    """Leaf instances of the drawn pair, as spice/gen_core.py places them.

    Returns {(leaf, ((pin, net), ...)): count}.
    """
    cells, banks, floating = _design_parts(design)
    counts = {}
    add = _adder(counts)
    for cell in cells:
        if _in_pair(cell):
            _add_transconductor(add, cell)
    for node in PAIR_NODES:
        _add_node_cells(add, node, cells)

    trim = {f"t{k}": f"t{k}" for k in range(BITS)}
    for bank in banks:
        if bank["node"] not in PAIR_NODES:
            continue
        if bank.get("mos") or bank.get("plate_um"):
            raise ValueError(f"node {bank['node']}: a MOS unit or a plate is not a drawn leaf")
        units, off = int(bank["units"]), int(bank.get("fixed_off", 0))
        if not 0 <= off <= units:
            raise ValueError(f"node {bank['node']}: fixed_off {off} outside 0..{units}")
        for side in (bank["node"] + "p", bank["node"] + "n"):
            base = {"a": side, **trim, "vssa": "vssa", "fbot": "vssa"}
            add("bpf_cap", dict(base, fixed=side), units - off)
            add("bpf_cap", dict(base, fixed="vssa"), off)

    trim_bar = {f"t{k}b": f"t{k}b" for k in range(BITS)}
    for bank in floating:
        if not {bank["a"], bank["b"]} <= set(PAIR_NODES):
            continue
        if bank.get("flipped"):
            raise ValueError(f"floating bank {bank['a']}-{bank['b']}: flipped units are not composed")
        for half in "pn":
            add("bpf_capf", {"a": bank["a"] + half, "b": bank["b"] + half, **trim_bar, "vdda": "vdda"},
                int(bank["units"]))
    return counts


def leaf_for(leaves, name):
    """A leaf's wiring; a bpf_cmfb of a count not drawn is interpolated in units between the drawn ones."""
    if name in leaves:
        return leaves[name]["pin"]
    if not name.startswith(CMFB + "_"):
        raise KeyError(f"no extracted leaf {name}")
    units = float(name[len(CMFB) + 1:].replace("p", "."))
    drawn = sorted((leaf["units"], leaf["pin"]) for leaf in leaves.values() if leaf["units"] is not None)
    if len(drawn) < 2:
        raise KeyError(f"no extracted leaf {name}, and fewer than two bpf_cmfb counts to take it from")
    below = [item for item in drawn if item[0] < units]
    above = [item for item in drawn if item[0] > units]
    if below and above:
        first, second = below[-1], above[0]
    elif below:
        first, second = below[-2], below[-1]
    else:
        first, second = above[0], above[1]
    weight = (units - first[0]) / (second[0] - first[0])
    result = {}
    for pin in set(first[1]) | set(second[1]):
        nets = set(first[1].get(pin, {})) | set(second[1].get(pin, {}))
        result[pin] = {net: max(0.0, (1 - weight) * first[1].get(pin, {}).get(net, 0.0)
                                + weight * second[1].get(pin, {}).get(net, 0.0)) for net in nets}
    return result


def empty_rows(sides=PAIR_SIDES):
    return {side: {"ground_f": 0.0, "other_side_f": 0.0,
                   "node_f": {other: 0.0 for other in sides if other not in (side, _partner(side))}}
            for side in sides}


def add_instance(rows, pins_of_leaf, pins, count=1):
    """Add one leaf instance's own wiring to the side rows, its pins on the nets of pins."""
    for pin, nets in pins_of_leaf.items():
        if pin not in pins:
            raise KeyError(f"leaf pin {pin} has no net in the instance")
        side = pins[pin]
        if side not in rows:
            continue
        row = rows[side]
        for net, value in nets.items():
            if net == "inner":
                row["ground_f"] += count * value
                continue
            there = pins[net]
            if there == side:
                continue
            if there == _partner(side):
                row["other_side_f"] += count * value
            elif there in rows:
                row["node_f"][there] += count * value
            else:
                row["ground_f"] += count * value
    return rows


def leaf_rows(leaves, instances, sides=PAIR_SIDES):
    rows = empty_rows(sides)
    for (leaf, pins), count in instances.items():
        add_instance(rows, leaf_for(leaves, leaf), dict(pins), count)
    return rows


def compose_pair(pair, design):
    """The drawn pair's loads for a design's own unit counts.

    Each side takes the leaves' own wiring for the instances that the design
    places on it, plus the remainder of the extraction. The bank units'
    wiring per unit stays as extracted.
    """
    if "remainder" not in pair:
        return pair
    instances = pair_instances(design)
    key = tuple(sorted(instances.items()))
    cache = pair.setdefault("_composed", {})
    if key in cache:
        return cache[key]
    if len(cache) > 4096:
        cache.clear()
    rows = leaf_rows(pair["leaves"], instances)
    units = {side: 0 for side in PAIR_SIDES}
    float_units = {side: 0 for side in PAIR_SIDES}
    for (leaf, pins), count in instances.items():
        if leaf == "bpf_cap":
            units[dict(pins)["a"]] += count
        elif leaf == "bpf_capf":
            float_units[dict(pins)["a"]] += count
    sides = {}
    for side in PAIR_SIDES:
        rest, own, drawn = pair["remainder"][side], rows[side], pair["sides"][side]
        ground = own["ground_f"] + rest["ground_f"]
        other_side = own["other_side_f"] + rest["other_side_f"]
        node_f = {other: own["node_f"][other] + rest["node_f"][other] for other in own["node_f"]}
        if ground < 0 or other_side < 0 or min(node_f.values()) < -1e-18:
            raise ValueError(f"{side}: composed wiring is negative, the remainder takes off more than the leaves add")
        sides[side] = dict(drawn, quiet_f=ground, cell_inner_f=0.0, other_bank_f=0.0, other_side_f=other_side,
                           node_f={other: max(0.0, value) for other, value in node_f.items()},
                           bank_units=units[side], float_units=float_units[side])
        sides[side]["total_f"] = (ground + other_side + sum(sides[side]["node_f"].values())
                                  + units[side] * sum(drawn["bank_bit_f"]) + float_units[side] * sum(drawn["float_bit_f"]))
    for side in PAIR_SIDES:
        sides[side]["float_switch_f"] = 0.0
    for bank in _design_parts(design)[2]:
        if {bank["a"], bank["b"]} <= set(PAIR_NODES):
            for half in "pn":
                plates = pair["sides"][bank["a"] + half]["float_switch_bit_f"]
                sides[bank["b"] + half]["float_switch_f"] += bank["units"] * sum(plates)
                sides[bank["b"] + half]["total_f"] += bank["units"] * sum(plates)
    composed = dict(pair, **_reduce(sides, "composed pair"), composed_sides=sides)
    composed.pop("_composed", None)
    cache[key] = composed
    return composed


# ==============================================================================
# Leaf wiring of the cells that the core places outside the pair
# ==============================================================================

CORE_SIDES = tuple(node + half for node in FILTER_NODES for half in "pn") + ("gip", "gin")


def core_instances(cells):
    """Leaf instances that spice/gen_core.py places in bpf265_core around the pair:
    the input cell, the terminations, resonator 3's cells and the second cross pair,
    with the bpf_cmfb and the clamp of v3 and u3. Returns {(leaf, ((pin, net), ...)): count}.
    """
    counts = {}
    add = _adder(counts)
    for cell in cells:
        if not _in_pair(cell):
            _add_transconductor(add, cell)
    for node in FILTER_NODES:
        if node not in PAIR_NODES:
            _add_node_cells(add, node, cells)
    return counts


def core_loads(leaves, cells):
    """Differential loads of the leaf wiring that the core places outside the pair.

    The rules of the pair hold: the p-to-n wiring counts twice, a capacitor
    between like sides of two nodes is floating, and one between opposite
    sides puts twice its value to ground and its value as a negative floating
    capacitor. Wiring between a node and the input gates counts to ground on
    both. Returns {"fixed": {node: F}, "coupling": [(a, b, F)], "gate_f": F},
    gate_f per gate side.
    """
    rows = leaf_rows(leaves, core_instances(cells), CORE_SIDES)

    def mean(node, key):
        p, n = _sides_of(node)
        return (rows[p][key] + rows[n][key]) / 2

    def between(first, second):
        p, n = _sides_of(first)
        q, m = _sides_of(second)
        same = (rows[p]["node_f"][q] + rows[n]["node_f"][m]) / 2
        cross = (rows[p]["node_f"][m] + rows[n]["node_f"][q]) / 2
        return same, cross

    fixed = {}
    for node in (*FILTER_NODES, "in"):
        fixed[node] = mean(node, "ground_f") + 2 * mean(node, "other_side_f")
        for other in (*FILTER_NODES, "in"):
            if other == node:
                continue
            same, cross = between(node, other)
            fixed[node] += 2 * cross + ((same - cross) if "in" in (node, other) else 0.0)
    coupling = []
    for k, node in enumerate(FILTER_NODES):
        for other in FILTER_NODES[k + 1:]:
            same, cross = between(node, other)
            if same or cross:
                coupling.append((node, other, same - cross))
    gate = fixed.pop("in")
    return {"fixed": fixed, "coupling": coupling, "gate_f": gate}


def with_pair_for(design, corner):
    """The corner with the drawn pair's loads composed for the design's counts."""
    pair = corner.get("pair")
    if not pair or "remainder" not in pair:
        return corner
    return dict(corner, pair=compose_pair(pair, design))


def _frozen(value):
    """A hashable copy of nested dictionaries, lists and numbers."""
    if isinstance(value, dict):
        return tuple(sorted((key, _frozen(item)) for key, item in value.items()))
    if isinstance(value, (list, tuple)):
        return tuple(_frozen(item) for item in value)
    return value


_WIRED = {}


def with_wiring(cap, wire, bottom, estimate, plate=None, switch=None):
    """Bank unit figures with the drawn wiring onto its bit plates.

    Wiring from the top plate to a bit's bottom plate adds to that bit, and
    wiring from the bottom plate to quiet nets adds to the open bit's residual,
    in place of the leaf's own estimate there (estimate per LSB). plate is the
    coupling between the bit plates and switch that of each plate to the
    unit's switch side. The unit's capacitance at every code is taken from
    the plate network (unit_capacitance). The search asks for the same few
    units many times, so each result is kept by the values it came from;
    callers read it and never change it.
    """
    key = _frozen((cap, wire, bottom, estimate, plate, switch))
    if key not in _WIRED:
        if len(_WIRED) > 4096:
            _WIRED.clear()
        _WIRED[key] = _with_wiring(cap, wire, bottom, estimate, plate, switch)
    return _WIRED[key]


def _with_wiring(cap, wire, bottom, estimate, plate, switch):
    share = cap["residual_share"]
    top, ground = [], []
    for k in range(BITS):
        c_bit = cap["c_lsb_f"] * 2 ** k
        c_bottom = share / (1 - share) * c_bit - estimate * 2 ** k + bottom[k]
        if c_bottom <= 0:
            raise ValueError(f"bit {k}: bottom plate capacitance {c_bottom:.3g} F is not positive")
        top.append(c_bit + wire[k])
        ground.append(c_bottom + (switch[k] if switch else 0.0))
    plate = plate or [[0.0] * BITS for _ in range(BITS)]
    codes = [unit_capacitance(top, ground, plate, code) for code in CODES]
    return dict(cap, plate_top_f=top, plate_ground_f=ground, plate_f=plate, code_f=codes)


def unit_capacitance(top, ground, plate, code):
    """Capacitance of one bank unit's bits at a code, from its plate network.

    Each bit plate k has top[k] to the unit's top plate, ground[k] to the side
    that its switch ties it to, and plate[j][k] to the other bit plates. The
    plates of bits that are on sit on that side, the plates of bits that are off
    float, and the top plate is driven by 1 V.
    """
    off = [k for k in range(BITS) if not int(code) >> k & 1]
    voltage = np.zeros(BITS)
    if off:
        matrix = np.array([[(top[j] + ground[j] + sum(plate[j])) if j == k else -plate[j][k] for k in off]
                           for j in off])
        voltage[off] = np.linalg.solve(matrix, np.array([top[j] for j in off]))
    return float(sum(top[k] * (1 - voltage[k]) for k in range(BITS)))


UNIT_KEYS = {"ground": ("bank_units", "bank_bit_f", "bank_bottom_f", "bank_plate_f"),
             "floating": ("float_units", "float_bit_f", "float_bottom_f", "float_plate_f", "float_switch_bit_f")}


def drawn_unit(pair, form):
    """Wiring onto the bit plates of one drawn bank unit of a form ("ground" or "floating").

    Every unit of a form is the same drawn leaf, so the figures are the mean,
    weighted by units, over the pair's extracted sides that hold units of the
    form. Returns None where the pair's loads hold no side rows or no such unit.
    """
    sides = pair.get("sides") if pair else None
    if not sides:
        return None
    cache = pair.setdefault("_units", {})
    if form in cache:
        return cache[form]
    count, *keys = UNIT_KEYS[form]
    total = sum(row[count] for row in sides.values())
    result = None
    if total:
        result = {}
        for key in keys:
            if key.endswith("plate_f"):
                result[key] = [[sum(row[count] * row[key][j][k] for row in sides.values()) / total
                                for k in range(BITS)] for j in range(BITS)]
            else:
                result[key] = [sum(row[count] * row[key][k] for row in sides.values()) / total for k in range(BITS)]
    cache[form] = result
    return result


def unit_pins(pair, form):
    """Wiring of one drawn unit's node pins, from its leaf extracted alone.

    Ground form: {"a_f": pin a to every other net, "a_fixed_f": pin a to the
    fixed plate, "fixed_f": the fixed plate pin to every net but a}. A unit
    with its fixed plate used loads its node by a_f - a_fixed_f + fixed_f, one
    with the plate left out (fixed on vssa) by a_f. Floating form: {"a_f",
    "b_f": each side to quiet nets and its own inner nets, "ab_f": between its
    sides}. Returns None where the pair's loads hold no leaf of the form.
    """
    leaves = pair.get("leaves") if pair else None
    name = "bpf_cap" if form == "ground" else "bpf_capf"
    if not leaves or name not in leaves:
        return None
    pins = leaves[name]["pin"]
    for pin in ("a", "fixed") if form == "ground" else ("a", "b"):
        if pin not in pins:
            raise KeyError(f"extracted leaf {name} has no pin {pin}")
    if form == "ground":
        return {"a_f": sum(pins["a"].values()), "a_fixed_f": pins["a"].get("fixed", 0.0),
                "fixed_f": sum(value for net, value in pins["fixed"].items() if net != "a")}
    return {"a_f": sum(value for net, value in pins["a"].items() if net != "b"),
            "b_f": sum(value for net, value in pins["b"].items() if net != "a"),
            "ab_f": pins["a"].get("b", 0.0)}


def unit_wired(corner, form, figures):
    """The corner's unit of a form ("ground" or "floating") with one set of drawn
    bit wiring: a pair node's (pair["nodes"]) or the drawn unit's (drawn_unit)."""
    cap = corner[form]
    if form == "ground":
        return with_wiring(cap, figures["bank_bit_f"], figures["bank_bottom_f"], corner["bit_bottom_f"],
                           figures["bank_plate_f"])
    return with_wiring(cap, figures["float_bit_f"], figures["float_bottom_f"], corner["bit_bottom_f"],
                       figures["float_plate_f"], figures["float_switch_bit_f"])


def drawn_bank(corner, form):
    """Bank unit figures of a drawn unit outside the pair: resonator 3 and C23.

    Its bit plates take the drawn unit's wiring as a pair node's do, and its
    node pins' own wiring goes with the unit: a grounded unit's pin a into
    every code, its fixed plate pin into c_fixed_f; a floating unit's sides
    into a_ground_f and b_ground_f, and the wiring between them into every
    code of the coupling.
    """
    cap = corner[form]
    pair = corner.get("pair")
    unit, pins = drawn_unit(pair, form), unit_pins(pair, form)
    if unit is None or pins is None:
        return cap
    wired = unit_wired(corner, form, unit)
    if form == "ground":
        return dict(wired, code_f=[value + pins["a_f"] for value in wired["code_f"]],
                    c_fixed_f=cap["c_fixed_f"] + pins["fixed_f"] - pins["a_fixed_f"])
    return dict(wired, code_f=[value + pins["ab_f"] for value in wired["code_f"]],
                a_ground_f=cap["a_ground_f"] + pins["a_f"], b_ground_f=cap["b_ground_f"] + pins["b_f"])


def node_bank(corner, name, form="ground"):
    """Bank unit figures on one node, with the drawn wiring.

    A node of the drawn pair takes the wiring extracted on it, and its pins'
    wiring lies in the pair's composed loads. A node outside the pair takes
    the drawn unit's own wiring (drawn_bank), where the pair's loads carry it.
    """
    cap = corner[form]
    pair = corner.get("pair")
    if not pair:
        return cap
    if name not in pair["nodes"]:
        return drawn_bank(corner, form)
    return unit_wired(corner, form, pair["nodes"][name])


def floating_bank(corner, item):
    """Figures of a floating bank unit: from whichever of its sides in the pair
    holds the drawn plates, or as a drawn unit outside the pair where its plate
    side lies outside it."""
    pair = corner.get("pair")
    for name in (item["a"], item["b"]):
        if pair and name in pair["nodes"] and pair["nodes"][name]["float_units"]:
            return node_bank(corner, name, "floating")
    if pair and item["a"] not in pair["nodes"]:
        return drawn_bank(corner, "floating")
    return corner["floating"]


# ==============================================================================
# Capacitor banks
# ==============================================================================

def bank_capacitance(cap, code, with_fixed=True):
    """Per-side capacitance of one bank unit at a trim code."""
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} outside 0..15")
    if "code_f" in cap:
        switched = cap["code_f"][int(code)]
    else:
        switched = cap["c_lsb_f"] * (15 * cap["residual_share"] + (1 - cap["residual_share"]) * code)
    return switched + (cap["c_fixed_f"] if with_fixed else 0.0)


def bank_switched(cap, code):
    """MIM of the bits switched in, the part that sees the switch resistance."""
    if "code_f" in cap:
        return cap["code_f"][int(code)] - cap["code_f"][0]
    return cap["c_lsb_f"] * (1 - cap["residual_share"]) * code


def switch_tau(cap):
    return cap["r_switch_lsb_ohm"] * cap["c_lsb_f"]


def span_and_step(values):
    """Span (C15 - C0)/(C15 + C0) and largest step over mid range, both in percent."""
    values = np.asarray(values, dtype=float)
    if values.shape != (16,) or not np.all(np.isfinite(values)):
        raise ValueError("need 16 finite capacitances, codes 0 to 15")
    middle = (values[0] + values[15]) / 2
    span = (values[15] - values[0]) / (values[15] + values[0]) * 100
    step = np.max(np.abs(np.diff(values))) / middle * 100
    return span, step


# ==============================================================================
# Network as built
# ==============================================================================

class Network:
    """Differential gm-C network: per-side capacitances and conductances, differential G.

    A cell of n units carries n times the unit's G, output conductance and pin
    capacitances, n a multiple of one half. Half cells use the half-cell figures
    g_half etc. when they are given, otherwise half the unit's.
    lossy lists capacitors (a, b or None, C, tau) whose admittance is
    jwC / (1 + jw tau): switched bits behind their switch, fixed plates behind
    a lead. They are part of the capacitance matrix at low frequency.
    """

    def __init__(self, nodes, cells, ground=None, floating=None, output="v3",
                 g_unit=1.0, g_out=0.0, c_in=0.0, c_out=0.0, extra=None, output_gain=1.0,
                 wire_pin=0.0, input_gain=1.0, loss=None, delay=0.0, half=None, lossy=None, coupling=None):
        self.nodes = list(nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.cells = [dict(cell) for cell in cells]
        self.ground = dict(ground or {})
        self.floating = [tuple(item) for item in (floating or [])]
        self.extra = dict(extra or {})
        self.output = output
        self.output_gain = output_gain
        self.g_unit, self.g_out, self.c_in, self.c_out = g_unit, g_out, c_in, c_out
        self.half = dict(half or {})
        self.wire_pin = wire_pin
        self.input_gain = input_gain
        self.loss = dict(loss or {})
        self.delay = delay
        self.lossy = [tuple(item) for item in (lossy or [])]
        self.coupling = [tuple(item) for item in (coupling or [])]
        for cell in self.cells:
            if cell["sign"] not in (1, -1):
                raise ValueError(f"cell {cell['name']} sign must be +1 or -1")
            if cell["to"] not in self.index or (cell["from"] not in self.index and cell["from"] != "in"):
                raise ValueError(f"cell {cell['name']} joins an unknown node")

    def split(self, units):
        """Whole units and half cells of a count, 2.5 as two whole and one half."""
        whole = math.floor(units)
        rest = units - whole
        if abs(rest) < 1e-9:
            return whole, 0
        if abs(rest - 0.5) < 1e-9 and self.half:
            return whole, 1
        return units, 0

    def cell_figure(self, units, key):
        whole, halves = self.split(units)
        unit = {"g": self.g_unit, "g_out": self.g_out, "c_in": self.c_in, "c_out": self.c_out}[key]
        return whole * unit + halves * self.half.get(key, unit / 2)

    def pin_wire(self, name):
        return self.wire_pin.get(name, 0.0) if isinstance(self.wire_pin, dict) else self.wire_pin

    def parasitic(self):
        """Untrimmed capacitance per node: cell pins, fixed extras and wire couplings."""
        values = {name: self.extra.get(name, 0.0) for name in self.nodes}
        for cell in self.cells:
            pins = sum(self.split(cell["units"]))
            if cell["from"] in values:
                values[cell["from"]] += self.cell_figure(cell["units"], "c_in") + self.pin_wire(cell["from"]) * pins
            values[cell["to"]] += self.cell_figure(cell["units"], "c_out") + self.pin_wire(cell["to"]) * pins
        for a, b, value in self.coupling:
            values[a] += value
            values[b] += value
        return values

    def stamp(self, a, b):
        n = len(self.nodes)
        matrix = np.zeros((n, n))
        i = self.index[a]
        matrix[i, i] = 1
        if b is not None:
            j = self.index[b]
            matrix[j, j] = 1
            matrix[i, j] = matrix[j, i] = -1
        return matrix

    def parts(self):
        """Capacitance, conductance and transconductance matrices, and the input drive."""
        n = len(self.nodes)
        cap = np.zeros((n, n))
        cond = np.zeros((n, n))
        trans = np.zeros((n, n))
        drive = np.zeros(n)
        for name, value in self.parasitic().items():
            cap[self.index[name], self.index[name]] += value
        for name, value in self.ground.items():
            cap[self.index[name], self.index[name]] += value
        for name, value in self.loss.items():
            cond[self.index[name], self.index[name]] += value
        for a, b, value in self.floating:
            cap += value * self.stamp(a, b)
        for a, b, value in self.coupling:
            i, j = self.index[a], self.index[b]
            cap[i, j] -= value
            cap[j, i] -= value
        for a, b, value, _ in self.lossy:
            cap += value * self.stamp(a, b)
        for cell in self.cells:
            g = cell["sign"] * self.cell_figure(cell["units"], "g")
            target = self.index[cell["to"]]
            cond[target, target] += self.cell_figure(cell["units"], "g_out")
            if cell["from"] == "in":
                drive[target] += g * self.input_gain
            else:
                trans[target, self.index[cell["from"]]] -= g
        return cap, cond, trans, drive

    def matrices(self):
        """Frequency-independent form, with the cells' lag and the series resistances left out."""
        cap, cond, trans, drive = self.parts()
        return cap, cond + trans, drive

    def response(self, freqs):
        """Complex gain from the input to the output, times the output gain.

        Every transconductor, the input cell too, lags by its excess delay.
        """
        cap, cond, trans, drive = self.parts()
        out = self.index[self.output]
        s = 2j * math.pi * np.atleast_1d(np.asarray(freqs, dtype=float))[:, None, None]
        lag = np.exp(-s * self.delay)
        admittance = s * cap + cond + trans * lag
        for a, b, value, tau in self.lossy:
            admittance = admittance + s * value * (1 / (1 + s * tau) - 1) * self.stamp(a, b)
        rhs = drive[None, :, None] * lag
        x = np.linalg.solve(admittance, rhs)
        return x[:, out, 0] * self.output_gain

    def poles(self):
        cap, cond, _ = self.matrices()
        return np.linalg.eigvals(-np.linalg.solve(cap, cond))

    def zeros(self, scale=W_CENTRE):
        """Transfer zeros from the Cramer numerator, fitted on a circle of radius scale."""
        cap, cond, drive = self.matrices()
        out = self.index[self.output]
        n = len(self.nodes)
        norm = np.max(np.abs(cond)) + scale * np.max(np.abs(cap))
        points = 4 * n
        turns = np.exp(2j * math.pi * (np.arange(points) + 0.5) / points)
        values = np.empty(points, dtype=complex)
        for k, turn in enumerate(turns):
            matrix = (turn * scale * cap + cond) / norm
            matrix[:, out] = drive / norm
            values[k] = np.linalg.det(matrix)
        # undo the half-step rotation of the sample points
        coeffs = np.fft.fft(values) / points * np.exp(-1j * math.pi * np.arange(points) / points)
        coeffs = coeffs[: n + 1]
        coeffs[np.abs(coeffs) < 1e-9 * np.max(np.abs(coeffs))] = 0
        nonzero = np.nonzero(coeffs)[0]
        poly = coeffs[: nonzero[-1] + 1][::-1]
        return np.roots(poly) * scale

    def gamma(self):
        """Reciprocal inductance matrix of the V nodes and their capacitance."""
        cap, cond, _ = self.matrices()
        v = [self.index[name] for name in self.nodes if name.startswith("v")]
        u = [self.index[name] for name in self.nodes if name.startswith("u")]
        c_u = cap[np.ix_(u, u)]
        gamma = -cond[np.ix_(v, u)] @ np.linalg.solve(c_u, cond[np.ix_(u, v)])
        return gamma, cap[np.ix_(v, v)]


# ==============================================================================
# Building the filter from a design
# ==============================================================================

def lag_delay(lag_deg):
    return -lag_deg / 360 / F_CENTRE


def half_figures(corner):
    return {"g": corner["g_half_s"], "g_out": corner["g_out_half_side_s"],
            "c_in": corner["c_in_half_f"], "c_out": corner["c_out_half_f"]}


def input_gate_f(corner, cells, core=None):
    """Gate capacitance a side of the input cell, with its drawn leaf's wiring
    where the corner's loads hold the leaves (core, where already composed)."""
    probe = Network(FILTER_NODES, [], half=half_figures(corner), c_in=corner["c_in_f"])
    gate = sum(probe.cell_figure(cell["units"], "c_in") for cell in cells if cell["from"] == "in")
    if core is None:
        pair = corner.get("pair")
        core = core_loads(pair["leaves"], cells) if pair and "leaves" in pair else None
    return gate + (core["gate_f"] if core else 0.0)


def load_figures(corner, cells, floating, input_shunt=0.0):
    """Pin, wire, clamp and buffer loads, and the input coupling divider.

    The switches of a floating bank load its b side, by b_ground_f a unit at
    code 0, which counts as untrimmed parasitic there, and its bit plates load
    the a side by a_ground_f. The cells placed outside the pair add their
    drawn leaf's own wiring (core_loads) to the nodes and input gates they
    land on, as the pair's own cells do through its composed loads.
    """
    extra = {name: corner["c_clamp_f"] + corner["wire_node_f"] for name in FILTER_NODES}
    wire_pin = {name: corner["wire_pin_f"] for name in FILTER_NODES}
    pair = corner.get("pair")
    if pair:
        for name, node in pair["nodes"].items():
            extra[name] = corner["c_clamp_f"] + node["fixed_f"]
            wire_pin[name] = 0.0
    extra["v3"] += corner["c_buf_f"]
    coupling = list(pair["coupling"]) if pair else []
    core = core_loads(pair["leaves"], cells) if pair and "leaves" in pair else None
    if core:
        for name, value in core["fixed"].items():
            extra[name] += value
        coupling += core["coupling"]
    for item in floating:
        cap_f = floating_bank(corner, item)
        extra[item["b"]] += item["units"] * cap_f["b_ground_f"]
        extra[item["a"]] += item["units"] * cap_f["a_ground_f"]
    gate = input_gate_f(corner, cells, core)
    return {"c_in": corner["c_in_f"], "c_out": corner["c_out_f"], "extra": extra,
            "wire_pin": wire_pin, "coupling": coupling,
            "input_gain": corner["c_couple_f"] / (corner["c_couple_f"] + gate + input_shunt),
            "loss": {"v3": corner["g_buf_s"]}, "delay": lag_delay(corner["lag_deg"]),
            "half": half_figures(corner)}


def build_network(design, corner, code=CODE_MID, lead_tau=0.0, switch_loss=True):
    """Network as built from a design dictionary with one corner's figures at one code.

    lead_tau puts every node's fixed plates behind a lead of that time constant.
    """
    corner = with_pair_for(design, corner)
    ground = {}
    lossy = []
    tau_g = switch_tau(corner["ground"]) if switch_loss else 0.0
    tau_f = switch_tau(corner["floating"]) if switch_loss else 0.0
    for item in design["ground"]:
        cap_g = node_bank(corner, item["node"])
        full = item["units"] - item["fixed_off"]
        residual = item["units"] * (bank_capacitance(cap_g, code, with_fixed=False) - bank_switched(cap_g, code))
        ground[item["node"]] = residual
        lossy.append((item["node"], None, item["units"] * bank_switched(cap_g, code), tau_g))
        lossy.append((item["node"], None, full * cap_g["c_fixed_f"], lead_tau))
    floating = []
    for item in design["floating"]:
        cap_f = floating_bank(corner, item)
        fixed_and_residual = bank_capacitance(cap_f, code) - bank_switched(cap_f, code)
        floating.append((item["a"], item["b"], item["units"] * fixed_and_residual))
        lossy.append((item["a"], item["b"], item["units"] * bank_switched(cap_f, code), tau_f))
        ground[item["b"]] += item["units"] * cap_f["b_ground_step_f"] * code
    lossy = [item for item in lossy if item[2] > 0]
    return Network(FILTER_NODES, design["cells"], ground, floating, "v3",
                   g_unit=corner["g_unit_s"], g_out=corner["g_out_side_s"],
                   output_gain=corner["buffer_gain"], lossy=lossy,
                   **load_figures(corner, design["cells"], design["floating"],
                                  design.get("input_shunt_f", 0.0)))


def node_trim(design, corner, name):
    """Capacitance of one node at every code, and its untrimmed part.

    A V node counts the floating banks on it, which follow the same code. The
    untrimmed part is every capacitance that is not cap_cmim: cell pins, clamp,
    wire, buffer and switch loads.
    """
    cap_g = node_bank(corner, name)
    parasitic = build_network(design, corner).parasitic()[name]
    item = next(entry for entry in design["ground"] if entry["node"] == name)
    values = []
    for code in CODES:
        value = (item["units"] * bank_capacitance(cap_g, code, with_fixed=False)
                 + (item["units"] - item["fixed_off"]) * cap_g["c_fixed_f"] + parasitic)
        for entry in design["floating"]:
            cap_f = floating_bank(corner, entry)
            if name in (entry["a"], entry["b"]):
                value += entry["units"] * bank_capacitance(cap_f, code)
            if name == entry["b"]:
                value += entry["units"] * cap_f["b_ground_step_f"] * code
        values.append(value)
    return values, parasitic


def untrimmed_share(design, corner):
    """Share p of each node's mid-range capacitance that does not follow cap_cmim."""
    shares = {}
    for name in FILTER_NODES:
        values, parasitic = node_trim(design, corner, name)
        shares[name] = parasitic / ((values[0] + values[15]) / 2)
    return shares


# ==============================================================================
# Measurements
# ==============================================================================

def to_db(values):
    return 20 * np.log10(np.abs(values))


def edges(freqs, gain_db, drop_db=3.0):
    """Lower and upper crossing of peak minus drop_db, by linear interpolation."""
    freqs = np.asarray(freqs, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freqs.shape != gain_db.shape or len(freqs) < 3 or np.any(np.diff(freqs) <= 0):
        raise ValueError("need rising frequencies and one gain per frequency")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("gain holds a non-finite value")
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - drop_db
    below = np.nonzero(gain_db[:peak] < level)[0]
    above = np.nonzero(gain_db[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError("response does not fall by the drop on both sides of its peak")
    i = below[-1]
    j = peak + above[0]
    low = freqs[i] + (level - gain_db[i]) * (freqs[i + 1] - freqs[i]) / (gain_db[i + 1] - gain_db[i])
    high = freqs[j - 1] + (level - gain_db[j - 1]) * (freqs[j] - freqs[j - 1]) / (gain_db[j] - gain_db[j - 1])
    return low, high


def rejection(freqs, gain_db, at, reference=F_CENTRE):
    """Gain at the reference frequency less the gain at each frequency in at, dB."""
    freqs = np.asarray(freqs, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    points = [reference, *at]
    if min(points) < freqs[0] or max(points) > freqs[-1]:
        raise ValueError("rejection frequency outside the sweep")
    ref = np.interp(reference, freqs, gain_db)
    return [ref - np.interp(f, freqs, gain_db) for f in at]


def ripple(freqs, gain_db, low, high):
    """Peak less the deepest dip between the outermost in-band maxima, dB."""
    inside = np.nonzero((freqs >= low) & (freqs <= high))[0]
    band = gain_db[inside]
    maxima = [k for k in range(1, len(band) - 1) if band[k] >= band[k - 1] and band[k] >= band[k + 1]]
    if len(maxima) < 2:
        return 0.0
    return float(np.max(band) - np.min(band[maxima[0]:maxima[-1] + 1]))


def peaking(freqs, gain_db, band=F_PEAKING, reference=F_CENTRE):
    """Largest gain inside the band less the gain at the reference frequency, dB, as bench ac takes it."""
    freqs = np.asarray(freqs, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if not np.any(inside) or not freqs[0] <= reference <= freqs[-1]:
        raise ValueError("peaking band or reference outside the sweep")
    return float(np.max(gain_db[inside]) - np.interp(reference, freqs, gain_db))


def worst(values):
    """Smallest of several figures that must all be large."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError("no finite figure to take the worst of")
    return min(values)


def sweep():
    return np.concatenate([np.linspace(20e6, 180e6, 161), np.linspace(180.5e6, 380e6, 400),
                           np.linspace(381e6, 800e6, 420)])


def figures(network, freqs=None):
    """Edges, centre, FBW, gain, rejections and zeros of one network."""
    freqs = sweep() if freqs is None else freqs
    gain_db = to_db(network.response(freqs))
    low, high = edges(freqs, gain_db)
    centre = math.sqrt(low * high)
    rej = rejection(freqs, gain_db, F_REJECT)
    zeros = network.zeros()
    finite = sorted(abs(z) / (2 * math.pi) for z in zeros if abs(z.imag) > 0.2 * W_CENTRE)
    return {
        "edge_low_mhz":       low / 1e6,
        "edge_high_mhz":      high / 1e6,
        "centre_mhz":         centre / 1e6,
        "centre_error_pct":   (centre / F_CENTRE - 1) * 100,
        "fbw_pct":            (high - low) / centre * 100,
        "gain_265_db":        float(np.interp(F_CENTRE, freqs, gain_db)),
        "peak_db":            float(np.max(gain_db)),
        "ripple_db":          ripple(freqs, gain_db, low, high),
        "peaking_db":         peaking(freqs, gain_db),
        "rejection_50_db":    float(rej[0]),
        "rejection_570_db":   float(rej[1]),
        "rejection_worst_db": worst(rej),
        "zeros_mhz":          sorted(set(round(f / 1e6, 2) for f in finite)),
    }


# ==============================================================================
# Couplings
# ==============================================================================

def coupling_sign(gamma):
    """Output sign of a cross cell that realises a reciprocal-inductance term.

    With the U-to-V cell of the gyrator crossed (-1), the cross cell's term is
    gamma_ij = sign * G_b * G_x / C_u, so its sign follows gamma.
    """
    return 1 if gamma > 0 else -1


def cross_pair(first, second, units_forward, units_back, gamma):
    """Both cross cells of one magnetic coupling between resonators first and second."""
    sign = coupling_sign(gamma)
    return [
        {"name": f"gm_x{first}{second}", "from": f"v{first}", "to": f"u{second}",
         "units": units_forward, "sign": sign},
        {"name": f"gm_x{second}{first}", "from": f"v{second}", "to": f"u{first}",
         "units": units_back, "sign": sign},
    ]


def prototype_network(c_ground, c_float, gamma, g_term, g_unit, output=None):
    """V-domain prototype realised with unit gyrators, for tests and fits.

    c_ground: per-node grounded C (F), c_float: {(i, j): C}, gamma: symmetric
    reciprocal inductance matrix (1/H), g_term: {node index: G (S)}. Every
    gyrator cell is one unit of g_unit, and the input cell drives v1.
    """
    size = len(c_ground)
    nodes = [f"v{k + 1}" for k in range(size)] + [f"u{k + 1}" for k in range(size)]
    cells = [{"name": "gm_in", "from": "in", "to": "v1", "units": 1.0, "sign": 1}]
    ground = {f"v{k + 1}": c_ground[k] for k in range(size)}
    for k in range(size):
        ground[f"u{k + 1}"] = g_unit ** 2 / gamma[k][k]
        cells.append({"name": f"gm_a{k + 1}", "from": f"v{k + 1}", "to": f"u{k + 1}", "units": 1.0, "sign": 1})
        cells.append({"name": f"gm_b{k + 1}", "from": f"u{k + 1}", "to": f"v{k + 1}", "units": 1.0, "sign": -1})
    for i in range(size):
        for j in range(i + 1, size):
            if gamma[i][j] != 0:
                cells += cross_pair(i + 1, j + 1, abs(gamma[j][i]) / gamma[j][j],
                                    abs(gamma[i][j]) / gamma[i][i], gamma[i][j])
    for k, g in g_term.items():
        cells.append({"name": f"gm_t{k + 1}", "from": f"v{k + 1}", "to": f"v{k + 1}",
                      "units": g / g_unit, "sign": -1})
    floating = [(f"v{i + 1}", f"v{j + 1}", value) for (i, j), value in c_float.items()]
    return Network(nodes, cells, ground, floating, output or f"v{size}", g_unit=g_unit)


def coupling_report(network):
    """Resonant frequencies from L = Gamma^-1 and coupling coefficients."""
    gamma, cap_v = network.gamma()
    inductance = np.linalg.inv(gamma)
    size = len(gamma)
    result = {"f0_mhz": [], "k": {}, "gamma": gamma.tolist(), "inductance_h": inductance.tolist()}
    for k in range(size):
        result["f0_mhz"].append(1 / (2 * math.pi * math.sqrt(inductance[k, k] * cap_v[k, k])) / 1e6)
    for i in range(size):
        for j in range(i + 1, size):
            mutual = (inductance[i, j] + inductance[j, i]) / 2
            result["k"][f"{i + 1}{j + 1}"] = mutual / math.sqrt(inductance[i, i] * inductance[j, j])
            result["k"][f"m{i + 1}{j + 1}_h"] = mutual
    return result


def coupling_zeros(network):
    """Zeros of the 1-2 and 2-3 couplings from Gamma and the floating capacitors."""
    gamma, cap_v = network.gamma()
    result = []
    for i, j in ((0, 1), (1, 2)):
        mutual = -(gamma[i, j] + gamma[j, i]) / 2
        result.append(math.copysign(math.sqrt(abs(mutual / -cap_v[i, j])), mutual) / (2 * math.pi))
    return result
