#!/usr/bin/env python3
# ==============================================================================
# pair_loads.py : wire loads of the drawn pair from its extraction
# ==============================================================================

import argparse
import hashlib
import json
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "synth"))
import network  # noqa: E402

NODES      = ("v1", "u1", "v2", "u2")
SIDES      = tuple(node + side for node in NODES for side in "pn")
SUPPLIES   = ("vssa", "vdda", "nb", "vcm", "en", "hold")
TRIM       = ("t0", "t1", "t2", "t3")
TRIM_BAR   = ("t0b", "t1b", "t2b", "t3b")
QUIET      = SUPPLIES + TRIM + TRIM_BAR
BITS       = 4
SUBCKT     = "bpf_pair"
RUN        = "make pex (signoff extract signoff/bpf_pair.toml bpf_pair -D pex=)"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class ExtractionError(ValueError):
    pass


# ==============================================================================
# Netlist
# ==============================================================================

def value_of(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise ExtractionError(f"{where}: value {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value) or value < 0:
        raise ExtractionError(f"{where}: value {text!r} is not a capacitance")
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("continuation line before any statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((raw, line))
    return [line for _, line in lines]


def read_netlist(path, subckt=SUBCKT):
    """Ports, devices (name, nets, model) and wiring capacitors (a, b, F) of a subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no extracted netlist (run `{RUN}`)")
    ports, devices, caps = None, [], []
    ended = False
    for number, line in enumerate(logical_lines(path.read_text(errors="replace")), 1):
        words = line.split()
        head = words[0].lower()
        where = f"{path}: statement {number}"
        if head == ".subckt":
            if ports is not None:
                raise ExtractionError(f"{where}: second .subckt")
            if len(words) < 2 or words[1].lower() != subckt:
                raise ExtractionError(f"{where}: subcircuit is not {subckt}")
            ports = [word.lower() for word in words[2:]]
        elif head == ".ends":
            ended = True
        elif head.startswith("."):
            continue
        elif ports is None or ended:
            raise ExtractionError(f"{where}: statement outside .subckt {subckt}")
        elif head[0] == "c":
            if len(words) < 4:
                raise ExtractionError(f"{where}: capacitor without two nets and a value")
            a, b = words[1].lower(), words[2].lower()
            value = value_of(words[3].split("=")[-1], where)
            if a != b:
                caps.append((a, b, value))
        elif head[0] in "xm":
            nets = []
            for word in words[1:]:
                if "=" in word:
                    break
                nets.append(word.lower())
            if len(nets) < 3:
                raise ExtractionError(f"{where}: device {words[0]} without nets and a model")
            devices.append((words[0], nets[:-1], nets[-1]))
    if ports is None:
        raise ExtractionError(f"{path}: no .subckt {subckt}")
    if not ended:
        raise ExtractionError(f"{path}: .subckt {subckt} has no .ends, the file is cut off")
    if not caps:
        raise ExtractionError(f"{path}: no wiring capacitance, not an extraction with parasitics")
    return ports, devices, caps


# ==============================================================================
# Bank inner nets
# ==============================================================================

def bank_nets(devices, sides=SIDES):
    """Bit bottom plates of every bank unit.

    A bpf_cap bit is a cap_cmim from a node side to a net that an NMOS gated by
    t<k> pulls to vssa; a bpf_capf bit is a cap_cmim from its plate side to a
    net that a PMOS gated by t<k>b joins to its switch side. Returns
    {net: (kind, bit, plate side, switch side or None)}.
    """
    plates, switches = {}, {}
    for name, nets, model in devices:
        if model == "cap_cmim" and len(nets) == 2:
            top, bottom = nets
            if top in sides and bottom not in sides:
                plates.setdefault(bottom, set()).add(top)
        elif "nmos" in model or "pmos" in model:
            if len(nets) != 4:
                raise ExtractionError(f"device {name}: a MOS needs four nets")
            drain, gate, source, _ = nets
            for inner, outer in ((drain, source), (source, drain)):
                switches.setdefault(inner, []).append((gate, outer, "pmos" in model))
    result = {}
    for net, tops in plates.items():
        if net in QUIET or net.startswith("cm_"):
            continue
        if len(tops) != 1:
            raise ExtractionError(f"bank net {net} lies under plates of {sorted(tops)}")
        top = next(iter(tops))
        for gate, outer, pmos in switches.get(net, []):
            if not pmos and gate in TRIM and outer == "vssa":
                result[net] = ("ground", TRIM.index(gate), top, None)
            elif pmos and gate in TRIM_BAR and outer in sides:
                result[net] = ("floating", TRIM_BAR.index(gate), top, outer)
    return result


# ==============================================================================
# Loads per side
# ==============================================================================

def partner(side):
    return side[:-1] + ("n" if side.endswith("p") else "p")


def side_loads(ports, devices, caps):
    missing = [side for side in SIDES if not any(side in (a, b) for a, b, _ in caps)]
    if missing:
        raise ExtractionError(f"no wiring capacitance on {', '.join(missing)}")
    banks = bank_nets(devices)

    units = {side: [0] * BITS for side in SIDES}
    float_units = {side: [0] * BITS for side in SIDES}
    for kind, bit, top, _ in banks.values():
        (units if kind == "ground" else float_units)[top][bit] += 1
    for table, label in ((units, "grounded"), (float_units, "floating")):
        for side, counts in table.items():
            if len(set(counts)) != 1:
                raise ExtractionError(f"{side}: {label} bank bits counted {counts}, not one of each a unit")

    loads = {}
    for side in SIDES:
        row = {"total_f": 0.0, "quiet_f": 0.0, "cell_inner_f": 0.0, "other_side_f": 0.0,
               "node_f": {other: 0.0 for other in SIDES if other not in (side, partner(side))},
               "bank_units": units[side][0], "bank_bit_f": [0.0] * BITS,
               "bank_bottom_f": [0.0] * BITS,
               "bank_plate_f": plate_matrix(),
               "float_units": float_units[side][0], "float_bit_f": [0.0] * BITS,
               "float_bottom_f": [0.0] * BITS, "float_plate_f": plate_matrix(),
               "float_switch_bit_f": [0.0] * BITS,
               "float_switch_f": 0.0, "other_bank_f": 0.0}
        loads[side] = row

    for a, b, value in caps:
        if a in banks and b in banks:
            plate_to_plate(loads, banks[a], banks[b], value)
            continue
        for here, there in ((a, b), (b, a)):
            if here in banks and there in QUIET:
                kind, bit, top, _ = banks[here]
                key = "bank_bottom_f" if kind == "ground" else "float_bottom_f"
                loads[top][key][bit] += value
            if here not in SIDES:
                continue
            row = loads[here]
            row["total_f"] += value
            if there == partner(here):
                row["other_side_f"] += value
            elif there in SIDES:
                row["node_f"][there] += value
            elif there in QUIET or there.startswith("cm_"):
                row["quiet_f"] += value
            elif there in banks:
                kind, bit, top, switch = banks[there]
                if kind == "ground" and top == here:
                    row["bank_bit_f"][bit] += value
                elif kind == "floating" and top == here:
                    row["float_bit_f"][bit] += value
                elif kind == "floating" and switch == here:
                    row["float_switch_f"] += value
                    loads[top]["float_switch_bit_f"][bit] += value
                else:
                    row["other_bank_f"] += value
            else:
                row["cell_inner_f"] += value

    for row in loads.values():
        for key, count in (("bank_bit_f", row["bank_units"]), ("bank_bottom_f", row["bank_units"]),
                           ("float_bit_f", row["float_units"]), ("float_bottom_f", row["float_units"]),
                           ("float_switch_bit_f", row["float_units"])):
            row[key] = [value / count if count else 0.0 for value in row[key]]
        for key, count in (("bank_plate_f", row["bank_units"]), ("float_plate_f", row["float_units"])):
            row[key] = [[value / count if count else 0.0 for value in line] for line in row[key]]
    return loads


def plate_matrix():
    return [[0.0] * BITS for _ in range(BITS)]


def plate_to_plate(loads, first, second, value):
    """Coupling between two bit plates, per bank of a side.

    Plates of two bits of one bank go into its plate matrix, both ways. Every
    unit of a bank sits at the same code, so the plates of one bit move together
    and the coupling between them, and between units, is kept per bank and
    divided by its units. Coupling between plates of two banks is rare and is
    put to quiet on both plates, as if the other plate were tied.
    """
    kind, bit, top, _ = first
    other_kind, other_bit, other_top, _ = second
    if kind == other_kind and top == other_top:
        if bit != other_bit:
            key = "bank_plate_f" if kind == "ground" else "float_plate_f"
            loads[top][key][bit][other_bit] += value
            loads[top][key][other_bit][bit] += value
        return
    for kind_, bit_, top_ in ((kind, bit, top), (other_kind, other_bit, other_top)):
        key = "bank_bottom_f" if kind_ == "ground" else "float_bottom_f"
        loads[top_][key][bit_] += value


# ==============================================================================
# Leaves alone and their instances
# ==============================================================================

LEAF_SIDES = {"bpf_cap": ("a",), "bpf_capf": ("a", "b")}


def read_leaf(path, leaf):
    """Wiring of one leaf extracted alone, {pin: {pin or "inner": F}}, both ways.

    Capacitance between two of the leaf's own nets counts to ground as "inner".
    Wiring onto a bank unit's bit plates is left out, since the side rows hold
    it per unit.
    """
    ports, devices, caps = read_netlist(path, f"{leaf}_alone")
    plates = bank_nets(devices, LEAF_SIDES.get(base_leaf(leaf), ())) if base_leaf(leaf) in LEAF_SIDES else {}
    if base_leaf(leaf) in LEAF_SIDES and not plates:
        raise ExtractionError(f"{path}: bank leaf without bit plates")
    table = {port: {} for port in ports}
    for a, b, value in caps:
        for here, there in ((a, b), (b, a)):
            if here not in table or there in plates:
                continue
            key = there if there in table else "inner"
            table[here][key] = table[here].get(key, 0.0) + value
    return table


def base_leaf(leaf):
    return "bpf_cmfb" if leaf.startswith("bpf_cmfb_") else leaf


def read_leaves(folder):
    folder = pathlib.Path(folder)
    paths = sorted(folder.glob("bpf_*.spice"))
    if not paths:
        raise ExtractionError(f"{folder}: no leaf extraction (run scripts/leaf_extract.py)")
    leaves = {}
    for path in paths:
        leaf = path.stem
        entry = {"pin": read_leaf(path, leaf)}
        if leaf.startswith("bpf_cmfb_"):
            entry["units"] = float(leaf[len("bpf_cmfb_"):].replace("p", "."))
        leaves[leaf] = entry
    return leaves


def pin_orders(folder):
    """Pin order of every leaf subcircuit, from the xschem netlists."""
    orders = {}
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        for line in path.read_text(errors="replace").splitlines():
            words = line.lstrip("*").split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                orders[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    if not orders:
        raise ExtractionError(f"{folder}: no leaf netlist")
    return orders


def read_instances(path, orders):
    """Leaf instances of the drawn pair netlist, {(leaf, ((pin, net), ...)): count}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no drawn pair netlist")
    counts = {}
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        subckt = nets.pop()
        if subckt not in orders:
            raise ExtractionError(f"{path}: instance {words[0]} of {subckt}, which has no leaf netlist")
        if len(nets) != len(orders[subckt]):
            raise ExtractionError(f"{path}: instance {words[0]} has {len(nets)} nets, {subckt} {len(orders[subckt])} pins")
        leaf = subckt
        if subckt == "bpf_cmfb":
            leaf = network.cmfb_leaf(float(value_of(params.get("units", ""), f"{path}: {words[0]}")))
        key = (leaf, tuple(sorted(zip(orders[subckt], nets))))
        counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise ExtractionError(f"{path}: no leaf instance")
    return counts


def remainder(loads, leaves, instances):
    """Wiring of each side that the drawn instances' own wiring does not explain."""
    own = network.leaf_rows(leaves, instances)
    rest = {}
    for side in SIDES:
        row, mine = loads[side], own[side]
        rest[side] = {"ground_f": row["quiet_f"] + row["cell_inner_f"] + row["other_bank_f"] - mine["ground_f"],
                      "other_side_f": row["other_side_f"] - mine["other_side_f"],
                      "node_f": {other: row["node_f"][other] - mine["node_f"][other] for other in row["node_f"]}}
    return rest, own


def instance_table(leaves, instances):
    """Per side and per leaf pin that lands on it: instances and their wiring in all."""
    table = {side: {} for side in SIDES}
    for (leaf, pins), count in instances.items():
        pins = dict(pins)
        pins_of_leaf = network.leaf_for(leaves, leaf)
        for pin in pins_of_leaf:
            side = pins.get(pin)
            if side not in table:
                continue
            rows = network.add_instance(network.empty_rows(), {pin: pins_of_leaf[pin]}, pins, count)
            row = rows[side]
            wiring = row["ground_f"] + row["other_side_f"] + sum(row["node_f"].values())
            entry = table[side].setdefault(f"{leaf}:{pin}", [0, 0.0])
            entry[0] += count
            entry[1] += wiring
    return table


def same_instances(drawn, design_path):
    """The design's own instances, composed as the synthesis does, must be those drawn."""
    with open(design_path) as handle:
        design = json.load(handle)
    composed = network.pair_instances(design)
    if composed != drawn:
        missing = sorted({leaf for leaf, _ in set(drawn) ^ set(composed)})
        raise ExtractionError(f"{design_path}: its pair instances are not those drawn ({', '.join(missing)})")


# ==============================================================================
# Report
# ==============================================================================

def toml_value(value, digits=4):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item, digits) for item in value) + "]"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.{digits}e}"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_toml(loads, source, digest, out, composed=None):
    lines = ["# " + "=" * 78,
             "# pair_loads.toml : extracted wire loads of the drawn pair bpf_pair",
             "# " + "=" * 78,
             "# Generated by scripts/pair_loads.py. Do not edit by hand.",
             "# Capacitances in F per side. bank_bit_f and bank_bottom_f are per bpf_cap",
             "# unit on the side, bit 0 to 3, float_bit_f and float_bottom_f per bpf_capf",
             "# unit whose plates are on the side. A bottom figure is that bit's bottom",
             "# plate to quiet nets. bank_plate_f and float_plate_f hold the coupling",
             "# between the bit plates of one unit, row and column by bit, and",
             "# float_switch_bit_f that of each C12 bit plate to the unit's switch side.",
             "# Where the leaves were read, instances counts each leaf pin on the side",
             "# and its own wiring in all.",
             "",
             "[source]",
             f"generator = {toml_value('scripts/pair_loads.py')}",
             f"run       = {toml_value(RUN)}",
             f"extracted = {toml_value(source)}",
             f"sha256    = {toml_value(digest)}"]
    if composed:
        lines += [f"{key:9s} = {toml_value(value)}" for key, value in composed["source"].items()]
    lines.append("")
    for side in SIDES:
        row = loads[side]
        lines.append(f"[side.{side}]")
        for key in ("total_f", "quiet_f", "cell_inner_f", "other_side_f", "bank_units", "bank_bit_f",
                    "bank_bottom_f", "bank_plate_f", "float_units", "float_bit_f", "float_bottom_f",
                    "float_plate_f", "float_switch_bit_f", "float_switch_f", "other_bank_f"):
            lines.append(f"{key:18s} = {toml_value(row[key])}")
        lines.append("")
        lines.append(f"[side.{side}.node_f]")
        for other, value in row["node_f"].items():
            lines.append(f"{other:18s} = {toml_value(value)}")
        lines.append("")
        if composed:
            lines.append(f"[side.{side}.instances]")
            for key, (count, wiring) in sorted(composed["instances"][side].items()):
                lines.append(f"{chr(34) + key + chr(34):22s} = {{instances = {count}, wiring_f = {toml_value(wiring, 6)}}}")
            lines.append("")
    if composed:
        lines += composed_lines(composed)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


