#!/usr/bin/env python3
# ==============================================================================
# gen_core.py : types out bpf_pair and bpf265_core from the synthesis
# ==============================================================================
"""Write spice/bpf_pair.spice, spice/bpf265_core.spice and spice/bpf_nodes.spice from synth/design.json.

Every transconductor of n units becomes n bpf_gm instances (a half unit a bpf_gmh)
and every capacitor of n units n bank instances, because ngspice can drop m= on a
subcircuit. Each node gets one bpf_cmfb sized for the units that drive it.
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "synth"))

import network        # noqa: E402

# ------------------------------------------------------------------------------
# Naming
# ------------------------------------------------------------------------------

PAIR_NODES = ("v1", "u1", "v2", "u2")
ALL_NODES = ("v1", "u1", "v2", "u2", "v3", "u3")
TRIM = "t0 t1 t2 t3"
TRIM_BAR = "t0b t1b t2b t3b"

# Estimated wire load of a node side: a trunk plus a stub for each unit pin.
WIRE_TRUNK_FF = 10.0
WIRE_STUB_FF = 1.5

# Smallest cap_cmim side of the kit, and the range of sizes that bpf_capm takes
PLATE_MIN_UM = 1.14
CSIDE_UM = (1.14, 3.5)
WCAP_UM = (0.15, 8.0)


def sides(node):
    if node == "in":
        return "gip", "gin"
    return f"{node}p", f"{node}n"


def cm_line(node):
    return f"cm_{node}"


# ------------------------------------------------------------------------------
# Reading the design
# ------------------------------------------------------------------------------

def load(path):
    design = json.loads(Path(path).read_text())
    for key in ("transconductors", "grounded", "floating"):
        if key not in design:
            raise ValueError(f"{path}: no '{key}' list")
    for cell in design["transconductors"]:
        for key in ("name", "from", "to", "units", "sign"):
            if key not in cell:
                raise ValueError(f"{path}: transconductor {cell.get('name', '?')} has no '{key}'")
        if cell["from"] not in ("in", *ALL_NODES) or cell["to"] not in ALL_NODES:
            raise ValueError(f"{path}: transconductor {cell['name']} joins unknown nodes")
        if cell["sign"] not in (1, -1):
            raise ValueError(f"{path}: transconductor {cell['name']} has a bad sign")
        unit_count(cell)
    return design


def unit_count(cell):
    """Units of a transconductor, a positive multiple of one half."""
    units = cell["units"]
    if isinstance(units, bool) or not isinstance(units, (int, float)) or units < 0.5 or (2 * units) % 1:
        raise ValueError(f"transconductor {cell.get('name', '?')}: {units!r} units is not a positive multiple of 0.5")
    return units


def unit_cells(cell):
    """Leaf cells of a transconductor: whole units, then a half unit for a count ending in .5."""
    units = unit_count(cell)
    return ["bpf_gm"] * int(units) + ["bpf_gmh"] * int(2 * units % 2)


def drive_units(node, cells):
    """Units whose outputs sit on a node, which sizes its bpf_cmfb."""
    return sum(unit_count(cell) for cell in cells if cell["to"] == node)


def in_pair(cell):
    return cell["from"] in PAIR_NODES and cell["to"] in PAIR_NODES and cell["from"] != cell["to"]


# ------------------------------------------------------------------------------
# Instance lines
# ------------------------------------------------------------------------------

def units_text(units):
    return f"{units:g}"


def transconductor_lines(cell):
    in_p, in_n = sides(cell["from"])
    out_p, out_n = sides(cell["to"])
    if cell["sign"] < 0:
        out_p, out_n = out_n, out_p
    line = cm_line(cell["to"])
    lines = [f"* {cell['name']}: {cell['from']} to {cell['to']}, {units_text(cell['units'])} units, sign {cell['sign']:+d}"]
    for unit, leaf in enumerate(unit_cells(cell)):
        lines.append(f"x{cell['name']}_{unit} {in_p} {in_n} {out_p} {out_n} {line} nb vdda vssa {leaf}")
    return lines


def cmfb_lines(node, cells, pins=None, line=None, name=None):
    """The node's one common-mode loop; a node that no unit drives gets none."""
    units = drive_units(node, cells)
    if not units:
        return []
    p, n = pins or sides(node)
    return [f"x{name or 'cmfb_' + node} {p} {n} {line or cm_line(node)} nb vcm vdda vssa bpf_cmfb units={units_text(units)}"]


