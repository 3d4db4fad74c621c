"""atten_loop post script: the stand-in XNCD of benches/atten_loop.sp is the cell's XNC.

The attenuator's loop bench opens the replica loop between the block's ports LC and
LCI and hangs a copy of XNC (XNCD) on LC in place of the gate that the opening takes
off it. The copy must be the device of the run: the NMOS of atten whose gate is the
port LCI, in the run's own cells (cells.spice in $SIGNOFF_DIR: the schematic, or the
extracted and finger-merged block, whose devices are renumbered but keep their nets).
Width, length and finger count must agree (width within 1%, for the extraction's
rounding); one device on LCI, or the run fails. Prints nothing on success: the
figures are the deck's.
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
    """(w, l, ng) of every NMOS of the cell whose gate is the port."""
    found, inside, ports = [], False, []
    for line in cells_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            ports = [w.lower() for w in words[2:]] if inside else ports
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and len(words) > 5 and words[0][0] in "Xx" and words[5] == "sg13_lv_nmos":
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
    dev = cell_device_on(cells, "atten", "LCI")
    if len(dev) != 1:
        raise SystemExit(f"atten_loop_post: {len(dev)} NMOS on atten's LCI in the run's cells, expected 1")
    stand = [l.split() for l in deck.splitlines() if l.split()[:1] == ["XNCD"]]
    if len(stand) != 1:
        raise SystemExit("atten_loop_post: no single XNCD line in the run's deck")
    w, l, ng = dev[0]
    ws, ls, ngs = sizes(stand[0][6:])
    if abs(w - ws) > 0.01 * w or abs(l - ls) > 1e-9 or ng != ngs:
        raise SystemExit(f"atten_loop_post: XNCD (w={ws:.3g} l={ls:.3g} ng={ngs}) is not the cell's "
                         f"XNC (w={w:.3g} l={l:.3g} ng={ng})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
