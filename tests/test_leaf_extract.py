# ==============================================================================
# test_leaf_extract.py : checks of the leaf extraction around Magic
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import leaf_extract   # noqa: E402

LEAF = ROOT / "tests" / "cases" / "pair_leaves" / "bpf_gm.spice"


def test_leaves_of_the_pair(tmp_path):
    for name in ("bpf_gm", "bpf_gmh", "bpf_cap", "bpf_capf", "bpf_clamp", "bpf_cmfb_9", "bpf_cmfb_11p5",
                 "bpf_pair", "cap_cmim_2QUV3W", "sg13_lv_nmos_23X8YG", "bpf_cmfb_x"):
        (tmp_path / f"{name}.mag").write_text("magic\n")
    assert leaf_extract.leaves_in(tmp_path) == ["bpf_cap", "bpf_capf", "bpf_clamp", "bpf_cmfb_11p5", "bpf_cmfb_9",
                                                "bpf_gm", "bpf_gmh"]


def test_script_extracts_as_the_pair_is(tmp_path):
    text = leaf_extract.tcl_text("bpf_gm", tmp_path)
    for line in ("load bpf_gm", "flatten bpf_gm_alone", "ext2spice cthresh 0", "extract no resistance",
                 "ext2spice -o bpf_gm.spice", f"addpath {tmp_path.resolve()}"):
        assert line in text.splitlines()


def test_no_cells_fails(tmp_path):
    with pytest.raises(leaf_extract.LeafError):
        leaf_extract.leaves_in(tmp_path / "none")
    (tmp_path / "bpf_pair.mag").write_text("magic\n")
    with pytest.raises(leaf_extract.LeafError):
        leaf_extract.leaves_in(tmp_path)
    assert leaf_extract.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1


def test_netlist_is_judged(tmp_path):
    good = LEAF.read_text()
    path = tmp_path / "bpf_gm.spice"
    path.write_text(good)
    leaf_extract.check_netlist(path, "bpf_gm")
    no_wiring = "\n".join("* " + line if line.startswith("C") else line for line in good.splitlines())
    for text in (good.replace(".ends", ""), good.replace(".subckt bpf_gm_alone", ".subckt other"), no_wiring):
        path.write_text(text)
        with pytest.raises(leaf_extract.LeafError):
            leaf_extract.check_netlist(path, "bpf_gm")
    with pytest.raises(leaf_extract.LeafError):
        leaf_extract.check_netlist(tmp_path / "none.spice", "bpf_gm")
