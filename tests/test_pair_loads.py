# ==============================================================================
# test_pair_loads.py : checks of the drawn pair's extracted loads
# ==============================================================================

import json
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "synth"))

import network        # noqa: E402
import pair_loads     # noqa: E402

CASE = ROOT / "tests" / "cases" / "pair_small.spice"
FF = 1e-15


def near(value):
    # pytest.approx alone passes anything within 1e-12, a picofarad
    return pytest.approx(value, rel=1e-9, abs=1e-24)


def loads_of(path):
    return pair_loads.side_loads(*pair_loads.read_netlist(path))


def written(tmp_path, text=None):
    source = CASE
    if text is not None:
        source = tmp_path / "case.spice"
        source.write_text(text)
    out = tmp_path / "pair_loads.toml"
    assert pair_loads.main([str(source), "--out", str(out)]) == 0
    return network.read_pair_loads(out)


# ==============================================================================
# Known loads
# ==============================================================================

def test_side_loads_of_the_case():
    loads = loads_of(CASE)
    v1p = loads["v1p"]
    assert v1p["total_f"] == near(166 * FF)
    assert v1p["quiet_f"] == near(125 * FF)
    assert v1p["cell_inner_f"] == near(3 * FF)
    assert v1p["other_side_f"] == near(8 * FF)
    assert v1p["node_f"]["u1n"] == near(10 * FF) and v1p["node_f"]["u1p"] == 0
    assert v1p["bank_units"] == 1 and v1p["float_units"] == 1
    assert v1p["bank_bit_f"] == near([1 * FF, 2 * FF, 3 * FF, 4 * FF])
    assert v1p["bank_bottom_f"] == near([0.5 * FF, 1 * FF, 0, 0])
    assert v1p["float_bottom_f"] == near([0, 1 * FF, 0, 0])
    assert v1p["float_bit_f"] == near([0, 0, 0, 6 * FF])
    assert loads["v2p"]["float_switch_f"] == near(1 * FF)
    assert v1p["float_switch_bit_f"] == near([0, 1 * FF, 0, 0])
    assert loads["v1n"]["float_switch_bit_f"] == near([0] * 4)


def test_plate_coupling_of_the_case():
    """Plate pairs named in either order land in both places of the bank's matrix."""
    loads = loads_of(CASE)
    for side in ("v1p", "v1n"):
        plate = loads[side]["bank_plate_f"]
        assert plate[2][3] == near(2 * FF) and plate[3][2] == near(2 * FF)
        assert loads[side]["float_plate_f"][2][3] == near(4 * FF)
        assert loads[side]["float_plate_f"][3][2] == near(4 * FF)
    assert loads["v1p"]["bank_plate_f"][0][1] == near(0.5 * FF)
    assert loads["v1n"]["bank_plate_f"][0][1] == 0
    assert loads["v1p"]["bank_plate_f"][1][2] == 0


def test_plate_coupling_is_per_unit():
    """6 fF between the bit 0 and 1 plates of one of two U1 units is 3 fF a unit.

    The 3 fF between the bit 0 plates of the two units joins plates of one
    code and drops out.
    """
    loads = loads_of(CASE)
    for side in ("u1p", "u1n"):
        plate = loads[side]["bank_plate_f"]
        assert plate[0][1] == near(3 * FF) and plate[1][0] == near(3 * FF)
        assert all(plate[j][j] == 0 for j in range(4))
        assert sum(map(sum, plate)) == near(6 * FF)


def test_bank_wiring_is_per_unit():
    """Two units on each U1 side: 4 fF onto both bit-0 plates is 2 fF a unit."""
    loads = loads_of(CASE)
    assert loads["u1p"]["bank_units"] == 2
    assert loads["u1p"]["bank_bit_f"] == near([2 * FF, 0, 0, 6 * FF])
    assert loads["u1n"]["bank_bit_f"] == near([2 * FF, 0, 0, 6 * FF])


def test_differential_loads_per_node(tmp_path):
    """v1: 125 quiet, 1.5 cells, 2 x 8 p-n, 2 x 10 to opposite U1 sides."""
    pair = written(tmp_path)
    nodes = pair["nodes"]
    assert nodes["v1"]["fixed_f"] == near(162.5 * FF)
    assert nodes["u1"]["fixed_f"] == near(326 * FF)
    assert nodes["v2"]["fixed_f"] == near(212 * FF)
    assert nodes["u2"]["fixed_f"] == near(402 * FF)
    coupling = {(a, b): value for a, b, value in pair["coupling"]}
    assert coupling[("v1", "u1")] == near(-10 * FF)
    assert coupling[("v1", "v2")] == near(4 * FF)
    assert coupling[("v2", "u2")] == near(-1 * FF)
    assert pair["source"]["generator"] == "scripts/pair_loads.py"
    assert nodes["v1"]["bank_plate_f"][0][1] == near(0.25 * FF)
    assert nodes["v1"]["bank_plate_f"][2][3] == near(2 * FF)
    assert nodes["u1"]["bank_plate_f"][1][0] == near(3 * FF)
    assert nodes["v1"]["float_switch_bit_f"] == near([0, 0.5 * FF, 0, 0])


