"""Long sweeps on the real-number model (model/orca_keyer.sv), run by make:

    python3 model/sweeps.py train CORNER...   make model-train
    python3 model/sweeps.py trim CORNER...    make model-trim-sweep

Each corner's parameters are the file that the model bench wrote at that corner
(make model-params: `signoff sim ... model --corner C`, copied to
build/model/params_C.txt): frequency per code, envelope transfer and rise from the
transistor macro and its blocks at that corner. Waveforms stay in build/model/; the
results (small text and one PNG) go to doc/.

train: a TH-PPM train of N_PULSES Gaussian control pulses (sigma 0.4 ns, the host's
  levels), frames of 5 ns from 4 ns, pulse centre = frame start + 1.2 ns + hop chip x
  0.8 ns + PPM bit x 0.4 ns (the keying bench's rule), the hopping code HOP (8 chips,
  repeated) and the data from a PRBS-9 (x^9 + x^5 + 1, seed 0x1FF), at code 8; the
  model at a 1 ps step, its port written every 4 ps. The bursts read are those
  whose neighbours lie at least 3.6 ns away (9 sigma). Figures: the bursts' mean
  energy spectrum (the mean |FFT|^2 of 3.6 ns about each burst: the
  spectral envelope under the train's power spectral density, which is lines,
  since the carrier runs on between bursts and the frames and hopping code repeat;
  the PSD itself is drawn), its -10 dB bandwidth about its peak; the same for an
  ideal keyer whose envelope is
  the control Gaussian itself at the model's on amplitude (what the driver's
  squaring costs); and the bursts' shape: the mean of the normalised envelope
  (orca.measure.envelope) over all bursts, its FWHM against the control Gaussian's
  0.942 ns, its delay, and its largest gap to the Gaussian aligned on its peak.
trim: the production trim procedure (orca.trim.trim, the committed ratio table
  orca/trim_table.csv) on the model: each measurement is a model run with the
  control held on at that code, its frequency fitted over 2 to 8 ns
  (orca.trim.freq_from_file); plus every code's frequency; untrimmed (signed) and
  trimmed error per corner.
"""

import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from orca import measure as M  # noqa: E402
from orca import trim as T  # noqa: E402

BUILD = os.path.join(ROOT, "build", "model")
DOC = os.path.join(ROOT, "doc")
N_PULSES = 1024
FRAME_NS, T_FIRST_NS = 5.0, 4.0
HOP = [2, 0, 3, 1, 3, 2, 0, 1]
SIG_NS = 0.4
LO, HI = 0.0, 0.62
TRIM_LIMIT_PCT = 0.75
ISOLATION_NS = 3.6   # a burst read alone: neighbours at least 9 sigma away


class SweepError(Exception):
    pass


def params_path(corner):
    p = os.path.join(BUILD, f"params_{corner}.txt")
    if not os.path.exists(p):
        raise SweepError(f"{p} is missing: run make model-params")
    return p


def read_params(path):
    freqs, env = None, []
    for line in open(path):
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "freq_hz":
            freqs = [float(x) for x in f[1:]]
        elif f[0] == "env":
            env.append((float(f[1]), float(f[2])))
    if freqs is None or len(freqs) != 16 or len(env) < 2:
        raise SweepError(f"{path}: not a model parameter file")
    return freqs, env


def vvp_run(vvp, params, wave, *plus):
    if os.path.exists(wave):
        os.remove(wave)
    p = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+out={wave}",
                        f"+lo={LO}", f"+hi={HI}"] + list(plus), capture_output=True, text=True)
    if p.returncode != 0 or "FATAL" in p.stdout + p.stderr:
        raise SweepError(f"the model failed in Icarus: {(p.stdout + p.stderr).strip()[-300:]}")
    return wave


def prbs9(n):
    state, out = 0x1FF, []
    for _ in range(n):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        out.append(state & 1)
        state = ((state << 1) | bit) & 0x1FF
    return out


