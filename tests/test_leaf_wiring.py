# ==============================================================================
# test_leaf_wiring.py : the cells' estimated wire loads against their drawing
# ==============================================================================
# The schematics of bpf_gm, bpf_gmh, bpf_clamp and bpf_cmfb carry their drawn
# leaf's own pin wiring as estimated wire loads (cparasitic), and the leaf
# tables of synth/pair_loads.toml hold the same wiring from Magic's extraction
# of each leaf alone. Each estimate of 0.2 fF or more must lie within 10% of
# the same two nets there, supplies, inner nets and quiet lines lumped into
# one. bpf_cmfb's estimates are straight lines in units, judged at every
# drawn count.

import collections
import pathlib
import re
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pair_loads     # noqa: E402

QUIET = {"bpf_gm": {"vdda", "vssa", "inner"},
         "bpf_gmh": {"vdda", "vssa", "inner"},
         "bpf_clamp": {"vdda", "vssa", "inner", "en", "hold"},
         "bpf_cmfb": {"vdda", "vssa", "inner", "vcm"}}
PINS = {"bpf_gm": {"inp", "inn", "outp", "outn", "cmg", "nb", "vdda", "vssa"},
        "bpf_clamp": {"p", "n", "cmg", "en", "hold", "vdda", "vssa"},
        "bpf_cmfb": {"outp", "outn", "cmg", "nb", "vcm", "vdda", "vssa"}}
PINS["bpf_gmh"] = PINS["bpf_gm"]
LARGE = 0.2e-15
WITHIN = 0.10
FF = 1e-15


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def line_value(text, units, where):
    """A cparasitic value: a number, or 'A + units*B' in bpf_cmfb."""
    text = text.strip("'\"")
    match = re.fullmatch(r"([0-9.e+-]+[a-z]*)\s*\+\s*units\s*\*\s*([0-9.e+-]+[a-z]*)", text.lower())
    if match:
        if units is None:
            raise ValueError(f"{where}: {text!r} needs a unit count")
        return pair_loads.value_of(match.group(1), where) + units * pair_loads.value_of(match.group(2), where)
    return pair_loads.value_of(text, where)


def estimates(lines, leaf, units=None):
    """Estimated wiring between each two pins, quiet nets as one ("quiet");
    nets that are not pins are the leaf's inner nets and are left out."""
    total = collections.Counter()
    for line in lines:
        if "cparasitic" not in line.lower():
            continue
        match = re.fullmatch(r"x\S+\s+(\S+)\s+(\S+)\s+cparasitic\s+c=(.+)", line.strip().lower())
        if not match:
            raise ValueError(f"{leaf}: cannot read {line!r}")
        a, b = match.group(1), match.group(2)
        if a not in PINS[leaf] or b not in PINS[leaf]:
            continue
        a, b = ("quiet" if net in QUIET[leaf] else net for net in (a, b))
        if a != b:
            total[tuple(sorted((a, b)))] += line_value(match.group(3), units, line)
    if not total:
        raise ValueError(f"{leaf}: no estimated pin wiring read")
    return total


def drawn(pins, leaf):
    """The same lumping of a leaf table {pin: {net: F}}, each pin pair once."""
    total = collections.Counter()
    for pin, nets in pins.items():
        for net, value in nets.items():
            a, b = ("quiet" if name in QUIET[leaf] else name for name in (pin, net))
            if a == b:
                continue
            # a pin pair stands in both pins' tables, inner wiring in one
            total[tuple(sorted((a, b)))] += value if net == "inner" else value / 2
    return total


def misses(estimate, extracted):
    found = []
    for key, value in extracted.items():
        if value >= LARGE and abs(estimate.get(key, 0.0) - value) > WITHIN * value:
            found.append(f"{key}: estimate {estimate.get(key, 0.0) / FF:.2f} fF, drawn {value / FF:.2f} fF")
    for key, value in estimate.items():
        if value >= LARGE and extracted.get(key, 0.0) < LARGE / 2:
            found.append(f"{key}: estimate {value / FF:.2f} fF with no such wiring drawn")
    return found


def leaf_tables():
    with open(ROOT / "synth" / "pair_loads.toml", "rb") as handle:
        return tomllib.load(handle)["leaf"]


