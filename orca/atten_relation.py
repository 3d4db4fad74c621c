"""Derived static relation Vo(Vctrl) of the ORCA-KEYER T-type MOS attenuator.

The network (cells/atten.spice), at the carrier, with the source and the load:

    Vs --Zs-- RFIN --Y1-- MID --Y2-- RFO --ZL-- (RF ground)
                           |
                           Y3 (to VRF, the RF reference, AC ground)

    Y1 = 1/Rp1 + g1,   g1 = k'_1 (W1/L1) (VC - Vrf - Vt_1)    series M1 || Rp1
    Y2 = 1/Rp2 + g2,   g2 = k'_2 (W2/L2) (VC - Vrf - Vt_2)    series M2 || Rp2
    Y3 = 1/Rh  + g3,   g3 = k'_h (W3/L3) (VS - Vrf - Vt_h)    shunt M3 || hold
    VS = Vm - VC                                              (control driver)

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
device's gds (VDS = 0) at each static control level, and a least-squares
line g = beta (VG - Vrf - Vt) through the levels in strong inversion
(extract_beta_vt below); k' = beta / (W/L). Rp1, Rp2 and Rh are the rppd's own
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


def t_network(y1, y2, y3, zs, zl):
    """Vo/Vs of the T network with source Zs and load ZL (exact, complex)."""
    ys = 1.0 / zs
    yl = 1.0 / zl
    d = ys * ((y1 + y3) * (y2 + yl) + y2 * yl) + y1 * (y3 * (y2 + yl) + y2 * yl)
    return ys * y1 * y2 / d


def transfer(vc, vsh, p):
    """H(VC) = Vo/Vs at the series gate voltage VC and the shunt gate voltage VS
    (vsh), both as read from the control driver (VS = Vm - VC for an ideal driver).
    p: dict with vrf, beta_s1, vt_s1, beta_s2, vt_s2, beta_h, vt_h
    (beta = k'(W/L) in S/V), rp1, rp2, rh (ohm), zs, zl (ohm, complex) and
    optionally smooth (V)."""
    vc = np.asarray(vc, dtype=float)
    vsh = np.asarray(vsh, dtype=float)
    s = p.get("smooth", 0.0)
    y1 = 1.0 / p["rp1"] + g_triode(vc, p["vrf"], p["beta_s1"], p["vt_s1"], s)
    y2 = 1.0 / p["rp2"] + g_triode(vc, p["vrf"], p["beta_s2"], p["vt_s2"], s)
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
    10 log10(Pav / PL), Pav = Vs^2 / (8 Rs), PL = |Vo|^2 Re(1/ZL) / 2."""
    pav = vs_peak ** 2 / (8.0 * rs)
    pl = a_on ** 2 * np.real(1.0 / zl) / 2.0
    return float(10 * np.log10(pav / pl))