def as_written(value):
    """Side loads rounded as the file holds them, so that the remainder adds up to the file's figures."""
    if isinstance(value, dict):
        return {key: as_written(item) for key, item in value.items()}
    if isinstance(value, list):
        return [as_written(item) for item in value]
    if isinstance(value, float):
        return float(toml_value(value))
    return value


def composed_lines(composed):
    """Leaf tables and the remainder, from which the synthesis composes another design's loads."""
    lines = ["# Wiring of each leaf extracted alone, from each pin to the leaf's other pins",
             "# and to its own inner nets (inner), bank bit plates left out. The remainder",
             "# is each side's extracted wiring less that of the drawn instances.",
             ""]
    for leaf, entry in composed["leaves"].items():
        if "units" in entry:
            lines += [f"[leaf.{leaf}]", f"units = {entry['units']:g}", ""]
        for pin, nets in entry["pin"].items():
            lines.append(f"[leaf.{leaf}.pin.{pin}]")
            lines += [f"{net:18s} = {toml_value(value, 6)}" for net, value in sorted(nets.items())]
            lines.append("")
    for side in SIDES:
        row = composed["remainder"][side]
        lines += [f"[remainder.{side}]",
                  f"{'ground_f':18s} = {toml_value(row['ground_f'], 6)}",
                  f"{'other_side_f':18s} = {toml_value(row['other_side_f'], 6)}", "",
                  f"[remainder.{side}.node_f]"]
        lines += [f"{other:18s} = {toml_value(value, 6)}" for other, value in row["node_f"].items()]
        lines.append("")
    return lines


