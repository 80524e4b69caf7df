# ==============================================================================
# test_gen_core.py : the netlist writer and the response reader
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "scripts"))

import gen_core                                      # noqa: E402
import plot_response                                 # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Netlist writer
# ------------------------------------------------------------------------------

def small_design():
    return json.loads((CASES / "design_small.json").read_text())


def test_sign_crosses_the_outputs():
    straight, crossed = (gen_core.transconductor_lines(cell)[1]
                         for cell in small_design()["transconductors"][:2])
    assert straight.split()[1:5] == ["v1p", "v1n", "u1p", "u1n"]
    assert crossed.split()[1:5] == ["u1p", "u1n", "v1n", "v1p"]


def test_every_unit_is_its_own_instance():
    cell = dict(small_design()["transconductors"][0], units=3)
    lines = [line for line in gen_core.transconductor_lines(cell) if not line.startswith("*")]
    assert len(lines) == 3
    assert len({line.split()[0] for line in lines}) == 3
    assert not any(" m=" in line for line in lines)


def test_fixed_plates_off_on_the_last_units():
    lines = [line for line in gen_core.grounded_lines({"node": "u1", "units": 4, "fixed_off": 1})
             if not line.startswith("*")]
    fixed = [line.split()[7] for line in lines]
    assert fixed == ["u1p", "u1p", "u1p", "vssa", "u1n", "u1n", "u1n", "vssa"]


def test_fixed_off_beyond_units_fails():
    with pytest.raises(ValueError):
        gen_core.grounded_lines({"node": "u1", "units": 2, "fixed_off": 3})


def test_missing_key_fails(tmp_path):
    design = small_design()
    del design["transconductors"][0]["sign"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ValueError):
        gen_core.load(path)


def test_unknown_node_fails(tmp_path):
    design = small_design()
    design["transconductors"][0]["to"] = "u7"
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ValueError):
        gen_core.load(path)


# ------------------------------------------------------------------------------
# Response reader
# ------------------------------------------------------------------------------

def test_response_reads_columns(tmp_path):
    frequency = np.geomspace(10e6, 2e9, 40)
    gain = -20 * np.log10(frequency / 265e6) ** 2
    path = tmp_path / "ac_response.txt"
    path.write_text("\n".join(f"{f:.6e} {g:.6e}" for f, g in zip(frequency, gain)))
    read_frequency, read_gain = plot_response.read_response(path)
    assert read_frequency[0] == pytest.approx(10e6)
    assert read_gain[np.argmin(abs(read_frequency - 265e6))] == pytest.approx(0, abs=0.5)
    assert read_gain[0] == pytest.approx(-20 * np.log10(10e6 / 265e6) ** 2, rel=1e-4)
    assert read_gain[-1] == pytest.approx(-20 * np.log10(2e9 / 265e6) ** 2, rel=1e-4)


def test_response_garbled_fails(tmp_path):
    path = tmp_path / "ac_response.txt"
    path.write_text("1e6 -3\nnot a number\n" + "\n".join(f"{k}e7 0" for k in range(2, 20)))
    with pytest.raises(ValueError):
        plot_response.read_response(path)


def test_response_falling_frequency_fails(tmp_path):
    path = tmp_path / "ac_response.txt"
    path.write_text("\n".join(f"{20 - k}e7 0" for k in range(15)))
    with pytest.raises(ValueError):
        plot_response.read_response(path)


def test_response_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_response.find_response(tmp_path)


# ------------------------------------------------------------------------------
# Half units and the common-mode loop of each node
# ------------------------------------------------------------------------------

def leaves(lines):
    return [line.split()[-1] for line in lines if not line.startswith("*")]


def test_half_count_adds_one_half_unit():
    cell = dict(small_design()["transconductors"][0], units=2.5)
    assert leaves(gen_core.transconductor_lines(cell)) == ["bpf_gm", "bpf_gm", "bpf_gmh"]


def test_half_alone_is_one_half_unit():
    cell = dict(small_design()["transconductors"][0], units=0.5)
    assert leaves(gen_core.transconductor_lines(cell)) == ["bpf_gmh"]


def test_whole_count_has_no_half_unit():
    cell = dict(small_design()["transconductors"][0], units=3)
    assert leaves(gen_core.transconductor_lines(cell)) == ["bpf_gm"] * 3


@pytest.mark.parametrize("units", [0, 1.25, -1, "2", True])
def test_bad_unit_count_fails(tmp_path, units):
    design = small_design()
    design["transconductors"][0]["units"] = units
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ValueError):
        gen_core.load(path)


def test_cmfb_sized_for_the_units_that_drive_the_node():
    cells = [
        {"name": "gm_a", "from": "v1", "to": "u1", "units": 2.5, "sign": 1},
        {"name": "gm_b", "from": "u1", "to": "v1", "units": 1, "sign": -1},
        {"name": "gm_c", "from": "v2", "to": "u1", "units": 3, "sign": -1},
    ]
    assert gen_core.cmfb_lines("u1", cells) == ["xcmfb_u1 u1p u1n cm_u1 nb vcm vdda vssa bpf_cmfb units=5.5"]
    assert gen_core.cmfb_lines("v1", cells) == ["xcmfb_v1 v1p v1n cm_v1 nb vcm vdda vssa bpf_cmfb units=1"]
    assert gen_core.cmfb_lines("v2", cells) == []