def test_swapped_sides_change_the_coupling(tmp_path):
    """The same 10 fF onto like sides of U1 is a floating +10 fF and no ground part."""
    text = CASE.read_text().replace(" v1p u1n ", " v1p u1p ").replace(" v1n u1p ", " v1n u1n ")
    pair = written(tmp_path, text)
    coupling = {(a, b): value for a, b, value in pair["coupling"]}
    assert coupling[("v1", "u1")] == near(10 * FF)
    assert pair["nodes"]["v1"]["fixed_f"] == near(142.5 * FF)
    assert pair["nodes"]["u1"]["fixed_f"] == near(306 * FF)


def test_fixed_load_enters_the_network(tmp_path):
    pair = written(tmp_path)
    corner = {"c_clamp_f": 2 * FF, "wire_node_f": 10 * FF, "wire_pin_f": 1.5 * FF, "c_buf_f": 30 * FF,
              "c_in_f": 12 * FF, "c_out_f": 40 * FF, "c_couple_f": 2e-12, "g_buf_s": 1e-4, "lag_deg": 0.0,
              "g_half_s": 0.25e-3, "g_out_half_side_s": 0.0, "c_in_half_f": 6 * FF, "c_out_half_f": 20 * FF,
              "floating": {"b_ground_f": 0.0, "a_ground_f": 0.0}, "pair": pair}
    cells = [{"name": "gm_a1", "from": "v1", "to": "u1", "units": 2, "sign": 1}]
    loads = network.load_figures(corner, cells, [])
    assert loads["extra"]["v1"] == near(164.5 * FF)
    assert loads["extra"]["v3"] == near(42 * FF)
    net = network.Network(network.FILTER_NODES, cells, {}, [], "v3", **loads)
    parasitic = net.parasitic()
    assert parasitic["v1"] == near((164.5 + 24 - 10 + 4) * FF)
    assert parasitic["v3"] == near(42 * FF)
    cap, _, _ = net.matrices()
    assert cap[net.index["v1"], net.index["u1"]] == near(10 * FF)


def test_wiring_onto_the_bits():
    cap = {"c_lsb_f": 4 * FF, "residual_share": 0.1, "c_fixed_f": 70 * FF}
    plain = network.with_wiring(cap, [0] * 4, [0] * 4, 0.0)
    for code in (0, 5, 15):
        assert network.bank_capacitance(plain, code) == near(network.bank_capacitance(cap, code))
        assert network.bank_switched(plain, code) == near(network.bank_switched(cap, code))
    wired = network.with_wiring(cap, [2 * FF, 0, 0, 0], [0] * 4, 0.0)
    assert network.bank_capacitance(wired, 1) - network.bank_capacitance(cap, 1) == near(2 * FF)
    # bit 0 open: 6 fF in series with its 4/9 fF bottom plate, against 0.4 fF
    assert network.bank_capacitance(wired, 2) - network.bank_capacitance(cap, 2) == near((24 / 58 - 0.4) * FF)


def test_plate_network_without_coupling_is_the_plain_bank():
    """Open bits with no plate coupling are each their MIM in series with the bottom plate."""
    cap = {"c_lsb_f": 3.7 * FF, "residual_share": 0.094, "c_fixed_f": 68.6 * FF}
    wire, bottom = [2.3 * FF, 1.7 * FF, 3.1 * FF, 8.1 * FF], [2.8 * FF, 2.3 * FF, 3.3 * FF, 5.2 * FF]
    bank = network.with_wiring(cap, wire, bottom, 0.1 * FF, [[0.0] * 4 for _ in range(4)], [0.0] * 4)
    for code in range(16):
        expected = 0.0
        for k in range(4):
            c_top = cap["c_lsb_f"] * 2 ** k + wire[k]
            c_bottom = 0.094 / 0.906 * cap["c_lsb_f"] * 2 ** k - 0.1 * FF * 2 ** k + bottom[k]
            expected += c_top if code >> k & 1 else c_top * c_bottom / (c_top + c_bottom)
        assert network.bank_capacitance(bank, code, False) == pytest.approx(expected, rel=1e-12, abs=0)
    assert network.bank_switched(bank, 0) == 0


