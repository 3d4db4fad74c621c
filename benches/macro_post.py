"""Post scripts of the whole-macro benches: read what the deck wrote in
$SIGNOFF_DIR and print the bench's figures as `name = number`, using the product's
measurement code (orca.measure). A record that can't be measured exits non-zero
and prints no figure.

    python3 benches/macro_post.py BENCH
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from orca import measure as M  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")


def path(name):
    return os.path.join(RUN, name)


def deck_params(*names):
    """Values of .param lines of the run's deck (engineering suffixes n, p, g)."""
    text = open(path("run.sp")).read()
    out = []
    for n in names:
        m = re.search(r"\b" + n + r"\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", text)
        if not m:
            raise M.MeasureError(f"run.sp has no .param {n}")
        suffix = m.group(2).lower()
        scale = 1e6 if suffix.startswith("meg") else \
            {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "g": 1e9}.get(suffix[:1])
        if scale is None:
            raise M.MeasureError(f"run.sp: .param {n} has an unknown suffix '{suffix}'")
        out.append(float(m.group(1)) * scale)
    return out


def emit(name, value, fmt="{:.4f}"):
    if not math.isfinite(value):
        raise M.MeasureError(f"{name} is not a finite number")
    print(f"{name} = " + fmt.format(value))


def settled_fit(t, v, t0, t1):
    tw, vw = M.window(t, v, t0, t1)
    return M.fit_sine(tw, vw)


def settled_envelope(t, v, t_end, fit_span, level_span):
    """Carrier fitted over the last fit_span of the record, the envelope at it, and
    the envelope's settled level (the median over the last level_span)."""
    fit = settled_fit(t, v, t_end - fit_span, t_end)
    tu, env = M.envelope(t, v, fit["freq"])
    level = float(np.median(env[tu > t_end - level_span]))
    return fit["freq"], tu, env, level


# ------------------------------------------------------------------ benches

def keying():
    t, (port, vc, vs, ctlp) = M.read_wrdata(path("keying.wrdata"), 4)
    centres = deck_params("c1", "c2", "c3")
    bursts = M.find_bursts(t, port)
    for k, b in enumerate(bursts):
        print(f"# burst {k}: {b['t_centre'] * 1e9:.3f} ns, peak {b['peak'] * 1e3:.1f} mV, "
              f"{b['freq'] / 1e9:.4f} GHz")
    emit("bursts", M.burst_count(bursts, centres), "{:d}")
    # normalised VC against normalised CTLP, each over +-3 sigma of each pulse
    sig = deck_params("ctl_sig")[0]
    worst = 0.0
    for c in centres:
        sel = (t > c - 3 * sig) & (t < c + 3 * sig)
        ref_sel = (t > c - 3 * sig - 1e-9) & (t < c - 3 * sig)
        if np.count_nonzero(sel) < 16 or np.count_nonzero(ref_sel) < 4:
            raise M.MeasureError("pulse window outside the record")
        def norm(x):
            base = np.median(x[ref_sel])
            top = np.max(x[sel]) if np.max(x[sel]) - base > base - np.min(x[sel]) else np.min(x[sel])
            return (x - base) / (top - base)
        a, b = norm(ctlp), norm(vc)
        # align by the delay of the centroids
        ta = np.sum(t[sel] * a[sel]) / np.sum(a[sel])
        tb = np.sum(t[sel] * b[sel]) / np.sum(b[sel])
        bs = np.interp(t[sel] + (tb - ta), t, b)
        worst = max(worst, float(np.max(np.abs(bs - a[sel]))))
    emit("vc_track_pct", worst * 100)


def amp():
    # each state fitted at its own frequency by the in-band fit (ORCA-KEYER design
    # review, S5): the off carrier is pulled 0.5 to 0.9% away from the on one
    t, (port,) = M.read_wrdata(path("amp.wrdata"), 1)
    t_on0, t_on1, t_off0, t_off1 = deck_params("ton0", "ton1", "toff0", "toff1")
    r = M.on_off(t, port, (t_on0, t_on1), (t_off0, t_off1))
    a_at_on = M.amplitude_at(*M.window(t, port, t_off0, t_off1), r["on_freq"])
    print(f"# on: {r['on_freq'] / 1e9:.5f} GHz, {r['on_amp'] * 1e3:.2f} mV; "
          f"off: {r['off_freq'] / 1e9:.5f} GHz, {r['off_amp'] * 1e3:.4f} mV")
    print(f"# off amplitude at the on state's frequency (not the figure): "
          f"{a_at_on * 1e3:.4f} mV, {20 * math.log10(r['on_amp'] / a_at_on):.2f} dB under on")
    emit("on_mv", r["on_amp"] * 1e3, "{:.2f}")
    emit("freq_ghz", r["on_freq"] / 1e9, "{:.5f}")
    emit("off_freq_ghz", r["off_freq"] / 1e9, "{:.5f}")
    emit("iso_db", r["iso_db"], "{:.2f}")
    emit("pull_pct", r["pull_pct"], "{:.4f}")


def power():
    t, (port, isup, vsup) = M.read_wrdata(path("power.wrdata"), 3)
    t0, t1 = deck_params("tp0", "tp1")
    fit = settled_fit(t, port, t0, t1)
    vdd = float(np.mean(M.window(t, vsup, t0, t1)[1]))
    p = M.mean_power(t, isup, vdd, fit["freq"], t0, t1)
    emit("on_mw", p * 1e3, "{:.3f}")