def grounded_lines(bank, pins=None):
    """Units past units - fixed_off leave their fixed plate on vssa, which sets the node's trimmed share.

    A node may also carry one bpf_capm a side, whose bits hold MOS capacitance in the
    node's own share, and one fixed cap_cmim plate a side that sets its total.
    pins puts the two sides on other nets, as the node fixtures do; names stay the node's.
    """
    units, fixed_off = int(bank["units"]), int(bank.get("fixed_off", 0))
    if not 0 <= fixed_off <= units:
        raise ValueError(f"node {bank['node']}: fixed_off {fixed_off} outside 0..{units}")
    mos, plate = mos_unit(bank), plate_side(bank)
    text = f"* {bank['node']}: {units} units a side, {fixed_off} without their fixed part"
    if mos:
        text += f", MOS unit cside={mos['cside_um']:g} wcap={mos['wcap_um']:g}"
    if plate:
        text += f", plate {plate:g} um"
    lines = [text]
    for side, pin in zip(sides(bank["node"]), pins or sides(bank["node"])):
        for unit in range(units):
            fixed = "vssa" if unit >= units - fixed_off else pin
            lines.append(f"xc{side}_{unit} {pin} {TRIM} vssa {fixed} vssa bpf_cap")
        if mos:
            lines.append(f"xcmos_{side} {pin} {TRIM} vssa bpf_capm cside={mos['cside_um']:g} wcap={mos['wcap_um']:g}")
        if plate:
            lines.append(f"xcplate_{side} {pin} vssa cap_cmim w={plate:g}e-6 l={plate:g}e-6 m=1")
    return lines



def mos_unit(bank):
    mos = bank.get("mos")
    if mos is None:
        return None
    for key, (low, high) in (("cside_um", CSIDE_UM), ("wcap_um", WCAP_UM)):
        value = mos.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ValueError(f"node {bank['node']}: MOS unit {key} {value!r} outside {low}..{high}")
    return mos


def plate_side(bank):
    side = bank.get("plate_um", 0)
    if isinstance(side, bool) or not isinstance(side, (int, float)) or (side and side < PLATE_MIN_UM) or side < 0:
        raise ValueError(f"node {bank['node']}: plate of {side!r} um below the kit's {PLATE_MIN_UM} um")
    return side


def flipped_units(bank):
    """Units past units - flipped turn their bit plates to b and their switches to a."""
    units, flipped = int(bank["units"]), bank.get("flipped", 0)
    if isinstance(flipped, bool) or not isinstance(flipped, int) or not 0 <= flipped <= units:
        raise ValueError(f"floating bank {bank['a']}-{bank['b']}: flipped {flipped!r} outside 0..{units}")
    return range(units - flipped, units)


def floating_lines(bank):
    name = f"{bank['a']}{bank['b']}"
    flipped = flipped_units(bank)
    text = f"* {bank['a']} to {bank['b']}: {bank['units']} units a side"
    if flipped:
        text += f", {len(flipped)} with the switches on {bank['a']}"
    lines = [text]
    for side_a, side_b in zip(sides(bank["a"]), sides(bank["b"])):
        for unit in range(int(bank["units"])):
            plates, switches = (side_b, side_a) if unit in flipped else (side_a, side_b)
            lines.append(f"xc{name}{side_a[-1]}_{unit} {plates} {switches} {TRIM_BAR} vdda bpf_capf")
    return lines


def clamp_lines(node):
    p, n = sides(node)
    return [f"xclamp_{node} {p} {n} {cm_line(node)} en hold vdda vssa bpf_clamp"]


