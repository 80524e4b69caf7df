#!/usr/bin/env python3
# ==============================================================================
# rules.py : LU.b and wide-line spacing of a drawn layout
# ==============================================================================

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    db = None


class RulesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

# Layer numbers are read by name from the kit's KLayout layer properties,
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. The stream map beside
# it (sg13g2.map) holds the metals only.
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LAYER_NAMES = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont":        "Cont.drawing",
    "ind":         "IND.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal4":      "Metal4.drawing",
    "Metal5":      "Metal5.drawing",
    "TopMetal2":   "TopMetal2.drawing",
}

# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------

# Values are those of the kit's deck, libs.tech/klayout/tech/drc/rule_decks/
# sg13g2_tech_default.json, as feol/7_2_latchup.drc, beol/5_16_metal1.drc,
# beol/5_17_metaln.drc and beol/5_25_topmetal2.drc apply them.
LU_B_REACH_UM = 20.0          # LU_b
LU_B_CIRCLE_POINTS = 256


@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float           # lines wider than this
    run_um: float             # parallel run above this; None for any run
    space_um: float
    skip_ind: bool = False


METALN = ("Metal2", "Metal3", "Metal4", "Metal5")

# M1.e is held at any run length. The deck's M1.e asks for a parallel run above
# 1.0 um too (M1_e_cr), so this one is the stricter of the two.
WIDE_RULES = (
    WideRule("M1.e",   ("Metal1",),    0.30,  None, 0.22),                  # M1_e, M1_e_w
    WideRule("M1.f",   ("Metal1",),    10.0,  10.0, 0.60),                  # M1_f, M1_f_w, M1_f_cr
    WideRule("Mn.e",   METALN,         0.39,  1.0,  0.24),                  # Mn_e, Mn_e_w, Mn_e_cr
    WideRule("Mn.f",   METALN,         10.0,  10.0, 0.60),                  # Mn_f, Mn_f_w, Mn_f_cr
    WideRule("TM2.bR", ("TopMetal2",), 5.0,   50.0, 5.0, skip_ind=True),    # TM2_bR, TM2_bR_w, TM2_bR_cr
)


def rule_label(rule, layer):
    if rule.name.startswith("Mn."):
        return f"M{layer[-1]}.{rule.name[-1]}"
    return rule.name


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_layer_map(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"layer map {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise RulesError(f"layer map {path} can't be read: {error}") from None

    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source or "")
        if name and match:
            found.setdefault(name.strip(), (int(match[1]), int(match[2])))

    absent = [name for name in LAYER_NAMES.values() if name not in found]
    if absent:
        raise RulesError(f"layer map {path} has no layer {', '.join(absent)}")
    return {key: found[name] for key, name in LAYER_NAMES.items()}


def read_layout(path, top):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"GDS {path} can't be read: {str(error).splitlines()[0]}") from None
    cell = layout.cell(top)
    if cell is None:
        tops = ", ".join(one.name for one in layout.top_cells()) or "none"
        raise RulesError(f"GDS {path} holds no cell {top} (top cells: {tops})")
    return layout, cell


def check_netlist(path, top):
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RulesError(f"netlist {path} can't be read: {error.strerror}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top)}(\s|$)", text):
        raise RulesError(f"netlist {path} holds no subcircuit {top}, so the layout measured is not the cell simulated")


