"""loop post script: the stand-in XMAD of benches/loop.sp is the cell's OTA input XMA.

The loop bench opens the replica loop between the block's ports X and XI and hangs a
copy of XMA (XMAD) on X in place of the gate that the opening takes off it. The copy
must be the device of the run: the PMOS of ctl_driver whose gate is the port XI, in
the run's own cells (cells.spice in $SIGNOFF_DIR: the schematic, or the extracted and
finger-merged block, whose devices are renumbered but keep their nets). Width, length
and finger count must agree (width within 1%, for the extraction's rounding); one
device on XI, or the run fails. Prints nothing on success: the figures are the deck's.
"""
import os
import re
import sys

SIZE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"can't read the value {text!r}")
    return float(m.group(1)) * SIZE[m.group(2)]


def sizes(words):
    p = dict(w.split("=", 1) for w in words if "=" in w)
    return value(p["w"]), value(p["l"]), int(p.get("ng", "1"))


def cell_device_on(cells_text, cell, port):
    """(w, l, ng) of every PMOS of the cell whose gate is the port."""
    found, inside, ports = [], False, []
    for line in cells_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            ports = [w.lower() for w in words[2:]]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and len(words) > 5 and words[0][0] in "Xx" and words[5] == "sg13_lv_pmos":
            if port.lower() not in ports:
                raise ValueError(f"{cell} has no port {port}")
            if words[2].lower() == port.lower():
                found.append(sizes(words[6:]))
    return found


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(run, "cells.spice")) as fh:
        cells = fh.read()
    with open(os.path.join(run, "run.sp")) as fh:
        deck = fh.read()
    dev = cell_device_on(cells, "ctl_driver", "XI")
    if len(dev) != 1:
        raise SystemExit(f"loop_post: {len(dev)} PMOS on ctl_driver's XI in the run's cells, expected 1")
    stand = [l.split() for l in deck.splitlines() if l.split()[:1] == ["XMAD"]]
    if len(stand) != 1:
        raise SystemExit("loop_post: no single XMAD line in the run's deck")
    w, l, ng = dev[0]
    ws, ls, ngs = sizes(stand[0][6:])
    if abs(w - ws) > 0.01 * w or abs(l - ls) > 1e-9 or ng != ngs:
        raise SystemExit(f"loop_post: XMAD (w={ws:.3g} l={ls:.3g} ng={ngs}) is not the cell's "
                         f"XMA (w={w:.3g} l={l:.3g} ng={ng})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