def test_every_node_gets_exactly_one_cmfb():
    design = small_design()
    pair, _ = gen_core.pair_text(design)
    loops = [line for line in pair.split("\n") if line.endswith(" units=2") and "bpf_cmfb" in line]
    assert sorted(line.split()[0] for line in loops) == ["xcmfb_u1", "xcmfb_v1"]
    assert "bpf_cmfb" not in " ".join(line for line in pair.split("\n") if line.startswith("xgm"))


def test_units_share_the_load_gate_line_of_their_cmfb():
    design = small_design()
    pair, _ = gen_core.pair_text(design)
    units = [line.split() for line in pair.split("\n") if line.startswith("xgm_a1")]
    assert units and all(words[5] == "cm_u1" for words in units)
    loop = next(line.split() for line in pair.split("\n") if line.startswith("xcmfb_u1"))
    assert loop[3] == "cm_u1"


def test_fixture_has_its_cmfb_behind_the_injection_source():
    fixture = gen_core.node_fixture_text(dict(small_design(), transconductors=[
        {"name": "gm_a1", "from": "v1", "to": "u1", "units": 1.5, "sign": 1},
        {"name": "gm_b1", "from": "u1", "to": "v1", "units": 2, "sign": -1}]))
    body = fixture.split(".subckt bpf_node_u1")[1].split(".ends")[0]
    assert "xcmfb p n cmo nb vcm vdda vssa bpf_cmfb units=1.5" in body
    assert "vinject cm cmo 0 ac {inject_v}" in body
    assert "xdummycmfb dp dn dcm nb vcm vdda vssa bpf_cmfb units=2" in body
    assert body.count("bpf_gmh") == 1


# ------------------------------------------------------------------------------
# MOS trim units, fixed plates and flipped coupling units
# ------------------------------------------------------------------------------

def test_mos_unit_and_plate_on_each_side():
    bank = {"node": "v1", "units": 1, "fixed_off": 1, "mos": {"cside_um": 1.68, "wcap_um": 1.89}, "plate_um": 5.16}
    lines = [line.split() for line in gen_core.grounded_lines(bank) if not line.startswith("*")]
    assert [line[0] for line in lines] == ["xcv1p_0", "xcmos_v1p", "xcplate_v1p", "xcv1n_0", "xcmos_v1n", "xcplate_v1n"]
    assert lines[1][1:] == ["v1p", "t0", "t1", "t2", "t3", "vssa", "bpf_capm", "cside=1.68", "wcap=1.89"]
    assert lines[2][1:5] == ["v1p", "vssa", "cap_cmim", "w=5.16e-6"]


def test_plate_below_the_kit_minimum_fails():
    with pytest.raises(ValueError):
        gen_core.grounded_lines({"node": "u1", "units": 2, "fixed_off": 0, "plate_um": 0.5})


@pytest.mark.parametrize("mos", [{"cside_um": 0.5, "wcap_um": 1.0}, {"cside_um": 2.0}, {"cside_um": 2.0, "wcap_um": "1"}])
def test_mos_unit_outside_its_range_fails(mos):
    with pytest.raises(ValueError):
        gen_core.grounded_lines({"node": "u1", "units": 2, "fixed_off": 0, "mos": mos})


def test_flipped_units_swap_their_plates():
    lines = [line.split() for line in gen_core.floating_lines({"a": "v1", "b": "v2", "units": 3, "flipped": 1})
             if not line.startswith("*")]
    assert [line[1:3] for line in lines] == [["v1p", "v2p"], ["v1p", "v2p"], ["v2p", "v1p"],
                                             ["v1n", "v2n"], ["v1n", "v2n"], ["v2n", "v1n"]]


def test_flipped_beyond_units_fails():
    with pytest.raises(ValueError):
        gen_core.floating_lines({"a": "v1", "b": "v2", "units": 2, "flipped": 3})


# ------------------------------------------------------------------------------
# Wire loads of the pair's nodes
# ------------------------------------------------------------------------------

def scaled_leaves(monkeypatch, leaves, factor):
    """Read the pair's loads with the named leaves' own wiring scaled."""
    read = gen_core.network.read_pair_loads

    def scaled(path):
        pair = read(path)
        for name in leaves:
            pins = pair["leaves"][name]["pin"]
            for pin, nets in pins.items():
                pins[pin] = {net: value * factor for net, value in nets.items()}
        return pair

    monkeypatch.setattr(gen_core.network, "read_pair_loads", scaled)


def test_pair_lumps_leave_out_every_leaf_own_wiring(monkeypatch):
    """Every leaf carries its own wiring (drawn, or as estimates), so the lumps
    must not move with it, while the wiring between the leaves stays lumped."""
    design = gen_core.load(ROOT / "synth" / "design.json")
    base = gen_core.extracted_loads(design)
    read = gen_core.network.read_pair_loads
    leaves = tuple(read(ROOT / "synth" / "pair_loads.toml")["leaves"])
    assert {"bpf_gm", "bpf_gmh", "bpf_clamp", "bpf_cap", "bpf_capf"} <= set(leaves)
    scaled_leaves(monkeypatch, leaves, 2.0)
    doubled = gen_core.extracted_loads(design)
    assert doubled["ground_ff"] == pytest.approx(base["ground_ff"], rel=1e-12)
    monkeypatch.undo()

    def more_remainder(path):
        pair = read(path)
        pair["remainder"]["u1p"]["ground_f"] += 10e-15
        return pair

    monkeypatch.setattr(gen_core.network, "read_pair_loads", more_remainder)
    assert gen_core.extracted_loads(design)["ground_ff"]["u1p"] == pytest.approx(base["ground_ff"]["u1p"] + 10.0)
