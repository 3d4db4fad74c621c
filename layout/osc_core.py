"""osc_core layout: the cross-coupled pair, its tail and the bias diode (cells/osc_core.spice).

Floor plan (um; x across, y up), drawn from the kit's PCells one at a time:
- the pair: XM1 and XM2 (216 um each, 108 fingers of 2 um at L 0.13 um) as four rows
  of 54-finger nmos PCells (27.84 x 2.36 um), A B B A from the bottom (A = XM1, drain
  LP, gate LN; B = XM2, drain LN, gate LP): common centroid about the middle of the
  array, the two devices interleaved row by row. Row pitch 4.2 um. In each row the 27
  inner strips are drains, the 28 others sources; a Metal2 drain bus (0.8 um) runs over
  the upper half of the fingers and a Metal2 source bus (0.8 um) over the lower half,
  0.4 um apart, each strip joined to its bus by a Via1; the gate bar runs above the row
  (GatPoly 0.36 um, a contact a finger, Metal1 0.28 um on it); a ptap strip runs under
  every row.
- the cross-connection on two Metal3 spines (1 um wide) at the rows' two ends, mirror
  images about the array's centre line: LP at the left end takes the A rows' drain
  buses (Metal2 stubs) and the B rows' gate bars (Metal1 stubs), LN at the right end
  the B rows' drain buses and the A rows' gate bars. The array's PCells are symmetric
  about the centre line, so LP and LN see the same wiring (only the A rows sit outside
  the B rows, the common-centroid order).
- TAIL: one Metal3 spine on the centre line, over all four rows (a Via2 array onto each
  source bus), down to the tail. It crosses each row's drain bus and gate bar once,
  two of LP's and two of LN's. TAIL carries a text label (not a port), so that the
  benches can read its voltage in the extracted netlist.
- below the pair: the tail XMT (20 fingers of 4 um at L 0.5 um, one PCell centred under
  the centre line) with the bias diode XMD as a 21st finger at its right end, the same
  PCell pitch and orientation, its source strip shared with the tail's last source;
  one gate bar over the 21 gates (NBIAS); the diode's drain strip rises into it. The
  tail's drains go up to a Metal2 bus under the TAIL spine, its sources down to a ptap
  strip. XRI (rppd 2 x 4 um) beside the diode, its upper contact on the gate bar.
- above the pair: the fixed tank MIMs XCP and XCN (3.66 um), one over each spine's top;
  each spine rises through a Metal3-TopMetal1 stack to a TopMetal1 strap that covers
  its MIM's top plate and leaves the block at the top edge (ports LP, LN: towards the
  trim bank, whose LP/LN straps are TopMetal1, and the off-core inductor). The MIMs'
  bottom plates (Metal5) go to the guard ring.
- a ptap guard ring (0.6 um of Activ, Metal1) round everything, tied to VSS; every row's
  ptap strip and the tail's reach it on Metal1. Ports: LP, LN (TopMetal1, top edge),
  IREF, NBIAS (Metal2, bottom edge), VSS (Metal1, the ring).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

d = draw.Drawing("osc_core")

# ---- the pair
NF = 54                 # fingers per PCell (two PCells a device)
FP = 0.51               # finger pitch of the 2 um, 0.13 um PCell
RW = 0.07 + NF * FP + 0.23   # a row's width (27.84)
XC = RW / 2             # centre line
PITCH = 4.2
ROWS = ["A", "B", "B", "A"]
X_LP, X_LN = XC - RW / 2 - 2.0, XC + RW / 2 + 2.0   # spine centres (mirror images)
SPW = 1.0               # spine width (Metal3)
Y_SPB = 1.0             # spines' lower end
Y_STK = 4 * PITCH + 0.3 # centre of the spines' Metal3-TopMetal1 stack (16.5)

# ---- the guard ring's inner edges and the taps
RG_L, RG_R = X_LP - 3.6, X_LN + 3.6     # ring's inner x (Activ 0.6 um outside)
RG = 0.6                                 # ring width (Activ)
Y_T = -6.0              # the tail PCell's origin (Activ -6 .. -2)
RG_B = Y_T - 2.2        # ring's inner y, bottom
RG_T = Y_STK + 6.3      # ring's inner y, top (above the MIMs)

pair = d.pcell("nmos", w=f"{2 * NF}u", l="0.13u", ng=NF)
strip = lambda w: d.pcell("ptap1", w=f"{w:.2f}u", l="0.4u")   # noqa: E731


def tap_strip(x1, x2, y):
    """A ptap strip of Activ from x1 to x2, 0.4 um tall from y; returns the y of its
    Metal1's centre line."""
    d.place(strip(x2 - x1), x1, y)
    return y + 0.2


