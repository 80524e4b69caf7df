#!/usr/bin/env python3
# ==============================================================================
# leaf_extract.py : wiring of each drawn leaf cell, extracted alone
# ==============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

LEAF_PATTERN = re.compile(r"bpf_(gm|gmh|cap|capf|clamp|cmfb_\d+(p5)?)")
MAGICRC      = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Same options as the pair's own extraction (signoff extract), so that a leaf's
# figures and the pair's can be set against each other.
SCRIPT = """crashbackups stop
drc off
addpath {mag}
load {leaf}
select top cell
expand
flatten {leaf}_alone
load {leaf}_alone
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {leaf}.spice
quit -noprompt
"""


class LeafError(RuntimeError):
    pass


def leaves_in(mag_dir):
    mag_dir = pathlib.Path(mag_dir)
    if not mag_dir.is_dir():
        raise LeafError(f"{mag_dir}: no folder of drawn cells (run `make layout`)")
    names = sorted(path.stem for path in mag_dir.glob("bpf_*.mag") if LEAF_PATTERN.fullmatch(path.stem))
    if not names:
        raise LeafError(f"{mag_dir}: no drawn leaf cell")
    return names


def tcl_text(leaf, mag_dir):
    return SCRIPT.format(leaf=leaf, mag=pathlib.Path(mag_dir).resolve())


def check_netlist(path, leaf):
    """The extraction must hold the leaf's subcircuit and its wiring capacitors."""
    if not path.is_file():
        raise LeafError(f"{leaf}: Magic wrote no {path.name}")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.subckt {leaf}_alone\b", text, re.M):
        raise LeafError(f"{path}: no .subckt {leaf}_alone")
    if not re.search(r"^\.ends", text, re.M):
        raise LeafError(f"{path}: no .ends, the file is cut off")
    if not re.search(r"^C\S* ", text, re.M):
        raise LeafError(f"{path}: no wiring capacitance")


def extract(leaf, mag_dir, out_dir, magic="magic"):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / f"{leaf}.tcl"
    script.write_text(tcl_text(leaf, mag_dir))
    netlist = out_dir / f"{leaf}.spice"
    netlist.unlink(missing_ok=True)
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    with open(out_dir / f"{leaf}.log", "w") as log:
        subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                       cwd=out_dir, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       timeout=300, check=False)
    check_netlist(netlist, leaf)
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract each drawn leaf of the pair alone with Magic.")
    parser.add_argument("mag_dir", nargs="?", default="build/layout/mag")
    parser.add_argument("--out", default="build/leaves")
    parser.add_argument("--magic", default="magic")
    args = parser.parse_args(argv)
    try:
        for leaf in leaves_in(args.mag_dir):
            print(f"extracted {extract(leaf, args.mag_dir, args.out, args.magic)}")
    except (LeafError, OSError, subprocess.SubprocessError) as error:
        print(f"leaf_extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