def pins_on(node, cells):
    """Unit pins that touch one side of a node, for its wire load. A half unit has a pin of its own."""
    count = 0
    for cell in cells:
        count += len(unit_cells(cell)) * ((cell["from"] == node) + (cell["to"] == node))
    return count


def wire_lines(nodes, cells, extracted=None):
    """Estimated wire loads; a node of the drawn pair takes its extracted loads."""
    lines = []
    for node in nodes:
        if extracted and node + "p" in extracted["ground_ff"]:
            continue
        load_ff = WIRE_TRUNK_FF + WIRE_STUB_FF * pins_on(node, cells)
        for side in sides(node):
            lines.append(f"xwire_{side} {side} vssa cparasitic c={load_ff:.1f}f")
    if extracted:
        for side, load_ff in extracted["ground_ff"].items():
            if side[:-1] in nodes:
                lines.append(f"xwire_{side} {side} vssa cparasitic c={load_ff:.1f}f")
        for a, b, load_ff in extracted["between_ff"]:
            if a[:-1] in nodes and b[:-1] in nodes:
                lines.append(f"xwire_{a}_{b} {a} {b} cparasitic c={load_ff:.1f}f")
    return lines


# ------------------------------------------------------------------------------
# Extracted loads of the drawn pair
# ------------------------------------------------------------------------------

def extracted_loads(design, root=ROOT):
    """Wire loads of the pair's node sides from the extraction that the design took.

    Each side gets the wiring composed from the leaves for the design's own
    counts, less every leaf instance's own wiring, which each leaf carries
    itself (drawn, from its extraction; schematic, as its estimated wire
    loads), so that what stays is the pair's wiring between its leaves. The
    difference between the wiring onto the bits of a unit in the pair and of
    the drawn unit is lumped at the design's tt code. Capacitors between two
    node sides stay between them. Returns None where the design took the
    estimate.
    """
    source = design.get("wire_loads", {}).get("v1_u1_v2_u2")
    if source is None:
        return None
    path = root / source["file"]
    if not path.is_file():
        raise ValueError(f"design took its pair loads from {source['file']}, which is missing")
    pair = network.compose_pair(network.read_pair_loads(path), design)
    sides_ = pair.get("composed_sides")
    if sides_ is None:
        raise ValueError(f"{source['file']} holds no leaf wiring to compose the design's loads from")
    figures = design.get("unit_figures", {}).get("tt")
    code = design.get("codes", {}).get("tt")
    if figures is None or code is None:
        raise ValueError("design has no tt unit figures or tt code for its pair loads")
    corner = dict(figures, pair=pair)
    unit = network.drawn_unit(pair, "ground")
    if unit is None:
        raise ValueError(f"{source['file']} holds no drawn bank unit")
    drawn = network.unit_wired(corner, "ground", unit)
    own = network.leaf_rows(pair["leaves"], network.pair_instances(design))
    units = {bank["node"]: int(bank["units"]) for bank in design["grounded"]}
    ground, between = {}, []
    for node in PAIR_NODES:
        wired = network.node_bank(corner, node)
        per_unit = network.bank_capacitance(wired, code, False) - network.bank_capacitance(drawn, code, False)
        for side in sides(node):
            row = sides_[side]
            fixed = row["quiet_f"] + row["cell_inner_f"] + row["other_bank_f"] - own[side]["ground_f"]
            ground[side] = (fixed + units.get(node, 0) * per_unit) * 1e15
            if ground[side] < 0:
                raise ValueError(f"{side}: the leaves' own wiring exceeds the side's composed wiring")
    done = set()
    for side, row in sides_.items():
        others = {other: value - own[side]["node_f"][other] for other, value in row.get("node_f", {}).items()}
        mate = side[:-1] + ("n" if side.endswith("p") else "p")
        others[mate] = row["other_side_f"] - own[side]["other_side_f"]
        for other, value in others.items():
            key = tuple(sorted((side, other)))
            if key in done or value * 1e15 < 0.05:
                continue
            done.add(key)
            between.append((key[0], key[1], value * 1e15))
    return {"ground_ff": ground, "between_ff": between}


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def banner(name, text):
    rule = "* " + "=" * 78
    return [rule, f"* {name} : {text}", rule,
            "* Generated by spice/gen_core.py from synth/design.json. Do not edit by hand.", ""]


