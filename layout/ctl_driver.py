"""ctl_driver layout: the control driver of the attenuator (cells/ctl_driver.spice).

Floor plan (um; x across, y up), drawn from the kit's PCells one at a time:
- bottom, the tail array: the 36 tail units (XMT1..36) and the replica's three units
  (XMTR1..3) in one array of the same 72u/0.6u unit, N_REP rows of 13 columns,
  every unit in the same orientation; the replica's units are the middle column, one
  a row, so tail and replica share one centroid (a common gradient). Under each row, a
  substrate-tie bar (the units' sources run down to it on Metal1), the gates' poly
  strap and the G line (Metal2); over each row, the drains' T straps (Metal2), cut at
  the middle column for the replica's TR. T leaves the array by two Metal3 columns
  either side of the middle one, TR by the middle one, G by a Metal3 column at the
  array's left end;
- beside the array, left: the VREF divider (XRD1..5, rppd stripes 1 um wide, VDD end
  leftmost);
- channel A over the array: Metal4 tracks (VREF, G, PB, NBIAS, TR, CTLP/CTLN, VSS),
  reached by Metal3 stubs;
- the device row over channel A, every device's Activ from the same baseline, left to
  right: the OTA's mirror XMLA/XMLB (side by side, one poly gate strap, XMLA the
  diode), XMB1 (the PB bias diode's source), XMK (start-up), the OTA's input pair in
  its own NWell at S (XMA/XMB split in OTA_SPLIT pieces each, interdigitated ABBA),
  the PMOS sources at VDD in one NWell (XMOT, XMPB, XMRI, XMSP, gates on one PB line),
  the CTLP follower XMFP in its NWell at GP, the replica's pair device XMR (beside the
  pair, same orientation), the pair XM1/XM2 (PAIR_SPLIT pieces each, interdigitated
  ABBA ABBA: a common centroid), the CTLN follower XMFN in its NWell at GN, XMSN in
  its NWell at VDD. One substrate-tie bar under the whole row; the NMOS sources at
  VSS and the followers' drains run down to it. Every NWell has its ntap1 tie to the
  device's bulk net;
- channel B over the row: Metal4 tracks X, VDD, VC, VS; VC and VS leave the block at
  its right edge, towards the attenuator (ports VC, VS on Metal4), past the balance
  network XRB/XCB (VS side);
- top, the load row: RL on VC (XRLC1..4), RL on VS (XRLS1..4) and the replica's twelve
  series units (XRLR1..12), all the same RL_W x RL_L rppd unit, in one row: the eight
  load units interleaved C S C S S C S C in the middle (common centroid), six replica
  units either side; their series and parallel joints on Metal1 and Metal2 lines
  under and over the row; VDD on a Metal2 line over the row.
Ports (Metal, labelled in the top cell): CTLP, NBIAS, XI, X, VSS at the left edge;
CTLN, VC, VS at the right edge; VDD on the top line.

Sizes are the named constants below (the schematic's): the pair, the followers, RL and
the tail unit can be resized there and the floor plan follows (positions are taken
from the placed PCells, not typed in).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# ---- sizes (cells/ctl_driver.spice): change them here, the layout follows ----
PAIR_W, PAIR_L, PAIR_NG = 80.0, 0.13, 8      # XM1, XM2 (each)
PAIR_SPLIT = 4                                # pieces a device (ABBA ABBA): ng and w split evenly
FOL_W, FOL_L, FOL_NG = 60.0, 0.25, 12         # XMFP, XMFN
FSRC_W, FSRC_L, FSRC_NG = 15.0, 0.5, 3        # XMSP, XMSN
RL_W, RL_L = 4.0, 4.6                         # RL unit (XRLC*, XRLS*, XRLR*)
TAIL_W, TAIL_L, TAIL_NG = 72.0, 0.6, 4        # tail unit (XMT*, XMTR*)
N_TAIL, N_REP = 36, 3                         # tail units, replica units (the array's middle column, one a row)
REP_W, REP_L = 6.67, 0.13                     # XMR
OTA_W, OTA_L, OTA_NG = 24.0, 0.35, 4          # XMA, XMB
OTA_SPLIT = 2                                 # pieces a device (ABBA)
OTT_W, OTT_L, OTT_NG = 20.0, 0.5, 4           # XMOT
MIR_W, MIR_L = 12.0, 1.0                      # XMLA, XMLB
XMB1_W, XMB1_L = 4.0, 0.5
XMPB_W, XMPB_L, XMPB_NG = 10.0, 0.5, 2
XMRI_W, XMRI_L = 0.8, 0.5
XMK_W, XMK_L = 4.0, 0.13
DIV_W, DIV_L, DIV_L5 = 1.0, 38.27, 29.15      # XRD1..4, XRD5
XRB_W, XRB_L = 1.6, 0.5
XCB_W = 10.0                                  # XCB, square

d = draw.Drawing("ctl_driver")


# ---------------------------------------------------------------- helpers
def uniq(boxes):
    return sorted(set((round(a, 3), round(b, 3), round(c, 3), round(e, 3)) for a, b, c, e in boxes))


class Mos:
    """A placed kit MOS: its M1 strips (source first, then drain, alternately), its
    gates, and the Activ box (x1, y1, x2, y2)."""

    def __init__(self, kind, w, l, ng, x, y):
        self.cell = d.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.inst = d.place(self.cell, x, y)
        strips = uniq(d.terminals(self.inst))
        self.strips = [s for s in strips if s[3] - s[1] > 0.45]
        self.gates = uniq(d.terminals(self.inst, "GatPoly"))
        self.x1, self.x2 = x, self.strips[-1][2] + 0.07
        self.y1, self.y2 = self.strips[0][1], self.strips[0][3]
        self.S = self.strips[0::2]
        self.D = self.strips[1::2]

    @staticmethod
    def cx(strip):
        return (strip[0] + strip[2]) / 2

    def gate_strap(self, side, x1=None, x2=None, xs=()):
        """Poly strap joining every gate beyond the Activ (side 'b' or 't'), reaching
        x1..x2 and covering the contacts at xs; returns the contact row's y."""
        g1 = min([self.gates[0][0]] + ([x1] if x1 is not None else []) + [x - 0.15 for x in xs])
        g2 = max([self.gates[-1][2]] + ([x2] if x2 is not None else []) + [x + 0.15 for x in xs])
        if side == "b":
            d.rect("GatPoly", g1, self.y1 - 0.75, g2, self.y1 - 0.18)
            return self.y1 - 0.465
        d.rect("GatPoly", g1, self.y2 + 0.18, g2, self.y2 + 0.75)
        return self.y2 + 0.465

    def strap(self, strips, y, w=0.4, rows=1, layer="Metal2", x1=None, x2=None):
        """Vias from the strips up to a horizontal strap at y on Metal2; returns the
        strap's (x1, x2)."""
        for s in strips:
            d.via(self.cx(s), y, "Metal1", layer, 1, rows)
        a = min(self.cx(s) for s in strips) - 0.25 if x1 is None else x1
        b = max(self.cx(s) for s in strips) + 0.25 if x2 is None else x2
        d.rect(layer, a, y - w / 2, b, y + w / 2)
        return a, b

    def down(self, strips, y_to):
        """Run strips down on Metal1 to y_to (a tie bar)."""
        for s in strips:
            d.rect("Metal1", s[0], y_to, s[2], self.y1 + 0.01)

    def up(self, strips, y_to):
        for s in strips:
            d.rect("Metal1", s[0], self.y2 - 0.01, s[2], y_to)