def pulse_centres():
    data = prbs9(N_PULSES)
    return [T_FIRST_NS + k * FRAME_NS + 1.2 + 0.8 * HOP[k % len(HOP)] + 0.4 * data[k]
            for k in range(N_PULSES)]


def psd_db(t, v):
    """One-sided PSD of the whole train (V^2/Hz), Hann window, smoothed over 20 MHz:
    (f, dB). Drawn only: it is lines (the carrier runs on between bursts, the frames
    repeat every 5 ns and the hopping code every 40 ns) under the bursts' spectrum."""
    dt = t[1] - t[0]
    w = np.hanning(v.size)
    spec = np.abs(np.fft.rfft((v - v.mean()) * w)) ** 2 * 2 * dt / np.sum(w ** 2)
    f = np.fft.rfftfreq(v.size, dt)
    n = max(1, int(round(20e6 / (f[1] - f[0]))))
    smooth = np.convolve(spec, np.ones(n) / n, mode="same")
    return f, 10 * np.log10(np.maximum(smooth, 1e-300))


def isolated(centres, clear=ISOLATION_NS):
    """The pulses whose neighbours both lie at least `clear` ns away (the first and
    last pulses left out): their bursts can be read alone."""
    return [c for k, c in enumerate(centres)
            if 0 < k < len(centres) - 1 and c - centres[k - 1] >= clear and centres[k + 1] - c >= clear]


