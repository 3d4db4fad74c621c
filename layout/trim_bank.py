"""trim_bank layout: the 4-bit binary MIM bank on LP/LN (cells/trim_bank.spice).

Floor plan (um; x across, y up), drawn from the kit's PCells one at a time:
- one column of 15 unit rows, pitch 6.45 um (a 4.65 um MIM, its 0.6 um bottom-plate
  margin each side, 0.6 um between plates). Row k carries a unit of bit SEQ[k]:
  3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, so every bit's units are spread about the middle
  row (bit 0), bit 3 on every other row;
- each row, left to right: the LP-side MIM, the four LP-plate buses PP0..PP3
  (Metal3, vertical), the unit switch (16u/0.13u, 8 fingers), the four LN-plate
  buses PN0..PN3, the LN-side MIM: mirror images about the switch's centre line,
  so each plate bus sees the same wiring on both sides;
- the MIMs' top plates (TopMetal1) of a side are one strap, LP on the left, LN on
  the right; each bottom plate (Metal5) reaches its bit's bus through a Metal5 tab
  and a Metal3-Metal5 via; the switch's drains go to PPn and its sources to PNn on
  Metal2 straps, its gates to the TRIMn bus (Metal4, vertical, over the switches);
- a substrate tie in every row's gap beside the switch, all on a Metal5 VSS spine
  down the centre line;
- below the column: the eight plate pull-downs (PPn and PNn to VSS, gate TRIMn) and
  the bias resistors (per bit: the VDD/2 divider XRTn/XRBn and the plate feeds
  XRPn/XRNn), folded rppd stripes about 18 um long.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

d = draw.Drawing("trim_bank")

A = 4.65            # unit MIM side (cells/trim_bank.spice: 4.65u x 4.65u)
P = 6.45            # row pitch
SEQ = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
NROW = len(SEQ)
XSW = 11.6          # switch's left edge (PCell origin)
SWW = 4.38          # switch PCell width (8 fingers of 0.13 um at 0.51 um pitch)
C = XSW + SWW / 2   # centre line


def mx(x):
    """mirror about the centre line"""
    return 2 * C - x


# plate buses 0.3 um wide at a 1.3 um pitch: a bus couples to its neighbour over the
# column's height, and that capacitance adds to the off plate's (the LSB's) own
PP_X = [6.0 + 1.3 * b for b in range(4)]            # left edges of PP0..PP3 (0.3 wide)
PN_X = [mx(x + 0.3) for x in PP_X]                  # left edges of PN0..PN3
TRIM_X = [XSW + 0.3, XSW + 1.1, XSW + 3.3, XSW + 4.1]   # left edges of TRIM0..3 (0.4 wide)
# each plate bus runs from the routing channel below to its bit's top row only
Y_TOP = [max(k for k, b in enumerate(SEQ) if b == bit) * P + 3.6 for bit in range(4)]
YB = -30.0                                          # bottom of the buses (pull-down area)
YT = NROW * P                                       # top of the column

unit_cap = d.pcell("cmim", w=f"{A}u", l=f"{A}u")
switch = d.pcell("nmos", w="16u", l="0.13u", ng=8)
tap = d.pcell("ptap1", w="1u", l="1u")

for k, bit in enumerate(SEQ):
    y0 = k * P
    # --- the two unit MIMs (top plate first in LVS: LP/LN on TopMetal1)
    d.place(unit_cap, 0.0, y0)
    d.place(unit_cap, mx(A), y0)
    # bottom-plate tabs (Metal5) to the bit's buses, via Metal3-Metal5
    yt = y0 + 1.9
    d.rect("Metal5", A, yt, PP_X[bit] + 0.3, yt + 0.8)
    d.via(PP_X[bit] + 0.15, yt + 0.4, "Metal3", "Metal5", 1, 2)
    d.rect("Metal5", mx(A), yt, PN_X[bit], yt + 0.8)
    d.via(PN_X[bit] + 0.15, yt + 0.4, "Metal3", "Metal5", 1, 2)
    # --- the unit switch: drains (odd strips) to PPn, sources (even strips) to PNn
    ys = y0 + 1.6
    sw = d.place(switch, XSW, ys)
    strips = d.terminals(sw)
    gates = d.terminals(sw, "GatPoly")
    for i, (x1, _, x2, _) in enumerate(strips):
        cx = (x1 + x2) / 2
        if i % 2:
            d.via(cx, ys + 1.75, "Metal1", "Metal2")
        else:
            d.via(cx, ys + 0.25, "Metal1", "Metal2")
    d.rect("Metal2", PP_X[bit], ys + 1.6, strips[-2][2] + 0.07, ys + 1.9)
    d.via(PP_X[bit] + 0.15, ys + 1.75, "Metal2", "Metal3", 1, 1)
    d.rect("Metal2", strips[0][0] - 0.07, ys + 0.1, PN_X[bit] + 0.3, ys + 0.4)
    d.via(PN_X[bit] + 0.15, ys + 0.25, "Metal2", "Metal3", 1, 1)
    # gates: a poly strap under the device, contacted up to the TRIMn bus (Metal4)
    d.rect("GatPoly", min(gates[0][0], TRIM_X[bit]), ys - 0.6,
           max(gates[-1][2], TRIM_X[bit] + 0.4), gates[0][1])
    d.via(TRIM_X[bit] + 0.2, ys - 0.39, "GatPoly", "Metal4")
    # substrate tie in the gap above the switch, on the VSS spine (Metal5)
    d.place(tap, C - 0.5, y0 + 4.75)
    d.via(C, y0 + 5.25, "Metal1", "Metal5")

# --- plate pull-downs, one row a bit below the column: XMPn (PPn to VSS, left) and
# XMNn (PNn to VSS, right, mirrored), 2^n fingers of 0.5 um; gate TRIMn
for n in range(4):
    y = -4.0 - 3.6 * n
    pd = d.pcell("nmos", w=f"{0.5 * 2 ** n:g}u", l="0.13u", ng=2 ** n)
    for side in (0, 1):
        x0 = 0.4 if side == 0 else mx(0.4 + 0.51 * 2 ** n + 0.3)
        bus = PP_X[n] if side == 0 else PN_X[n]
        inst = d.place(pd, x0, y)
        strips = d.terminals(inst)
        gates = d.terminals(inst, "GatPoly")
        # sources (even strips) down to an M1 strap to a tie; drains (odd) on M2 to the bus
        for i, (x1, _, x2, _) in enumerate(strips):
            if i % 2 == 0:
                d.rect("Metal1", x1, y - 0.75, x2, y)
            else:
                d.via((x1 + x2) / 2, y + 0.25, "Metal1", "Metal2")
        tx = x0 - 1.6 if side == 0 else x0 + 0.51 * 2 ** n + 0.9
        d.place(tap, tx, y - 1.25)
        d.rect("Metal1", min(tx, strips[0][0]), y - 0.95, max(tx + 1, strips[-1][2]), y - 0.6)
        xd = [((a + b) / 2) for i, (a, _, b, _) in enumerate(strips) if i % 2]
        d.rect("Metal2", min(xd + [bus]) - 0.15, y + 0.1, max(xd + [bus + 0.3]) + 0.15, y + 0.4)
        d.via(bus + 0.15, y + 0.25, "Metal2", "Metal3")
        # gate strap above, contacted to M2, then along to the TRIMn bus (M4)
        d.rect("GatPoly", gates[0][0], gates[0][3], max(gates[-1][2], gates[0][0] + 0.4), gates[0][3] + 0.4)
        gx = gates[0][0] + 0.2
        d.via(gx, gates[0][3] + 0.2, "GatPoly", "Metal2")
        d.rect("Metal2", min(gx, TRIM_X[n]) - 0.2, gates[0][3] + 0.05, max(gx, TRIM_X[n] + 0.4) + 0.2, gates[0][3] + 0.35)
        d.via(TRIM_X[n] + 0.2, gates[0][3] + 0.2, "Metal2", "Metal4")
        # the tie's M1 to the VSS spine: M2 across, Metal2-Metal5 at the centre line
        d.via(tx + 0.5, y - 0.75, "Metal1", "Metal2")
        d.rect("Metal2", min(tx + 0.3, C), y - 0.9, max(tx + 0.7, C), y - 0.6)
        d.via(C, y - 0.75, "Metal2", "Metal5")

# --- bias resistors below a routing channel: per bit the VDD/2 divider XRTn (VDD to
# VMn) and XRBn (VMn to VSS), 154 um each, and the plate feeds XRPn (VMn to PPn) and
# XRNn (VMn to PNn), 38.5 um x 2^n; folded into stripes of about 37 um, turned so
# that both contacts face the channel. Channel: one horizontal Metal2 line a net,
# reached from each contact by a Metal1 stub.
LINES = ["VDD", "VSS"] + [f"VM{n}" for n in range(4)] + [f"PP{n}" for n in range(4)] + [f"PN{n}" for n in range(4)]
Y_LINE = {net: -17.5 - 0.7 * i for i, net in enumerate(LINES)}
Y_RES = Y_LINE[LINES[-1]] - 1.2          # the resistors' contact row
BENDS = {38.5: 3, 77.0: 3, 154.0: 3}
resistors = []
for n in range(4):
    lf = 38.5 * 2 ** n
    resistors += [(154.0, "VDD", f"VM{n}"), (lf, f"VM{n}", f"PP{n}"),
                  (lf, f"VM{n}", f"PN{n}"), (154.0, f"VM{n}", "VSS")]
x = -6.0
reach = {net: [] for net in LINES}
for length, a, b in resistors:
    # 308 um: two 154 um halves in series (the kit's PCell draws broken contacts for
    # 308 um at 6 or 8 stripes), joined at their inner contacts
    parts = [154.0, 154.0] if length == 308.0 else [length]
    pads = []
    for part in parts:
        cell = d.rppd(0.5, part, BENDS[part])
        inst = d.place(cell, x, Y_RES, rot=180)
        x1, _, x2, _ = d.bbox(inst)
        pads += d.terminals(inst)
        x += (x2 - x1) + 1.0
    x -= 1.0
    if len(parts) == 2:
        d.rect("Metal1", pads[1][0], pads[1][1], pads[2][2], pads[2][3])
        pads = [pads[0], pads[3]]
    for (px1, py1, px2, py2), net in zip(pads, (a, b)):
        cx = (px1 + px2) / 2
        d.rect("Metal1", px1, py1, px2, Y_LINE[net] + 0.2)
        d.via(cx, Y_LINE[net], "Metal1", "Metal2")
        reach[net].append(cx)
    x += 1.0
for b in range(4):
    reach[f"PP{b}"].append(PP_X[b] + 0.15)
    reach[f"PN{b}"].append(PN_X[b] + 0.15)
    d.via(PP_X[b] + 0.15, Y_LINE[f"PP{b}"], "Metal2", "Metal3")
    d.via(PN_X[b] + 0.15, Y_LINE[f"PN{b}"], "Metal2", "Metal3")
reach["VSS"].append(C)
d.via(C, Y_LINE["VSS"], "Metal2", "Metal5")
for net, xs in reach.items():
    d.rect("Metal2", min(xs) - 0.25, Y_LINE[net] - 0.15, max(xs) + 0.25, Y_LINE[net] + 0.15)
YB = Y_LINE[LINES[-1]] - 0.3

# --- buses
for b in range(4):
    d.rect("Metal3", PP_X[b], Y_LINE[f"PP{b}"] - 0.2, PP_X[b] + 0.3, Y_TOP[b])
    d.rect("Metal3", PN_X[b], Y_LINE[f"PN{b}"] - 0.2, PN_X[b] + 0.3, Y_TOP[b])
    d.rect("Metal4", TRIM_X[b], YB, TRIM_X[b] + 0.4, YT)
    d.port("Metal4", f"TRIM{b}", TRIM_X[b], YB, TRIM_X[b] + 0.4, YB + 1.0)
d.rect("Metal5", C - 0.35, Y_LINE["VSS"] - 0.35, C + 0.35, YT)
d.port("Metal5", "VSS", C - 0.35, YT - 1.0, C + 0.35, YT)
xv = min(reach["VDD"]) - 0.25
d.port("Metal2", "VDD", xv, Y_LINE["VDD"] - 0.15, xv + 1.0, Y_LINE["VDD"] + 0.15)
# top plates: one TopMetal1 strap a side over the column
d.rect("TopMetal1", -0.02, 0, A + 0.02, YT - P + A)
d.rect("TopMetal1", mx(A + 0.02), 0, mx(-0.02), YT - P + A)
d.port("TopMetal1", "LP", -0.02, YT - P + A - 2.0, A + 0.02, YT - P + A)
d.port("TopMetal1", "LN", mx(A + 0.02), YT - P + A - 2.0, mx(-0.02), YT - P + A)

d.write(globals().get("out", "build/gds/trim_bank.gds"))
