"""Derived static relation Vo(Vctrl) of the ORCA-KEYER T-type MOS attenuator.

The network (cells/atten.spice), at the carrier, with the source and the load:

    Vs --Zs-- RFIN --Y1-- MID --Y2-- RFO --ZL-- (RF ground)
                           |
                           Y3 (to VRF, the RF reference, AC ground)

    Y1 = 1/Rp1 + g1,   g1 = k'_1 (W1/L1) (VG - Vrf - Vt_1)    series M1 || Rp1
    Y2 = 1/Rp2 + g2,   g2 = k'_2 (W2/L2) (VG - Vrf - Vt_2)    series M2 || Rp2
    Y3 = 1/Rh  + g3,   g3 = k'_h (W3/L3) (VS - Vrf - Vt_h)    shunt M3 || hold
    VS = Vm - VC                                              (control driver)
    VG = VC + dV(VC)                                          (series gate bias)

The series gates are threshold-referenced (ORCA-KEYER design review, D1): each sits
above VC by dV = Rs Ig, where the offset generator in the attenuator makes
Ig = k max(0, Ic - It(VC)) with It = (VC - V0)/(Re + 1/gm) for VC above V0 (zero
below). Ic is set by a replica loop so that, keyer off (VC = VL), VG is about 0.1 V
under the series threshold. In voltages this is a piecewise-linear map:

    dV = dV0                                  VC <= VC1   (It = 0)
    dV = dV0 (VCe - VC) / (VCe - VC1)         VC1 < VC < VCe
    dV = 0                                    VC >= VCe   (It >= Ic)

dV0 = Rs k Ic is the off-state offset (zero at the fast corners, where the series
threshold is within 0.1 V of VL), VC1 = V0 and VCe = V0 + Ic (Re + 1/gm). The shunt
gate stays on VS. With dV0 = 0 the relation is the one of the plain network.

(The driver's two outputs sum to Vm only within a few per cent across the
transition, so `transfer` takes VC and VS as the bench reads them.)

A MOS in deep triode (VDS -> 0) has Ron = 1/g, and g = 0 below threshold. Solving
the three node equations (RFIN, MID, RFO) with no term dropped:

    Ys = 1/Zs,  YL = 1/ZL
    D  = Ys [ (Y1 + Y3)(Y2 + YL) + Y2 YL ] + Y1 [ Y3 (Y2 + YL) + Y2 YL ]
    H  = Vo / Vs = Ys Y1 Y2 / D

(check: Y3 = 0, Y1 = Y2 -> inf gives H = ZL / (Zs + ZL), the bare divider).
The envelope is A(VC) = |H(VC)| Vs. FS = A at the full-on control (VC = VDD,
VS = VL). Linearity: the least-squares line through A over the points with
VC in [0.2 Vm, 0.8 Vm]; the deviation is max |A - line| / FS x 100 (% FS).

Inputs per corner. k'(W/L) and Vt of the series and shunt devices are read
from the bench's own DC operating points of M1 and M3 at that corner: the
device's gds (VDS = 0) at each static control level against its own gate
voltage, and a least-squares line g = beta (VG - Vrf - Vt) through the levels
in strong inversion (extract_beta_vt below); k' = beta / (W/L). The gate map
(dV0, VC1, VCe) is read from the gate voltages at the same levels
(extract_gate_map). Rp1, Rp2 and Rh are the rppd's own
resistance at the corner (the kit model's operating point). Zs and ZL are the
bench's source and the off-core match's input impedance (the atten_rel bench
reads it from an .ac of lmatch; lmatch_zin is the same in closed form).

Optionally (smooth > 0) the threshold corner is rounded as in a charge-based
(EKV-type) model: g = beta * s * ln(1 + exp((VG - Vrf - Vt)/s)), s = 2 n kT/q;
for VG - Vrf - Vt >> s this is the strong-inversion form above.

Reference for the technique (its printed equations drop terms and are not
used here): "A modulator using RF CMOS T-type attenuator for TH-UWB
communications", Journal of Southeast University (English Edition), 2009,
sections 1 and 2.
"""

