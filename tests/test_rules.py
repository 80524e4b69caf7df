# ==============================================================================
# test_rules.py : checks of the LU.b and wide-line spacing measure
# ==============================================================================

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rules.py"

# Kit layer numbers, written out here so that the script's reading of the layer
# map is checked too
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
IND = (27, 0)

PLACE = re.compile(r"violation (\S+) (\S+) at (\S+) (\S+) um, box (\S+) (\S+) (\S+) (\S+)$")

WRITER = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(spec["top"])
def draw(cell, shapes):
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
draw(top, spec["shapes"])
if spec["child"]:
    child = layout.create_cell("child")
    draw(child, spec["child"]["shapes"])
    for x, y in spec["child"]["at"]:
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
layout.write(spec["path"])
"""


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def python():
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("neither $PYTHON_EXE nor this Python has the klayout module")


@pytest.fixture()
def layout(python, tmp_path):
    def write(shapes, child=None, name="case.gds", top="case"):
        path = tmp_path / name
        spec = {"path": str(path), "top": top, "shapes": shapes, "child": child}
        subprocess.run([python, "-c", WRITER], input=json.dumps(spec), text=True, check=True)
        return path
    return write


@pytest.fixture()
def rules(python):
    def run(gds, *options, top="case", env=None):
        return subprocess.run([python, str(SCRIPT), str(gds), top, *options], capture_output=True, text=True,
                              env=env, cwd=ROOT)
    return run


def measured(result):
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout))
    places = []
    for line in result.stdout.splitlines():
        if line.startswith("violation"):
            match = PLACE.match(line)
            assert match, line
            places.append((match[1], match[2], *map(float, match.groups()[2:])))
    assert int(figures["lu_b_violations"]) + int(figures["wide_spacing_violations"]) == len(places)
    return {name: int(value) for name, value in figures.items()}, places


def failed(result, says):
    assert result.returncode != 0
    assert "violations =" not in result.stdout
    assert says in result.stderr


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(x, y, contacted=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contacted:
        shapes += [(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)), (METAL["Metal1"], (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]
    return shapes


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# distance: from the tie to the far end of the N+ area
@pytest.mark.parametrize("distance, violations", [(19.0, 0), (19.995, 0), (20.005, 1), (21.0, 1)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_tie_reach(layout, rules, distance, violations, side):
    x = distance if side == "right" else 1 - distance - 1
    figures, places = measured(rules(layout(nplus(0, 1, 1, 2) + tie(x, 1))))
    assert figures["lu_b_violations"] == violations
    assert figures["nplus_areas"] == 1 and figures["substrate_ties"] == 1
    assert all(place[:2] == ("LU.b", "N+") for place in places)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_reach_is_round(layout, rules, distance, violations):
    # At 22.5 degrees a square or octagonal reach differs from a round one.
    dx, dy = (round(distance * math.cos(math.radians(22.5)) / 0.005) * 0.005,
              round(distance * math.sin(math.radians(22.5)) / 0.005) * 0.005)
    assert (math.hypot(dx, dy) > 20) == bool(violations)
    figures, _ = measured(rules(layout(nplus(0, 0, 1, 1) + tie(dx, dy))))
    assert figures["lu_b_violations"] == violations


def test_far_part_of_a_long_area(layout, rules):
    figures, places = measured(rules(layout(nplus(0, 0, 60, 1) + tie(-3, 0))))
    assert figures["lu_b_violations"] == 1
    _, _, _, _, left, bottom, right, top = places[0]
    assert left == pytest.approx(18.0, abs=0.002) and right == pytest.approx(60.0)
    assert (bottom, top) == (0.0, 1.0)


def test_ties_on_both_sides(layout, rules):
    both = nplus(0, 0, 37, 1) + tie(-3, 0) + tie(38, 0)
    assert measured(rules(layout(both)))[0]["lu_b_violations"] == 0
    wider = nplus(0, 0, 42, 1) + tie(-3, 0) + tie(43, 0)
    figures, places = measured(rules(layout(wider)))
    assert figures["lu_b_violations"] == 1
    assert places[0][4] == pytest.approx(18.0, abs=0.002) and places[0][6] == pytest.approx(23.0, abs=0.002)


def test_every_area_counts(layout, rules):
    figures, places = measured(rules(layout(nplus(0, 0, 2, 2) + nplus(50, 0, 52, 2))))
    assert figures["lu_b_violations"] == 2 and figures["substrate_ties"] == 0
    assert sorted(place[2] for place in places) == [1.0, 51.0]


@pytest.mark.parametrize("shapes", [
    tie(5, 0, contacted=False),
    tie(5, 0)[:3],
    tie(5, 0) + [(NWELL, (4, -1, 7, 2))],
    tie(5, 0) + [(PWELL_BLOCK, (4, -1, 7, 2))],
], ids=["no contact", "no metal", "in nwell", "in pwell block"])
def test_what_is_no_tie(layout, rules, shapes):
    figures, _ = measured(rules(layout(nplus(0, 0, 2, 2) + shapes)))
    assert figures["substrate_ties"] == 0 and figures["lu_b_violations"] == 1


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, PSD, NSD_BLOCK])
def test_what_is_no_nplus(layout, rules, cover):
    figures, _ = measured(rules(layout(nplus(0, 0, 2, 2) + [(cover, (-1, -1, 3, 3))])))
    assert figures["nplus_areas"] == 0 and figures["lu_b_violations"] == 0


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# rule, layer, wide line width, run, spacing, neighbour width
CLASSES = [
    ("M1.e",   "Metal1",    0.305,  2.0,  0.22, 0.2),
    ("M2.e",   "Metal2",    0.395,  2.0,  0.24, 0.2),
    ("M3.e",   "Metal3",    0.395,  2.0,  0.24, 0.2),
    ("M4.e",   "Metal4",    0.395,  2.0,  0.24, 0.2),
    ("M5.e",   "Metal5",    0.395,  2.0,  0.24, 0.2),
    ("M1.f",   "Metal1",    10.005, 12.0, 0.60, 0.2),
    ("M4.f",   "Metal4",    10.005, 12.0, 0.60, 0.2),
    ("TM2.bR", "TopMetal2", 5.005,  55.0, 5.0,  2.0),
]


def pair(layer, width, run, gap, neighbour, side, wide_first, x=0.0, length=None):
    """A vertical wide line and a neighbour beside it, over the run."""
    length = length or run + 2
    wide = (METAL[layer], (x, 0, x + width, length))
    left = x + width + gap if side == "right" else x - gap - neighbour
    other = (METAL[layer], (left, 1, left + neighbour, 1 + run))
    return [wide, other] if wide_first else [other, wide]


ARRANGEMENTS = [(side, first) for side in ("left", "right") for first in (True, False)]


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", CLASSES, ids=[one[0] for one in CLASSES])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_spacing_beside_a_wide_line(layout, rules, rule, layer, width, run, space, neighbour, inside):
    gap = round(space - 0.005, 3) if inside else space
    pitch = 4 * (width + space + neighbour) + 20
    shapes = []
    for number, (side, first) in enumerate(ARRANGEMENTS):
        shapes += pair(layer, width, run, gap, neighbour, side, first, x=number * pitch)
    figures, places = measured(rules(layout(shapes)))

    assert figures["wide_spacing_violations"] == (len(ARRANGEMENTS) if inside else 0)
    assert figures["lu_b_violations"] == 0
    for number, (side, _) in enumerate(ARRANGEMENTS[:len(places)]):
        name, where, x, y, left, bottom, right, top = places[number]
        edge = number * pitch + (width if side == "right" else 0)
        assert (name, where) == (rule, layer)
        assert x == pytest.approx(edge + (gap / 2 if side == "right" else -gap / 2), abs=0.002)
        assert right - left == pytest.approx(gap, abs=0.002)
        # Euclidean: the marker reaches past the run where a corner is nearer than the spacing
        beyond = math.sqrt(space ** 2 - gap ** 2) + 0.002
        assert (bottom, top) == (pytest.approx(1, abs=beyond), pytest.approx(1 + run, abs=beyond))


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour",
                         [one for one in CLASSES if one[0] != "M1.e"], ids=[one[0] for one in CLASSES if one[0] != "M1.e"])
@pytest.mark.parametrize("longer, violations", [(0.0, 0), (0.005, 1)])
def test_parallel_run(layout, rules, rule, layer, width, run, space, neighbour, longer, violations):
    threshold = {"e": 1.0, "f": 10.0, "R": 50.0}[rule[-1]]
    shapes = pair(layer, width, threshold + longer, space - 0.005, neighbour, "right", True, length=threshold + 10)
    figures, places = measured(rules(layout(shapes)))
    assert figures["wide_spacing_violations"] == violations
    assert [place[0] for place in places] == [rule] * violations


def test_m1_e_at_any_run(layout, rules):
    shapes = pair("Metal1", 0.305, 0.5, 0.215, 0.2, "right", True, length=5)
    assert measured(rules(layout(shapes)))[0]["wide_spacing_violations"] == 1


@pytest.mark.parametrize("layer, width, run, gap, neighbour", [
    ("Metal1",    0.30, 2.0,  0.18, 0.2),
    ("Metal2",    0.39, 2.0,  0.21, 0.2),
    ("Metal5",    0.39, 2.0,  0.21, 0.2),
    ("Metal1",    10.0, 12.0, 0.22, 0.2),
    ("Metal3",    10.0, 12.0, 0.24, 0.2),
    ("TopMetal2", 5.0,  55.0, 2.0,  2.0),
], ids=["Metal1", "Metal2", "Metal5", "Metal1 10 um", "Metal3 10 um", "TopMetal2"])
def test_narrow_line_at_narrow_spacing(layout, rules, layer, width, run, gap, neighbour):
    figures, _ = measured(rules(layout(pair(layer, width, run, gap, neighbour, "right", True))))
    assert figures["wide_spacing_violations"] == 0


@pytest.mark.parametrize("layer, width, gap, rule", [("Metal1", 0.305, 0.2, "M1.e"), ("Metal2", 0.4, 0.22, "M2.e")])
def test_two_wide_lines(layout, rules, layer, width, gap, rule):
    figures, places = measured(rules(layout(pair(layer, width, 2.0, gap, width, "right", True))))
    assert figures["wide_spacing_violations"] == 1 and places[0][0] == rule


def test_tightest_gap_breaks_both_rules(layout, rules):
    figures, places = measured(rules(layout(pair("Metal2", 10.005, 12.0, 0.2, 0.2, "left", False))))
    assert figures["wide_spacing_violations"] == 1
    assert places[0][0] == "M2.e/M2.f"


def test_topmetal2_inside_an_inductor(layout, rules):
    shapes = pair("TopMetal2", 5.005, 55.0, 4.9, 2.0, "right", True) + [(IND, (-1, -1, 14, 60))]
    assert measured(rules(layout(shapes)))[0]["wide_spacing_violations"] == 0


def test_shapes_of_subcells(layout, rules):
    child = {"shapes": [(METAL["Metal2"], (0, 0, 0.4, 5))], "at": [[0, 0], [30, 0]]}
    neighbours = [(METAL["Metal2"], (0.62, 1, 0.82, 4)), (METAL["Metal2"], (29.58, 1, 29.78, 4))]
    figures, places = measured(rules(layout(neighbours, child=child)))
    assert figures["wide_spacing_violations"] == 2
    assert [round(place[2], 2) for place in places] == [0.51, 29.89]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds(rules, tmp_path):
    failed(rules(tmp_path / "absent.gds"), "is missing")


def test_garbled_gds(rules, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    failed(rules(path), "can't be read")


def test_cut_gds(layout, rules):
    path = layout(nplus(0, 0, 2, 2) + tie(5, 0))
    path.write_bytes(path.read_bytes()[:200])
    failed(rules(path), "can't be read")


def test_missing_top_cell(layout, rules):
    failed(rules(layout(nplus(0, 0, 2, 2)), top="bpf_pair"), "holds no cell bpf_pair")


def test_no_shape_on_the_kit_layers(layout, rules):
    failed(rules(layout([((200, 0), (0, 0, 5, 5))])), "holds no shape")


def test_missing_layer_map(layout, rules, tmp_path):
    gds = layout(nplus(0, 0, 2, 2))
    failed(rules(gds, "--layer-map", str(tmp_path / "absent.lyp")), "is missing")
    failed(rules(gds, env={name: value for name, value in os.environ.items() if name != "PDK_ROOT"}), "PDK_ROOT")


def test_layer_map_without_a_layer(layout, rules, tmp_path):
    lyp = tmp_path / "short.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties>"
                   "</layer-properties>")
    failed(rules(layout(nplus(0, 0, 2, 2)), "--layer-map", str(lyp)), "has no layer")
    lyp.write_text("<layer-properties><properties>")
    failed(rules(layout(nplus(0, 0, 2, 2)), "--layer-map", str(lyp)), "can't be read")


def test_netlist_of_the_cell(layout, rules, tmp_path):
    gds = layout(nplus(0, 0, 2, 2) + tie(5, 0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt case a b\nr1 a b 1k\n.ends\n")
    assert measured(rules(gds, "--netlist", str(netlist)))[0]["lu_b_violations"] == 0
    netlist.write_text("* cells\n.subckt other a b\nr1 a b 1k\n.ends\n")
    failed(rules(gds, "--netlist", str(netlist)), "holds no subcircuit case")
    failed(rules(gds, "--netlist", str(tmp_path / "absent.spice")), "can't be read")