def vline(layer, x, y1, y2, w=0.4):
    d.rect(layer, x - w / 2, y1, x + w / 2, y2)


def hline(layer, y, x1, x2, w=0.4):
    d.rect(layer, x1, y - w / 2, x2, y + w / 2)


def pad2(x, y):
    """A Metal2 landing of the minimum area (0.144 um2) under a via stack's end."""
    d.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stub(x, y_dev, y_track, dev_layer="Metal2", w=0.4):
    """A Metal3 stub from a point on dev_layer (Metal1 or Metal2) at y_dev to a
    Metal4 track at y_track."""
    d.via(x, y_dev, dev_layer, "Metal3")
    if dev_layer == "Metal2":
        pad2(x, y_dev)
    vline("Metal3", x, y_dev, y_track, w)
    d.via(x, y_track, "Metal3", "Metal4")


def ptap_bar(x1, x2, y):
    """A substrate tie bar (ptap1), Activ from y to y + 0.6; returns its M1 centre y."""
    d.place(d.pcell("ptap1", w=f"{x2 - x1:.2f}u", l="0.6u"), x1, y)
    return y + 0.3


def ntap(x, y, w, l):
    """An N-well tie (ntap1), Activ w x l at (x, y); returns its M1 box."""
    inst = d.place(d.pcell("ntap1", w=f"{w:g}u", l=f"{l:g}u"), x, y)
    return uniq(d.terminals(inst))[0]


def nwell(x1, y1, x2, y2):
    d.rect("NWell", x1, y1, x2, y2)


# ================================================================ tail array
unit = d.pcell("nmos", w=f"{TAIL_W:g}u", l=f"{TAIL_L:g}u", ng=TAIL_NG)
ub = unit.bbox()
UW = ub.right / 1000                       # unit Activ width
UH = (ub.top - ub.bottom) / 1000 - 0.36    # finger length (Activ height)
NROW = N_REP                               # one replica unit a row
NCOL = (N_TAIL + N_REP) // NROW
REP = NCOL // 2                            # the replica's column, the middle one
assert NROW * NCOL == N_TAIL + N_REP and NCOL % 2 == 1, \
    "the array holds the replica as its middle column: N_TAIL + N_REP = N_REP x an odd count"
PX = UW + 0.7                              # column pitch
PY = UH + 3.4                              # row pitch
AW = (NCOL - 1) * PX + UW                  # array width
XG = -2.6                                  # the G column (Metal3), left of the array
t_straps = {"T": [], "TR": []}
g_lines = []
tie_y = []
for r in range(NROW):
    y0 = r * PY
    units = [Mos("nmos", TAIL_W, TAIL_L, TAIL_NG, c * PX, y0) for c in range(NCOL)]
    # substrate-tie bar under the row; every source strip runs down to it
    tie_y.append(ptap_bar(-1.0, AW + 3.0, y0 - 2.0))
    for u in units:
        u.down(u.S, y0 - 1.75)
    # one poly strap for the row's gates, contacted under every drain strip; G on Metal2
    d.rect("GatPoly", units[0].gates[0][0], y0 - 0.75, units[-1].gates[-1][2], y0 - 0.18)
    for u in units:
        for s in u.D:
            d.via(u.cx(s), y0 - 0.465, "GatPoly", "Metal2")
    hline("Metal2", y0 - 0.465, XG - 0.3, AW, 0.4)
    g_lines.append(y0 - 0.465)
    # drain straps: T left and right of the replica's column, TR in it
    yd = y0 + UH - 0.4
    groups = [("T", units[:REP]), ("TR", [units[REP]]), ("T", units[REP + 1:])]
    for net, us in groups:
        for u in us:
            for s in u.D:
                d.via(u.cx(s), yd, "Metal1", "Metal2")
        a = min(u.cx(u.D[0]) for u in us) - 0.3
        b = max(u.cx(u.D[-1]) for u in us) + 0.3
        hline("Metal2", yd, a, b, 0.5)
        t_straps[net].append((a, b, yd))