class Shapes:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.read = {}

    def __call__(self, key):
        if key not in self.read:
            index = self.layout.find_layer(*self.layers[key])
            self.read[key] = db.Region(self.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        return self.read[key].dup()

    def dbu(self, um):
        return int(round(um / self.layout.dbu))

    def um(self, value):
        return value * self.layout.dbu

    def empty(self):
        return all(self(key).is_empty() for key in self.layers)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def reach_polygon(shapes, radius_um, points=LU_B_CIRCLE_POINTS):
    # The polygon's sides touch the circle from outside, so every point within
    # the radius is inside it and none beyond it by more than 4 nm. A side faces
    # each axis, where the reach is exact to 1 nm.
    radius = math.ceil(shapes.dbu(radius_um) / math.cos(math.pi / points)) + 1
    angles = [2 * math.pi * (k + 0.5) / points for k in range(points)]
    corners = [db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles]
    return db.Polygon(corners)


def measure_lu_b(shapes):
    outside_wells = shapes("nwell") + shapes("pwell_block")

    # N+ is Activ outside pSD and nSD.block, as the kit's deck derives it
    nplus = shapes("activ") - shapes("psd") - shapes("nsd_block")
    nplus = (nplus - outside_wells).merged()

    ptap = (shapes("activ") & shapes("psd")) - outside_wells
    contacts = shapes("cont") & shapes("Metal1")
    ties = ptap.interacting(contacts & ptap).merged()

    reach = ties.minkowski_sum(reach_polygon(shapes, LU_B_REACH_UM)).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    places = [("LU.b", "N+", polygon.bbox()) for polygon in far.each()]
    return places, nplus.count(), ties.count()


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_markers(shapes, rule, layer):
    metal = shapes(layer)
    if metal.is_empty():
        return db.Region()

    half = shapes.dbu(rule.width_um) // 2
    lines = metal - shapes("ind") if rule.skip_ind else metal
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        return db.Region()

    # Shielding is off. With it on, as the kit's decks run these rules, a wide
    # line is blind to a second wide line across the gap, because the edge of
    # each wide part lies on its own metal edge and shields it.
    run = shapes.dbu(rule.run_um) + 1 if rule.run_um is not None else None
    pairs = metal.separation_check(wide, shapes.dbu(rule.space_um), False, db.Metrics.Euclidian,
                                   None, run, None, False)
    return pairs.polygons(1).merged()


def measure_wide_spacing(shapes):
    places = []
    layers = list(dict.fromkeys(layer for rule in WIDE_RULES for layer in rule.layers))
    for layer in layers:
        found = [(rule_label(rule, layer), wide_markers(shapes, rule, layer)) for rule in WIDE_RULES if layer in rule.layers]
        union = db.Region()
        for _, markers in found:
            union += markers
        for polygon in union.merged().each():
            piece = db.Region(polygon)
            broken = [name for name, markers in found if not piece.interacting(markers).is_empty()]
            places.append(("/".join(broken), layer, polygon.bbox().enlarged(-1, -1)))
    return places


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def place_line(shapes, rule, layer, box):
    left, bottom, right, top = (shapes.um(value) for value in (box.left, box.bottom, box.right, box.top))
    return (f"violation {rule} {layer} at {(left + right) / 2:.3f} {(bottom + top) / 2:.3f} um, "
            f"box {left:.3f} {bottom:.3f} {right:.3f} {top:.3f}")


def ordered(places):
    return sorted(places, key=lambda place: (place[0], place[1], place[2].bottom, place[2].left))


def measure(gds, top, layer_map, netlist=None):
    if db is None:
        raise RulesError("this Python has no klayout module; run it under $PYTHON_EXE")
    layers = read_layer_map(layer_map)
    if netlist is not None:
        check_netlist(netlist, top)
    layout, cell = read_layout(gds, top)
    shapes = Shapes(layout, cell, layers)
    if shapes.empty():
        raise RulesError(f"cell {top} of {gds} holds no shape on any layer that the rules read; is it streamed with the kit's layers?")

    lu_b, nplus_areas, ties = measure_lu_b(shapes)
    wide = measure_wide_spacing(shapes)

    lines = [f"lu_b_violations = {len(lu_b)}",
             f"wide_spacing_violations = {len(wide)}",
             f"nplus_areas = {nplus_areas}",
             f"substrate_ties = {ties}"]
    lines += [place_line(shapes, *place) for place in ordered(lu_b) + ordered(wide)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures LU.b and the wide-line spacing rules of a layout.")
    parser.add_argument("gds")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--layer-map", help=f"default: $PDK_ROOT/{LAYER_MAP}")
    parser.add_argument("--netlist", help="the cell's netlist, which must define the top cell")
    args = parser.parse_args(argv)

    try:
        layer_map = args.layer_map
        if layer_map is None:
            if not os.environ.get("PDK_ROOT"):
                raise RulesError("PDK_ROOT is not set, so there is no layer map")
            layer_map = pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_MAP
        lines = measure(args.gds, args.top, layer_map, args.netlist)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