# ------------------------------------------------------------------------------
# The readers on cases with known answers
# ------------------------------------------------------------------------------

def test_reader_lumps_quiet_nets_and_leaves_inner_nets_out():
    lines = ["XC1 outp vssa cparasitic C=2f", "XC2 outp vdda cparasitic C=500a", "XC3 tail vssa cparasitic C=3f",
             "XC4 outp inn cparasitic C=1.5f", "XM1 d1 inp tail vssa sg13_lv_nmos w=7u"]
    got = estimates(lines, "bpf_gm")
    assert got == {("outp", "quiet"): pytest.approx(2.5 * FF), ("inn", "outp"): pytest.approx(1.5 * FF)}


def test_reader_takes_the_loop_line_at_a_count():
    lines = ["XC6 outp vssa cparasitic C='3.82f + units*0.970f'"]
    assert estimates(lines, "bpf_cmfb", units=10)[("outp", "quiet")] == pytest.approx(13.52 * FF)
    assert estimates(lines, "bpf_cmfb", units=20)[("outp", "quiet")] == pytest.approx(23.22 * FF)
    with pytest.raises(ValueError):
        estimates(lines, "bpf_cmfb")


def test_table_counts_a_pin_pair_once_and_inner_wiring_once():
    pins = {"outp": {"outn": 2 * FF, "inner": 1 * FF, "vssa": 3 * FF}, "outn": {"outp": 2 * FF},
            "vssa": {"outp": 3 * FF}}
    assert drawn(pins, "bpf_gm") == {("outn", "outp"): pytest.approx(2 * FF), ("outp", "quiet"): pytest.approx(4 * FF)}


def test_a_wrong_estimate_is_a_miss_both_ways():
    extracted = {("outp", "quiet"): 4 * FF, ("inn", "outp"): 1 * FF}
    assert misses({("outp", "quiet"): 4.2 * FF, ("inn", "outp"): 1.05 * FF}, extracted) == []
    assert len(misses({("outp", "quiet"): 2 * FF, ("inn", "outp"): 1 * FF}, extracted)) == 1
    assert len(misses({("outp", "quiet"): 4 * FF, ("inn", "outp"): 1 * FF, ("cmg", "outn"): 1 * FF}, extracted)) == 1


@pytest.mark.parametrize("line", ["XC1 outp vssa cparasitic C=2x", "XC1 outp vssa cparasitic",
                                  "XC1 outp vssa cparasitic C='2f + count*1f'"])
def test_reader_fails_on_garbled_input(line):
    with pytest.raises(ValueError):
        estimates([line], "bpf_cmfb", units=1)


def test_reader_fails_without_pin_wiring():
    with pytest.raises(ValueError):
        estimates(["XC3 tail vssa cparasitic C=3f"], "bpf_gm")


# ------------------------------------------------------------------------------
# The schematics against the drawn leaves
# ------------------------------------------------------------------------------

def schematic(leaf):
    path = ROOT / "build" / "netlist" / f"{leaf}.spice"
    assert path.is_file(), f"{path} is missing (make netlists)"
    return path.read_text().splitlines()


@pytest.mark.parametrize("leaf", ["bpf_gm", "bpf_gmh", "bpf_clamp"])
def test_estimates_follow_the_drawn_leaf(leaf):
    tables = leaf_tables()
    assert leaf in tables, f"synth/pair_loads.toml holds no [leaf.{leaf}]"
    found = misses(estimates(schematic(leaf), leaf), drawn(tables[leaf]["pin"], leaf))
    assert not found, "; ".join(found)


def test_loop_estimates_follow_every_drawn_count():
    counts = {name: table for name, table in leaf_tables().items() if name.startswith("bpf_cmfb_")}
    assert len(counts) >= 2, "synth/pair_loads.toml holds fewer than two bpf_cmfb counts"
    found = []
    for name, table in sorted(counts.items()):
        units = table["units"]
        found += [f"{units:g} units, {miss}" for miss in
                  misses(estimates(schematic("bpf_cmfb"), "bpf_cmfb", units), drawn(table["pin"], "bpf_cmfb"))]
    assert not found, "; ".join(found)