ARRAY_TOP = (NROW - 1) * PY + UH
tie_y.append(ptap_bar(-1.0, AW + 3.0, ARRAY_TOP + 1.0))
# the G column at the left end joins the rows' G lines
for y in g_lines:
    d.via(XG, y, "Metal2", "Metal3")
# T leaves by two columns either side of the replica's, TR by the replica's own
X_T = [(REP - 1) * PX + UW / 2, (REP + 1) * PX + UW / 2]
X_TR = REP * PX + UW / 2
for x in X_T:
    for (a, b, y) in t_straps["T"]:
        if a <= x <= b:
            d.via(x, y, "Metal2", "Metal3", 2, 2)
for (a, b, y) in t_straps["TR"]:
    d.via(X_TR, y, "Metal2", "Metal3")
# the tie bars on a Metal3 VSS column at the array's right end
XVSS = AW + 2.2
for y in tie_y:
    d.via(XVSS, y, "Metal1", "Metal3")
vline("Metal3", XVSS, tie_y[0] - 0.2, tie_y[-1] + 0.2, 1.0)

# ================================================================ channel A and the row
ROW_Y = ARRAY_TOP + 10.0                  # baseline of the device row
TRK = {"VREF": -3.0, "G": -3.8, "PB": -4.6, "NBIAS": -5.4, "TR": -6.2, "CTL": -7.0, "VSS": -7.8}
TA = {k: ROW_Y + v for k, v in TRK.items()}
Y_LB = ROW_Y - 0.465                      # gate-contact row under the devices
Y_DA = ROW_Y - 1.2                        # the DA line (Metal2) under the left devices

# --- the row's plan, left to right: (name, kind, w, l, ng, space after); the x of
# every device follows from the PCells' widths, and the row is shifted so that the
# pair's centre sits over the tail array's centre (the T columns)
GN_, GW_ = 1.2, 2.4                       # space between NMOS, and across a well boundary
plan = [("XMLA", "nmos", MIR_W, MIR_L, 1, 0.8), ("XMLB", "nmos", MIR_W, MIR_L, 1, GN_ + 0.6),
        ("XMB1", "nmos", XMB1_W, XMB1_L, 1, GN_ + 0.6), ("XMK", "nmos", XMK_W, XMK_L, 1, GW_ + 1.0)]