def pair_text(design, wires=True, extracted=None):
    """The pair subcircuit. Drawn (wires False), it leaves out the estimated wire loads,
    for which its extraction stands."""
    cells = [cell for cell in design["transconductors"] if in_pair(cell)]
    outside = [cell for cell in design["transconductors"] if not in_pair(cell)]
    shared = [node for node in PAIR_NODES
              if any(node in (cell["from"], cell["to"]) for cell in outside)
              or any(node in (bank["a"], bank["b"]) for bank in design["floating"] if not set((bank["a"], bank["b"])) <= set(PAIR_NODES))]
    ports = []
    for node in shared:
        ports += list(sides(node))
    ports += [cm_line(node) for node in shared if any(cell["to"] == node for cell in outside)]
    ports += ["nb", "vcm", "en", "hold", TRIM, TRIM_BAR, "vdda", "vssa"]

    lines = banner("bpf_pair.spice", "resonators 1 and 2 with their mixed coupling")
    lines += [f".subckt bpf_pair {' '.join(ports)}", ""]
    lines += ["* ------------------------------------------------------------------------------",
              "* Transconductors", "* ------------------------------------------------------------------------------"]
    for cell in cells:
        lines += transconductor_lines(cell)
    lines += ["", "* ------------------------------------------------------------------------------",
              "* Common-mode loops", "* ------------------------------------------------------------------------------"]
    for node in PAIR_NODES:
        lines += cmfb_lines(node, design["transconductors"])
    lines += ["", "* ------------------------------------------------------------------------------",
              "* Capacitor banks", "* ------------------------------------------------------------------------------"]
    for bank in design["grounded"]:
        if bank["node"] in PAIR_NODES:
            lines += grounded_lines(bank)
    for bank in design["floating"]:
        if {bank["a"], bank["b"]} <= set(PAIR_NODES):
            lines += floating_lines(bank)
    lines += ["", "* ------------------------------------------------------------------------------",
              "* Clamps and wire loads" if wires else "* Clamps (drawn: the extraction stands for the wire loads)",
              "* ------------------------------------------------------------------------------"]
    for node in PAIR_NODES:
        lines += clamp_lines(node)
    if wires:
        lines += wire_lines(PAIR_NODES, design["transconductors"], extracted)
    lines += ["", ".ends bpf_pair", ""]
    return "\n".join(lines), ports


