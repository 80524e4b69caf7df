# ==============================================================================
# test_unit_wiring.py : the bank units' estimated wire loads against their drawing
# ==============================================================================
# The schematics of bpf_cap and bpf_capf carry the drawn unit's own wiring as
# estimated wire loads (cparasitic). Each estimate of 0.2 fF or more must lie
# within 10% of the same two nets in Magic's extraction of the unit alone
# (make pex), with the quiet nets of each unit lumped into one.

import collections
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pair_loads     # noqa: E402

QUIET = {"bpf_cap": {"vssa", "t0", "t1", "t2", "t3", "fbot"},
         "bpf_capf": {"vdda", "t0b", "t1b", "t2b", "t3b", "untied_substrate"}}
LARGE = 0.2e-15
WITHIN = 0.10


def pairs(lines, quiet, estimate):
    """Capacitance between each two nets, quiet nets as one ("quiet")."""
    total = collections.Counter()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if estimate:
            if "cparasitic" not in line.lower():
                continue
            a, b, value = words[1], words[2], words[4]
        else:
            if not words[0].upper().startswith("C"):
                continue
            a, b, value = words[1], words[2], words[3]
        a, b = ("quiet" if net in quiet else net for net in (a.lower(), b.lower()))
        if a != b:
            total[tuple(sorted((a, b)))] += pair_loads.value_of(value.split("=")[-1], line)
    if not total:
        raise ValueError("no capacitance read")
    return total


def test_reader_lumps_quiet_nets_and_scales():
    lines = ["XC1 a vssa cparasitic C=2f", "XC2 a t0 cparasitic C=500a", "XC3 a n0 cparasitic C=1.5f",
             "XM0 n0 t0 vssa vssa sg13_lv_nmos w=1u"]
    got = pairs(lines, QUIET["bpf_cap"], estimate=True)
    assert got[("a", "quiet")] == pytest.approx(2.5e-15)
    assert got[("a", "n0")] == pytest.approx(1.5e-15)
    extracted = pairs(["C0 n0 a 1.5e-15", "C1 vssa a 2e-15", "C2 t3 fbot 1e-15"], QUIET["bpf_cap"], estimate=False)
    assert extracted == {("a", "n0"): pytest.approx(1.5e-15), ("a", "quiet"): pytest.approx(2e-15)}


def test_reader_fails_on_garbled_or_empty_input():
    with pytest.raises(ValueError):
        pairs(["XC1 a vssa cparasitic C=2x"], QUIET["bpf_cap"], estimate=True)
    with pytest.raises(ValueError):
        pairs(["* nothing"], QUIET["bpf_cap"], estimate=True)


@pytest.mark.parametrize("unit", ["bpf_cap", "bpf_capf"])
def test_estimates_follow_the_drawn_unit(unit):
    schematic = ROOT / "build" / "netlist" / f"{unit}.spice"
    extracted = ROOT / "build" / "extracted" / f"{unit}.spice"
    assert schematic.is_file(), f"{schematic} is missing (make netlists)"
    assert extracted.is_file(), f"{extracted} is missing (make pex)"
    estimates = pairs(schematic.read_text().splitlines(), QUIET[unit], estimate=True)
    drawn = pairs(extracted.read_text().splitlines(), QUIET[unit], estimate=False)
    misses = []
    for key, value in drawn.items():
        if value < LARGE:
            continue
        if abs(estimates.get(key, 0.0) - value) > WITHIN * value:
            misses.append(f"{key}: estimate {estimates.get(key, 0.0) * 1e15:.2f} fF, drawn {value * 1e15:.2f} fF")
    for key, value in estimates.items():
        if value >= LARGE and drawn.get(key, 0.0) < LARGE / 2:
            misses.append(f"{key}: estimate {value * 1e15:.2f} fF with no such wiring drawn")
    assert not misses, "; ".join(misses)
