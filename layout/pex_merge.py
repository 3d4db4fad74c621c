#!/usr/bin/env python3
"""Merge a drawn block's extracted MOS fingers into one device each, for simulation.

Magic extracts every finger of a multi-finger MOS as a device of its own (a 120-finger
pair becomes 120 instances), which multiplies a whole-macro transient's run time by
about five. Fingers in parallel, with the same model, length, gate and bulk and the
same two channel nets, are one transistor: this writes them as one instance with
w = the sum of the fingers' widths, ng = the number of fingers, and the junction
areas and perimeters of each channel net summed on its own side. Every other line
(resistors, MIMs, the extracted wiring capacitances) is copied unchanged. signoff
then checks the merged netlist against the schematic and against Magic's
capacitance (the configuration's `extracted` key).

    pex_merge.py build/extracted/BLOCK.spice build/pex/BLOCK.spice
A file that is missing, has no .subckt, or a MOS line it can't read, fails (exit 2).
"""
import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class PexError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise PexError(f"pex_merge: can't read the value {text!r}")
    return float(m.group(1)) * SIZE[m.group(2)]


def merge(lines):
    out, groups, order = [], {}, []
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise PexError("pex_merge: no .subckt in the extracted netlist")
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            d, g, s, b, model = words[1:6]
            params = dict(w.split("=", 1) for w in words[6:])
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in params:
                    raise PexError(f"pex_merge: MOS line without {key}: {line.strip()}")
            lo, hi = sorted((d, s))
            key = (model, params["l"], g, b, lo, hi)
            if key not in groups:
                groups[key] = {"w": 0.0, "ng": 0, "a": {lo: 0.0, hi: 0.0},
                               "p": {lo: 0.0, hi: 0.0}, "name": words[0]}
                order.append(key)
                out.append(key)
            grp = groups[key]
            ng = int(params.get("ng", "1"))
            grp["w"] += value(params["w"])
            grp["ng"] += ng
            grp["a"][d] += value(params["ad"])
            grp["a"][s] += value(params["as"])
            grp["p"][d] += value(params["pd"])
            grp["p"][s] += value(params["ps"])
        else:
            out.append(line.rstrip("\n"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, l, g, b, lo, hi = item
            grp = groups[item]
            text.append(f"{grp['name']} {lo} {g} {hi} {b} {model} w={grp['w'] * 1e6:.4f}u l={l} "
                        f"ng={grp['ng']} ad={grp['a'][lo] * 1e12:.5f}p pd={grp['p'][lo] * 1e6:.4f}u "
                        f"as={grp['a'][hi] * 1e12:.5f}p ps={grp['p'][hi] * 1e6:.4f}u")
        else:
            text.append(item)
    return text, len(order)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    src, dst = argv
    try:
        if not os.path.isfile(src):
            raise PexError(f"pex_merge: no extracted netlist at {src}")
        with open(src) as fh:
            lines = fh.readlines()
        text, n = merge(lines)
    except PexError as e:
        print(e, file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    with open(dst, "w") as fh:
        fh.write(f"* merged by layout/pex_merge.py from {src}: parallel MOS fingers as one device\n")
        fh.write("\n".join(text) + "\n")
    print(f"pex_merge: {dst}: {n} MOS from the extracted fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