def test_plate_network_against_a_hand_solution():
    """Plates of 1, 2, 4 and 8 fF to the top, 1 fF each to ground, 1 fF from plate 0 to plate 1.

    Code 0: plates 0 and 1 float together, 3 V0 - V1 = 1 and 4 V1 - V0 = 2, so
    V0 = 6/11 and V1 = 7/11 and they give 5/11 + 8/11 fF; plates 2 and 3 give
    4/5 and 8/9 fF. Code 2: plate 1 is tied, so plate 0 sees 2 fF to ground and
    gives 2/3 fF.
    """
    top, ground = [1 * FF, 2 * FF, 4 * FF, 8 * FF], [1 * FF] * 4
    plate = [[0.0] * 4 for _ in range(4)]
    plate[0][1] = plate[1][0] = 1 * FF
    assert network.unit_capacitance(top, ground, plate, 0) == near((13 / 11 + 4 / 5 + 8 / 9) * FF)
    assert network.unit_capacitance(top, ground, plate, 2) == near((2 / 3 + 2 + 4 / 5 + 8 / 9) * FF)
    assert network.unit_capacitance(top, ground, plate, 15) == near(15 * FF)
    plain = [[0.0] * 4 for _ in range(4)]
    assert network.unit_capacitance(top, ground, plain, 2) == near((1 / 2 + 2 + 4 / 5 + 8 / 9) * FF)


def test_plate_coupling_enters_the_bank(tmp_path):
    """The drawn u1 unit takes its 3 fF from bit 0 to bit 1, the C12 unit its switch side."""
    pair = written(tmp_path)
    corner = {"ground": {"c_lsb_f": 4 * FF, "residual_share": 0.1, "c_fixed_f": 70 * FF},
              "floating": {"c_lsb_f": 4 * FF, "residual_share": 0.1, "c_fixed_f": 70 * FF},
              "bit_bottom_f": 0.0, "pair": pair}
    bank = network.node_bank(corner, "u1")
    c_top = [4 * FF * 2 ** k + wire for k, wire in enumerate([2 * FF, 0, 0, 6 * FF])]
    c_bottom = [4 / 9 * FF * 2 ** k for k in range(4)]
    plate = [[0.0] * 4 for _ in range(4)]
    plate[0][1] = plate[1][0] = 3 * FF
    for code in (0, 1, 2, 6, 15):
        assert network.bank_capacitance(bank, code, False) == near(
            network.unit_capacitance(c_top, c_bottom, plate, code))
    # bit 0 open, bit 1 closed: the coupling to the tied plate adds to the bottom plate
    lone = c_top[0] * (c_bottom[0] + 3 * FF) / (c_top[0] + c_bottom[0] + 3 * FF)
    upper = sum(c_top[k] * c_bottom[k] / (c_top[k] + c_bottom[k]) for k in (2, 3))
    assert bank["code_f"][2] == near(lone + c_top[1] + upper)
    c12 = network.floating_bank(corner, {"a": "v1", "b": "v2"})
    assert c12["plate_ground_f"][1] == near((8 / 9 + 0.5 + 0.5) * FF)
    assert c12["plate_f"][2][3] == near(4 * FF)


# ==============================================================================
# Bad input
# ==============================================================================