def plate_sum(matrix):
    return sum(matrix[j][k] for j in range(BITS) for k in range(j + 1, BITS))


def summary(loads):
    rows = ["side   total  quiet  cells  p-n  nodes  banks (units, per unit)  C12 bits    plates"]
    for side in SIDES:
        row = loads[side]
        rows.append(f"{side:4s} {row['total_f'] * 1e15:7.1f} {row['quiet_f'] * 1e15:6.1f} "
                    f"{row['cell_inner_f'] * 1e15:6.1f} {row['other_side_f'] * 1e15:4.1f} "
                    f"{sum(row['node_f'].values()) * 1e15:6.1f}  {row['bank_units']:3d} x "
                    f"{sum(row['bank_bit_f']) * 1e15:5.2f} fF   {row['float_units']:2d} x "
                    f"{sum(row['float_bit_f']) * 1e15:5.2f} fF  "
                    f"{plate_sum(row['bank_plate_f']) * 1e15:5.2f} {plate_sum(row['float_plate_f']) * 1e15:5.2f} fF")
    return "\n".join(rows)


# ==============================================================================
# Move against the loads of the last round
# ==============================================================================

def fixed_wiring(row):
    """A side's wiring less that onto the bank units' bit plates."""
    return row["total_f"] - row["bank_units"] * sum(row["bank_bit_f"]) - row["float_units"] * sum(row["float_bit_f"]) \
        - row["float_switch_f"]