def ring_bridge_m1(x1, x2, yc):
    """Metal1 from a tap strip to the ring's sides (x1, x2 at the ring's inner edges
    reach 0.3 um into the ring's Metal1)."""
    d.rect("Metal1", x1, yc - 0.13, x2, yc + 0.13)


for k, kind in enumerate(ROWS):
    y0 = k * PITCH
    inst = d.place(pair, 0.0, y0)
    strips = d.terminals(inst)
    gates = d.terminals(inst, "GatPoly")
    assert len(strips) == NF + 1 and len(gates) == NF
    # strips to the buses: drains (odd) at the upper half, sources (even) at the lower
    for i, (x1, _, x2, _) in enumerate(strips):
        d.via((x1 + x2) / 2, y0 + (1.6 if i % 2 else 0.4), "Metal1", "Metal2")
    d.rect("Metal2", -0.05, y0 + 0.0, RW + 0.05, y0 + 0.8)     # source bus
    d.rect("Metal2", -0.05, y0 + 1.2, RW + 0.05, y0 + 2.0)     # drain bus
    # gate bar above the row: poly, a contact a finger, Metal1
    g1, g2 = gates[0][0], gates[-1][2]
    d.rect("GatPoly", g1, y0 + 2.18, g2, y0 + 2.54)
    for (x1, _, x2, _) in gates:
        d.via((x1 + x2) / 2, y0 + 2.36, "GatPoly", "Metal1")
    d.rect("Metal1", g1 - 0.06, y0 + 2.22, g2 + 0.06, y0 + 2.50)
    # ptap strip under the row, its Metal1 to the ring's two sides
    yc = tap_strip(RG_L + 0.4, RG_R - 0.4, y0 - 0.95)
    ring_bridge_m1(RG_L - 0.3, RG_R + 0.3, yc)
    # the cross-connection: drain bus to its spine (Metal2 stub), gate bar to the
    # other spine (Metal1 stub), at the opposite ends of the row
    xd, xg = (X_LP, X_LN) if kind == "A" else (X_LN, X_LP)
    if xd < XC:
        d.rect("Metal2", xd - SPW / 2, y0 + 1.2, 0.0, y0 + 2.0)
        d.rect("Metal1", g2, y0 + 2.22, xg + SPW / 2, y0 + 2.50)
    else:
        d.rect("Metal2", RW, y0 + 1.2, xd + SPW / 2, y0 + 2.0)
        d.rect("Metal1", xg - SPW / 2, y0 + 2.22, g1, y0 + 2.50)
    d.via(xd, y0 + 1.6, "Metal2", "Metal3", 2, 2)
    d.via(xg, y0 + 2.36, "Metal1", "Metal3")
    # TAIL: the source bus up to the centre spine
    d.via(XC, y0 + 0.4, "Metal2", "Metal3", 3, 2)

# ---- tail and bias diode (one diffusion: the diode is the 21st finger)
tail = d.pcell("nmos", w="80u", l="0.5u", ng=20)
diode = d.pcell("nmos", w="4u", l="0.5u", ng=1)
TP = 0.88                               # finger pitch of the 4 um, 0.5 um PCell
TW = 0.07 + 20 * TP + 0.23              # 17.9
X_T = XC - TW / 2
X_D = X_T + 20 * TP                     # the diode's source strip is the tail's last source
ti = d.place(tail, X_T, Y_T)
di = d.place(diode, X_D, Y_T)
tstrips = d.terminals(ti)
tgates = d.terminals(ti, "GatPoly") + d.terminals(di, "GatPoly")
dstrips = d.terminals(di)
for i, (x1, _, x2, _) in enumerate(tstrips):
    cx = (x1 + x2) / 2
    if i % 2:       # drain: up to the TAIL bus (Metal2)
        d.via(cx, Y_T + 2.9, "Metal1", "Metal2", 1, 2)
    else:           # source: down to the tail's tap strip
        d.rect("Metal1", x1, Y_T - 0.8, x2, Y_T)
d.rect("Metal2", X_T - 0.05, Y_T + 2.2, X_T + TW + 0.05, Y_T + 3.6)
d.via(XC, Y_T + 2.9, "Metal2", "Metal3", 3, 3)
d.rect("Metal3", XC - SPW / 2, Y_T + 2.2, XC + SPW / 2, 3 * PITCH + 0.8)   # TAIL spine
# TAIL named (a text label, not a port) so that benches can probe the node after extraction
d.top.shapes(d.layer("Metal3", 25)).insert(draw.pya.Text("TAIL", draw.pya.Trans(draw.um(XC), draw.um(-1.0))))
# gate bar over the 21 gates (NBIAS), the diode's drain strip rising into it
d.rect("GatPoly", tgates[0][0], Y_T + 4.18, tgates[-1][2], Y_T + 4.54)
for (x1, _, x2, _) in tgates:
    d.via((x1 + x2) / 2, Y_T + 4.36, "GatPoly", "Metal1")
