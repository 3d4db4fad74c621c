"""atten layout: the T-type MOS attenuator with its threshold-referenced gate bias
(cells/atten.spice; ORCA-KEYER design review, D1).

Floor plan (um; x across, y up), drawn from the kit's PCells one at a time:
- lower band, left: the RF section. M1 (RFIN-MID) and M2 (MID-RFO), mirror images
  about the block's RF centre line, their MID strips down to one MID bar (Metal1 with
  a Metal2 strap) under both, their RFIN / RFO strips up to their own bars, each bar
  strapped on Metal5 (2 um) to its port: RFIN at the left edge, RFO down past M2's
  right side to the bottom of the RF section. Each gate strap's contact on the outer
  side, its gate resistor (XRG1, XRG2) right beside it, VC at the resistor's far end.
  Rp1 and Rp2 lie flat over M1 and M2 (mirror images): the outer end on the RFIN /
  RFO bar, the inner end down to the MID bar in the gap between the devices. The
  shunt M3 hangs under the MID bar on the centre line (its MID strips up into the
  bar, its sources down to its own substrate tie), XRG3 beside its gate contact. XRH
  (MID to VRF) and XRV (VRF to VSS) hang under M2, their VRF ends on a stack up to
  TopMetal1, whose strap runs to the top plate of XCV. The series replica XMSR stands
  left of M1, in the same orientation, with its own substrate tie.
- lower band, right: the bias row, the generator's NMOS on one baseline over one
  substrate-tie bar, its rppd hanging under the bar (contacts on top, folded few
  times): the bias resistor XRB, the replica gate divider (XRL, XRY), the replica
  loop's NMOS (XNSY, XNB, XNDR, XNPR, XNSR, XMTR) and the main transconductor XMT
  beside XMTR, their degeneration resistors (XRER, XRE), the Ic and FX sinks (XNSC,
  XNC with its degeneration XRNC, XNSF), the excess mirror (XND, XNP), the VC sink (XNS, XNVC), and the VL-copy
  divider (XRV1..3) at the right end.
- middle band: the routing channel, one Metal4 track a net (1.2 um pitch). Every
  terminal of the lower band reaches its track by a Metal3 riser; every terminal of
  the upper band by a Metal5 drop (the two never meet; the script stops on any two
  runs of different nets closer than 0.75 um on one layer).
- upper band, right: the PMOS of the generator in one N-well, bottoms aligned on the
  channel, sources at VDD up to one N-well tie bar over the tallest: the bias mirror
  (XPB, XPREF, XPBN), the replica loop's PMOS (XPYR, XPDR, XPSD, XPCGR) and the Ic
  mirror (XPCR, XPCD, XPC) over their NMOS, the valve XPCG, the Ie mirror (XPD, XPG1,
  XPG2, XPN). The replica loop's nodes (Y, PR, DR, FR, IC, NB) are kept short: they
  set its settling (doc/failures.md, atten).
- upper band, left (over the RF section): the loop capacitor XCC, its top plate (LC)
  dropped onto the LC track, its bottom plate onto the VDD track; bottom band, under
  the bias row's resistors: the RF
  reference's decoupling XCV (top plate VRF, strapped on TopMetal1 to XRH's end;
  bottom plate VSS, up to the bias row's tie bar between the resistors).
- every device in the generic style of this script (class Mos): one terminal's strips
  down to a bar (or to the tie bar), the other's up across the gate strap to a bar, the
  gate strap's contact beside the device.
Ports (labelled metal in the top cell): RFIN, RFO (Metal5), VRF (TopMetal1 on XCV),
VC, VS, VDD, VSS, and the two ends of the replica loop's break, LC and LCI (XNC's
gate), which the macro joins (Metal4, left end of their tracks). The nets that the
benches probe carry a text label: MID, G1, G2, G3, Y (and LC, VLR, IC, FX, NCS).

Sizes are the named constants below (the schematic's); the floor plan follows them
(positions come from the placed PCells). Resistor folds: the bend count of each long
rppd is a constant too (draw.rppd keeps the schematic's length for LVS and for the
simulated extraction). Drawing changes nothing electrically: every device is one
PCell with the schematic's W, L and fingers (the series devices' 13 fingers of
5.38 um are 69.94 um, as the schematic's comment gives them), every resistor one
PCell of the schematic's w and l.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ---- sizes (cells/atten.spice): (W um, L um, fingers) and rppd (w um, l um, bends) ----
M_SER = (70.0, 0.16, 13)      # XM1, XM2
M_SH = (30.0, 0.3, 6)         # XM3
M_SR = (26.9, 0.16, 5)        # XMSR, the series replica
R_P = (1.0, 10.12, 0)         # XRP1, XRP2 (flat over M1 / M2)
R_GS = (0.5, 2.62, 0)         # XRG1, XRG2
R_GH = (1.0, 0.69, 0)         # XRG3
R_H = (0.5, 38.2, 3)          # XRH
R_V = (0.5, 1.65, 0)          # XRV
C_V = 63.0                    # XCV side
C_C = 36.51                   # XCC side
# offset generator, NMOS (W, L, ng)
N = {
    "XMT": (20.0, 0.3, 4), "XND": (4.0, 0.26, 8), "XNP": (4.0, 0.26, 8),
    "XNS": (5.2, 0.13, 4), "XNVC": (14.3, 0.13, 11),
    "XMTR": (5.0, 0.3, 1), "XNDR": (4.0, 0.26, 8), "XNPR": (4.0, 0.26, 8),
    "XNB": (2.0, 0.5, 4), "XNSY": (0.5, 0.5, 1), "XNSC": (0.5, 0.5, 1),
    "XNSF": (2.0, 0.5, 4), "XNSR": (0.5, 0.5, 1), "XNC": (2.0, 0.5, 1),
}
# offset generator, PMOS (W, L, ng)
P = {
    "XPC": (8.0, 0.5, 4), "XPCG": (48.0, 0.13, 4), "XPD": (4.0, 0.26, 8),
    "XPG1": (8.0, 0.26, 16), "XPG2": (8.0, 0.26, 16), "XPN": (8.0, 0.26, 16),
    "XPCR": (2.0, 0.5, 1), "XPCGR": (12.0, 0.13, 1), "XPDR": (4.0, 0.26, 8),
    "XPYR": (4.0, 0.26, 8), "XPREF": (6.0, 0.5, 3), "XPB": (2.0, 0.5, 1),
    "XPBN": (2.0, 0.5, 1), "XPSD": (0.5, 0.5, 1), "XPCD": (2.0, 0.5, 1),
}
# offset generator, rppd (w, l, bends)
R = {
    "XRE": (1.0, 18.96, 0), "XRV1": (0.5, 151.46, 5), "XRV2": (0.5, 3.77, 0),
    "XRV3": (0.5, 36.27, 1), "XRER": (0.5, 38.19, 1), "XRL": (0.5, 109.10, 3),
    "XRY": (0.5, 28.98, 1), "XRB": (0.5, 67.04, 3), "XRNC": (0.5, 18.96, 0),
}

d = draw.Drawing("atten")


def fail(msg):
    """Stop with the reason (KLayout does not print a SystemExit's message)."""
    print(msg, file=sys.stderr)
    raise SystemExit(msg)

RISER_GAP = 0.75          # least centre distance of two risers of different nets on a layer
TRACK_PITCH = 1.2
TRACK_W = 0.2
RISER_W = 0.2


# ---------------------------------------------------------------- bookkeeping
class Wires:
    """Vertical runs (risers, drops, stacks) by layer: two of different nets closer
    than RISER_GAP whose y spans overlap stop the script (no silent short)."""

    def __init__(self):
        self.runs = {}

    def add(self, layer, net, x, y1, y2):
        lo, hi = min(y1, y2) - 0.3, max(y1, y2) + 0.3
        for (n, xx, a, b) in self.runs.get(layer, []):
            if n != net and abs(xx - x) < RISER_GAP and a < hi and lo < b:
                fail(f"layout: {layer} run of {net} at x={x:.2f} "
                                 f"({y1:.2f}..{y2:.2f}) meets {n} at x={xx:.2f} ({a:.2f}..{b:.2f})")
        self.runs.setdefault(layer, []).append((net, x, lo, hi))


wires = Wires()
ups = []      # (net, x, y): lower-band terminals, Metal3 riser up to the net's track
downs = []    # (net, x, y): upper-band terminals, Metal5 drop down to the net's track


RES_LEN = {}             # (name) -> (schematic l, the kit model's leff of the fold), for the record


def rppd(w, l, b, name=None):
    """The kit's rppd PCell for a resistor of schematic width w and length l (um)
    folded into b + 1 stripes, sized by draw.rppd: the LVS match counts each bend as
    2 w + 0.18 um, and signoff simulates the extraction as a straight resistor of
    that length, so the drawn resistor matches and simulates as the schematic's. The
    kit's model would count a bend as 2 weff / 1.85 + 0.18 um (resistors_mod.lib,
    rppd), about 0.92 w shorter: the folds are kept few (R below), and the model's
    length of each fold is printed when the script runs."""
    cell = d.rppd(w, l, b)
    if b and name:
        stripe = float(cell.pcell_parameters_by_name()["l"].rstrip("u"))
        RES_LEN[name] = (l, (b + 1) * stripe + b * (2 * (w + 0.006) / 1.85 + 0.18))
    return cell


def uniq(boxes):
    return sorted(set((round(a, 3), round(b, 3), round(c, 3), round(e, 3)) for a, b, c, e in boxes))


def cx(box):
    return (box[0] + box[2]) / 2


def cy(box):
    return (box[1] + box[3]) / 2


def m1(x1, y1, x2, y2):
    d.rect("Metal1", x1, y1, x2, y2)


def place_at(cell, xl, yb, rot=0):
    """Place a cell so that its bounding box's lower-left corner lands at (xl, yb)."""
    b = cell.bbox().transformed(draw.pya.Trans(rot // 90, False, 0, 0))
    return d.place(cell, xl - b.left / 1000, yb - b.bottom / 1000, rot)


class Mos:
    """A kit MOS in this script's generic style, Activ lower-left at (x, y).
    flip False (lower band): the gate strap over the Activ, contact beside the
    device at the gate side, the D strips up across it to a bar, the S strips down
    to a bar (or to the tie bar when S is the tie's net). flip True (upper band): the
    mirror image in y (D down to a bar, S up). swap puts S on the odd strips (the
    mirror image of a device with an odd finger count). Terminals are recorded as
    riser points."""

    def __init__(self, name, kind, size, x, y, S, D, G, gside="r", flip=False, tie=None,
                 tie_y=None, riser=True, swap=False):
        w, l, ng = size
        self.name, self.S, self.D, self.G = name, S, D, G
        self.cell = d.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        h = w / ng
        self.inst = d.place(self.cell, x, y)
        strips = [s for s in uniq(d.terminals(self.inst)) if s[3] - s[1] > h - 0.02]
        self.gates = uniq(d.terminals(self.inst, "GatPoly"))
        self.x1, self.x2 = x, strips[-1][2] + 0.07
        self.y1, self.y2 = y, y + h
        self.Ss, self.Ds = strips[0::2], strips[1::2]
        if swap:                                         # S on the odd strips (a mirror image)
            self.Ss, self.Ds = self.Ds, self.Ss
        sg = -1 if flip else 1
        edge_far = self.y1 if flip else self.y2          # the gate strap's / D bar's side
        edge_near = self.y2 if flip else self.y1         # the S bar's side
        # gate strap and its contact
        self.xg = self.x2 + 0.62 if gside == "r" else self.x1 - 0.62
        self.yg = edge_far + sg * 0.31
        gx1 = min(self.gates[0][0], self.xg - 0.15)
        gx2 = max(self.gates[-1][2], self.xg + 0.15)
        d.rect("GatPoly", gx1, edge_far + sg * 0.12, gx2, edge_far + sg * 0.5)
        d.via(self.xg, self.yg, "GatPoly", "Metal1")
        m1(self.xg - 0.15, self.yg - 0.2, self.xg + 0.15, self.yg + 0.2)   # Metal1 area
        # D strips across the strap to the D bar
        self.yd = edge_far + sg * 0.9
        for s in self.Ds:
            m1(s[0], edge_far - sg * 0.01, s[2], self.yd + sg * 0.15)
        dx1, dx2 = self.Ds[0][0], self.Ds[-1][2]
        if G == D:                                       # a diode: the contact on the D bar
            dx1, dx2 = min(dx1, self.xg - 0.13), max(dx2, self.xg + 0.13)
            m1(self.xg - 0.13, self.yg, self.xg + 0.13, self.yd)
        m1(dx1, self.yd - 0.15, dx2, self.yd + 0.15)
        self.xd = cx(self.Ds[len(self.Ds) // 2])
        # S strips to the tie bar or to their own bar
        self.xs = self.x1 - 0.62 if gside == "r" else self.x2 + 0.62
        if S == tie:
            for s in self.Ss:
                m1(s[0], min(edge_near + sg * 0.01, tie_y), s[2], max(edge_near + sg * 0.01, tie_y))
            self.ys = None
        else:
            self.ys = edge_near - sg * 0.4
            for s in self.Ss:
                m1(s[0], self.ys, s[2], edge_near + sg * 0.01)
            m1(min(self.Ss[0][0], self.xs - 0.15), self.ys - 0.15,
               max(self.Ss[-1][2], self.xs + 0.15), self.ys + 0.15)
        # riser points
        self.left = min(self.x1 - (0.85 if S != tie and gside == "r" else 0), self.xg - 0.25)
        self.right = max(self.x2 + (0.85 if S != tie and gside == "l" else 0), self.xg + 0.25)
        if riser:
            lst = downs if flip else ups
            lst.append((D, self.xd, self.yd))
            if G != D:
                lst.append((G, self.xg, self.yg))
            if self.ys is not None:
                lst.append((S, self.xs, self.ys))


class Res:
    """A kit rppd (draw.rppd: b bends, the schematic's length) hanging under the tie
    bar: turned by 180 degrees, its bounding box's top at y_top, its contacts on top
    (odd b) or on top and at the bottom (b = 0). A is the first contact (top left),
    B the other. An end on the tie's net runs up to the tie bar on Metal1; the others
    rise to the channel. A b = 0 resistor's bottom contact rises beside it (a Metal1
    jog to the right), clear of its top contact."""

    def __init__(self, name, size, x, y_top, A, B, tie=None, tie_y=None):
        w, l, b = size
        cell = rppd(w, l, b, name)
        self.inst = place_at(cell, x, y_top - cell.bbox().height() / 1000, rot=180)
        pads = sorted(d.terminals(self.inst), key=lambda p: (-round(p[1]), p[0]))
        self.pa, self.pb = pads[0], pads[1]
        self.left = x - 0.25
        self.right = d.bbox(self.inst)[2]
        self.bottom = d.bbox(self.inst)[1]
        for net, p in ((A, self.pa), (B, self.pb)):
            top = p[3] > y_top - 1.0
            if net == tie:
                if not top:
                    fail(f"layout: {name}'s {net} end is at its bottom")
                m1(p[0], p[1], p[2], tie_y)
            elif top:
                ups.append((net, cx(p), cy(p)))
            else:
                xj = p[2] + 0.75
                m1(p[0], p[1], xj + 0.15, p[3])
                ups.append((net, xj, cy(p)))
                self.right = max(self.right, xj + 0.25)


def ptap(x1, x2, y):
    """A substrate tie bar (ptap1), Activ from y to y + 0.6; returns its Metal1 centre."""
    d.place(d.pcell("ptap1", w=f"{x2 - x1:.2f}u", l="0.6u"), x1, y)
    return y + 0.3


def res0_at(size, x, y_top_pad):
    """A b = 0 rppd, stripe's left edge at x, its top contact centred at y_top_pad;
    returns (instance, bottom contact, top contact)."""
    w, l, _ = size
    inst = d.place(rppd(w, l, 0), x, y_top_pad - l - 0.28)
    lo, hi = sorted(d.terminals(inst), key=lambda p: p[1])
    return inst, lo, hi


def drop_stack(x, y, bottom, top, net):
    """A via stack standing on a riser's path: recorded so that no riser of another
    net passes it."""
    d.via(x, y, bottom, top)
    for layer in ("Metal3", "Metal5"):
        stack = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        if bottom in stack and stack.index(bottom) <= stack.index(layer) <= stack.index(top):
            wires.add(layer, net, x, y, y)


# ================================================================ RF section
Y0 = 0.0                       # baseline (Activ bottom) of M1, M2, XMSR and the bias row
Y_TIE = Y0 - 1.1               # the lower band's substrate-tie bars (Metal1 centre)
X_LEFT = 0.0                   # the block's left edge (port RFIN)
ser_cell = d.pcell("nmos", w=f"{M_SER[0]:g}u", l=f"{M_SER[1]:g}u", ng=M_SER[2])
SER_H = M_SER[0] / M_SER[2]
Y_G = Y0 + SER_H + 0.31                          # the series gates' contact row

# --- the series replica XMSR: gate contact right, its own tie under it
msr = Mos("XMSR", "nmos", M_SR, X_LEFT + 4.0, Y0, S="VSS", D="LC", G="Y", gside="r",
          tie="VSS", tie_y=Y_TIE)
ptap(msr.x1 - 1.2, msr.x2 + 0.3, Y_TIE - 0.3)
ups.append(("VSS", msr.x1 - 0.8, Y_TIE))
d.label("Metal1", "Y", msr.xg, msr.yg)
d.label("Metal1", "LC", msr.xd, msr.yd)
# --- XRG1 at M1's gate: its top contact level with the gate contact (G1), VC at its
# bottom contact, taken up beside it
A_RG1 = msr.x2 + 1.6                             # XRG1's stripe centre
rg1, rg1_lo, rg1_hi = res0_at(R_GS, A_RG1 - R_GS[0] / 2, Y_G)
x_vc1 = rg1_lo[2] + 0.75
m1(rg1_lo[0], rg1_lo[1], x_vc1 + 0.15, rg1_lo[3])
ups.append(("VC", x_vc1, cy(rg1_lo)))
# --- M1: gate contact on the outer (left) side; MID on the even strips (down),
# RFIN on the odd ones (up)
X_M1 = A_RG1 + 1.85 + 0.62
m1d = Mos("XM1", "nmos", M_SER, X_M1, Y0, S="MID", D="RFIN", G="G1", gside="l", riser=False)
m1(cx(rg1_hi) - 0.23, Y_G - 0.13, m1d.xg, Y_G + 0.13)        # XRG1 to the gate contact
ups.append(("G1", m1d.xg, m1d.yg))
d.label("Metal1", "G1", m1d.xg, m1d.yg)
# --- M2: the mirror image of M1 about the RF centre line X_C
GAP = 11.0                                       # M1 to M2 (Rp's inner ends, M3 under it)
X_M2 = m1d.x2 + GAP
m2d = Mos("XM2", "nmos", M_SER, X_M2, Y0, S="MID", D="RFO", G="G2", gside="r", riser=False,
          swap=True)
X_C = (m1d.x1 + m2d.x2) / 2
ups.append(("G2", m2d.xg, m2d.yg))
d.label("Metal1", "G2", m2d.xg, m2d.yg)
A_RG2 = 2 * X_C - A_RG1
rg2, rg2_lo, rg2_hi = res0_at(R_GS, A_RG2 - R_GS[0] / 2, Y_G)
x_vc2 = rg2_lo[2] + 0.75
m1(rg2_lo[0], rg2_lo[1], x_vc2 + 0.15, rg2_lo[3])
ups.append(("VC", x_vc2, cy(rg2_lo)))
m1(m2d.xg, Y_G - 0.13, cx(rg2_hi) + 0.23, Y_G + 0.13)        # the gate contact to XRG2
# --- the MID bar: both devices' S bars joined across the gap, a Metal2 strap over it
Y_MID = m1d.ys
m1(m1d.x1, Y_MID - 0.15, m2d.x2, Y_MID + 0.15)
d.rect("Metal2", m1d.x1, Y_MID - 0.3, m2d.x2, Y_MID + 0.3)
for s in m1d.Ss + m2d.Ss:
    d.via(cx(s), Y_MID, "Metal1", "Metal2")
d.label("Metal1", "MID", X_C, Y_MID)
# --- RFIN and RFO bars up to Metal5 straps (2 um)
for dev in (m1d, m2d):
    for s in dev.Ds:
        d.via(cx(s), dev.yd, "Metal1", "Metal5")
    d.rect("Metal5", dev.x1, dev.yd - 1.0, dev.x2, dev.yd + 1.0)
Y_RF5 = m1d.yd
# --- Rp1 / Rp2 flat over M1 / M2 (mirror images): the outer contact on the device's
# outermost RFIN / RFO strip, the inner one down to the MID bar in the gap
rp_cell = rppd(R_P[0], R_P[1], 0)
RPW = rp_cell.bbox().height() / 1000             # its length along x once turned
Y_RP = m1d.yd + 0.6
rp1 = place_at(rp_cell, cx(m1d.Ds[0]) - 0.33, Y_RP, rot=90)
rp2 = place_at(rp_cell, cx(m2d.Ds[-1]) + 0.33 - RPW, Y_RP, rot=90)
for inst, outer_x, yd in ((rp1, cx(m1d.Ds[0]), m1d.yd), (rp2, cx(m2d.Ds[-1]), m2d.yd)):
    pads = sorted(d.terminals(inst))
    outer = min(pads, key=lambda p: abs(cx(p) - outer_x))
    inner = max(pads, key=lambda p: abs(cx(p) - outer_x))
    m1(outer[0], yd - 0.15, outer[2], outer[3])
    m1(cx(inner) - 0.2, Y_MID, cx(inner) + 0.2, inner[3])
# --- M3 under the MID bar on the centre line: its D bar is the MID bar
sh_cell = d.pcell("nmos", w=f"{M_SH[0]:g}u", l=f"{M_SH[1]:g}u", ng=M_SH[2])
SH_W = sh_cell.bbox().right / 1000
SH_H = M_SH[0] / M_SH[2]
Y_M3 = Y_MID - 0.9 - SH_H
# --- XRH and XRV under M2, right of M3; one substrate tie under M3, XRH and XRV
rh_cell = rppd(R_H[0], R_H[1], R_H[2], "XRH")
RH_H = rh_cell.bbox().height() / 1000
X_RH = X_C + SH_W / 2 + 3.4                      # XRH's left edge (bbox), clear of XRG3
Y_RH_B = Y_MID - 0.75 - RH_H                     # its lower edge (bbox), contacts on top
Y_T3 = min(Y_M3 - 1.1, Y_RH_B - 0.7)             # the tie's Metal1 centre
m3d = Mos("XM3", "nmos", M_SH, X_C - SH_W / 2, Y_M3, S="VSS", D="MID", G="G3",
          gside="r", riser=False, tie="VSS", tie_y=Y_T3)
d.label("Metal1", "G3", m3d.xg, m3d.yg)
rh = place_at(rh_cell, X_RH, Y_RH_B, rot=180)
rh_pads = sorted(d.terminals(rh))               # both on top: left, right
m1(cx(rh_pads[0]) - 0.2, rh_pads[0][1], cx(rh_pads[0]) + 0.2, Y_MID)      # MID
p_vrf = rh_pads[1]
rv, rv_lo, rv_hi = res0_at(R_V, p_vrf[2] + 1.0, cy(p_vrf))
m1(p_vrf[0], p_vrf[1], rv_hi[2], p_vrf[3])                                 # VRF: XRH to XRV
X_T3A, X_T3B = m3d.x1 - 0.6, rv_hi[2] + 0.6
ptap(X_T3A, X_T3B, Y_T3 - 0.3)
m1(rv_lo[0], Y_T3, rv_lo[2], rv_lo[3])                                     # XRV to VSS
ups.append(("VSS", X_C, Y_T3))
# --- XRG3 beside M3's gate contact: G3 at its top contact, VS at its bottom one
rg3, rg3_lo, rg3_hi = res0_at(R_GH, m3d.xg + 0.6, m3d.yg)
m1(m3d.xg, m3d.yg - 0.13, rg3_hi[0] + 0.2, m3d.yg + 0.13)
x_vs = rg3_lo[2] + 0.7
m1(rg3_lo[0], rg3_lo[1], x_vs + 0.15, rg3_lo[3])
ups.append(("VS", x_vs, cy(rg3_lo)))
# --- VRF up to TopMetal1, the strap to XCV (placed with the bias row)
X_VRF = cx(p_vrf) + 0.4
Y_VRF = cy(p_vrf)
d.via(X_VRF, Y_VRF, "Metal1", "TopMetal1")
# --- RFO: from M2's strap right and down to the RF section's bottom edge (port)
X_RFO = x_vc2 + 2.0                              # the strap's centre line
Y_BOT = Y_T3 - 2.0                               # the RF section's lower edge
d.rect("Metal5", m2d.x2, Y_RF5 - 1.0, X_RFO + 1.0, Y_RF5 + 1.0)
d.rect("Metal5", X_RFO - 1.0, Y_BOT, X_RFO + 1.0, Y_RF5 + 1.0)
d.port("Metal5", "RFO", X_RFO - 1.0, Y_BOT, X_RFO + 1.0, Y_BOT + 2.0)
# --- RFIN: from M1's strap left to the block's left edge (port)
d.rect("Metal5", X_LEFT, Y_RF5 - 1.0, m1d.x1, Y_RF5 + 1.0)
d.port("Metal5", "RFIN", X_LEFT, Y_RF5 - 1.0, X_LEFT + 2.0, Y_RF5 + 1.0)
RF_RIGHT = X_RFO + 1.0

# ================================================================ bias row (NMOS, rppd)
X_B = RF_RIGHT + 2.5                             # the row's left end
ROW = [  # (name, kind, nets): rppd nets (A, B); MOS nets (S, D, G). The replica loop's
    # devices first after the bias resistor and the NB diode (its nodes Y, DR, PR, FR, IC
    # and NB short), then the main generator, the VC sink and the VL-copy divider
    ("XRB", "r", ("PB", "VSS")),
    ("XRL", "r", ("Y", "VDD")), ("XRY", "r", ("Y", "VSS")), ("XNSY", "n", ("VSS", "Y", "NB")),
    ("XNB", "n", ("VSS", "NB", "NB")), ("XNDR", "n", ("VSS", "DR", "DR")), ("XNPR", "n", ("VSS", "PR", "DR")),
    ("XNSR", "n", ("VSS", "FR", "NB")), ("XMTR", "n", ("RE", "FR", "VLR")),
    ("XMT", "n", ("TE", "FX", "VC")), ("XRER", "r", ("RE", "VSS")), ("XRE", "r", ("VSS", "TE")),
    ("XNSC", "n", ("VSS", "IC", "NB")), ("XNC", "n", ("NCS", "IC", "LCI")),
    ("XRNC", "r", ("VSS", "NCS")),
    ("XNSF", "n", ("VSS", "FX", "NB")),
    ("XND", "n", ("VSS", "XD", "XD")), ("XNP", "n", ("VSS", "XP", "XD")),
    ("XNS", "n", ("VSS", "XS", "XS")), ("XNVC", "n", ("VSS", "VC", "XS")),
    ("XRV1", "r", ("VLR", "VDD")), ("XRV2", "r", ("VLR", "VB")), ("XRV3", "r", ("VB", "VSS")),
]
x = X_B
row_items = {}
for name, kind, nets in ROW:
    if kind == "r":
        item = Res(name, R[name], x + 0.25, Y_TIE - 0.3 - 0.6, nets[0], nets[1], tie="VSS",
                   tie_y=Y_TIE)
    else:
        S, D, G = nets
        probe = d.pcell("nmos", w=f"{N[name][0]:g}u", l=f"{N[name][1]:g}u", ng=N[name][2])
        x1 = x + (0.9 if S != "VSS" else 0.2)
        item = Mos(name, "nmos", N[name], x1, Y0, S=S, D=D, G=G, gside="r", tie="VSS",
                   tie_y=Y_TIE)
    row_items[name] = item
    x = item.right + 0.9
X_BE = x                                         # the row's right end
ptap(X_B - 1.3, X_BE, Y_TIE - 0.3)
ups.append(("VSS", X_B - 0.9, Y_TIE))
ups.append(("VSS", X_BE - 0.3, Y_TIE))
d.label("Metal1", "VLR", cx(row_items["XRV2"].pa), cy(row_items["XRV2"].pa))

# ================================================================ XCV under the bias row
res_items = [it for it in row_items.values() if isinstance(it, Res)]
Y_CV = min(it.bottom for it in res_items) - 1.5 - C_V     # its MIM's lower edge
X_CV = X_B + 1.0
d.place(d.pcell("cmim", w=f"{C_V:g}u", l=f"{C_V:g}u"), X_CV, Y_CV)
# bottom plate (Metal5) up to the row's tie bar, between the hanging resistors
n_cv = 0
for k in range(41):
    xv = X_CV + 2.0 + k * (C_V - 4.0) / 40
    if any(it.left - 0.8 < xv < it.right + 0.8 for it in res_items) or n_cv >= 6 or k % 4:
        continue
    d.via(xv, Y_CV + C_V + 0.3, "Metal1", "Metal5")
    m1(xv - 0.2, Y_CV + C_V + 0.1, xv + 0.2, Y_TIE)
    n_cv += 1
# top plate (TopMetal1): the VRF strap from the RF section, and the port
d.rect("TopMetal1", X_VRF - 0.82, Y_CV + C_V - 2.0, X_CV + 4.0, Y_VRF + 0.82)
d.port("TopMetal1", "VRF", X_CV + 1.0, Y_CV + 1.0, X_CV + 4.0, Y_CV + 4.0)

# ================================================================ the channel
lower_top = d.top.dbbox().top
TRACKS = ["VSS", "VS", "VC", "G1", "G2", "LCI", "LC", "NCS", "Y", "TE", "RE", "VLR", "NB", "XS", "XD",
          "DR", "PR", "IC", "FX", "FR", "XP", "PB", "VB", "VDD"]
Y_CH0 = lower_top + 1.0
TY = {n: Y_CH0 + k * TRACK_PITCH for k, n in enumerate(TRACKS)}
Y_CH1 = Y_CH0 + (len(TRACKS) - 1) * TRACK_PITCH

# ================================================================ PMOS row (upper band)
PROW = [  # (name, S, D, G): the bias mirror, then the replica loop's devices over theirs
    # in the bias row, then the main generator's
    ("XPB", "VDD", "PB", "PB"), ("XPREF", "VDD", "LC", "PB"), ("XPBN", "VDD", "NB", "PB"),
    ("XPYR", "VDD", "Y", "PR"), ("XPDR", "VDD", "PR", "PR"), ("XPSD", "VDD", "DR", "PB"),
    ("XPCGR", "FR", "DR", "VB"), ("XPCR", "VDD", "FR", "IC"), ("XPCD", "VDD", "IC", "IC"),
    ("XPC", "VDD", "FX", "IC"), ("XPCG", "FX", "XD", "VB"),
    ("XPD", "VDD", "XP", "XP"), ("XPG1", "VDD", "G1", "XP"), ("XPG2", "VDD", "G2", "XP"),
    ("XPN", "VDD", "XS", "XP"),
]
H_P = max(P[n][0] / P[n][2] for n, *_ in PROW)
Y_PB = Y_CH1 + 1.2 + 1.05                        # the PMOS Activ bottoms (D bars just over the channel)
Y_NT = Y_PB + H_P + 0.9                          # the N-well tie bar (Activ bottom), over the tallest
X_P0 = X_B
x = X_P0
prow = {}
for name, S, D, G in PROW:
    w, l, ng = P[name]
    x1 = x + (0.9 if S != "VDD" else 0.4)
    item = Mos(name, "pmos", P[name], x1, Y_PB, S=S, D=D, G=G, gside="r", flip=True,
               tie="VDD", tie_y=Y_NT + 0.3)
    prow[name] = item
    x = item.right + 0.9
X_PE = x
d.place(d.pcell("ntap1", w=f"{X_PE - X_P0 + 2.0:.2f}u", l="0.6u"), X_P0 - 1.0, Y_NT)
d.rect("NWell", X_P0 - 1.6, Y_PB - 1.4, X_PE + 1.6, Y_NT + 1.0)
downs.append(("VDD", X_P0 - 0.6, Y_NT + 0.3))
downs.append(("VDD", X_PE + 0.5, Y_NT + 0.3))

# ================================================================ XCC over the RF section
Y_CC = Y_CH1 + 2.5                               # its MIM's lower edge
X_CC = X_LEFT + 1.0
d.place(d.pcell("cmim", w=f"{C_C:g}u", l=f"{C_C:g}u"), X_CC, Y_CC)
# top plate (LC) down to the LC track through a TopMetal1 strap and a stack
x_lc = X_CC + 3.0
d.via(x_lc, TY["LC"], "Metal4", "TopMetal1")
d.rect("TopMetal1", x_lc - 0.82, TY["LC"] - 0.82, x_lc + 0.82, Y_CC + 2.0)
wires.add("Metal5", "LC", x_lc, TY["LC"], TY["LC"])
# bottom plate (Metal5, VDD: the loop capacitor goes to VDD, cells/atten.spice) down
# to the VDD track
x_cs = X_CC + C_C - 3.0
d.rect("Metal5", x_cs - 0.3, TY["VDD"] - 0.2, x_cs + 0.3, Y_CC)
d.via(x_cs, TY["VDD"], "Metal4", "Metal5")
wires.add("Metal5", "VDD", x_cs, TY["VDD"], Y_CC)
track_x = {n: [] for n in TRACKS}
track_x["LC"].append(x_lc)
track_x["VDD"].append(x_cs)

# ================================================================ risers and drops
for net, xr, yr in ups:
    if net not in TY:
        fail(f"layout: no track for {net}")
    wires.add("Metal3", net, xr, yr, TY[net])
    d.via(xr, yr, "Metal1", "Metal3")
    d.rect("Metal3", xr - RISER_W / 2, yr, xr + RISER_W / 2, TY[net])
    d.via(xr, TY[net], "Metal3", "Metal4")
    track_x[net].append(xr)
for net, xr, yr in downs:
    if net not in TY:
        fail(f"layout: no track for {net}")
    wires.add("Metal5", net, xr, TY[net], yr)
    d.via(xr, yr, "Metal1", "Metal5")
    d.rect("Metal5", xr - RISER_W / 2, TY[net], xr + RISER_W / 2, yr)
    d.via(xr, TY[net], "Metal4", "Metal5")
    track_x[net].append(xr)

# ================================================================ tracks and ports
PORTS = ("VSS", "VS", "VC", "VDD", "LC", "LCI")
for net, xs_ in track_x.items():
    if not xs_:
        fail(f"layout: the {net} track has no terminal")
    if len(xs_) < 2 and net not in PORTS:
        fail(f"layout: the {net} track has one terminal only")
    a = X_LEFT if net in PORTS else min(xs_) - 0.3
    d.rect("Metal4", a, TY[net] - TRACK_W / 2, max(xs_) + 0.3, TY[net] + TRACK_W / 2)
    if net in PORTS:
        d.port("Metal4", net, X_LEFT, TY[net] - TRACK_W / 2, X_LEFT + 1.0, TY[net] + TRACK_W / 2)
for name, item in list(row_items.items()) + list(prow.items()):
    if isinstance(item, Mos) and name in ("XMT",):
        d.label("Metal1", "FX", item.xd, item.yd)
d.label("Metal1", "IC", prow["XPCD"].xd, prow["XPCD"].yd)
d.label("Metal1", "NCS", row_items["XNC"].xs, row_items["XNC"].ys)

for name, (l, leff) in sorted(RES_LEN.items()):
    print(f"layout: {name} l {l:.2f} um folded; the kit model's leff {leff:.2f} um "
          f"({(leff / l - 1) * 100:+.2f}%)")
d.write(globals().get("out", "build/gds/atten.gds"))