def core_text(design, pair_ports):
    cells = [cell for cell in design["transconductors"] if not in_pair(cell)]
    coupling = design.get("input_coupling")
    if coupling is None:
        raise ValueError("design has no input_coupling sizes")
    lines = banner("bpf265_core.spice", "bpf265 filter core without the sequencer")
    lines += [".subckt bpf265_core inp inn outp outn en_bias en_cells hold trim0 trim1 trim2 trim3 vdda vssa", ""]

    lines += ["* ------------------------------------------------------------------------------",
              "* Bias, trim buffers", "* ------------------------------------------------------------------------------",
              "xbias en_bias en_cells nb vcm vbg vcm_in vdda vssa bpf_bias",
              f"xtrim trim0 trim1 trim2 trim3 {TRIM} {TRIM_BAR} vdda vssa bpf_trim", ""]

    lines += ["* ------------------------------------------------------------------------------",
              "* Input coupling", "* ------------------------------------------------------------------------------",
              "* The gates return to vcm_in through rppd, a high-pass near 18 MHz that settles in the wake-up window.",
              "* The shunt divides the input down by the fraction of a unit step that gm_in cannot."]
    for pin, gate in (("inp", "gip"), ("inn", "gin")):
        lines.append(f"xcc_{pin} {pin} {gate} cap_cmim w={coupling['cap_w_um']:.2f}e-6 l={coupling['cap_l_um']:.2f}e-6 m=1")
        if coupling["shunt_w_um"] > 0:
            lines.append(f"xcs_{pin} {gate} vssa cap_cmim w={coupling['shunt_w_um']:.2f}e-6 l={coupling['shunt_l_um']:.2f}e-6 m=1")
        lines.append(f"xrb_{pin} {gate} vcm_in vssa rppd w={coupling['res_w_um']:.2f}e-6 l={coupling['res_l_um']:.2f}e-6 m=1 b=0")
    lines.append("")

    lines += ["* ------------------------------------------------------------------------------",
              "* Resonators 1 and 2", "* ------------------------------------------------------------------------------",
              f"xpair {' '.join(pair_ports)} bpf_pair".replace(" en ", " en_cells "), ""]

    lines += ["* ------------------------------------------------------------------------------",
              "* Input, terminations, resonator 3, second cross pair, common-mode loops",
              "* ------------------------------------------------------------------------------"]
    for cell in cells:
        lines += transconductor_lines(cell)
    for node in ("v3", "u3"):
        lines += cmfb_lines(node, design["transconductors"])
    lines.append("")

    lines += ["* ------------------------------------------------------------------------------",
              "* Capacitor banks of resonator 3 and C23", "* ------------------------------------------------------------------------------"]
    for bank in design["grounded"]:
        if bank["node"] not in PAIR_NODES:
            lines += grounded_lines(bank)
    for bank in design["floating"]:
        if not {bank["a"], bank["b"]} <= set(PAIR_NODES):
            lines += floating_lines(bank)
    lines.append("")

    lines += ["* ------------------------------------------------------------------------------",
              "* Clamps, wire loads, buffer", "* ------------------------------------------------------------------------------"]
    for node in ("v3", "u3"):
        lines += [line.replace(" en hold ", " en_cells hold ") for line in clamp_lines(node)]
    lines += wire_lines(("v3", "u3"), design["transconductors"])
    lines += ["xbuf v3p v3n outp outn vbg nb en_cells vdda vssa bpf_buf", "", ".ends bpf265_core", ""]
    return "\n".join(lines)


def fixture_wire_lines(node, extracted):
    """A drawn node alone: its p-to-n wiring stays across it, and the wiring to
    the other nodes, which are quiet here, goes to ground."""
    ground = {side: extracted["ground_ff"][side] for side in sides(node)}
    lines = []
    for a, b, load_ff in extracted["between_ff"]:
        if {a, b} == set(sides(node)):
            lines.append(f"xwirepn p n cparasitic c={load_ff:.1f}f")
            continue
        for here in (a, b):
            if here in ground:
                ground[here] += load_ff
    for side in sides(node):
        lines.append(f"xwire{side[-1]} {side[-1]} vssa cparasitic c={ground[side]:.1f}f")
    return lines