import numpy as np


def g_triode(vg, vrf, beta, vt, smooth=0.0):
    """Channel conductance at VDS = 0: beta (VG - Vrf - Vt), zero below Vt."""
    vov = np.asarray(vg, dtype=float) - vrf - vt
    if smooth > 0:
        # log1p(exp(x)) written to stay finite for large x
        x = vov / smooth
        return beta * smooth * (np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x))))
    return beta * np.maximum(vov, 0.0)


def gate_offset(vc, dv0, vc1, vce):
    """Series gate offset dV(VC) of the threshold-referenced bias (piecewise linear):
    dv0 up to vc1, falling linearly to zero at vce, zero above."""
    vc = np.asarray(vc, dtype=float)
    if dv0 <= 0:
        return np.zeros_like(vc)
    if not vce > vc1:
        raise ValueError("gate map needs vce > vc1")
    return dv0 * np.clip((vce - vc) / (vce - vc1), 0.0, 1.0)


def extract_gate_map(vc, vg, lo=0.15, hi=0.85, floor=1e-3):
    """(dv0, vc1, vce) of the gate map from the series gate voltage vg read at the
    control levels vc. dv0 is the offset at the lowest VC (keyer off); the fade is the
    least-squares line through the levels whose offset lies between lo and hi of dv0,
    or, with fewer than two there, the chord between the last level above hi and the
    first below lo. An offset under `floor` everywhere gives (0, 0, 0)."""
    vc = np.asarray(vc, dtype=float)
    off = np.asarray(vg, dtype=float) - vc
    if vc.shape != off.shape or vc.size < 3 or not np.all(np.isfinite(off)):
        raise ValueError("garbled gate levels")
    order = np.argsort(vc)
    vc, off = vc[order], off[order]
    dv0 = float(off[0])
    if dv0 < floor:
        return 0.0, 0.0, 0.0
    m = (off > lo * dv0) & (off < hi * dv0)
    if m.sum() >= 2:
        a, b = np.polyfit(vc[m], off[m], 1)
    else:
        i_hi = np.nonzero(off >= hi * dv0)[0]
        i = i_hi[-1]
        i_lo = np.nonzero((off <= lo * dv0) & (np.arange(off.size) > i))[0]
        if len(i_lo) == 0:
            raise ValueError("the offset does not fade over the levels")
        j = i_lo[0]
        a = (off[j] - off[i]) / (vc[j] - vc[i])
        b = off[i] - a * vc[i]
    if a >= 0:
        raise ValueError("the offset does not fall with VC")
    vce = -b / a
    vc1 = (dv0 - b) / a
    return dv0, float(vc1), float(vce)


def t_network(y1, y2, y3, zs, zl):
    """Vo/Vs of the T network with source Zs and load ZL (exact, complex)."""
    ys = 1.0 / zs
    yl = 1.0 / zl
    d = ys * ((y1 + y3) * (y2 + yl) + y2 * yl) + y1 * (y3 * (y2 + yl) + y2 * yl)
    return ys * y1 * y2 / d


def transfer(vc, vsh, p):
    """H(VC) = Vo/Vs at the control voltages VC and VS (vsh), both as read from the
    control driver (VS = Vm - VC for an ideal driver); the series gates sit at
    VC + gate_offset(VC) (p["gate"] = (dv0, vc1, vce); absent: the gates on VC).
    p: dict with vrf, beta_s1, vt_s1, beta_s2, vt_s2, beta_h, vt_h
    (beta = k'(W/L) in S/V), rp1, rp2, rh (ohm), zs, zl (ohm, complex) and
    optionally gate and smooth (V)."""
    vc = np.asarray(vc, dtype=float)
    vsh = np.asarray(vsh, dtype=float)
    s = p.get("smooth", 0.0)
    vg = vc + gate_offset(vc, *p["gate"]) if "gate" in p else vc
    y1 = 1.0 / p["rp1"] + g_triode(vg, p["vrf"], p["beta_s1"], p["vt_s1"], s)
    y2 = 1.0 / p["rp2"] + g_triode(vg, p["vrf"], p["beta_s2"], p["vt_s2"], s)
    y3 = 1.0 / p["rh"] + g_triode(vsh, p["vrf"], p["beta_h"], p["vt_h"], s)
    return t_network(y1, y2, y3, p["zs"], p["zl"])