def startup():
    t, (port,) = M.read_wrdata(path("startup.wrdata"), 1)
    t_ramp, t_end = deck_params("tramp", "tstop")
    _, tu, env, settled = settled_envelope(t, port, t_end, 6e-9, 5e-9)
    t90 = M.crossing(tu, env, 0.9 * settled, int(np.searchsorted(tu, t_ramp)))
    if t90 is None:
        raise M.MeasureError("envelope never reaches 90% of its settled value")
    emit("t_ns", (t90 - t_ramp) * 1e9, "{:.3f}")
    emit("settled_mv", settled * 1e3, "{:.2f}")


def rise():
    # the carrier's own rise through orca.measure.rise_figure, the path its tests
    # cover (ORCA-KEYER design review, D8); t_read_ps is the detector's reading
    # before its own response is taken out
    t, (port,) = M.read_wrdata(path("rise.wrdata"), 1)
    t_step, t_end = deck_params("tstep", "tstop")
    fig = M.rise_figure(t, port, t_step, t_end)
    emit("t_ps", fig["own"] * 1e12, "{:.1f}")
    emit("t_read_ps", fig["read"] * 1e12, "{:.1f}")
    emit("on_mv", fig["on"] * 1e3, "{:.2f}")


def lin():
    t, (port, vc, vs) = M.read_wrdata(path("lin.wrdata"), 3)
    (nlev, t_first, t_hold, t_settle) = deck_params("nlev", "tfirst", "thold", "tsettle")
    nlev = int(round(nlev))
    windows = [(t_first + k * t_hold + t_settle, t_first + (k + 1) * t_hold) for k in range(nlev)]
    # the carrier frequency: fitted on the last (fully on) level, then held for all
    f_on = settled_fit(t, port, *windows[-1])["freq"]
    ctrl, vms, amps = [], [], []
    for t0, t1 in windows:
        vc_k = float(np.mean(M.window(t, vc, t0, t1)[1]))
        vs_k = float(np.mean(M.window(t, vs, t0, t1)[1]))
        ctrl.append(vc_k)
        vms.append(vc_k + vs_k)
        amps.append(M.amplitude_at(*M.window(t, port, t0, t1), f_on))
    vm = float(np.mean(vms))
    fs = max(amps)
    for x, a in zip(ctrl, amps):
        print(f"# level: Vctrl {x:.4f} V ({x / vm * 100:.1f}% of Vm), A {a * 1e3:.2f} mV")
    emit("dev_pct", M.linearity(ctrl, amps, vm, fs), "{:.2f}")
    emit("vm_mv", vm * 1e3, "{:.1f}")
    emit("fs_mv", fs * 1e3, "{:.2f}")


def s11():
    # two runs, the carrier moved by the trim code (ORCA-KEYER design review, S2): run a
    # at code 15 (carrier below the band), run b at code 0 (above it); each run's tones
    # are read clear of its carrier and of their images, and every band tone must be
    # read in one run at least
    t_set, t_rec, f_lo, f_step, ntone = deck_params("tset", "trec", "flo", "fstep", "ntone")
    band = [f_lo + k * f_step for k in range(int(round(ntone)))]
    runs = []
    for name, code in (("a", 15), ("b", 0)):
        t, (vp, ip) = M.read_wrdata(path(f"s11_{name}.wrdata"), 2)
        f0, f1 = deck_params(f"f{name}_lo", f"f{name}_hi")
        tones = [f for f in band if f0 - 1e3 <= f <= f1 + 1e3]
        tw, vw = M.window(t, vp, t_set, t_set + t_rec)
        _, iw = M.window(t, ip, t_set, t_set + t_rec)
        car = M.carrier_fit(tw, vw)
        rep = {}
        out = M.s11_tones(tw, vw, iw, tones, fc=car["freq"], report=rep)
        read = [f for f, _ in out]
        print(f"# run {name} (trim code {code}): carrier {rep['fc'] / 1e9:.4f} GHz, "
              f"{car['amp'] * 1e3:.1f} mV; tones {tones[0] / 1e9:.2f} to {tones[-1] / 1e9:.2f} GHz; "
              f"not read (within {2 / t_rec / 1e6:.0f} MHz of the carrier or an image): " +
              (", ".join(f"{f / 1e9:.2f}" for f in tones if f not in read) or "none"))
        runs.append((name, out))
    worst = M.s11_band(runs, band)
    for f, db, label, every in worst:
        print(f"# tone {f / 1e9:.3f} GHz: |Gamma| {db:.2f} dB (run {label}; " +
              ", ".join(f"{r} {d:.2f}" for r, d in every) + ")")
    emit("max_db", max(db for _, db, _, _ in worst), "{:.2f}")
    emit("tones", len(worst), "{:d}")
    emit("reads", sum(len(out) for _, out in runs), "{:d}")


BENCHES = {"keying": keying, "amp": amp, "power": power, "startup": startup,
           "rise": rise, "lin": lin, "s11": s11}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: macro_post.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    try:
        BENCHES[sys.argv[1]]()
    except (M.MeasureError, OSError, ValueError) as exc:
        print(f"error: {sys.argv[1]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