def test_missing_file_fails(tmp_path):
    assert pair_loads.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("old, new", [
    (".ends bpf_pair", ""),
    ("Cw0 v1p vssa 1e-13", "Cw0 v1p vssa 1e-13x"),
    (".subckt bpf_pair", ".subckt bpf_other"),
    ("X6 v1p net_a3 cap_cmim", "X6 v1p net_zz cap_cmim"),
    ("Cw13 v1n vssa 1e-13", "Cw13 v1n vssa"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    source = tmp_path / "case.spice"
    source.write_text(text.replace(old, new))
    with pytest.raises(pair_loads.ExtractionError):
        loads_of(source)
    assert pair_loads.main([str(source), "--out", str(tmp_path / "out.toml")]) == 1


def test_side_without_wiring_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not (line.startswith("Cw") and " u2n " in line))
    source = tmp_path / "case.spice"
    source.write_text(text + "\n")
    with pytest.raises(pair_loads.ExtractionError, match="u2n"):
        loads_of(source)


def test_garbled_loads_file_fails(tmp_path):
    out = tmp_path / "pair_loads.toml"
    assert pair_loads.main([str(CASE), "--out", str(out)]) == 0
    text = out.read_text()
    for old, new in (("total_f            = 1.6600e-13", "total_f            = 2.6600e-13"),
                     ("[side.u2n]", "[side.u2x]"),
                     ('generator = "scripts/pair_loads.py"', ""),
                     ("bank_units         = 2", "bank_units         = 3"),
                     ("bank_plate_f       = [[0.0000e+00, 5.0000e-16", "bank_plate_f       = [[0.0000e+00, 6.0000e-16"),
                     ("bank_plate_f       = [[0.0000e+00, 5.0000e-16", "bank_plate_fx      = [[0.0000e+00, 5.0000e-16"),
                     ("float_plate_f      = [[0.0000e+00", "float_plate_f      = [[1.0000e-16"),
                     ("float_switch_bit_f = [0.0000e+00, 1.0000e-15", "float_switch_bit_f = [0.0000e+00, 2.0000e-15")):
        assert old in text
        bad = tmp_path / "bad.toml"
        bad.write_text(text.replace(old, new, 1))
        with pytest.raises((KeyError, ValueError)):
            network.read_pair_loads(bad)


# ==============================================================================
# Rounds of the loop
# ==============================================================================

def test_move_against_the_last_round(tmp_path):
    out = tmp_path / "pair_loads.toml"
    assert pair_loads.main([str(CASE), "--out", str(out), "--previous", str(out)]) == pair_loads.MOVED
    assert pair_loads.main([str(CASE), "--out", str(out), "--previous", str(out)]) == 0

    # 100 fF more on v1p to ground is 60 % of its 166 fF, and 66.7 % of the 150 fF
    # that is not on bank bit plates
    source = tmp_path / "case.spice"
    source.write_text(CASE.read_text().replace("Cw0 v1p vssa 1e-13", "Cw0 v1p vssa 2e-13"))
    rows = pair_loads.moves(loads_of(source), out)
    assert rows["v1p"]["extracted_f"] / rows["v1p"]["expected_f"] == near(266 / 166)
    assert rows["v1p"]["expected_fixed_f"] == near(150 * FF)
    assert pair_loads.moved_pct(loads_of(source), out) == near(100 / 150 * 100)
    other = tmp_path / "other.toml"
    assert pair_loads.main([str(source), "--out", str(other), "--previous", str(out)]) == pair_loads.MOVED
    assert pair_loads.main([str(source), "--out", str(other), "--previous", str(out), "--within", "70"]) == 0


# ==============================================================================
# Loads composed from the leaves
# ==============================================================================

LEAVES = ROOT / "tests" / "cases" / "pair_leaves"
DESIGN = LEAVES / "design.json"


def composed_file(tmp_path, design=DESIGN, leaves=LEAVES, drawn=LEAVES / "pair_drawn.spice"):
    out = tmp_path / "pair_loads.toml"
    status = pair_loads.main([str(CASE), "--out", str(out), "--leaves", str(leaves), "--drawn", str(drawn),
                              "--leaf-netlists", str(LEAVES / "netlist"), "--design", str(design)])
    return status, out


def design_with(**changes):
    design = json.loads(DESIGN.read_text())
    cell = design["transconductors"][0]
    cell.update(changes)
    return design


def test_leaf_alone():
    """Pins both ways, the tail as inner, the bank unit's bit plates left out."""
    gm = pair_loads.read_leaf(LEAVES / "bpf_gm.spice", "bpf_gm")
    assert gm["outp"] == {"vssa": near(5 * FF), "outn": near(1 * FF), "inn": near(3 * FF), "inner": near(0.5 * FF)}
    assert gm["inn"]["outp"] == near(3 * FF) and gm["inn"]["vssa"] == near(2 * FF)
    cap = pair_loads.read_leaf(LEAVES / "bpf_cap.spice", "bpf_cap")
    assert cap["a"] == {"vssa": near(4 * FF), "fixed": near(0.5 * FF), "t3": near(1 * FF)}
    capf = pair_loads.read_leaf(LEAVES / "bpf_capf.spice", "bpf_capf")
    assert capf["b"] == {"a": near(2 * FF), "vdda": near(1 * FF)}
    assert capf["a"] == {"b": near(2 * FF), "vdda": near(1 * FF)}


def test_remainder_of_the_case(tmp_path):
    """v1p: 138.5 fF to ground after 2 (gm input), 5 (bank unit), 1 (C12) and 1.5 fF (clamp)."""
    status, out = composed_file(tmp_path)
    assert status == 0
    pair = network.read_pair_loads(out)
    rest = pair["remainder"]
    assert rest["v1p"]["ground_f"] == near(118.5 * FF)
    assert rest["v1p"]["node_f"]["v2p"] == near(2 * FF)
    assert rest["v1n"]["node_f"]["u1p"] == near(7 * FF)
    # u1p: 300 fF less the unit's output, the loop, two bank units (one with its fixed plate off) and the clamp
    assert rest["u1p"]["ground_f"] == near((300 - 5.5 - 3 - 5 - 5.5 - 1.5) * FF)
    assert rest["u1p"]["other_side_f"] == near(2 * FF)


def test_composed_at_the_drawn_counts_are_the_extraction(tmp_path):
    status, out = composed_file(tmp_path)
    assert status == 0
    pair = network.read_pair_loads(out)
    composed = network.compose_pair(pair, json.loads(DESIGN.read_text()))
    for node in network.PAIR_NODES:
        assert composed["nodes"][node]["fixed_f"] == near(pair["nodes"][node]["fixed_f"])
        assert composed["nodes"][node]["bank_units"] == pair["nodes"][node]["bank_units"]
    for (a, b, value), (_, _, drawn) in zip(composed["coupling"], pair["coupling"]):
        assert value == near(drawn)
    for side in network.PAIR_SIDES:
        assert composed["composed_sides"][side]["total_f"] == near(pair["sides"][side]["total_f"])


def test_composed_loads_follow_the_units(tmp_path):
    """A second unit of gm_a1 and a bpf_cmfb of 2 units in place of 1.

    u1 gains (5.5 + 6) / 2 to ground, 2 x 1 between its sides and 3 to v1n from
    the unit, and 3 a side from the loop (6 at 2 units, midway between 3 and 9);
    v1 gains 2 to ground and 3 to u1p, and the v1-u1 coupling falls by 1.5 fF.
    """
    _, out = composed_file(tmp_path)
    pair = network.read_pair_loads(out)
    one = network.compose_pair(pair, design_with())
    two = network.compose_pair(pair, design_with(units=2))
    assert two["nodes"]["u1"]["fixed_f"] - one["nodes"]["u1"]["fixed_f"] == near(13.75 * FF)
    assert two["nodes"]["v1"]["fixed_f"] - one["nodes"]["v1"]["fixed_f"] == near(5 * FF)
    coupling = lambda composed: {(a, b): value for a, b, value in composed["coupling"]}[("v1", "u1")]
    assert coupling(two) - coupling(one) == near(-1.5 * FF)


def test_composed_loads_follow_the_sign(tmp_path):
    """Crossed outputs put the 3 fF from inn to outp between like sides."""
    _, out = composed_file(tmp_path)
    pair = network.read_pair_loads(out)
    plain = network.compose_pair(pair, design_with())
    crossed = network.compose_pair(pair, design_with(sign=-1))
    coupling = lambda composed: {(a, b): value for a, b, value in composed["coupling"]}[("v1", "u1")]
    assert coupling(crossed) - coupling(plain) == near(3 * FF)
    assert crossed["nodes"]["v1"]["fixed_f"] - plain["nodes"]["v1"]["fixed_f"] == near(-3 * FF)


def test_composed_loads_follow_the_banks(tmp_path):
    """Three bank units on u1 in place of two: one more fixed plate on u1 adds its 5 fF and its bit wiring."""
    _, out = composed_file(tmp_path)
    pair = network.read_pair_loads(out)
    design = json.loads(DESIGN.read_text())
    before = network.compose_pair(pair, design)
    design["grounded"][1]["units"] = 3
    after = network.compose_pair(pair, design)
    assert after["nodes"]["u1"]["bank_units"] == 3
    assert after["nodes"]["u1"]["fixed_f"] - before["nodes"]["u1"]["fixed_f"] == near(5 * FF)
    side = after["composed_sides"]["u1p"]
    assert side["total_f"] - before["composed_sides"]["u1p"]["total_f"] == near(5 * FF + sum(side["bank_bit_f"]))
    design["grounded"][1]["fixed_off"] = 2
    assert network.compose_pair(pair, design)["nodes"]["u1"]["fixed_f"] - after["nodes"]["u1"]["fixed_f"] == \
        near(0.5 * FF)


def test_loop_of_a_count_not_drawn():
    leaves = network._read_leaves({
        "bpf_cmfb_1": {"units": 1, "pin": {"outp": {"vssa": 2 * FF}, "vssa": {"outp": 2 * FF}}},
        "bpf_cmfb_3": {"units": 3, "pin": {"outp": {"vssa": 6 * FF}, "vssa": {"outp": 6 * FF}}}}, "case")
    assert network.leaf_for(leaves, "bpf_cmfb_2p5")["outp"]["vssa"] == near(5 * FF)
    assert network.leaf_for(leaves, "bpf_cmfb_4")["outp"]["vssa"] == near(8 * FF)
    assert network.leaf_for(leaves, "bpf_cmfb_0p5")["outp"]["vssa"] == near(1 * FF)
    with pytest.raises(KeyError):
        network.leaf_for(leaves, "bpf_gm")


def test_prediction_against_the_extraction(tmp_path):
    """The last round composed for the design drawn is what its extraction is held to."""
    _, out = composed_file(tmp_path)
    rows = pair_loads.moves(loads_of(CASE), out, DESIGN)
    assert max(row["move_pct"] for row in rows.values()) == pytest.approx(0, abs=1e-9)
    bigger = tmp_path / "bigger.json"
    bigger.write_text(json.dumps(design_with(units=2)))
    rows = pair_loads.moves(loads_of(CASE), out, bigger)
    # the extraction holds one unit, the design two: u1p expected 5.5 + 1 + 3 + 3 fF more
    assert rows["u1p"]["expected_f"] - rows["u1p"]["extracted_f"] == near(12.5 * FF)


def test_design_unlike_the_drawing_fails(tmp_path):
    other = tmp_path / "design.json"
    other.write_text(json.dumps(design_with(units=2)))
    status, out = composed_file(tmp_path, design=other)
    assert status == 1 and not out.exists()


@pytest.mark.parametrize("leaf, old, new", [
    ("bpf_gm.spice", "C3 inn outp 3f", "C3 inn outp 3q"),
    ("bpf_gm.spice", ".ends", ""),
    ("bpf_gm.spice", ".subckt bpf_gm_alone", ".subckt bpf_gmh_alone"),
    ("bpf_cap.spice", "X8 b3 t3 vssa vssa sg13_lv_nmos", "X8 b3 t3 vssa sg13_lv_nmos"),
    ("pair_drawn.spice", "xclamp_u2 u2p u2n cm_u2 en hold vdda vssa bpf_clamp", "xclamp_u2 u2p u2n cm_u2 en hold vdda bpf_clamp"),
    ("pair_drawn.spice", "cm_u1 nb vdda vssa bpf_gm", "cm_u1 nb vdda vssa bpf_gx"),
])
def test_garbled_leaf_input_fails(tmp_path, leaf, old, new):
    copy = tmp_path / "leaves"
    copy.mkdir()
    for path in LEAVES.glob("*.spice"):
        (copy / path.name).write_text(path.read_text())
    text = (copy / leaf).read_text()
    assert old in text
    (copy / leaf).write_text(text.replace(old, new))
    status, out = composed_file(tmp_path, leaves=copy, drawn=copy / "pair_drawn.spice")
    assert status == 1 and not out.exists()


def test_missing_leaf_fails(tmp_path):
    copy = tmp_path / "leaves"
    copy.mkdir()
    for path in LEAVES.glob("*.spice"):
        if path.name != "bpf_clamp.spice":
            (copy / path.name).write_text(path.read_text())
    status, out = composed_file(tmp_path, leaves=copy)
    assert status == 1 and not out.exists()


def test_garbled_composed_file_fails(tmp_path):
    _, out = composed_file(tmp_path)
    text = out.read_text()
    for old, new in (("[remainder.u2n.node_f]\n", "[remainder.u2n.node_fx]\n"),
                     ("[leaf.bpf_cmfb_1]\nunits = 1", "[leaf.bpf_cmfb_1]\nunits = -1"),
                     ("[leaf.bpf_clamp.pin.p]\nhold               = 5.000000e-16",
                      "[leaf.bpf_clamp.pin.p]\nholdx              = 5.000000e-16"),
                     ("[remainder.v1p]\nground_f", "[remainder.v1p]\nground_fx")):
        assert old in text
        bad = tmp_path / "bad.toml"
        bad.write_text(text.replace(old, new, 1))
        with pytest.raises((KeyError, ValueError)):
            network.read_pair_loads(bad)


def test_remainder_above_the_leaves_fails(tmp_path):
    """A design with far fewer instances than drawn cannot take a negative load."""
    _, out = composed_file(tmp_path)
    pair = network.read_pair_loads(out)
    pair["remainder"]["u2p"]["ground_f"] = -10 * FF
    design = json.loads(DESIGN.read_text())
    with pytest.raises(ValueError, match="u2p"):
        network.compose_pair(pair, design)


def case_corner():
    """Corner figures of a small case: one unit of 0.5 mS, 12 and 40 fF pins, bank units of 4 fF a LSB."""
    bank = {"c_lsb_f": 4 * FF, "residual_share": 0.1, "c_fixed_f": 70 * FF, "r_switch_lsb_ohm": 100.0}
    return {"c_clamp_f": 2 * FF, "wire_node_f": 10 * FF, "wire_pin_f": 1.5 * FF, "c_buf_f": 30 * FF,
            "c_in_f": 12 * FF, "c_out_f": 40 * FF, "c_couple_f": 2e-12, "g_buf_s": 1e-4, "lag_deg": 0.0,
            "g_unit_s": 0.5e-3, "g_out_side_s": 1e-6, "buffer_gain": 0.8, "bit_bottom_f": 0.0,
            "g_half_s": 0.25e-3, "g_out_half_side_s": 0.5e-6, "c_in_half_f": 6 * FF, "c_out_half_f": 20 * FF,
            "ground": bank, "floating": dict(bank, a_ground_f=0.0, b_ground_f=0.0, b_ground_step_f=0.0)}


def test_network_takes_the_loads_of_its_own_counts(tmp_path):
    """build_network composes the pair for the design it builds.

    A second gm_a1 unit adds its output pins (40 fF) and 13.75 fF of composed
    wiring to u1, its input pins (12 fF) and 5 fF to v1, and the v1-u1
    coupling, counted on both nodes, falls by 1.5 fF.
    """
    _, out = composed_file(tmp_path)
    corner = dict(case_corner(), pair=network.read_pair_loads(out))
    parasitic = {}
    for units in (1, 2):
        case = design_with(units=units)
        ground = case["grounded"] + [{"node": "v2", "units": 1, "fixed_off": 0}]
        design = {"cells": case["transconductors"], "ground": ground, "floating": case["floating"]}
        parasitic[units] = network.build_network(design, corner).parasitic()
    assert parasitic[2]["u1"] - parasitic[1]["u1"] == near((40 + 13.75 - 1.5) * FF)
    assert parasitic[2]["v1"] - parasitic[1]["v1"] == near((12 + 5 - 1.5) * FF)


def test_instances_per_side(tmp_path):
    """u1p: two bank units (5 and 5.5 fF), one transconductor output (5.5 + 1 + 3 fF)."""
    _, out = composed_file(tmp_path)
    with open(out, "rb") as handle:
        sides = tomllib.load(handle)["side"]
    u1p = sides["u1p"]["instances"]
    assert u1p["bpf_cap:a"]["instances"] == 2
    assert u1p["bpf_cap:a"]["wiring_f"] == near(10.5 * FF)
    assert u1p["bpf_gm:outp"] == {"instances": 1, "wiring_f": near(9.5 * FF)}
    assert sides["v1n"]["instances"]["bpf_gm:inn"]["wiring_f"] == near(5 * FF)
    assert "bpf_gm:outp" not in sides["v1p"]["instances"]


# ==============================================================================
# Drawn bank units outside the pair (resonator 3 and C23)
# ==============================================================================

def unit_row(units, bits, plate=0.0):
    matrix = [[0.0 if j == k else plate for k in range(4)] for j in range(4)]
    return {"bank_units": units, "bank_bit_f": bits, "bank_bottom_f": [b / 2 for b in bits], "bank_plate_f": matrix,
            "float_units": 0, "float_bit_f": [0.0] * 4, "float_bottom_f": [0.0] * 4,
            "float_plate_f": [[0.0] * 4 for _ in range(4)], "float_switch_bit_f": [0.0] * 4}


def test_drawn_unit_is_the_mean_over_units():
    """One unit of 1, 2, 3, 4 fF and three of 3, 2, 1, 0 fF: 2.5, 2, 1.5 and 1 fF a unit."""
    pair = {"sides": {"v1p": unit_row(1, [1 * FF, 2 * FF, 3 * FF, 4 * FF], 4 * FF),
                      "u1p": unit_row(3, [3 * FF, 2 * FF, 1 * FF, 0.0], 0.0)}}
    unit = network.drawn_unit(pair, "ground")
    assert unit["bank_bit_f"] == near([2.5 * FF, 2 * FF, 1.5 * FF, 1 * FF])
    assert unit["bank_bottom_f"] == near([1.25 * FF, 1 * FF, 0.75 * FF, 0.5 * FF])
    assert unit["bank_plate_f"][0][1] == near(1 * FF) and unit["bank_plate_f"][2][2] == 0
    assert network.drawn_unit(pair, "floating") is None
    assert network.drawn_unit({"nodes": {}}, "ground") is None


def test_unit_pins_from_the_leaves(tmp_path):
    """bpf_cap: a to vssa 4, to fixed 0.5, to t3 1 fF; bpf_capf: a-b 2 fF, each side 1 fF to vdda."""
    status, out = composed_file(tmp_path)
    assert status == 0
    pair = network.read_pair_loads(out)
    assert network.unit_pins(pair, "ground") == {"a_f": near(5.5 * FF), "a_fixed_f": near(0.5 * FF), "fixed_f": 0.0}
    assert network.unit_pins(pair, "floating") == {"a_f": near(1 * FF), "b_f": near(1 * FF), "ab_f": near(2 * FF)}
    assert network.unit_pins({"sides": {}}, "ground") is None


def test_bank_outside_the_pair_carries_the_drawn_wiring(tmp_path):
    _, out = composed_file(tmp_path)
    pair = network.read_pair_loads(out)
    bank = {"c_lsb_f": 4 * FF, "residual_share": 0.1, "c_fixed_f": 70 * FF}
    floating = dict(bank, a_ground_f=3 * FF, b_ground_f=30 * FF, b_ground_step_f=5 * FF)
    corner = {"ground": bank, "floating": floating, "bit_bottom_f": 0.0, "pair": pair}
    unit = network.drawn_unit(pair, "ground")
    wired = network.with_wiring(bank, unit["bank_bit_f"], unit["bank_bottom_f"], 0.0, unit["bank_plate_f"])
    v3 = network.node_bank(corner, "v3")
    assert v3["code_f"] == near([value + 5.5 * FF for value in wired["code_f"]])
    assert v3["c_fixed_f"] == near(69.5 * FF)
    # the bits take their wiring: the unit outside the pair outweighs the bare one at every code
    assert all(network.bank_capacitance(v3, code, False) > network.bank_capacitance(bank, code, False) + 5.5 * FF
               for code in range(16))
    c23 = network.floating_bank(corner, {"a": "v3", "b": "v2"})
    plates = network.drawn_unit(pair, "floating")
    wired_f = network.with_wiring(floating, plates["float_bit_f"], plates["float_bottom_f"], 0.0,
                                  plates["float_plate_f"], plates["float_switch_bit_f"])
    assert c23["code_f"] == near([value + 2 * FF for value in wired_f["code_f"]])
    assert c23["a_ground_f"] == near(4 * FF) and c23["b_ground_f"] == near(31 * FF)
    # without the leaves the unit is taken as it is
    bare = dict(corner, pair={key: value for key, value in pair.items() if key != "leaves"})
    assert network.node_bank(bare, "v3") is bank


# ==============================================================================
# Leaf wiring of the cells outside the pair
# ==============================================================================

def core_leaves():
    """gm: outp 4 fF to vssa and 1 fF to inn, outn 4 fF, inp 2 fF; clamp 3 fF a
    side; the loop 1 fF a side at 1 unit and 3 fF at 3."""
    def loop(value):
        return {"pin": {"outp": {"vssa": value}, "outn": {"vssa": value}, "vssa": {"outp": value, "outn": value}}}
    return network._read_leaves({
        "bpf_gm": {"pin": {"outp": {"vssa": 4 * FF, "inn": 1 * FF}, "outn": {"vssa": 4 * FF},
                           "inp": {"vssa": 2 * FF}, "inn": {"outp": 1 * FF},
                           "vssa": {"outp": 4 * FF, "outn": 4 * FF, "inp": 2 * FF}}},
        "bpf_clamp": {"pin": {"p": {"vssa": 3 * FF}, "n": {"vssa": 3 * FF}, "vssa": {"p": 3 * FF, "n": 3 * FF}}},
        "bpf_cmfb_1": dict(loop(1 * FF), units=1), "bpf_cmfb_3": dict(loop(3 * FF), units=3)}, "case")


def cell(name, start, end, sign=1, units=1):
    return {"name": name, "from": start, "to": end, "units": units, "sign": sign}


def test_core_wiring_between_opposite_sides():
    """gm_a3 straight puts 1 fF from u3p to v3n, so both nodes take 2 x 0.5 fF
    to ground and -0.5 fF between them. u3: 4 + 1 (loop of one unit) + 3
    (clamp) + 1; v3: 1 (inputs) + 3 (clamp) + 1, and no loop."""
    loads = network.core_loads(core_leaves(), [cell("gm_a3", "v3", "u3")])
    assert loads["fixed"]["u3"] == near(9 * FF)
    assert loads["fixed"]["v3"] == near(5 * FF)
    assert loads["fixed"]["v1"] == 0 and loads["gate_f"] == 0
    assert loads["coupling"] == [("v3", "u3", near(-0.5 * FF))]


def test_core_wiring_follows_the_sign():
    """Crossed, u3n meets v3n: a floating 0.5 fF and nothing to ground."""
    loads = network.core_loads(core_leaves(), [cell("gm_a3", "v3", "u3", sign=-1)])
    assert loads["fixed"]["u3"] == near(8 * FF)
    assert loads["fixed"]["v3"] == near(4 * FF)
    assert loads["coupling"] == [("v3", "u3", near(0.5 * FF))]


def test_core_wiring_of_the_input_cell_and_the_loop_count():
    """gm_in of 3 units: v1 takes 3 x 4.5 fF, the gates 3 x 1.5 fF; gm_t3 of 2
    units gives v3 a loop of 2 units (2 fF) and 2 x (4 + 4 + 2) / 2 fF; crossed
    onto itself, its outp and inn both land on v3n, so their 1 fF drops out."""
    loads = network.core_loads(core_leaves(), [cell("gm_in", "in", "v1", units=3),
                                               cell("gm_t3", "v3", "v3", sign=-1, units=2)])
    assert loads["fixed"]["v1"] == near(13.5 * FF)
    assert loads["gate_f"] == near(4.5 * FF)
    assert loads["fixed"]["v3"] == near((2 * 5 + 2 + 3) * FF)
    assert loads["fixed"]["u3"] == near(3 * FF)


def test_core_wiring_leaves_the_pair_cells_out():
    loads = network.core_loads(core_leaves(), [cell("gm_a1", "v1", "u1", units=4)])
    assert loads["fixed"]["v1"] == 0 and loads["fixed"]["u1"] == 0


def test_core_wiring_enters_the_network(tmp_path):
    """With the leaves, v3 carries gm_t3's wiring and the input divider its gates'."""
    _, out = composed_file(tmp_path)
    corner = case_corner()
    cells = [cell("gm_in", "in", "v1"), cell("gm_t3", "v3", "v3", sign=-1)]
    pair = network.read_pair_loads(out)
    wired = network.load_figures(dict(corner, pair=pair), cells, [])
    core = network.core_loads(pair["leaves"], cells)
    assert core["fixed"]["v3"] > 0 and core["gate_f"] > 0
    assert wired["extra"]["v3"] == near(2 * FF + 10 * FF + 30 * FF + core["fixed"]["v3"])
    assert wired["input_gain"] == near(2e-12 / (2e-12 + 12 * FF + core["gate_f"]))
    plain = network.load_figures(corner, cells, [])
    assert plain["extra"]["v3"] == near(42 * FF) and plain["input_gain"] == near(2e-12 / (2e-12 + 12 * FF))


def test_core_wiring_needs_every_pin_and_leaf():
    leaves = core_leaves()
    leaves["bpf_clamp"]["pin"]["bulk"] = {"p": 1 * FF}
    with pytest.raises(KeyError):
        network.core_loads(leaves, [cell("gm_a3", "v3", "u3")])
    leaves = core_leaves()
    del leaves["bpf_clamp"]
    with pytest.raises(KeyError):
        network.core_loads(leaves, [cell("gm_a3", "v3", "u3")])
