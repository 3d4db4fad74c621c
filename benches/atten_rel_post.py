"""Post script of the atten_rel bench: reads what benches/atten_rel.sp wrote in
$SIGNOFF_DIR and prints the figures as 'name = number'.

The bench drives the attenuator (cells/atten.spice) with the real control driver
(cells/ctl_driver.spice) from static CTLP/CTLN levels through 50 ohm, and feeds RFIN
from the real buffer (cells/buffer.spice) at the tank's swing; VC, VS and
Vm = V(VC) + V(VS) are read at each level, and the derived relation (with the
series gates' bias map read from the same levels) is evaluated at the VC and VS read. Vm is the mean of V(VC) + V(VS) over all 15 levels (as the
lin bench defines it). The run fails, with the reason, if the driver's VC does not
reach both ends of [0.2 Vm, 0.8 Vm] or fewer than 9 levels fall inside it: the
window is never narrowed.

Figures (at the run's corner; the drawn blocks extracted, or the schematic with
--schematic):
  iso_db            on against off amplitude at RFO, 4.00 GHz, full RF swing (tran)
  iso_ac_db         the same from the small-signal .ac
  loss_db           on-state insertion loss, 10 log10(Pav / PL): Pav = Voc^2/(8 Re(Zs)) of
                    the buffer (Voc: its unloaded 4 GHz amplitude in the transient, Zs: its
                    output impedance from the .ac), PL = |V(RFO)|^2 Re(1/ZL)/2 into the
                    match (tran); ZL read from the bench's .ac of lmatch
  series_off_vt_mv  series gate off level minus the series threshold: V(G1) keyer off,
                    less Vrf, less Vt_s1 (triode fit against the gate voltage); the
                    design's target is about -100 mV (ORCA-KEYER design review, D1)
  shunt_on_vt_mv    shunt gate on level minus the shunt threshold: V(G3) keyer on, less
                    Vrf, less Vt_h (triode fit against the gate voltage)
  gate_ofs_mv       series gate offset keyer off, V(G1) - V(VC); gate_vce_mv: the VC at
                    which it has faded to zero (gate map, orca/atten_relation.py)
  bias_peak_mv      replica loop of the gate offset: largest deviation of V(G1) - V(VC)
                    from its final value after a +20 mV VDD step (keyer off, RF silent)
  bias_settle_ns    time from the step until that offset stays within 1 mV of its final
                    value (mean over the last 5 ns of the 60 ns record)
  lin_dev_pct       static envelope (tran amplitude at the 13 window levels) against its
                    best-fit line over VC in [0.2 Vm, 0.8 Vm], % of FS (FS = full-on amplitude)
  lin_dev_ac_pct    the same from the small-signal .ac
  lin_dev_rel_pct   the same predicted by the derived relation
  rel_err_pct       max |A_derived - A_simulated(.ac)| / FS over the window, %
  rel_shape_err_pct the same with each curve normalised to its own FS
  vrf_mv            DC level of the RF path (VRF) in the on state
  off_trough_vgs_mv largest VG - min(VD, VS) of an off series device over the settled
                    RF cycles (off state, full swing) minus its extracted Vt
  vgs_max_mv        largest |VGS| or |VGD| of M1, M2, M3 over the on and off transients
  voc_mv, zs_re_ohm, zs_im_ohm   the buffer's Thevenin equivalent (source of the relation)
  vc_rf_off_mv      4 GHz amplitude on the VC net (driver output) in the off state, full
                    swing: the RF that the series gates couple onto VC (design review, R6)
  vc_rf_on_mv       the same in the on state
  tau_vc_ps         Elmore delay at the slower series gate (G1, G2) for the driver's inputs
                    stepped off -> on with 100 ps edges, from the input edge's midpoint
  tau_vs_ps         the same at the shunt gate (G3, falling)
  t1090_vc_ps, t1090_vs_ps  10-90% time at the same gates
  fs_mv             full-on amplitude at RFO (tran)
  vm_mv             Vm, mean of V(VC) + V(VS) over the 15 levels; vm_span_pct: its
                    largest minus smallest over the levels, % of Vm
  vl_mv             the driver's low level, V(VS) in the on state; vh_mv: V(VC) there
  nwin              number of levels with VC inside [0.2 Vm, 0.8 Vm]
  zl_re_ohm, zl_im_ohm      the match's input impedance at 4.00 GHz
plus the relation's inputs fitted from the bench copies of M1, M2, M3 and Rp1 at the
attenuator's node voltages (beta in mS/V, Vt in mV, Rp in ohm; benches/atten_rel.sp,
header: no device probe survives the block's extraction).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from orca import atten_relation as rel  # noqa: E402

F0 = 4.0e9
FRAC = 0.1
SMOOTH = 0.05
NWIN = 13  # levels 0..12: VC = 0.2 Vm .. 0.8 Vm; 13: full on; 14: off
NMIN_WIN = 9
T_STEP = 0.5e-9  # the control step's start
EDGE = 100e-12   # its edge
NCOL_TR = 10
NCOL_OP = 14
T_VDD_STEP = 2.0e-9


def fail(msg):
    raise SystemExit(f"atten_rel_post: {msg}")


def sine_amp(t, y, f=F0):
    a = np.c_[np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t), np.ones_like(t)]
    c = np.linalg.lstsq(a, y, rcond=None)[0]
    return float(np.hypot(c[0], c[1]))


def load_tr(d, k):
    a = np.loadtxt(os.path.join(d, f"atten_rel_tr{k}"), skiprows=1)
    if a.ndim != 2 or a.shape[1] != NCOL_TR + 1 or a.shape[0] < 100:
        fail(f"transient {k} garbled")
    t = a[:, 0]
    m = t >= 1.5e-9  # 6 settled cycles at the end of the 3 ns run
    return t[m], a[m, 1:]


def elmore(t, v, t0, edge):
    """Area above the normalised step from the input edge's start t0, less half the
    edge: for a linear response to a ramp of length `edge` this is the Elmore delay
    (tau for a single pole). Works for rising and falling steps."""
    v0, v1 = v[0], v[-1]
    if abs(v1 - v0) < 1e-3:
        fail("the control step did not move the gate")
    m = t >= t0
    x = 1.0 - (v[m] - v0) / (v1 - v0)
    return float(np.trapezoid(x, t[m]) - edge / 2)


def t1090(t, v):
    v0, v1 = v[0], v[-1]
    u = (v - v0) / (v1 - v0)
    i10 = np.argmax(u >= 0.1)
    i90 = np.argmax(u >= 0.9)
    if u[i10] < 0.1 or u[i90] < 0.9:
        fail("the gate step does not reach 90%")
    tt = lambda i, lv: t[i - 1] + (lv - u[i - 1]) * (t[i] - t[i - 1]) / (u[i] - u[i - 1])
    return float(tt(i90, 0.9) - tt(i10, 0.1))


def read_levels(d):
    path = os.path.join(d, "atten_rel_levels.txt")
    if not os.path.exists(path):
        fail("no levels file: the deck did not run")
    lines = open(path).read().split("\n")
    head = lines[0].split()
    hd = dict(zip(head[0::2], map(float, head[1::2])))
    op, ac, extra = {}, {}, {}
    for ln in lines[1:]:
        w = ln.split()
        if not w:
            continue
        if w[0] == "op":
            op[int(float(w[1]))] = np.array(list(map(float, w[2:])))
        elif w[0] == "ac":
            ac[int(float(w[1]))] = complex(float(w[2]), float(w[3]))
        else:
            extra[w[0]] = [float(x) for x in w[1:]]
    if "window_fail_lo" in extra:
        vc, lo = extra["window_fail_lo"]
        fail(f"the driver's VC does not reach the window's bottom: its lowest VC is "
             f"{vc:.4f} V against 0.2 Vm = {lo:.4f} V (the window is never narrowed)")
    if "window_fail_hi" in extra:
        vc, hi = extra["window_fail_hi"]
        fail(f"the driver's VC does not reach the window's top: its highest VC is "
             f"{vc:.4f} V against 0.8 Vm = {hi:.4f} V (the window is never narrowed)")
    if extra.get("done") != [1.0] or len(op) != NWIN + 2 or len(ac) != NWIN + 2 \
            or "zl" not in extra or "zs" not in extra:
        fail("incomplete levels file")
    if any(len(op[k]) != NCOL_OP for k in op):
        fail("garbled op line")
    return hd, op, ac, extra


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    hd, op, ac, extra = read_levels(d)
    ks = range(NWIN + 2)
    col = lambda i: np.array([op[k][i] for k in ks])
    vc, vs, vrf = col(0), col(1), col(2)
    g1, g2, g3 = col(3), col(4), col(5)
    og1, og3, og2 = col(9), col(10), col(12)
    rp1, rp2, rh = op[NWIN][6], op[NWIN][7], op[NWIN][8]
    h_ac = np.array([ac[k] for k in ks])
    a_ac = np.abs(h_ac)
    vm_k = vc + vs
    vm = float(np.mean(vm_k))
    vl, vh = vs[NWIN], vc[NWIN]

    # the window, with the driver's own Vm; never narrowed
    lo, hi, tol = 0.2 * vm, 0.8 * vm, 1e-3 * vm
    if vc.min() > lo + tol:
        fail(f"levels reach down to VC = {vc.min():.4f} V only, window bottom 0.2 Vm = {lo:.4f} V")
    if vc.max() < hi - tol:
        fail(f"levels reach up to VC = {vc.max():.4f} V only, window top 0.8 Vm = {hi:.4f} V")
    inwin = (vc >= lo - tol) & (vc <= hi + tol)
    nwin = int(np.count_nonzero(inwin))
    if nwin < NMIN_WIN:
        fail(f"only {nwin} levels inside [0.2 Vm, 0.8 Vm], at least {NMIN_WIN} needed")

    # relation inputs at this corner, from the devices' own operating points
    vrf0 = float(np.mean(vrf))
    # line through every level above 10% of the largest gds; threshold corner
    # rounded over SMOOTH (2 n kT/q with n about 1): see orca/atten_relation.py
    # each device against its own gate voltage (the series gates sit above VC)
    b1, vt1 = rel.extract_beta_vt(og1, g1, vrf0, FRAC)
    b2, vt2 = rel.extract_beta_vt(og2, g2, vrf0, FRAC)
    bh, vth = rel.extract_beta_vt(og3, g3, vrf0, FRAC)
    gate = rel.extract_gate_map(vc, og1)
    zs = complex(*extra["zs"])
    zl = complex(*extra["zl"])
    if not (10.0 < zl.real < 500.0):
        fail(f"ZL = {zl:.1f} ohm is not a plausible match input")
    if not (5.0 < zs.real < 500.0):
        fail(f"Zs = {zs:.1f} ohm is not a plausible buffer output")
    p = dict(vrf=vrf0, beta_s1=b1, vt_s1=vt1, beta_s2=b2, vt_s2=vt2,
             beta_h=bh, vt_h=vth, rp1=rp1, rp2=rp2, rh=rh, zs=zs, zl=zl,
             gate=gate, smooth=SMOOTH)
    # the relation at the VC and VS actually read from the driver
    a_rel = np.abs(rel.transfer(vc, vs, p))

    # transients at the full swing: RFIN MID RFO G1 G2 G3 PORT VC VS
    a_tr, vc_rf = [], []
    for k in ks:
        t, y = load_tr(d, k)
        a_tr.append(sine_amp(t, y[:, 2]))
        vc_rf.append(sine_amp(t, y[:, 7]))
    a_tr = np.array(a_tr)
    # the buffer's open-circuit amplitude (the same in every run; the on level's)
    t, y = load_tr(d, NWIN)
    voc = sine_amp(t, y[:, 9])

    fs_tr, fs_ac, fs_rel = a_tr[NWIN], a_ac[NWIN], a_rel[NWIN]
    wk = np.arange(NWIN + 2)[inwin]
    lin_tr = rel.window_deviation(vc[wk], a_tr[wk], vm, fs_tr)
    lin_ac = rel.window_deviation(vc[wk], a_ac[wk], vm, fs_ac)
    lin_rel = rel.window_deviation(vc[wk], a_rel[wk], vm, fs_rel)
    rel_err = float(np.max(np.abs(a_rel[wk] - a_ac[wk])) / fs_ac * 100)
    rel_shape = float(np.max(np.abs(a_rel[wk] / fs_rel - a_ac[wk] / fs_ac)) * 100)
    iso_tr = 20 * np.log10(fs_tr / a_tr[NWIN + 1])
    iso_ac = 20 * np.log10(fs_ac / a_ac[NWIN + 1])
    loss = rel.loss_db(fs_tr, voc, zs.real, zl)

    # off-state trough (M1: RFIN-MID, gate G1; M2: MID-RFO, gate G2)
    t, y = load_tr(d, NWIN + 1)
    rfin, mid, rfo, vg1, vg2 = (y[:, i] for i in range(5))
    vgs1 = np.max(vg1 - np.minimum(rfin, mid)) - vt1
    vgs2 = np.max(vg2 - np.minimum(mid, rfo)) - vt2
    trough = max(vgs1, vgs2)

    # threshold references: the series gate off, the shunt gate on
    ser_off = og1[NWIN + 1] - vrf0 - vt1
    sh_on = og3[NWIN] - vrf0 - vth

    # replica loop after the VDD step: offset V(G1) - V(VC)
    lp = np.loadtxt(os.path.join(d, "atten_rel_loop"), skiprows=1)
    if lp.ndim != 2 or lp.shape[1] != 4 or lp[-1, 0] < 60e-9:
        fail("loop record garbled")
    tl, ofs = lp[:, 0], lp[:, 1] - lp[:, 2]
    ofs_fin = float(np.mean(ofs[tl > tl[-1] - 5e-9]))
    after = tl >= T_VDD_STEP
    dev = np.abs(ofs[after] - ofs_fin)
    bias_peak = float(np.max(dev))
    outside = np.nonzero(dev > 1e-3)[0]
    bias_settle = float(tl[after][outside[-1]] - T_VDD_STEP) if len(outside) else 0.0
    if len(outside) and tl[after][outside[-1]] > tl[-1] - 5e-9:
        fail("the gate offset does not settle within the loop record")

    # stress over the on and off transients
    vmax = 0.0
    for k in (NWIN, NWIN + 1):
        t, y = load_tr(d, k)
        rfin, mid, rfo, vg1, vg2, vg3 = (y[:, i] for i in range(6))
        for g, a, b in ((vg1, rfin, mid), (vg2, mid, rfo), (vg3, mid, 0 * mid)):
            vmax = max(vmax, np.max(np.abs(g - a)), np.max(np.abs(g - b)))

    # control step through the driver: t VC G1 G2 VS G3 CTLP
    st = np.loadtxt(os.path.join(d, "atten_rel_step"), skiprows=1)
    if st.ndim != 2 or st.shape[1] != 7 or st[-1, 0] < 2.5e-9:
        fail("step record garbled")
    ts = st[:, 0]
    tau_vc = max(elmore(ts, st[:, 2], T_STEP, EDGE), elmore(ts, st[:, 3], T_STEP, EDGE))
    tau_vs = elmore(ts, st[:, 5], T_STEP, EDGE)
    r_vc = max(t1090(ts, st[:, 2]), t1090(ts, st[:, 3]))
    r_vs = t1090(ts, st[:, 5])

    figs = [
        ("iso_db", iso_tr), ("iso_ac_db", iso_ac), ("loss_db", loss),
        ("lin_dev_pct", lin_tr), ("lin_dev_ac_pct", lin_ac),
        ("lin_dev_rel_pct", lin_rel), ("rel_err_pct", rel_err), ("rel_shape_err_pct", rel_shape),
        ("vrf_mv", vrf[NWIN] * 1e3), ("off_trough_vgs_mv", trough * 1e3),
        ("series_off_vt_mv", ser_off * 1e3), ("shunt_on_vt_mv", sh_on * 1e3),
        ("gate_ofs_mv", gate[0] * 1e3), ("gate_vce_mv", gate[2] * 1e3),
        ("bias_peak_mv", bias_peak * 1e3), ("bias_settle_ns", bias_settle * 1e9),
        ("vgs_max_mv", vmax * 1e3),
        ("vc_rf_off_mv", vc_rf[NWIN + 1] * 1e3), ("vc_rf_on_mv", vc_rf[NWIN] * 1e3),
        ("tau_vc_ps", tau_vc * 1e12), ("tau_vs_ps", tau_vs * 1e12),
        ("t1090_vc_ps", r_vc * 1e12), ("t1090_vs_ps", r_vs * 1e12),
        ("fs_mv", fs_tr * 1e3),
        ("vm_mv", vm * 1e3), ("vm_span_pct", (vm_k.max() - vm_k.min()) / vm * 100),
        ("vl_mv", vl * 1e3), ("vh_mv", vh * 1e3), ("nwin", nwin),
        ("zl_re_ohm", zl.real), ("zl_im_ohm", zl.imag),
        ("voc_mv", voc * 1e3), ("zs_re_ohm", zs.real), ("zs_im_ohm", zs.imag),
        ("beta_s1_ms", b1 * 1e3), ("vt_s1_mv", vt1 * 1e3),
        ("beta_s2_ms", b2 * 1e3), ("vt_s2_mv", vt2 * 1e3),
        ("beta_h_ms", bh * 1e3), ("vt_h_mv", vth * 1e3), ("rp1_ohm", rp1),
    ]
    for name, val in figs:
        if not np.isfinite(val):
            fail(f"{name} is not finite")
        print(f"{name} = {val:.2f}")
    # the curves, for doc/atten.md (written next to the run's files)
    with open(os.path.join(d, "atten_rel_curve.txt"), "w") as f:
        f.write("# x_V vc_V vs_V vg1_V a_tran_V a_ac a_rel\n")
        for k in ks:
            f.write(f"{op[k][11]:.4f} {vc[k]:.4f} {vs[k]:.4f} {og1[k]:.4f} {a_tr[k]:.5f} "
                    f"{a_ac[k]:.5f} {a_rel[k]:.5f}\n")


if __name__ == "__main__":
    main()