def envelope(vc, vsh, vs_peak, p):
    """Output amplitude A(VC) = |H| Vs (V peak)."""
    return np.abs(transfer(vc, vsh, p)) * vs_peak


def window_deviation(vc, a, vm, fs):
    """Largest deviation of A from its least-squares line over the window
    VC in [0.2 Vm, 0.8 Vm], in % of FS. Fails if the levels do not reach both
    ends of the window or are fewer than 3 inside it."""
    vc = np.asarray(vc, dtype=float)
    a = np.asarray(a, dtype=float)
    if vc.shape != a.shape or not np.all(np.isfinite(a)) or fs <= 0:
        raise ValueError("garbled input")
    lo, hi = 0.2 * vm, 0.8 * vm
    tol = 1e-3 * vm
    if vc.min() > lo + tol or vc.max() < hi - tol:
        raise ValueError("levels do not cover [0.2 Vm, 0.8 Vm]")
    m = (vc >= lo - tol) & (vc <= hi + tol)
    if m.sum() < 3:
        raise ValueError("fewer than 3 levels in the window")
    c = np.polyfit(vc[m], a[m], 1)
    return float(np.max(np.abs(a[m] - np.polyval(c, vc[m]))) / fs * 100.0)


def extract_beta_vt(vg, g, vrf, frac=0.3):
    """beta = k'(W/L) and Vt from a device's gds at several gate voltages:
    least-squares line g = beta (VG - Vrf - Vt) through the points with
    g >= frac * max(g) (strong inversion)."""
    vg = np.asarray(vg, dtype=float)
    g = np.asarray(g, dtype=float)
    m = g >= frac * g.max()
    if m.sum() < 2 or g.max() <= 0:
        raise ValueError("need two points in strong inversion")
    beta, c0 = np.polyfit(vg[m] - vrf, g[m], 1)
    if beta <= 0:
        raise ValueError("conductance does not rise with the gate")
    return float(beta), float(-c0 / beta)


def lmatch_zin(f, lsh=3.0e-9, cse=1.2e-12, ql=10.0, qc=50.0, r0=50.0, f0=4e9):
    """Input impedance at RFO of the off-core high-pass L-match (shunt L with
    series R for Q = ql at f0, to VRF; series C with R for Q = qc at f0, to R0).
    Defaults: top/offcore.spice's lmatch, 3.0 nH and 1.2 pF (61.6 + j16.6 ohm
    at 4.00 GHz)."""
    w = 2 * np.pi * f
    w0 = 2 * np.pi * f0
    zl = 1j * w * lsh + w0 * lsh / ql
    zc = 1.0 / (1j * w * cse) + 1.0 / (w0 * cse * qc) + r0
    return zl * zc / (zl + zc)


def loss_db(a_on, vs_peak, rs, zl):
    """On-state insertion loss against the source's available power:
    10 log10(Pav / PL), Pav = Vs^2 / (8 Re(Zs)) (rs: the source's resistance,
    Re(Zs)), PL = |Vo|^2 Re(1/ZL) / 2."""
    if rs <= 0 or vs_peak <= 0 or a_on <= 0:
        raise ValueError("loss needs positive amplitudes and source resistance")
    pav = vs_peak ** 2 / (8.0 * rs)
    pl = a_on ** 2 * np.real(1.0 / zl) / 2.0
    return float(10 * np.log10(pav / pl))
