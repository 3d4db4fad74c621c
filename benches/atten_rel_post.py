"""Post script of the atten_rel bench: reads what benches/atten_rel.sp wrote in
$SIGNOFF_DIR and prints the figures as 'name = number'.

Figures (schematic, at the run's corner):
  iso_db            on against off amplitude at RFO, 4.00 GHz, full RF swing (tran)
  iso_ac_db         the same from the small-signal .ac
  loss_db           on-state insertion loss, 10 log10(Pav / PL): Pav = Vs^2/(8 x 75 ohm)
                    of the 75 ohm source, PL = |V(RFO)|^2 Re(1/ZL)/2 into the match (tran)
  lin_dev_pct       static envelope (tran amplitude at 13 levels) against its best-fit
                    line over VC in [0.2 Vm, 0.8 Vm], % of FS (FS = full-on amplitude)
  lin_dev_ac_pct    the same from the small-signal .ac
  lin_dev_rel_pct   the same predicted by the derived relation
  rel_err_pct       max |A_derived - A_simulated(.ac)| / FS over the window, %
  rel_shape_err_pct the same with each curve normalised to its own FS
  vrf_mv            DC level of the RF path (VRF) in the on state
  off_trough_vgs_mv largest VG - min(VD, VS) of an off series device over the settled
                    RF cycles (off state, full swing) minus its extracted Vt
  vgs_max_mv        largest |VGS| or |VGD| of M1, M2, M3 over the on and off transients
  tau_vc_ps         Elmore delay at the slower series gate for a VC step through 400 ohm
  tau_vs_ps         Elmore delay at the shunt gate for a VS step through 400 ohm
  fs_mv             full-on amplitude at RFO (tran), vm_mv: VC + VS, vl_mv: the low level
plus the extracted relation inputs (beta in mS/V, Vt in mV, Rp in ohm).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from orca import atten_relation as rel  # noqa: E402

F0 = 4.0e9
RS = 75.0
CC = 2.0e-12
FRAC = 0.1
SMOOTH = 0.05
NWIN = 13  # levels 0..12: 0.2 Vm .. 0.8 Vm; 13: full on; 14: off


def sine_amp(t, y, f=F0):
    a = np.c_[np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t), np.ones_like(t)]
    c = np.linalg.lstsq(a, y, rcond=None)[0]
    return float(np.hypot(c[0], c[1]))


def load_tr(d, k):
    a = np.loadtxt(os.path.join(d, f"atten_rel_tr{k}"), skiprows=1)
    if a.ndim != 2 or a.shape[1] != 8 or a.shape[0] < 100:
        raise ValueError(f"transient {k} garbled")
    t = a[:, 0]
    m = t >= 1.5e-9  # 6 settled cycles at the end of the 3 ns run
    return t[m], a[m, 1:]


def elmore(t, v):
    """Area above the normalised step (delay from the step's start at 0.5 ns,
    less half the 10 ps edge)."""
    v0, v1 = v[0], v[-1]
    m = t >= 0.5e-9
    x = 1.0 - (v[m] - v0) / (v1 - v0)
    return float(np.trapezoid(x, t[m]) - 5e-12)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    lines = open(os.path.join(d, "atten_rel_levels.txt")).read().split("\n")
    head = lines[0].split()
    hd = dict(zip(head[0::2], map(float, head[1::2])))
    vdd, vl, vm, vs_pk = hd["vdd"], hd["vl"], hd["vm"], hd["vsrf"]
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
            extra[w[0]] = float(w[1])
    if extra.get("done") != 1 or len(op) != NWIN + 2 or len(ac) != NWIN + 2:
        raise SystemExit("atten_rel_post: incomplete levels file")
    ks = range(NWIN + 2)
    vc = np.array([op[k][0] for k in ks])
    vs = np.array([op[k][1] for k in ks])
    vrf = np.array([op[k][2] for k in ks])
    g1 = np.array([op[k][3] for k in ks])
    g2 = np.array([op[k][4] for k in ks])
    g3 = np.array([op[k][5] for k in ks])
    rp1, rp2, rh = op[NWIN][6], op[NWIN][7], op[NWIN][8]
    h_ac = np.array([ac[k] for k in ks])
    a_ac = np.abs(h_ac)
    vm_meas = float(np.mean(vc + vs))

    # relation inputs at this corner, from the devices' own operating points
    vrf0 = float(np.mean(vrf))
    # line through every level above 10% of the largest gds; threshold corner
    # rounded over SMOOTH (2 n kT/q with n about 1): see orca/atten_relation.py
    b1, vt1 = rel.extract_beta_vt(vc, g1, vrf0, FRAC)
    b2, vt2 = rel.extract_beta_vt(vc, g2, vrf0, FRAC)
    bh, vth = rel.extract_beta_vt(vs, g3, vrf0, FRAC)
    zs = RS + 1.0 / (1j * 2 * np.pi * F0 * CC)
    zl = rel.lmatch_zin(F0)
    p = dict(vrf=vrf0, beta_s1=b1, vt_s1=vt1, beta_s2=b2, vt_s2=vt2,
             beta_h=bh, vt_h=vth, rp1=rp1, rp2=rp2, rh=rh, zs=zs, zl=zl,
             smooth=SMOOTH)
    a_rel = np.abs(rel.transfer(vc, vm_meas, p))

    # transients at the full swing
    a_tr = []
    for k in ks:
        t, y = load_tr(d, k)
        a_tr.append(sine_amp(t, y[:, 2]))
    a_tr = np.array(a_tr)

    win = slice(0, NWIN)
    fs_tr, fs_ac, fs_rel = a_tr[NWIN], a_ac[NWIN], a_rel[NWIN]
    lin_tr = rel.window_deviation(vc[win], a_tr[win], vm_meas, fs_tr)
    lin_ac = rel.window_deviation(vc[win], a_ac[win], vm_meas, fs_ac)
    lin_rel = rel.window_deviation(vc[win], a_rel[win], vm_meas, fs_rel)
    rel_err = float(np.max(np.abs(a_rel[win] - a_ac[win])) / fs_ac * 100)
    rel_shape = float(np.max(np.abs(a_rel[win] / fs_rel - a_ac[win] / fs_ac)) * 100)
    iso_tr = 20 * np.log10(fs_tr / a_tr[NWIN + 1])
    iso_ac = 20 * np.log10(fs_ac / a_ac[NWIN + 1])
    loss = rel.loss_db(fs_tr, vs_pk, RS, zl)

    # off-state trough (M1: RFIN-MID, gate G1; M2: MID-RFO, gate G2)
    t, y = load_tr(d, NWIN + 1)
    rfin, mid, rfo, vg1, vg2, vg3 = (y[:, i] for i in range(6))
    vgs1 = np.max(vg1 - np.minimum(rfin, mid)) - vt1
    vgs2 = np.max(vg2 - np.minimum(mid, rfo)) - vt2
    trough = max(vgs1, vgs2)

    # stress over the on and off transients
    vmax = 0.0
    for k in (NWIN, NWIN + 1):
        t, y = load_tr(d, k)
        rfin, mid, rfo, vg1, vg2, vg3 = (y[:, i] for i in range(6))
        for g, a, b in ((vg1, rfin, mid), (vg2, mid, rfo), (vg3, mid, 0 * mid)):
            vmax = max(vmax, np.max(np.abs(g - a)), np.max(np.abs(g - b)))

    st = np.loadtxt(os.path.join(d, "atten_rel_step"), skiprows=1)
    ts = st[:, 0]
    tau_vc = max(elmore(ts, st[:, 2]), elmore(ts, st[:, 3]))
    tau_vs = elmore(ts, st[:, 5])

    figs = [
        ("iso_db", iso_tr), ("iso_ac_db", iso_ac), ("loss_db", loss),
        ("lin_dev_pct", lin_tr), ("lin_dev_ac_pct", lin_ac),
        ("lin_dev_rel_pct", lin_rel), ("rel_err_pct", rel_err), ("rel_shape_err_pct", rel_shape),
        ("vrf_mv", vrf[NWIN] * 1e3), ("off_trough_vgs_mv", trough * 1e3),
        ("vgs_max_mv", vmax * 1e3), ("tau_vc_ps", tau_vc * 1e12),
        ("tau_vs_ps", tau_vs * 1e12), ("fs_mv", fs_tr * 1e3),
        ("vm_mv", vm_meas * 1e3), ("vl_mv", vl * 1e3),
        ("beta_s1_ms", b1 * 1e3), ("vt_s1_mv", vt1 * 1e3),
        ("beta_s2_ms", b2 * 1e3), ("vt_s2_mv", vt2 * 1e3),
        ("beta_h_ms", bh * 1e3), ("vt_h_mv", vth * 1e3), ("rp1_ohm", rp1),
    ]
    for name, val in figs:
        if not np.isfinite(val):
            raise SystemExit(f"atten_rel_post: {name} is not finite")
        print(f"{name} = {val:.2f}")
    # the curves, for docs/atten.md (written next to the run's files)
    with open(os.path.join(d, "atten_rel_curve.txt"), "w") as f:
        f.write("# vc_V a_tran_V a_ac a_rel\n")
        for k in ks:
            f.write(f"{vc[k]:.4f} {a_tr[k]:.5f} {a_ac[k]:.5f} {a_rel[k]:.5f}\n")


if __name__ == "__main__":
    main()
