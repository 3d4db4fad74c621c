#!/usr/bin/env python3
"""ORCA-KEYER's own measurement of two of the kit's rules on a drawn block's GDS.

The specification asks for a script of the project's own, beside the kit's DRC deck
(whose latch-up rules are off by default), measuring:

- LU.b: every part of an N+ area outside an N-well lies within 20 um of a substrate
  tie. N+ area: Activ not covered by pSD and outside NWell. Substrate tie: Activ under
  pSD, outside NWell, not under a gate. Every point of N+ farther than 20 um from all
  ties is a break; the tie shapes are grown by a 64-sided polygon inscribed in a 20 um
  circle, so a point that lies within 20 um by less than 0.12% of that may still be
  reported (the measurement errs towards a break, never towards a pass).
- wide-metal spacing: the space beside a line wider than W, over a parallel run
  longer than R, is at least S:
      Metal1          W 0.30 um  R 1 um   S 0.22 um
      Metal2..Metal5  W 0.39 um  R 1 um   S 0.24 um
      Metal1..Metal5  W 10 um    R 10 um  S 0.60 um
      TopMetal2       W 5 um     R 50 um  S 5.0 um
  "Wider than W": the part of the metal that survives an opening (shrink by W/2,
  grow by W/2). Every space under S of the layer (between two lines, or a notch of
  one), with projection metrics over a parallel run longer than R, is a break where
  one of its two edges lies on the boundary of such a wide part.

Use:
    rules.py GDS [GDS ...]          a line of figures for each file, exit 1 on a break
    rules.py --bench BLOCK [...]    the sign-off bench: reads build/gds/BLOCK.gds and
                                    prints BLOCK_lub = N, BLOCK_wide_space = N and
                                    BLOCK_breaks = N (their sum, the row's figure)
A file that is missing or unreadable, or has no top cell, fails (exit 2).
"""
import math
import os
import sys

import klayout.db as db

DBU = 0.001  # um per database unit in every ORCA-KEYER GDS

# GDS layer numbers (datatype 0) of IHP SG13G2
ACTIV, GATPOLY, PSD, NWELL = 1, 5, 14, 31
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
         "TopMetal2": 134}

LU_B_UM = 20.0

# (rule, layer, wider than W um, parallel run over R um, space at least S um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(1, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


def d(v_um):
    return int(round(v_um / DBU))


def load(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"rules: no GDS at {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise ValueError(f"rules: {path} is not a readable GDS: {e}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"rules: {path} has {len(tops)} top cells, expected one")
    if abs(ly.dbu - DBU) > 1e-12:
        raise ValueError(f"rules: {path} has a database unit of {ly.dbu} um, expected {DBU}")
    return ly, tops[0]


def region(ly, top, layer):
    li = ly.find_layer(layer, 0)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def circle(radius_um, sides=64):
    """A polygon inscribed in a circle of the radius (its vertices on the circle)."""
    pts = [db.Point(d(radius_um * math.cos(2 * math.pi * k / sides)),
                    d(radius_um * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(pts)


def lu_b(ly, top):
    """Parts of N+ outside NWell farther than 20 um from every substrate tie."""
    activ, psd = region(ly, top, ACTIV), region(ly, top, PSD)
    nwell, poly = region(ly, top, NWELL), region(ly, top, GATPOLY)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell - poly
    reach = db.Region()
    for p in ties.each():
        reach.insert(p.minkowski_sum(circle(LU_B_UM), True))
    return (nplus - reach.merged()).merged()


def wide_space(ly, top):
    """Edge pairs that break a wide-metal spacing rule, by rule."""
    breaks = {}
    for rule, layer, w, run, s in WIDE_RULES:
        m = region(ly, top, METAL[layer])
        if m.is_empty():
            continue
        wide = m.sized(-d(w / 2)).sized(d(w / 2))
        if wide.is_empty():
            continue
        # every space (between lines, or a notch of one) under S over a run over R,
        # kept where one of its two edges lies on the wide part's boundary
        pairs = m.space_check(d(s), False, db.Region.Projection, None, d(run) + 1, None)
        near_wide = wide.sized(2)
        kept = db.EdgePairs()
        for ep in pairs.each():
            for e in (ep.first, ep.second):
                mid = db.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
                if near_wide.interacting(db.Region(db.Box(mid, mid).enlarged(1, 1))).count():
                    kept.insert(ep)
                    break
        if kept.count():
            breaks[rule] = kept
    return breaks


def measure(path):
    ly, top = load(path)
    lub = lu_b(ly, top)
    wide = wide_space(ly, top)
    return top.name, lub, wide


def main(argv):
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 2
    if argv[0] == "--bench":
        blocks = argv[1:]
        if not blocks:
            print("rules: --bench needs at least one block name", file=sys.stderr)
            return 2
        paths = [os.path.join("build", "gds", f"{b}.gds") for b in blocks]
    else:
        blocks, paths = None, argv
    status = 0
    for i, path in enumerate(paths):
        try:
            name, lub, wide = measure(path)
        except (FileNotFoundError, ValueError) as e:
            print(e, file=sys.stderr)
            return 2
        key = blocks[i] if blocks else name
        nwide = sum(p.count() for p in wide.values())
        area = lub.area() * DBU * DBU
        print(f"{key}_lub = {lub.count()}")
        print(f"{key}_lub_area_um2 = {area:.3f}")
        print(f"{key}_wide_space = {nwide}")
        print(f"{key}_breaks = {lub.count() + nwide}")
        for rule, pairs in sorted(wide.items()):
            for ep in list(pairs.each())[:5]:
                b = ep.bbox()
                print(f"# {key}: {rule} at ({b.left * DBU:.3f}, {b.bottom * DBU:.3f}) "
                      f"space {ep.distance() * DBU:.3f} um")
        for p in list(lub.each())[:5]:
            b = p.bbox()
            print(f"# {key}: LU.b: N+ farther than {LU_B_UM:g} um from a tie at "
                  f"({b.left * DBU:.3f}, {b.bottom * DBU:.3f})-({b.right * DBU:.3f}, {b.top * DBU:.3f})")
        if lub.count() or nwide:
            status = 1
    # the sign-off bench judges the printed counts; it fails only when a file can't be read
    return 0 if blocks else status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