def burst_spectrum_db(t, v, centres_s, span=ISOLATION_NS * 1e-9, nfft=1 << 17):
    """The bursts' mean energy spectrum: the mean over the given bursts of |FFT|^2 of
    `span` of the port voltage centred on each (no neighbour's pulse within 4.5
    sigma of the window), zero-padded to nfft (about 2 MHz a bin): the spectral
    envelope under the train's lines. (f, dB)."""
    dt = t[1] - t[0]
    m = int(round(span / dt))
    acc = np.zeros(nfft // 2 + 1)
    for c in centres_s:
        i0 = int(round((c - span / 2 - t[0]) / dt))
        if i0 < 0 or i0 + m > v.size:
            raise SweepError("a burst's frame lies outside the record")
        acc += np.abs(np.fft.rfft(v[i0:i0 + m], nfft)) ** 2
    f = np.fft.rfftfreq(nfft, dt)
    return f, 10 * np.log10(np.maximum(acc / len(centres_s) * dt * dt, 1e-300))


def bw_10db(f, db, f_lo=2e9, f_hi=6e9):
    band = (f >= f_lo) & (f <= f_hi)
    fb, dbb = f[band], db[band]
    k = int(np.argmax(dbb))
    thr = dbb[k] - 10
    i = k
    while i > 0 and dbb[i] > thr:
        i -= 1
    j = k
    while j < dbb.size - 1 and dbb[j] > thr:
        j += 1
    if i == 0 or j == dbb.size - 1:
        raise SweepError("the spectrum does not fall 10 dB inside 2 to 6 GHz")
    return fb[k], fb[j] - fb[i], dbb[k]


def burst_shape(tu, env, centres, half=1.5e-9):
    """Mean normalised envelope over all bursts on a grid about each control centre."""
    grid = np.linspace(-half, half, 601)
    acc = np.zeros_like(grid)
    for c in centres:
        seg = np.interp(c * 1e-9 + grid, tu, env)
        if seg.max() <= 0:
            raise SweepError("a burst with no envelope")
        acc += seg / seg.max()
    return grid, acc / len(centres)


def fwhm(x, y):
    k = int(np.argmax(y))
    half = y[k] / 2
    left = M.crossing(x[:k + 1], y[:k + 1], half)
    right = M.crossing(x[k:], y[k:], half, rising=False)
    if left is None or right is None:
        raise SweepError("the burst does not fall to half on both sides")
    return right - left


def cmd_train(corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vvp = os.path.join(BUILD, "train.vvp")
    if not os.path.exists(vvp):
        raise SweepError(f"{vvp} is missing: run make model-train")
    centres = pulse_centres()
    pfile = os.path.join(BUILD, "train_pulses.txt")
    with open(pfile, "w") as fh:
        fh.write(f"{len(centres)}\n" + "\n".join(f"{c:.4f}" for c in centres) + "\n")
    tstop = centres[-1] + 3.0
    rows, curves, shapes = [], {}, {}
    for corner in corners:
        params = params_path(corner)
        freqs, env_tab = read_params(params)
        fc = freqs[8]
        wave = vvp_run(vvp, params, os.path.join(BUILD, f"train_{corner}.txt"), "+mode=pulses",
                       f"+pulses={pfile}", f"+sig_ns={SIG_NS}", "+code=8",
                       f"+tstop_ns={tstop:.3f}", "+every=4")
        t, (v,) = M.read_wrdata(wave, 1)
        tu, env = M.envelope(t, v, fc)
        alone = isolated(centres)
        if len(alone) < 100:
            raise SweepError(f"only {len(alone)} bursts lie clear of their neighbours")
        grid, shape = burst_shape(tu, env, alone)
        k = int(np.argmax(shape))
        delay = grid[k]
        # the ideal keyer: the control Gaussian itself as the envelope, at the model's
        # on amplitude, on the same carrier and train
        a_on = env_tab[-1][1]
        g = np.zeros_like(t)
        for c in centres:
            sel = np.abs(t - c * 1e-9) < 6 * SIG_NS * 1e-9
            g[sel] += np.exp(-0.5 * ((t[sel] - c * 1e-9) / (SIG_NS * 1e-9)) ** 2)
        v_id = a_on * g * np.sin(2 * math.pi * fc * t)
        f, db = burst_spectrum_db(t, v, [c * 1e-9 + delay for c in alone])
        f_pk, bw, pk = bw_10db(f, db)
        fi, dbi = burst_spectrum_db(t, v_id, [c * 1e-9 for c in alone])
        _, bw_id, pk_id = bw_10db(fi, dbi)
        ft, dbt = psd_db(t, v)
        band = (ft > 2e9) & (ft < 6e9)
        gauss = np.exp(-0.5 * ((grid - delay) / (SIG_NS * 1e-9)) ** 2)
        gap = float(np.max(np.abs(shape - gauss)))
        peak_mv = float(np.median([np.interp(c * 1e-9 + delay, tu, env) for c in alone])) * 1e3
        rows.append((corner, fc, f_pk, bw, bw_id, peak_mv, fwhm(grid, shape), delay, gap, len(alone)))
        curves[corner] = (f, db - pk, fi, dbi - pk_id, ft, dbt - np.max(dbt[band]))
        shapes[corner] = (grid, shape, delay)
        print(f"{corner}: -10 dB bandwidth {bw / 1e9:.3f} GHz (ideal Gaussian envelope "
              f"{bw_id / 1e9:.3f} GHz), burst FWHM {fwhm(grid, shape) * 1e9:.3f} ns")

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    f, d, fi, di, ft, dt_ = curves[corners[0]]
    ax1.plot(ft / 1e9, dt_, color="0.8", lw=0.5, label=f"train PSD (20 MHz), {corners[0]}")
    for corner in corners:
        f, d = curves[corner][:2]
        ax1.plot(f / 1e9, d, lw=1, label=f"bursts' spectrum, {corner}")
    ax1.plot(fi / 1e9, di, "k--", lw=1, label=f"Gaussian envelope, {corners[0]}")
    ax1.set_xlim(2.5, 5.5)
    ax1.set_ylim(-40, 3)
    ax1.axhline(-10, color="grey", lw=0.5)
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("dB from its peak")
    ax1.set_title(f"TH-PPM train, {N_PULSES} pulses, code 8", fontsize=9)
    ax1.legend(fontsize=6, loc="lower center")
    for corner in corners:
        grid, shape, delay = shapes[corner]
        ax2.plot((grid - delay) * 1e9, shape, lw=1, label=corner)
    gg = np.linspace(-1.5, 1.5, 301)
    ax2.plot(gg, np.exp(-0.5 * (gg / SIG_NS) ** 2), "k--", lw=1, label="control Gaussian")
    ax2.set_xlabel("time from the burst's peak (ns)")
    ax2.set_ylabel("mean burst envelope / peak")
    ax2.set_title("burst shape against the control pulse", fontsize=9)
    ax2.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    png = os.path.join(DOC, "plots", "model_train.png")
    fig.savefig(png)

    with open(os.path.join(DOC, "model_train.md"), "w") as fh:
        fh.write("# Pulse trains on the model\n\n")
        fh.write("Made by `make model-train` (model/sweeps.py train): the real-number model "
                 "(model/orca_keyer.sv) in Icarus, its parameters from the model bench at each "
                 "corner (frequency per code, envelope transfer, rise from the transistor macro "
                 "and its blocks, the drawn core extracted). Figures are the model's, not "
                 "the transistors'.\n\n")
        fh.write(f"Train: {N_PULSES} Gaussian control pulses (sigma {SIG_NS} ns, CTLP "
                 f"{LO} to {HI} V and CTLN complementary), frames of {FRAME_NS} ns from "
                 f"{T_FIRST_NS} ns, centre = frame start + 1.2 ns + hop chip x 0.8 ns + "
                 f"PPM bit x 0.4 ns; hopping code {' '.join(map(str, HOP))} (repeated), data "
                 "PRBS-9 (x^9 + x^5 + 1, seed 0x1FF); code 8; model step 1 ps, port "
                 "written every 4 ps. The bursts read are those whose neighbours lie at least "
                 "3.6 ns (9 sigma) away (their count is in the table). Spectrum: the bursts' "
                 "mean energy spectrum, the mean |FFT|^2 of 3.6 ns about each burst "
                 "(zero-padded, about 2 MHz a bin), "
                 "which is the envelope under the train's power spectral density: that PSD "
                 "is lines, since the carrier runs on between bursts and the frames and the "
                 "hopping code repeat (drawn in grey at the first corner, one Hann-windowed "
                 "FFT of the whole train smoothed over 20 MHz); the ideal keyer has the control Gaussian itself as "
                 "its envelope, at the model's on amplitude. Burst shape: the mean of each "
                 "burst's envelope (orca.measure.envelope) normalised to its peak; its gap "
                 "is the largest difference to the control Gaussian aligned on the peak.\n\n")
        fh.write("| corner | carrier (GHz) | spectrum peak (GHz) | -10 dB BW (GHz) | ideal "
                 "Gaussian envelope -10 dB BW (GHz) | burst peak (mV) | burst FWHM (ns, control 0.942) "
                 "| delay (ps) | shape gap (% of peak) | bursts read |\n")
        fh.write("|---|---|---|---|---|---|---|---|---|---|\n")
        for r in rows:
            fh.write(f"| {r[0]} | {r[1] / 1e9:.4f} | {r[2] / 1e9:.4f} | {r[3] / 1e9:.3f} | "
                     f"{r[4] / 1e9:.3f} | {r[5]:.1f} | {r[6] * 1e9:.3f} | {r[7] * 1e12:.0f} | "
                     f"{r[8] * 100:.1f} | {r[9]} |\n")
        fh.write(f"\nPlot: doc/plots/model_train.png (the bursts' spectrum at each corner, "
                 f"the ideal Gaussian envelope's and the train's PSD at {corners[0]}; the mean "
                 "burst shape against the control Gaussian).\n")
    print(f"wrote doc/model_train.md and {os.path.relpath(png, ROOT)}")


def cmd_trim(corners):
    vvp = os.path.join(BUILD, "tb.vvp")
    if not os.path.exists(vvp):
        raise SweepError(f"{vvp} is missing: run make model-trim-sweep")
    table = T.read_table(os.path.join(ROOT, "orca", "trim_table.csv"))
    rows = []
    for corner in corners:
        params = params_path(corner)

        def measure(code, corner=corner, params=params):
            wave = vvp_run(vvp, params, os.path.join(BUILD, f"trim_{corner}_c{code}.txt"),
                           "+mode=on", f"+code={code}", "+tstop_ns=8")
            t, (v,) = M.read_wrdata(wave, 1)
            return M.fit_sine(*M.window(t, v, 2e-9, 8e-9))["freq"]

        every = [measure(c) for c in range(16)]
        res = T.trim(measure, table)
        rows.append((corner, every, res))
        print(f"{corner}: untrimmed {res['untrimmed_err_pct']:+.3f}%, code {res['code']}, "
              f"trimmed {res['err_pct']:.3f}%")
    with open(os.path.join(DOC, "model_trim_sweep.md"), "w") as fh:
        fh.write("# Trim sweep on the model\n\n")
        fh.write("Made by `make model-trim-sweep` (model/sweeps.py trim): the production trim "
                 "procedure (orca/trim.py, the committed ratio table orca/trim_table.csv) run "
                 "on the real-number model at each corner; each measurement is a model run in "
                 "Icarus with the control held on at that code, its frequency fitted over 2 to "
                 "8 ns. The model's frequency per code comes from the model bench at that "
                 "corner: codes 0, 8 and 15 simulated on the transistor macro (drawn core "
                 "extracted), the others linear in capacitance between them, so the codes "
                 "other than 0, 8 and 15 are the model's interpolation, not transistor "
                 "figures. Untrimmed error (f8 - 4.00 GHz)/4.00 GHz, signed; trimmed error "
                 f"|f - 4.00 GHz|/4.00 GHz, limit {TRIM_LIMIT_PCT}%. Run at {', '.join(corners)} "
                 "(ss_bcs and ff_wcs, where listed, are the configuration's crossings of "
                 "passives against transistors), each at its corner's own temperature (the "
                 "locked trim row trims at 27 C; the model has no temperature of its own). "
                 "Check of the interpolation at tt, read by hand from one earlier run: the "
                 "trim_sweep bench (transistors, core extracted, all 16 codes) read 4.1002 GHz "
                 "at code 4 and 3.9847 GHz at code 7, against the model's 4.1003 and "
                 "3.9855 GHz.\n\n")
        fh.write("| corner | untrimmed error (%) | code | trimmed error (%) | codes measured | met |\n")
        fh.write("|---|---|---|---|---|---|\n")
        for corner, every, res in rows:
            met = "yes" if res["err_pct"] <= TRIM_LIMIT_PCT else "**no**"
            fh.write(f"| {corner} | {res['untrimmed_err_pct']:+.3f} | {res['code']} | "
                     f"{res['err_pct']:.3f} | {', '.join(map(str, sorted(res['measured'])))} | {met} |\n")
        fh.write("\nFrequency at every code (GHz), the model at each corner:\n\n")
        fh.write("| code | " + " | ".join(c for c, _, _ in rows) + " |\n")
        fh.write("|---|" + "---|" * len(rows) + "\n")
        for code in range(16):
            fh.write(f"| {code} | " + " | ".join(f"{every[code] / 1e9:.4f}" for _, every, _ in rows) + " |\n")
    print("wrote doc/model_trim_sweep.md")


def main():
    cmds = {"train": cmd_train, "trim": cmd_trim}
    if len(sys.argv) < 3 or sys.argv[1] not in cmds:
        print("usage: sweeps.py train|trim CORNER...", file=sys.stderr)
        return 2
    try:
        cmds[sys.argv[1]](sys.argv[2:])
    except (SweepError, M.MeasureError, T.TrimError, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