for k, dev in enumerate(("A", "B", "B", "A") * (OTA_SPLIT // 2)):
    last = k == 2 * OTA_SPLIT - 1
    plan.append((f"OTA{dev}{k}", "pmos", OTA_W / OTA_SPLIT, OTA_L, OTA_NG // OTA_SPLIT,
                 (1.0 + 0.6 + 0.6 + GW_) if last else 0.8))     # then the S tap
plan += [("XMOT", "pmos", OTT_W, OTT_L, OTT_NG, 0.8), ("XMPB", "pmos", XMPB_W, XMPB_L, XMPB_NG, 0.8),
         ("XMRI", "pmos", XMRI_W, XMRI_L, 1, 0.8), ("XMSP", "pmos", FSRC_W, FSRC_L, FSRC_NG, GW_),
         ("XMFP", "pmos", FOL_W, FOL_L, FOL_NG, GW_), ("XMR", "nmos", REP_W, REP_L, 1, GN_)]
for k, dev in enumerate(("A", "B", "B", "A") * (PAIR_SPLIT // 2)):
    last = k == 2 * PAIR_SPLIT - 1
    plan.append((f"PAIR{dev}{k}", "nmos", PAIR_W / PAIR_SPLIT, PAIR_L, PAIR_NG // PAIR_SPLIT,
                 GW_ if last else 0.5))
plan += [("XMFN", "pmos", FOL_W, FOL_L, FOL_NG, 1.0 + 0.6 + 0.6 + GW_),   # then the GN tap
         ("XMSN", "pmos", FSRC_W, FSRC_L, FSRC_NG, 0.0)]


def activ_w(kind, w, l, ng):
    b = d.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng).bbox()
    return b.right / 1000 - (0.31 if kind == "pmos" else 0.0)


xs, x = [], 0.0
for name, kind, w, l, ng, sp in plan:
    xs.append(x)
    x += activ_w(kind, w, l, ng) + sp
pk = [k for k, p in enumerate(plan) if p[0].startswith("PAIR")]
pair_c = (xs[pk[0]] + xs[pk[-1]] + activ_w(*plan[pk[-1]][1:5])) / 2
shift = AW / 2 - pair_c
row, ota, pair = {}, [], []
for (name, kind, w, l, ng, sp), x in zip(plan, xs):
    m = Mos(kind, w, l, ng, x + shift, ROW_Y)
    if name.startswith("OTA"):
        ota.append((name[3], m))
    elif name.startswith("PAIR"):
        pair.append((name[4], m))
    else:
        row[name] = m
ROW_X0 = xs[0] + shift
ROW_X1 = row["XMSN"].x2

# ---------------------------------------------------------------- the row's wiring
H_ROW = max(m.y2 - m.y1 for m in list(row.values()) + [m for t, m in ota + pair])
# channel B over the tallest device; X kept 1 um off VDD (X's pole sets the loop's margin)
TB = {"X": ROW_Y + max(H_ROW, pair[0][1].y2 - ROW_Y + 0.7) + 1.4}
TB["VDD"] = TB["X"] + 2.0
Y_TIE = ptap_bar(ROW_X0 - 1.0, ROW_X1 + 1.0, ROW_Y - 2.3)     # the row's tie bar (VSS)
# S-net and GP straps in the top region of the PMOS, their VDD straps half-way down
H_P = min(m.y2 - m.y1 for m in [row[k] for k in ("XMOT", "XMPB", "XMSP", "XMFP")] + [m for t, m in ota])
Y_S = ROW_Y + H_P - 0.45
Y_V = ROW_Y + H_P / 2
Y_LOW = ROW_Y + 0.45                       # low strap row
stubs = {k: [] for k in TA}                # x of every stub on a channel-A track
ups = {k: [] for k in TB}                  # x of every Metal3 riser onto a channel-B track


def riser(x, y_dev, net, dev_layer="Metal2"):
    """A Metal3 riser from dev_layer at y_dev up to the channel-B track of net."""
    d.via(x, y_dev, dev_layer, "Metal3")
    if dev_layer == "Metal2":
        pad2(x, y_dev)
    vline("Metal3", x, y_dev, TB[net])
    d.via(x, TB[net], "Metal3", "Metal4")
    ups[net].append(x)


def drop(x, y_dev, net, dev_layer="Metal2"):
    """A Metal3 stub from dev_layer at y_dev down to the channel-A track of net."""
    stub(x, y_dev, TA[net], dev_layer)
    stubs[net].append(x)


# --- OTA mirror XMLA (diode) / XMLB, one gate strap; sources to the tie bar
mla, mlb = row["XMLA"], row["XMLB"]
d.rect("GatPoly", mla.gates[0][0], ROW_Y - 0.75, mlb.gates[-1][2], ROW_Y - 0.18)
xda = mla.cx(mla.D[0])
d.rect("Metal1", mla.D[0][0], Y_LB, mla.D[0][2], ROW_Y + 0.01)      # the diode: D to G
d.via(xda, Y_LB, "GatPoly", "Metal2")
vline("Metal2", xda, Y_DA, Y_LB, 0.3)
for m in (mla, mlb):
    m.down(m.S, Y_TIE)
drop(mlb.cx(mlb.D[0]), Y_LOW, "G", "Metal1")
# --- XMB1: PB's source; gate NBIAS contacted left of its source strip
b1 = row["XMB1"]
b1.down(b1.S, Y_TIE)
xs_ = b1.cx(b1.S[0]) - 0.6
b1.gate_strap("b", x1=xs_ - 0.15)
d.via(xs_, Y_LB, "GatPoly", "Metal2")
drop(xs_, Y_LB, "NBIAS")
drop(b1.cx(b1.D[0]), Y_LOW, "PB", "Metal1")
# --- XMK: start-up; S to G, D to VDD, gate X contacted right of its drain
mk = row["XMK"]
drop(mk.cx(mk.S[0]), Y_LOW, "G", "Metal1")
riser(mk.cx(mk.D[0]), mk.y2 - 0.45, "VDD", "Metal1")
xg_mk = mk.cx(mk.D[0]) + 0.9
mk.gate_strap("t", x2=xg_mk + 0.15)
d.via(xg_mk, mk.y2 + 0.465, "GatPoly", "Metal2")
riser(xg_mk, mk.y2 + 0.465, "X")

# --- OTA input pair (ABBA) in its NWell at S
A = [m for t, m in ota if t == "A"]
B = [m for t, m in ota if t == "B"]
o1, o2 = ota[0][1], ota[-1][1]
for m in A:                                # XI on the A gates, over the pieces
    yt = m.gate_strap("t")
    d.via((m.x1 + m.x2) / 2, yt, "GatPoly", "Metal2")
for m in B:                                # VREF on the B gates, under the pieces
    yb = m.gate_strap("b")
    d.via((m.x1 + m.x2) / 2, yb, "GatPoly", "Metal2")
Y_XI = o1.y2 + 0.465
hline("Metal2", Y_XI, ROW_X0 - 3.0, max(m.x2 for m in A) - 0.4)
hline("Metal2", Y_LB, min(m.x1 for m in B) + 0.4, max(m.x2 for m in B) - 0.4)
drop((B[0].x1 + B[0].x2) / 2, Y_LB, "VREF")
for t, m in ota:
    m.strap(m.S, Y_S)
    m.strap(m.D, Y_LOW if t == "A" else Y_LOW + 0.9)
hline("Metal2", Y_LOW, o1.x1 - 1.0, max(m.x2 for m in A) - 0.1)        # DA
hline("Metal2", Y_LOW + 0.9, min(m.x1 for m in B) + 0.1, o2.x2 - 0.1)  # G
drop((B[-1].x1 + B[-1].x2) / 2, Y_LOW + 0.9, "G")
x_j = o1.x1 - 0.8                          # DA down to the DA line (Metal3 jog)
d.via(x_j, Y_LOW, "Metal2", "Metal3")
vline("Metal3", x_j, Y_DA, Y_LOW)
d.via(x_j, Y_DA, "Metal2", "Metal3")
hline("Metal2", Y_DA, xda - 0.15, x_j + 0.2)
tap_x = o2.x2 + 1.0                        # the well's tie at S
stap = ntap(tap_x, ROW_Y, 0.6, o2.y2 - o2.y1)
d.via(tap_x + 0.3, Y_S, "Metal1", "Metal2")
row_vw = row["XMOT"]
hline("Metal2", Y_S, o1.x1, row_vw.cx(row_vw.D[-1]) + 0.25)           # S to XMOT's drains
nwell(o1.x1 - 0.5, ROW_Y - 0.45, tap_x + 0.6 + 0.5, o1.y2 + 0.45)

# --- PMOS sources at VDD: XMOT, XMPB (diode), XMRI, XMSP; gates on the PB line
ot, pb, ri, sp = row["XMOT"], row["XMPB"], row["XMRI"], row["XMSP"]
for m in (ot, ri, sp):
    yb = m.gate_strap("b", xs=[m.cx(s_) for s_ in m.S])
    for s_ in m.S:
        d.via(m.cx(s_), yb, "GatPoly", "Metal2")
yb = pb.gate_strap("b", xs=[pb.cx(s_) for s_ in pb.D])
for s_ in pb.D:                            # XMPB's diode: drain to its gate contact
    d.rect("Metal1", s_[0], Y_LB, s_[2], ROW_Y + 0.01)
    d.via(pb.cx(s_), yb, "GatPoly", "Metal2")
hline("Metal2", Y_LB, ot.x1, sp.x2)
drop((pb.x1 + pb.x2) / 2, Y_LB, "PB")
ot.strap(ot.D, Y_S)
for m in (ot, pb, sp):
    m.strap(m.S, Y_V)
ri.up(ri.S, Y_V + 0.2)
d.via(ri.cx(ri.S[0]), Y_V, "Metal1", "Metal2")
hline("Metal2", Y_V, ot.x1, sp.x2)
drop(ri.cx(ri.D[0]), ROW_Y + 0.4, "VREF", "Metal1")
sp.strap(sp.D, Y_S)
y_vt = ROW_Y + max(m.y2 - m.y1 for m in (ot, pb, sp, row["XMFP"])) + 0.75   # the well's tie at VDD, over the devices
vtap = ntap(ot.x1, y_vt, sp.x2 - ot.x1, 0.6)
x_vr = (pb.x2 + ri.x1) / 2                 # VDD riser between XMPB and XMRI
d.via(x_vr, y_vt + 0.3, "Metal1", "Metal3")
riser(x_vr, Y_V, "VDD")
nwell(ot.x1 - 0.5, ROW_Y - 0.45, sp.x2 + 0.5, y_vt + 0.6 + 0.4)

# --- CTLP follower XMFP in its NWell at GP: drains to the tie bar, sources on GP
fp = row["XMFP"]
fp.down(fp.D, Y_TIE)
yb = fp.gate_strap("b", xs=[fp.cx(s_) for s_ in fp.S])
for s_ in fp.S:
    d.via(fp.cx(s_), yb, "GatPoly", "Metal2")
hline("Metal2", Y_LB, fp.x1, fp.x2)
drop(fp.cx(fp.S[0]), Y_LB, "CTL")
fp.strap(fp.S, Y_S)
hline("Metal2", Y_S, sp.cx(sp.D[0]) - 0.25, fp.cx(fp.S[-1]) + 0.25)   # XMSP's drain to GP
gtap = ntap(fp.x1, y_vt, fp.x2 - fp.x1, 0.6)
x_gp = fp.cx(fp.S[-1])
d.via(x_gp, y_vt + 0.3, "Metal1", "Metal2")
pr = [m for t, m in pair]
Y_GP = pr[0].y2 + 0.465
vline("Metal2", x_gp, Y_S, Y_GP + 0.2)
nwell(fp.x1 - 0.5, ROW_Y - 0.45, fp.x2 + 0.5, y_vt + 0.6 + 0.4)

# --- XMR: the replica's pair device; S on TR, D on X, gate at VDD (contact left)
mr = row["XMR"]
drop(mr.cx(mr.S[0]), Y_LOW, "TR", "Metal1")
riser(mr.cx(mr.D[0]), mr.y2 - 0.45, "X", "Metal1")
xg_ = mr.cx(mr.S[0]) - 0.9
mr.gate_strap("t", x1=xg_ - 0.15)
d.via(xg_, mr.y2 + 0.465, "GatPoly", "Metal2")
riser(xg_, mr.y2 + 0.465, "VDD")

# --- the pair (ABBA ABBA): T under, VS and VC over, GN (A gates) under, GP (B) over
PA = [m for t, m in pair if t == "A"]
PB_ = [m for t, m in pair if t == "B"]
Y_T = ROW_Y + 0.6
Y_VC = pr[0].y2 - 0.6
Y_VS = max(pr[0].y2 - 2.4, (Y_T + Y_VC) / 2)   # VS up to 1.2 um under VC: little VC-VS coupling
for t, m in pair:
    m.strap(m.S, Y_T, w=1.0, rows=2)
    m.strap(m.D, Y_VC if t == "A" else Y_VS, w=0.6, rows=2)
    y = m.gate_strap("b" if t == "A" else "t")
    d.via((m.x1 + m.x2) / 2, y, "GatPoly", "Metal2")
hline("Metal2", Y_T, pr[0].x1, pr[-1].x2, 1.0)
hline("Metal2", Y_VC, pr[0].x1, pr[-1].x2, 0.6)
hline("Metal2", Y_VS, pr[0].x1, pr[-1].x2, 0.6)
hline("Metal2", Y_GP, x_gp - 0.15, max(m.x2 for m in PB_) - 0.4)
fn = row["XMFN"]
x_gn = fn.cx(fn.S[0])
hline("Metal2", Y_LB, min(m.x1 for m in PA) + 0.4, x_gn + 0.15)
# T from the tail array: two Metal3 columns (either side of the replica's)
for x in X_T:
    y_from = min(y for (a, b, y) in t_straps["T"] if a <= x <= b)
    vline("Metal3", x, y_from, Y_T, 1.0)
    d.via(x, Y_T, "Metal2", "Metal3", 2, 2)
# TR: the replica's column up to its channel-A track
y_from = min(y for (a, b, y) in t_straps["TR"])
vline("Metal3", X_TR, y_from, TA["TR"])
d.via(X_TR, TA["TR"], "Metal3", "Metal4")
stubs["TR"].append(X_TR)
# VC and VS leave upward on Metal3, symmetric about the pair's centre
X_VC, X_VS = AW / 2 - 2.0, AW / 2 + 2.0    # 3 um apart: little VC-VS coupling
d.via(X_VC, Y_VC, "Metal2", "Metal3", 2, 1)
d.via(X_VS, Y_VS, "Metal2", "Metal3", 2, 1)

# --- CTLN follower XMFN in its NWell at GN: drains to the tie bar, sources on GN
fn.down(fn.D, Y_TIE)
fn.strap(fn.S, Y_LOW)
vline("Metal2", x_gn, Y_LB, Y_LOW + 0.2, 0.3)
yt = fn.gate_strap("t", xs=[fn.cx(s_) for s_ in fn.S])
for s_ in fn.S:
    d.via(fn.cx(s_), yt, "GatPoly", "Metal2")
Y_CTLN = yt
ntx = fn.x2 + 1.0
ntap(ntx, ROW_Y, 0.6, fn.y2 - fn.y1)
d.via(ntx + 0.3, Y_LOW, "Metal1", "Metal2")
nwell(fn.x1 - 0.5, ROW_Y - 0.45, ntx + 0.6 + 0.5, fn.y2 + 0.45)
# --- XMSN in its NWell at VDD: D on GN, S on VDD, gate PB under
sn = row["XMSN"]
sn.strap(sn.D, Y_LOW)
hline("Metal2", Y_LOW, fn.cx(fn.S[0]) - 0.25, sn.cx(sn.D[-1]) + 0.25)
yb = sn.gate_strap("b", xs=[sn.cx(s_) for s_ in sn.S])
for s_ in sn.S:
    d.via(sn.cx(s_), yb, "GatPoly", "Metal2")
hline("Metal2", Y_LB, sn.x1, sn.x2)
drop((sn.x1 + sn.x2) / 2, Y_LB, "PB")
sn.strap(sn.S, Y_V)
y_st = max(Y_CTLN + 0.75, sn.y2 + 0.75)     # XMSN's tie, clear of the CTLN line
ntap(sn.x1, y_st, sn.x2 - sn.x1, 0.6)
x_sr = sn.cx(sn.S[-1])
d.via(x_sr, y_st + 0.3, "Metal1", "Metal3")
riser(x_sr, Y_V, "VDD")
nwell(sn.x1 - 0.5, ROW_Y - 0.45, sn.x2 + 0.5, y_st + 0.6 + 0.4)

# --- VSS: the row's tie bar down to the VSS track at both ends
for x in (ROW_X0 - 0.5, ROW_X1 + 0.5):
    stub(x, Y_TIE, TA["VSS"], "Metal1")
    stubs["VSS"].append(x)
# the array's top tie up to the VSS track
for x in (1.0, AW - 1.0):
    d.via(x, tie_y[-1], "Metal1", "Metal3")
    vline("Metal3", x, tie_y[-1], TA["VSS"])
    d.via(x, TA["VSS"], "Metal3", "Metal4")
    stubs["VSS"].append(x)
# G from the array's G column up to its track
vline("Metal3", XG, g_lines[0], TA["G"])
d.via(XG, TA["G"], "Metal3", "Metal4")
stubs["G"].append(XG)

X_CB, Y_CB = ROW_X1 + 4.0, ROW_Y + 0.6    # the balance MIM XCB, right of the row

# ================================================================ VREF divider
# XRD1..5 in a row of 1 um stripes (pitch 2 um) beside the array, left of the G
# column: XRD1 (the VDD end) under the gap between XMK and the OTA's well, so that its
# VDD riser passes the row where no other Metal3 runs; XRD5's low end on the array's
# first tie bar
x_dv = (xg_mk + x_j) / 2
X_DIV = x_dv - DIV_W / 2
Y_DIV = 1.0
div = []
for k in range(5):
    cell = d.rppd(DIV_W, DIV_L5 if k == 4 else DIV_L, 0)
    inst = d.place(cell, X_DIV + 2.0 * k, Y_DIV)
    div.append(sorted(d.terminals(inst), key=lambda b: b[1]))     # [bottom, top] contacts


def join(a, b):
    d.rect("Metal1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


join(div[0][0], div[1][0])                 # R1
join(div[1][1], div[2][1])                 # R2
join(div[2][0], div[3][0])                 # R3
t4, t5 = div[3][1], div[4][1]              # VREF: XRD4's top to XRD5's (shorter) top
d.rect("Metal1", t5[2] - 0.4, t5[1], t5[2], t4[3])
d.rect("Metal1", t4[0], t4[1], t5[2], t4[3])
b5 = div[4][0]                             # VSS: XRD5's low end down to the tie bar
d.rect("Metal1", b5[0], tie_y[0] - 0.13, b5[0] + 0.6, b5[3])
d.rect("Metal1", b5[0], tie_y[0] - 0.13, 0.0, tie_y[0] + 0.13)
t1 = div[0][1]
d.via(x_dv, (t1[1] + t1[3]) / 2, "Metal1", "Metal3")
vline("Metal3", x_dv, (t1[1] + t1[3]) / 2, TB["VDD"])
d.via(x_dv, TB["VDD"], "Metal3", "Metal4")
ups["VDD"].append(x_dv)
x_vref = (t4[0] + t4[2]) / 2
stub(x_vref, (t4[1] + t4[3]) / 2, TA["VREF"], "Metal1")
stubs["VREF"].append(x_vref)

# ================================================================ load row (RL, RLR)
P_RL = RL_W + 0.9                          # SalBlock space 0.42 um between units
X_RL0 = AW / 2 - (19 * P_RL + RL_W) / 2
Y_R0 = TB["VDD"] + 4.6
# position -> (unit, top net, bottom net); the replica chain runs from VDD at the
# right end to X at the left end (XR6 crosses over the load units)
RLPLAN = {0: ("XRLR12", "X", "XR11"), 1: ("XRLR11", "XR10", "XR11"), 2: ("XRLR10", "XR10", "XR9"),
          3: ("XRLR9", "XR8", "XR9"), 4: ("XRLR8", "XR8", "XR7"), 5: ("XRLR7", "XR6", "XR7"),
          6: ("XRLC1", "VDD", "RMC"), 7: ("XRLS1", "VDD", "RMS"), 8: ("XRLC3", "VC", "RMC"),
          9: ("XRLS3", "VS", "RMS"), 10: ("XRLS4", "VS", "RMS"), 11: ("XRLC4", "VC", "RMC"),
          12: ("XRLS2", "VDD", "RMS"), 13: ("XRLC2", "VDD", "RMC"),
          14: ("XRLR6", "XR6", "XR5"), 15: ("XRLR5", "XR4", "XR5"), 16: ("XRLR4", "XR4", "XR3"),
          17: ("XRLR3", "XR2", "XR3"), 18: ("XRLR2", "XR2", "XR1"), 19: ("XRLR1", "VDD", "XR1")}
rl_unit = d.rppd(RL_W, RL_L, 0)
pads = {}
for i in range(20):
    inst = d.place(rl_unit, X_RL0 + i * P_RL, Y_R0)
    bot, top = sorted(d.terminals(inst), key=lambda b: b[1])
    pads[i] = (bot, top)
Y_TOP = pads[0][1][3]                      # top of the top contacts
Y_BOT = pads[0][0][1]                      # bottom of the bottom contacts
# VC and VS leave the block along these lines to its right edge, 1.6 um apart (XR6 between
# them over the load units), VDD over them
TOPL = {"VC": Y_TOP + 1.2, "XR6": Y_TOP + 2.4, "VS": Y_TOP + 3.6, "VDD": Y_TOP + 6.0}
TOPW = {"XR6": 0.4, "VC": 0.8, "VS": 0.8, "VDD": 1.4}
BOTL = {"RMC": Y_BOT - 1.0, "RMS": Y_BOT - 1.9}
reach = {}
for i, (name, tn, bn) in RLPLAN.items():
    bot, top = pads[i]
    cx = (top[0] + top[2]) / 2
    for net, pad, lines, up_ in ((tn, top, TOPL, True), (bn, bot, BOTL, False)):
        # neighbours on the same net join on Metal1 at the contacts' level
        for j in (i - 1, i + 1):
            if j in RLPLAN and (RLPLAN[j][1] if up_ else RLPLAN[j][2]) == net and j == i + 1:
                join(pad, pads[j][1 if up_ else 0])
        if net in lines:
            w = 1.2 if net in ("VDD", "VC", "VS", "RMC", "RMS") else 0.4
            y = lines[net]
            if up_:
                d.rect("Metal1", cx - w / 2, pad[1], cx + w / 2, y + 0.2)
            else:
                d.rect("Metal1", cx - w / 2, y - 0.2, cx + w / 2, pad[3])
            d.via(cx, y, "Metal1", "Metal2", 3 if w > 1 else 1, 1)
            reach.setdefault(net, []).append(cx)
# VDD: the top line down to the VDD track over position 3 and between 12 and 13 (the
# track ends left of XCB, clear of XRB's stack)
X_VDN = []
for i in (3, 12.5):
    X_VDN.append(X_RL0 + i * P_RL + RL_W / 2)   # 12.5: the gap between positions 12 and 13
reach["VDD"] += X_VDN
for net, xs_ in reach.items():
    y = TOPL.get(net, BOTL.get(net))
    w = TOPW.get(net, 0.6)
    hline("Metal2", y, min(xs_) - 0.7, max(xs_) + 0.7, w)
# X: the chain's end (position 0) down to the X track, on a Metal3 column clear of the
# VDD risers that cross the X track's level (the nearest to the contact's centre)
bot, top = pads[0]
busy = ups["VDD"] + X_VDN
cands = [top[0] + 0.3 + 0.1 * k for k in range(int((top[2] - top[0] - 0.6) / 0.1) + 1)]
cands = [x for x in cands if all(abs(x - u) >= 1.0 for u in busy)]
if not cands:
    raise SystemExit("layout: no Metal3 column for X under position 0 clear of the VDD risers")
x_x = min(cands, key=lambda x: abs(x - (top[0] + top[2]) / 2))
d.rect("Metal1", x_x - 0.2, top[1], x_x + 0.2, Y_TOP + 1.0)
d.via(x_x, Y_TOP + 0.8, "Metal1", "Metal3")
vline("Metal3", x_x, TB["X"], Y_TOP + 0.8)
d.via(x_x, TB["X"], "Metal3", "Metal4")
ups["X"].append(x_x)
for x in X_VDN:
    d.via(x, TOPL["VDD"], "Metal2", "Metal3", 2, 1)
    vline("Metal3", x, TB["VDD"], TOPL["VDD"], 0.8)
    d.via(x, TB["VDD"], "Metal3", "Metal4", 2, 1)
    ups["VDD"].append(x)
# VC and VS: the pair's risers up to the top lines
for x, y0, net in ((X_VC, Y_VC, "VC"), (X_VS, Y_VS, "VS")):
    vline("Metal3", x, y0, TOPL[net], 1.0)
    d.via(x, TOPL[net], "Metal2", "Metal3", 2, 1)

# ================================================================ balance network (VS)
# XCB right of the row (top plate VB on TopMetal1, bottom plate VSS on Metal5); XRB over it
d.place(d.pcell("cmim", w=f"{XCB_W:g}u", l=f"{XCB_W:g}u"), X_CB, Y_CB)
rb = d.place(d.rppd(XRB_W, XRB_L, 0), X_CB + 1.0, Y_CB + XCB_W + 2.2)
rbb, rbt = sorted(d.terminals(rb), key=lambda b: b[1])
x_rb = (rbb[0] + rbb[2]) / 2
y_vb = (rbb[1] + rbb[3]) / 2
d.via(x_rb, y_vb, "Metal1", "TopMetal1")
d.rect("TopMetal1", x_rb - 0.9, Y_CB + XCB_W - 2.0, x_rb + 0.9, y_vb + 0.82)
y_vsb = (rbt[1] + rbt[3]) / 2
d.via(x_rb, y_vsb, "Metal1", "Metal3")
vline("Metal3", x_rb, y_vsb, TOPL["VS"])
d.via(x_rb, TOPL["VS"], "Metal2", "Metal3")
x_cbv = X_CB - 0.3                         # the bottom plate to the VSS track
d.via(x_cbv, Y_CB + 1.0, "Metal3", "Metal5")
vline("Metal3", x_cbv, TA["VSS"], Y_CB + 1.0)
d.via(x_cbv, TA["VSS"], "Metal3", "Metal4")
stubs["VSS"].append(x_cbv)

# ================================================================ tracks and ports
X_LEFT = min(ROW_X0, X_DIV) - 3.0
X_RIGHT = max(X_CB + XCB_W + 0.6, X_RL0 + 19 * P_RL + RL_W) + 1.0
left_ports = {"NBIAS": "NBIAS", "CTL": "CTLP", "VSS": "VSS"}
for net, xs_ in stubs.items():
    a = X_LEFT if net in left_ports else min(xs_) - 0.3
    hline("Metal4", TA[net], a, max(xs_) + 0.3)
    if net in left_ports:
        d.port("Metal4", left_ports[net], X_LEFT, TA[net] - 0.2, X_LEFT + 1.0, TA[net] + 0.2)
for net, xs_ in ups.items():
    a = X_LEFT if net == "X" else min(xs_) - 0.5
    b = max(xs_) + 0.5
    hline("Metal4", TB[net], a, b, 1.4 if net == "VDD" else 0.4)
d.port("Metal4", "X", X_LEFT, TB["X"] - 0.2, X_LEFT + 1.0, TB["X"] + 0.2)
d.port("Metal2", "XI", X_LEFT, Y_XI - 0.2, X_LEFT + 1.0, Y_XI + 0.2)
for net in ("VC", "VS"):
    hline("Metal2", TOPL[net], max(reach[net]), X_RIGHT, 0.8)
    d.port("Metal2", net, X_RIGHT - 1.0, TOPL[net] - 0.4, X_RIGHT, TOPL[net] + 0.4)
hline("Metal2", Y_CTLN, fn.cx(fn.S[0]) - 0.25, X_RIGHT)
d.port("Metal2", "CTLN", X_RIGHT - 1.0, Y_CTLN - 0.2, X_RIGHT, Y_CTLN + 0.2)
xv0 = min(reach["VDD"]) - 0.7
d.port("Metal2", "VDD", xv0, TOPL["VDD"] - 0.7, xv0 + 1.0, TOPL["VDD"] + 0.7)

d.write(globals().get("out", "build/gds/ctl_driver.gds"))
