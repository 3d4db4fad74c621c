"""trim_bank layout: the 4-bit binary MIM bank on LP/LN (cells/trim_bank.spice).

Floor plan (um; x across, y up), drawn from the kit's PCells one at a time:
- one column of 15 unit rows at a 6.45 um pitch (a 4.45 um MIM, its 0.6 um
  bottom-plate margin each side, 0.8 um between plates). Row k carries a unit of bit
  SEQ[k] = 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3: every bit's units are spread about the
  middle row (bit 0), bit 3 on every other row;
- each row, left to right: the LP-side MIM; its plate's own feed (rppd 0.5 x 17 um,
  folded in four stripes) and pull-down (0.5 um); the four VM buses (Metal3); the
  unit switch (16u/0.13u, 8 fingers); then the mirror image for the LN plate. Every
  RF node (a unit's two plates) is wired inside its own row, the same in every row,
  so the drawn bank stays binary; only static nets run the column: VM0..VM3
  (Metal3, a copy each side), TRIM0..TRIM3 (Metal4, over the switches) and the VSS
  spine (Metal5, on the centre line);
- in a row: the plate reaches its row's Metal2 strap through a Metal1-Metal5 via on
  a tab of the bottom plate (LP plate's strap high, y0 + 3.35, over the switch's
  strips of that plate; LN plate's low, y0 + 1.85); the switch's gates and both
  pull-downs' gates are one poly strap under the row, contacted up to TRIMn; the
  pull-downs' sources and a substrate tie on the centre line share a Metal2 VSS
  strap at the top of the row, down to the spine;
- the MIMs' top plates (TopMetal1) of a side are one strap, LP left, LN right;
- every plate net is labelled with its schematic name (PPn_k, PNn_k) on its strap,
  so the extraction keeps the names that the trim_sweep bench probes;
- below the column, a routing channel (one Metal2 line a net: VDD, VSS, VM0..VM3)
  and the eight divider resistors (154 um, four stripes each), turned so that both
  contacts face the channel.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

d = draw.Drawing("trim_bank")

A = 4.45            # unit MIM side (cells/trim_bank.spice: 4.45u x 4.45u)
P = 6.45            # row pitch
SEQ = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
NROW = len(SEQ)
XSW = 14.0          # the switch's left edge (PCell origin)
SWW = 4.38          # its PCell width (8 fingers of 0.13 um at a 0.51 um pitch)
C = XSW + SWW / 2   # centre line
XTAB = 5.6          # the plate's via (Metal1 to Metal5), beside its MIM
XFEED = 6.2         # the feed's PCell origin
XPD = 9.6           # the pull-down's PCell origin
VM_X = [10.6 + 0.8 * b for b in range(4)]          # VM0..VM3 buses, left copy (0.3 wide)
TRIM_X = [XSW + 0.3, XSW + 1.1, XSW + 3.3, XSW + 4.1]   # TRIM0..3 buses (0.4 wide)
Y_HI, Y_LO = 3.35, 1.85                            # LP and LN plates' strap heights


def mx(x):
    """mirror about the centre line"""
    return 2 * C - x


unit_cap = d.pcell("cmim", w=f"{A}u", l=f"{A}u")
switch = d.pcell("nmos", w="16u", l="0.13u", ng=8)
pulldown = d.pcell("nmos", w="0.5u", l="0.13u", ng=1)
feed = d.rppd(0.5, 17.0, 3)
tap = d.pcell("ptap1", w="1u", l="1u")
units = {b: 0 for b in range(4)}

for k, bit in enumerate(SEQ):
    y0 = k * P
    u = units[bit]
    units[bit] += 1
    ys = y0 + 1.6                      # the switch's and pull-downs' active bottom
    # --- the switch: even units' inner strips on the LP plate, odd units' mirrored
    sw = d.place(switch, XSW, ys)
    strips = d.terminals(sw)
    gates = d.terminals(sw, "GatPoly")
    lp_strips = [s for i, s in enumerate(strips) if (i % 2 == 1) == (u % 2 == 0)]
    ln_strips = [s for s in strips if s not in lp_strips]
    for x1, _, x2, _ in lp_strips:
        d.via((x1 + x2) / 2, y0 + Y_HI, "Metal1", "Metal2")
    for x1, _, x2, _ in ln_strips:
        d.via((x1 + x2) / 2, y0 + Y_LO, "Metal1", "Metal2")
    # one poly strap under the row: the switch's gates and both pull-downs' gates
    d.rect("GatPoly", XPD + 0.2, ys - 0.6, mx(XPD + 0.2), gates[0][1])
    d.via(TRIM_X[bit] + 0.2, ys - 0.39, "GatPoly", "Metal4")
    # --- the two plates, mirror images: (side x-mapping, strap height, strap's far end)
    for side, f in ((0, lambda x: x), (1, mx)):
        yh = y0 + (Y_HI if side == 0 else Y_LO)
        strap_end = (lp_strips if side == 0 else ln_strips)
        xs_far = max(s[2] for s in strap_end) + 0.07 if side == 0 else min(s[0] for s in strap_end) - 0.07
        d.place(unit_cap, f(0.0) if side == 0 else f(A), y0)
        # bottom-plate tab and its via down to the row's Metal2 strap
        d.rect("Metal5", f(A), yh - 0.35, f(XTAB + 0.2), yh + 0.35)
        d.via(f(XTAB), yh, "Metal1", "Metal5")
        d.rect("Metal2", f(XTAB - 0.2), yh - 0.15, xs_far, yh + 0.15)
        d.label("Metal2", f"{'PP' if side == 0 else 'PN'}{bit}_{u}", f(XTAB), yh)
        # the feed: plate contact to the tab's via, VM contact to the bit's VM bus
        fx = XFEED if side == 0 else mx(XFEED) - 2.54      # four stripes: 2.54 um of poly
        fi = d.place(feed, fx, y0 + 1.0)
        pads = d.terminals(fi)
        plate_pad, vm_pad = (pads[0], pads[1]) if side == 0 else (pads[1], pads[0])
        px = (plate_pad[0] + plate_pad[2]) / 2
        d.rect("Metal1", min(px, f(XTAB)) - 0.15, plate_pad[1], max(px, f(XTAB)) + 0.15, plate_pad[3])
        d.rect("Metal1", f(XTAB) - 0.15, plate_pad[1], f(XTAB) + 0.15, yh)
        vx = (vm_pad[0] + vm_pad[2]) / 2
        bus = f(VM_X[bit]) + (0.15 if side == 0 else -0.15)
        d.via(vx, y0 + 0.72, "Metal1", "Metal2")
        d.rect("Metal2", min(vx, bus) - 0.15, y0 + 0.57, max(vx, bus) + 0.15, y0 + 0.87)
        d.via(bus, y0 + 0.72, "Metal2", "Metal3")
        # the pull-down: drain to the plate's strap, source up to the VSS strap
        pd = d.place(pulldown, XPD if side == 0 else mx(XPD) - 0.81, ys)
        ps_ = d.terminals(pd)
        src, drn = (ps_[0], ps_[1]) if side == 0 else (ps_[1], ps_[0])
        dx = (drn[0] + drn[2]) / 2
        d.via(dx, ys + 0.25, "Metal1", "Metal2")
        d.rect("Metal2", dx - 0.15, min(ys + 0.25, yh) - 0.15, dx + 0.15, max(ys + 0.25, yh) + 0.15)
        sx = (src[0] + src[2]) / 2
        d.rect("Metal1", src[0], src[3], src[2], y0 + 5.25)
        d.via(sx, y0 + 5.25, "Metal1", "Metal2")
    # the VSS strap across the row, the substrate tie on the centre line, the spine
    d.rect("Metal2", XPD, y0 + 5.1, mx(XPD), y0 + 5.4)
    d.place(tap, C - 0.5, y0 + 4.75)
    d.via(C, y0 + 5.25, "Metal1", "Metal5")

# --- the dividers below a routing channel: per bit XRTn (VDD to VMn) and XRBn (VMn
# to VSS), 154 um each in four stripes, both contacts facing the channel; one
# horizontal Metal2 line a net, reached from each contact by a Metal1 stub
LINES = ["VDD", "VSS"] + [f"VM{n}" for n in range(4)]
Y_LINE = {net: -2.0 - 0.7 * i for i, net in enumerate(LINES)}
Y_RES = Y_LINE[LINES[-1]] - 1.2
div = d.rppd(0.5, 154.0, 3)
reach = {net: [] for net in LINES}
x = 0.0
for n in range(4):
    for a, b in (("VDD", f"VM{n}"), (f"VM{n}", "VSS")):
        inst = d.place(div, x, Y_RES, rot=180)
        x1, _, x2, _ = d.bbox(inst)
        for (px1, py1, px2, py2), net in zip(d.terminals(inst), (a, b)):
            cx = (px1 + px2) / 2
            d.rect("Metal1", px1, py1, px2, Y_LINE[net] + 0.2)
            d.via(cx, Y_LINE[net], "Metal1", "Metal2")
            reach[net].append(cx)
        x += (x2 - x1) + 1.0
for b in range(4):
    for xb in (VM_X[b] + 0.15, mx(VM_X[b] + 0.15)):
        reach[f"VM{b}"].append(xb)
        d.via(xb, Y_LINE[f"VM{b}"], "Metal2", "Metal3")
        d.rect("Metal3", xb - 0.15, Y_LINE[f"VM{b}"] - 0.2, xb + 0.15, (NROW - 1) * P + 1.0)
reach["VSS"].append(C)
d.via(C, Y_LINE["VSS"], "Metal2", "Metal5")
for net, xs in reach.items():
    d.rect("Metal2", min(xs) - 0.25, Y_LINE[net] - 0.15, max(xs) + 0.25, Y_LINE[net] + 0.15)
YB = Y_LINE[LINES[-1]] - 0.3
YT = NROW * P

# --- column buses and ports
for b in range(4):
    d.rect("Metal4", TRIM_X[b], YB, TRIM_X[b] + 0.4, YT - P + 1.6)
    d.port("Metal4", f"TRIM{b}", TRIM_X[b], YB, TRIM_X[b] + 0.4, YB + 1.0)
d.rect("Metal5", C - 0.35, Y_LINE["VSS"] - 0.35, C + 0.35, YT)
d.port("Metal5", "VSS", C - 0.35, YT - 1.0, C + 0.35, YT)
xv = min(reach["VDD"]) - 0.25
d.port("Metal2", "VDD", xv, Y_LINE["VDD"] - 0.15, xv + 1.0, Y_LINE["VDD"] + 0.15)
# top plates: one TopMetal1 strap a side over the column
ytop = YT - P + A
d.rect("TopMetal1", -0.02, 0, A + 0.02, ytop)
d.rect("TopMetal1", mx(A + 0.02), 0, mx(-0.02), ytop)
d.port("TopMetal1", "LP", -0.02, ytop - 2.0, A + 0.02, ytop)
d.port("TopMetal1", "LN", mx(A + 0.02), ytop - 2.0, mx(-0.02), ytop)

d.write(globals().get("out", "build/gds/trim_bank.gds"))
