#!/usr/bin/env python3
# ==============================================================================
# pex_merge.py : merge parallel devices of an extracted netlist
# ==============================================================================
"""Merge the parallel fingers and MIM units of a Magic extraction.

Magic writes every transistor finger and every MIM unit as a device of its own,
so the drawn pair holds some 6,000 transistors where its schematic has 900
multi-finger ones, and ngspice spends minutes parsing it and finding its
operating point. Transistors of one model, width, length and finger count on
the same four nets become one instance with m copies, each with the mean of
their junction areas; MIM units of one size between the same two nets become
one instance with m units; capacitors between the same two nets are summed.

The copies are written with m and not as one device of more fingers, because
the kit's PSP model gives a device of ng fingers less gate fringe capacitance
than ng separate devices (0.58 fF against 0.73 fF for three 0.2 um fingers at
tt). With m, the kit's mismatch model scales each draw by 1/sqrt(m), as the
average of m separate draws would be.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MIM_MODELS = ("cap_cmim",)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text, line_no):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {line_no}: '{text}' is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(words, line_no):
    result = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {line_no}: '{word}' is not a parameter")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    return result


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def merge(text):
    """Return the merged netlist and a count of what it holds before and after."""
    out = []
    mos, mim, caps = {}, {}, {}
    counts = {"mos_in": 0, "mim_in": 0, "cap_in": 0}
    inside = False
    seen_subckt = False

    def flush():
        for index, (key, item) in enumerate(mos.items()):
            model, gate, bulk, length, width, fingers, drain, source = key
            copies = item["m"]
            out.append(
                f"XM{index} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g} "
                f"ng={fingers} m={copies} ad={item['ad'] / copies:.6g} as={item['as'] / copies:.6g} "
                f"pd={item['pd'] / copies:.6g} ps={item['ps'] / copies:.6g}{item['rest']}")
        for index, (key, units) in enumerate(mim.items()):
            model, top, bottom, width, length = key
            out.append(f"XC{index} {top} {bottom} {model} w={width:.6g} l={length:.6g} m={units}")
        for index, (key, total) in enumerate(caps.items()):
            out.append(f"CW{index} {key[0]} {key[1]} {total:.6g}")
        counts.update(mos_out=len(mos), mim_out=len(mim), cap_out=len(caps))
        mos.clear()
        mim.clear()
        caps.clear()

    for line_no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            out.append(raw)
            continue
        words = line.split()
        head = words[0].lower()

        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {line_no}: .subckt inside .subckt")
            inside = seen_subckt = True
            out.append(raw)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {line_no}: .ends without .subckt")
            flush()
            inside = False
            out.append(raw)
            continue
        if not inside:
            raise NetlistError(f"line {line_no}: device outside a subcircuit")
        if head.startswith("+"):
            raise NetlistError(f"line {line_no}: continuation lines are not read")

        if head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"line {line_no}: capacitor needs two nets and a value")
            a, b = sorted(words[1:3])
            caps[(a, b)] = caps.get((a, b), 0.0) + value(words[3], line_no)
            counts["cap_in"] += 1
            continue

        if head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            param = parameters(words[6:], line_no)
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in param:
                    raise NetlistError(f"line {line_no}: transistor lacks {key}")
            fingers = int(value(param.get("ng", "1"), line_no))
            width = value(param["w"], line_no)
            length = value(param["l"], line_no)
            area = {k: value(param[k], line_no) for k in ("ad", "as", "pd", "ps")}
            if source < drain:
                drain, source = source, drain
                area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
            if "m" in param:
                raise NetlistError(f"line {line_no}: transistor already has m")
            rest = "".join(f" {k}={v}" for k, v in param.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
            key = (model, gate, bulk, length, width, fingers, drain, source)
            item = mos.setdefault(key, {"m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "rest": rest})
            if item["rest"] != rest:
                raise NetlistError(f"line {line_no}: parallel devices differ in {rest.strip() or 'their parameters'}")
            item["m"] += 1
            for k in area:
                item[k] += area[k]
            counts["mos_in"] += 1
            continue

        if head.startswith("x") and len(words) >= 4 and words[3] in MIM_MODELS:
            top, bottom, model = words[1:4]
            param = parameters(words[4:], line_no)
            if "w" not in param or "l" not in param:
                raise NetlistError(f"line {line_no}: MIM lacks w or l")
            units = int(value(param.get("m", "1"), line_no))
            key = (model, top, bottom, value(param["w"], line_no), value(param["l"], line_no))
            mim[key] = mim.get(key, 0) + units
            counts["mim_in"] += 1
            continue

        # A resistor is kept as written: Magic ties the substrate of a cell with
        # no substrate port to ground through one.
        if head.startswith("r"):
            if len(words) != 4:
                raise NetlistError(f"line {line_no}: resistor needs two nets and a value")
            value(words[3], line_no)
            out.append(raw)
            continue

        raise NetlistError(f"line {line_no}: device '{words[0]}' is not read")

    if inside:
        raise NetlistError("no .ends at the end of the file")
    if not seen_subckt:
        raise NetlistError("no .subckt in the file")
    return "\n".join(out) + "\n", counts


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        text = args.extracted.read_text()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print(f"pex_merge: {args.extracted}: {error}", file=sys.stderr)
        return 1

    header = (f"* Generated by scripts/pex_merge.py from {args.extracted}. Do not edit.\n"
              f"* {counts['mos_in']} transistor fingers into {counts['mos_out']} devices, "
              f"{counts['mim_in']} MIM units into {counts['mim_out']}, "
              f"{counts['cap_in']} capacitors into {counts['cap_out']}\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + merged)
    print(header.rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
