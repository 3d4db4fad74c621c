"""drv_levels post script: tracking error of VC against the CTLP Gaussian.

Reads drv_levels_track.txt (wrdata: time, v(ctlp), time, v(vc)) written by
benches/drv_levels.sp in $SIGNOFF_DIR. Over the Gaussian (0.5 to 6 ns) each trace is
normalised to 0..1 (rest value at 0.5 ns, extreme over the pulse), VC is shifted by the
mean delay (difference of the two centroids), and the figure is
max |VCn(t + d) - CTLPn(t)| x 100 over t0 +- 3 sigma (1.8 to 4.2 ns).
Exits non-zero on a missing or garbled record.
"""
import os
import sys

import numpy as np


def track_error(t, x, y, t_lo=0.5e-9, t_hi=6e-9, w_lo=1.8e-9, w_hi=4.2e-9):
    """Return (error %, delay s) of y against x, both pulses rising from rest."""
    m = (t >= t_lo) & (t <= t_hi)
    t, x, y = t[m], x[m], y[m]
    if len(t) < 50:
        raise ValueError("too few points in the pulse window")
    xn = (x - x[0]) / (x.max() - x[0])
    yn = (y - y[0]) / (y.max() - y[0])
    cx = np.trapezoid(t * xn, t) / np.trapezoid(xn, t)
    cy = np.trapezoid(t * yn, t) / np.trapezoid(yn, t)
    d = cy - cx
    w = (t >= w_lo) & (t <= w_hi)
    ys = np.interp(t[w] + d, t, yn)
    return 100.0 * np.max(np.abs(ys - xn[w])), d


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "drv_levels_track.txt")
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] < 4 or not np.all(np.isfinite(a)):
        raise SystemExit("drv_levels_post: garbled record " + path)
    err, d = track_error(a[:, 0], a[:, 1], a[:, 3])
    print(f"track_err_pct = {err:.3f}")
    print(f"track_delay_ps = {d * 1e12:.2f}")


if __name__ == "__main__":
    sys.exit(main())
