# ==============================================================================
# test_pex_merge.py : tests of the extracted-netlist merge
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import pex_merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pex_fingers.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def device_lines(text):
    return [line for line in text.splitlines() if line and line[0] in "XC"]


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=", 1) for word in words if "=" in word)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_parallel_fingers_become_copies():
    merged, counts = pex_merge.merge(CASE.read_text())
    assert counts["mos_in"] == 4 and counts["mos_out"] == 2
    mos = [fields(line) for line in device_lines(merged) if "sg13_lv_nmos" in line]
    three = [param for nets, param in mos if nets[2] == "g"]
    assert len(three) == 1
    param = three[0]
    assert param["m"] == "3" and param["ng"] == "1"
    assert float(param["w"]) == pytest.approx(0.2e-6)


def test_flipped_finger_keeps_its_drain_area():
    merged, _ = pex_merge.merge(CASE.read_text())
    nets, param = next(fields(line) for line in device_lines(merged) if " g " in line)
    # Written drain first is d; X2 was drawn with d on its source side, so its
    # 0.104p goes to the d side with X0's.
    drain_area = float(param["ad"]) if nets[1] == "d" else float(param["as"])
    source_area = float(param["as"]) if nets[1] == "d" else float(param["ad"])
    assert drain_area == pytest.approx((0.104e-12 + 59e-15 + 0.104e-12) / 3)
    assert source_area == pytest.approx(59e-15)


def test_mim_units_and_capacitors_add():
    merged, counts = pex_merge.merge(CASE.read_text())
    mim = {tuple(fields(line)[0][1:3]): fields(line)[1]["m"] for line in device_lines(merged) if "cap_cmim" in line}
    assert mim == {("top", "bot"): "2", ("top", "vssa"): "1"}
    caps = [line.split() for line in device_lines(merged) if line.startswith("C")]
    assert counts["cap_in"] == 2 and len(caps) == 1
    assert float(caps[0][3]) == pytest.approx(4.0e-15)


def test_substrate_resistors_stay_as_written():
    text = ".subckt a x y\nC0 x sub 1f\nC1 x sub 2f\nRfloat0 sub 0 1e15\nRsubstrate sub 0 1m\n.ends a\n"
    merged, counts = pex_merge.merge(text)
    assert "Rfloat0 sub 0 1e15" in merged and "Rsubstrate sub 0 1m" in merged
    assert counts["cap_in"] == 2 and counts["cap_out"] == 1


def test_other_gate_stays_apart():
    merged, _ = pex_merge.merge(CASE.read_text())
    other = [line for line in device_lines(merged) if " g2 " in line]
    assert len(other) == 1 and " m=1 " in other[0]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nX0 x y cap_cmim l=1u w=1u\n", "no .ends"),
    ("X0 x y cap_cmim l=1u w=1u\n", "outside"),
    (".subckt a x y\nL0 x y 1n\n.ends a\n", "not read"),
    (".subckt a x y\nR0 x y\n.ends a\n", "resistor needs two nets"),
    (".subckt a x y\nR0 x y 1q5\n.ends a\n", "not a number"),
    (".subckt a x y\nC0 x y 1.5q\n.ends a\n", "not a number"),
    (".subckt a x y\nX0 x y x y sg13_lv_nmos w=1u l=0.13u\n.ends a\n", "lacks ad"),
    ("* nothing\n", "no .subckt"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(pex_merge.NetlistError, match=message):
        pex_merge.merge(text)


def test_missing_file_fails(tmp_path):
    assert pex_merge.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# ------------------------------------------------------------------------------
# Same circuit in ngspice
# ------------------------------------------------------------------------------

def test_merged_fingers_simulate_alike(tmp_path):
    assert shutil.which("ngspice") and PDK.is_dir(), "ngspice and the kit are needed"
    fingers = "\n".join(line for line in CASE.read_text().splitlines() if "sg13_lv_nmos" in line and " g2 " not in line)
    merged, _ = pex_merge.merge(CASE.read_text())
    copies = next(line for line in merged.splitlines() if "sg13_lv_nmos" in line and " g " in line)

    def deck(devices, name):
        return (f"* {name}\n"
                f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                "vd d 0 0.6\nvs s 0 0\nvg g 0 dc 0.6 ac 1\n"
                f"{devices}\n"
                ".control\nac lin 1 100e6 100e6\n"
                "let cgate = imag(i(vg))\nlet gm = real(i(vd))\n"
                "echo \"cgate = $&cgate\"\necho \"gm = $&gm\"\n"
                "op\necho \"id = $&i(vd)\"\n.endc\n.end\n")

    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    figures = []
    for name, devices in (("fingers", fingers), ("copies", copies)):
        (tmp_path / f"{name}.sp").write_text(deck(devices, name))
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        found = dict(re.findall(r"^(cgate|gm|id) = (\S+)$", run.stdout, re.MULTILINE))
        assert set(found) == {"cgate", "gm", "id"}, run.stdout + run.stderr
        figures.append({key: float(text) for key, text in found.items()})
    for key in ("cgate", "gm", "id"):
        assert figures[1][key] == pytest.approx(figures[0][key], rel=1e-4), key