def expected_sides(previous_path, design_path=None):
    """Side rows the last round expects: composed for the design where the file holds the leaves."""
    with open(previous_path, "rb") as handle:
        data = tomllib.load(handle)
    if design_path and ("leaf" in data or "remainder" in data):
        with open(design_path) as handle:
            design = json.load(handle)
        return network.compose_pair(network.read_pair_loads(previous_path), design)["composed_sides"]
    sides = data.get("side", {})
    for side in SIDES:
        if side not in sides:
            raise ExtractionError(f"{previous_path}: no [side.{side}] table")
    return sides


def moves(loads, previous_path, design_path=None):
    """Per side: expected and extracted total and fixed wiring, and the move of each in percent."""
    expected = expected_sides(previous_path, design_path)
    rows = {}
    for side in SIDES:
        old, new = expected[side], loads[side]
        row = {"expected_f": old["total_f"], "extracted_f": new["total_f"],
               "expected_fixed_f": fixed_wiring(old), "extracted_fixed_f": fixed_wiring(new)}
        pairs = [(new["total_f"], old["total_f"]), (fixed_wiring(new), fixed_wiring(old)),
                 (sum(new["bank_bit_f"]), sum(old["bank_bit_f"]))]
        row["move_pct"] = 0.0
        for new_value, old_value in pairs:
            if old_value > 0:
                row["move_pct"] = max(row["move_pct"], abs(new_value - old_value) / old_value * 100)
            elif new_value > 0:
                row["move_pct"] = math.inf
        rows[side] = row
    return rows