dx1, _, dx2, _ = dstrips[1]
d.rect("Metal1", dx1, Y_T + 4.0, dx2, Y_T + 4.5)
# XRI beside the diode: upper contact on the gate bar's Metal1, lower one to IREF
X_R = X_D + 2.4
ri = d.place(d.pcell("rppd", w="2u", l="4u", b=0), X_R, Y_T + 0.07)
rpads = d.terminals(ri)
X_NB = X_R + 3.0
d.rect("Metal1", tgates[0][0] - 0.06, Y_T + 4.22, X_NB + 0.2, Y_T + 4.50)
d.via(X_NB, Y_T + 4.36, "Metal1", "Metal2")
X_IR = (rpads[0][0] + rpads[0][2]) / 2
Y_IR = (rpads[0][1] + rpads[0][3]) / 2
d.via(X_IR, Y_IR, "Metal1", "Metal2", 2, 1)
# tail's tap strip, on the ring's left side only (the rppd's lower contact is at the right)
yc = tap_strip(RG_L + 0.4, X_D + 1.6, Y_T - 1.0)
ring_bridge_m1(RG_L - 0.3, X_D + 1.4, yc)

# ---- the guard ring: four ptap strips, the corners bridged
YB0, YT1 = RG_B - RG, RG_T + RG
d.place(d.pcell("ptap1", w=f"{RG_R - RG_L + 2 * RG:.2f}u", l=f"{RG}u"), RG_L - RG, YB0)
d.place(d.pcell("ptap1", w=f"{RG_R - RG_L + 2 * RG:.2f}u", l=f"{RG}u"), RG_L - RG, RG_T)
side = d.pcell("ptap1", w=f"{RG}u", l=f"{RG_T - RG_B - 0.8:.2f}u")
d.place(side, RG_L - RG, RG_B + 0.4)
d.place(side, RG_R, RG_B + 0.4)
for x in (RG_L - RG, RG_R):
    for y1, y2 in ((RG_B - 0.1, RG_B + 0.5), (RG_T - 0.5, RG_T + 0.1)):
        d.rect("Activ", x, y1, x + RG, y2)
        d.rect("pSD", x - 0.03, y1 - 0.03, x + RG + 0.03, y2 + 0.03)
        d.rect("Metal1", x + 0.12, y1 - 0.3, x + RG - 0.12, y2 + 0.3)

# ---- ports at the bottom: NBIAS and IREF down across the ring on Metal2
Y_PB = YB0 - 1.0
d.rect("Metal2", X_NB - 0.2, Y_PB, X_NB + 0.2, Y_T + 4.56)
d.port("Metal2", "NBIAS", X_NB - 0.2, Y_PB, X_NB + 0.2, Y_PB + 0.6)
d.rect("Metal2", X_IR - 0.2, Y_PB, X_IR + 0.2, Y_IR + 0.1)
d.port("Metal2", "IREF", X_IR - 0.2, Y_PB, X_IR + 0.2, Y_PB + 0.6)
d.port("Metal1", "VSS", RG_L - RG + 0.12, YB0 + 0.12, RG_L - RG + 2.12, YB0 + RG - 0.12)

# ---- LP and LN: spines up to TopMetal1, the MIMs, the exits at the top edge
MIM = 3.66               # fixed tank MIM side (cells/osc_core.spice: XCP, XCN)
cap = d.pcell("cmim", w=f"{MIM}u", l=f"{MIM}u")
stack = d.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2,
                vn_rows=2, vt1_columns=2, vt1_rows=2)
Y_MIM = Y_STK + 1.8          # MIM's lower edge (its Metal5 plate 0.6 um below)
Y_TOP = YT1 + 1.0            # the block's top edge (ports)
for name, x in (("LP", X_LP), ("LN", X_LN)):
    d.rect("Metal3", x - SPW / 2, Y_SPB, x + SPW / 2, Y_STK + 0.5)
    sb = stack.bbox()
    d.place(stack, x - (sb.left + sb.right) / 2000, Y_STK - (sb.bottom + sb.top) / 2000)
    d.place(cap, x - MIM / 2, Y_MIM)
    d.rect("TopMetal1", x - 1.05, Y_STK - 1.05, x + 1.05, Y_TOP)
    d.port("TopMetal1", name, x - 1.05, Y_TOP - 1.64, x + 1.05, Y_TOP)
    # bottom plate (Metal5) to the ring's side
    xo, xr = (x - MIM / 2 - 0.6, RG_L - RG / 2) if x < XC else (x + MIM / 2 + 0.6, RG_R + RG / 2)
    ym = Y_MIM + MIM / 2
    d.rect("Metal5", min(xo, xr - 0.3), ym - 0.5, max(xo, xr + 0.3), ym + 0.5)
    d.via(xr, ym, "Metal1", "Metal5")

d.write(globals().get("out", "build/gds/osc_core.gds"))