def node_fixture_text(design, extracted=None):
    """One subcircuit a V or U node: its banks, clamp, wire load and common-mode
    loop, every cell that drives it with inputs at vcm, and every cell that reads
    it into a dummy node with a loop of its own. The trim bench measures each
    node's whole capacitance with these, and the cmfb bench breaks each node's
    loop between its bpf_cmfb and the load gate line (inject_v, inject_i)."""
    lines = banner("bpf_nodes.spice", "every filter node alone, for the trim and cmfb benches")
    cells = design["transconductors"]
    for node in ALL_NODES:
        lines += [f".subckt bpf_node_{node} p n {TRIM} {TRIM_BAR} nb vcm vbg vdda vssa inject_v=0 inject_i=0", ""]
        for bank in design["grounded"]:
            if bank["node"] == node:
                lines += [line for line in grounded_lines(bank, ("p", "n")) if not line.startswith("*")]
        for bank in design["floating"]:
            if node in (bank["a"], bank["b"]):
                flipped = flipped_units(bank)
                for side in ("p", "n"):
                    for unit in range(int(bank["units"])):
                        on_plates = (node == bank["a"]) != (unit in flipped)
                        a, b = (side, "vcm") if on_plates else ("vcm", side)
                        lines.append(f"xcf{bank['a']}{bank['b']}{side}_{unit} {a} {b} {TRIM_BAR} vdda bpf_capf")
        readers = []
        for cell in cells:
            for unit, leaf in enumerate(unit_cells(cell)):
                if cell["to"] == node and cell["from"] == node:
                    lines.append(f"x{cell['name']}_{unit} p n n p cm nb vdda vssa {leaf}")
                elif cell["to"] == node:
                    out = ("p", "n") if cell["sign"] > 0 else ("n", "p")
                    lines.append(f"x{cell['name']}_{unit} vcm vcm {out[0]} {out[1]} cm nb vdda vssa {leaf}")
                elif cell["from"] == node:
                    lines.append(f"x{cell['name']}_{unit} p n dp dn dcm nb vdda vssa {leaf}")
            if cell["from"] == node and cell["to"] != node:
                readers.append(dict(cell, to="dummy"))
        lines += cmfb_lines(node, cells, ("p", "n"), "cmo", "cmfb")
        lines.append("vinject cm cmo 0 ac {inject_v}")
        lines.append("iinject vssa cmo 0 ac {inject_i}")
        lines += cmfb_lines("dummy", readers, ("dp", "dn"), "dcm", "dummycmfb")
        lines.append("xdummyp dp vssa cap_cmim w=40e-6 l=40e-6 m=1")
        lines.append("xdummyn dn vssa cap_cmim w=40e-6 l=40e-6 m=1")
        lines.append("xclamp p n cm vdda vssa vdda vssa bpf_clamp")
        if node == "v3":
            lines.append("xbuf p n bufp bufn vbg nb vdda vdda vssa bpf_buf")
            lines.append("xloadp bufp vssa cap_cmim w=14.1e-6 l=14.1e-6 m=1")
            lines.append("xloadn bufn vssa cap_cmim w=14.1e-6 l=14.1e-6 m=1")
        if extracted and node in PAIR_NODES:
            lines += fixture_wire_lines(node, extracted)
        else:
            load_ff = WIRE_TRUNK_FF + WIRE_STUB_FF * pins_on(node, cells)
            lines.append(f"xwirep p vssa cparasitic c={load_ff:.1f}f")
            lines.append(f"xwiren n vssa cparasitic c={load_ff:.1f}f")
        lines += [f".ends bpf_node_{node}", ""]
    return "\n".join(lines)


def codes_text(design):
    """The trim code of each corner, as the synthesis placed the design at it."""
    codes = design.get("codes")
    if not isinstance(codes, dict) or any(not isinstance(codes.get(corner), int) or not 0 <= codes[corner] <= 15
                                          for corner in network.CORNERS):
        raise ValueError("design has no trim code of 0 to 15 for each of tt, ss_cold and ff_hot")
    lines = banner("bpf_codes.spice", "trim code of each corner")
    lines += [f".param code_{corner:<8s} = {codes[corner]}" for corner in network.CORNERS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default=ROOT / "synth" / "design.json")
    parser.add_argument("--out", default=ROOT / "spice")
    parser.add_argument("--drawn", action="store_true",
                        help="write only bpf_pair_drawn.spice: the pair as drawn, without its estimated wire loads")
    args = parser.parse_args(argv)
    design = load(args.design)
    out = Path(args.out)
    if args.drawn:
        (out / "bpf_pair_drawn.spice").write_text(pair_text(design, wires=False)[0])
        return 0
    extracted = extracted_loads(design)
    pair, ports = pair_text(design, extracted=extracted)
    (out / "bpf_pair.spice").write_text(pair)
    (out / "bpf265_core.spice").write_text(core_text(design, ports))
    (out / "bpf_nodes.spice").write_text(node_fixture_text(design, extracted))
    (out / "bpf_codes.spice").write_text(codes_text(design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