def moved_pct(loads, previous_path, design_path=None):
    """Largest relative move of a side's total load, its fixed wiring or its wiring per bank unit."""
    return max(row["move_pct"] for row in moves(loads, previous_path, design_path).values())


def move_table(rows):
    lines = ["side   expected  extracted  error   fixed: expected  extracted  error (fF, %)"]
    for side, row in rows.items():
        error = (row["extracted_f"] / row["expected_f"] - 1) * 100 if row["expected_f"] else math.inf
        fixed = (row["extracted_fixed_f"] / row["expected_fixed_f"] - 1) * 100 if row["expected_fixed_f"] else math.inf
        lines.append(f"{side:4s} {row['expected_f'] * 1e15:9.1f} {row['extracted_f'] * 1e15:10.1f} {error:+6.1f}"
                     f"   {row['expected_fixed_f'] * 1e15:15.1f} {row['extracted_fixed_f'] * 1e15:10.1f} {fixed:+6.1f}")
    return "\n".join(lines)


MOVED = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire loads of the drawn pair from its extraction.")
    parser.add_argument("extracted", nargs="?", default="build/extracted/bpf_pair.spice")
    parser.add_argument("--out", default="synth/pair_loads.toml")
    parser.add_argument("--previous", help="loads of the last round; exit 3 when a load moved by more than --within")
    parser.add_argument("--within", type=float, default=5.0, help="percent")
    parser.add_argument("--leaves", help="folder of the leaves extracted alone (scripts/leaf_extract.py)")
    parser.add_argument("--drawn", default="build/spice/bpf_pair_drawn.spice", help="pair netlist as drawn")
    parser.add_argument("--leaf-netlists", default="build/netlist", help="xschem netlists of the leaves")
    parser.add_argument("--design", help="design that was drawn; its composed instances must be those drawn")
    args = parser.parse_args(argv)
    try:
        ports, devices, caps = read_netlist(args.extracted)
        loads = as_written(side_loads(ports, devices, caps))
        composed = None
        if args.leaves:
            leaves = read_leaves(args.leaves)
            instances = read_instances(args.drawn, pin_orders(args.leaf_netlists))
            if args.design:
                same_instances(instances, args.design)
            rest, own = remainder(loads, leaves, instances)
            composed = {"leaves": leaves, "remainder": rest, "own": own,
                        "instances": instance_table(leaves, instances),
                        "source": {"leaves": args.leaves, "drawn": args.drawn, **({"design": args.design} if args.design else {})}}
        move = None
        if args.previous and pathlib.Path(args.previous).is_file():
            table = moves(loads, args.previous, args.design)
            move = max(row["move_pct"] for row in table.values())
    except (ExtractionError, KeyError, TypeError, ValueError, OSError) as error:
        print(f"pair_loads: {error}", file=sys.stderr)
        return 1
    digest = hashlib.sha256(pathlib.Path(args.extracted).read_bytes()).hexdigest()[:16]
    write_toml(loads, args.extracted, digest, args.out, composed)
    print(summary(loads))
    if composed:
        print(leaf_summary(loads, composed))
    print(f"wrote {args.out}")
    if args.previous:
        if move is None:
            print("no loads of a last round")
            return MOVED
        print(move_table(table))
        print(f"largest move against the last round {move:.1f} %")
        return 0 if move < args.within else MOVED
    return 0


def leaf_summary(loads, composed):
    rows = ["side   wiring  leaves  remainder (fF, to ground, other side and other nodes)"]
    for side in SIDES:
        own, rest = composed["own"][side], composed["remainder"][side]
        total = lambda row: row["ground_f"] + row["other_side_f"] + sum(row["node_f"].values())
        wiring = total(own) + total(rest)
        rows.append(f"{side:4s} {wiring * 1e15:8.1f} {total(own) * 1e15:7.1f} {total(rest) * 1e15:7.1f}  "
                    f"({rest['ground_f'] * 1e15:.1f}, {rest['other_side_f'] * 1e15:.1f}, "
                    f"{sum(rest['node_f'].values()) * 1e15:.1f})")
    return "\n".join(rows)


if __name__ == "__main__":
    sys.exit(main())
