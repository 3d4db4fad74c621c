"""ORCA-KEYER measurements: product code used by the benches and by production trim.

Definitions follow ORCA-KEYER figures (what each bench prints, and how):

* carrier frequency and amplitude: least-squares sine fit  v = A sin(2 pi f t + phi) + c
* envelope: magnitude of the I/Q demodulation of the port voltage at the fitted
  carrier, low-passed below the carrier, after the baseband is taken out
* bursts: envelope excursions above half the largest and above 50 mV whose own
  carrier is within 10% of 4.00 GHz (the fit starting inside that band), each
  matched to its control pulse after the median delay is removed
* rise: 10 to 90% of the on level of the envelope, the carrier's own: read through a
  detector whose kernel is taken out by its reading of an erf edge on the record's
  own carrier (rise_figure)
* on and off states: each state's carrier fitted at its own frequency, the fit
  starting from the strongest line within 4.00 GHz +-10% (on_off)
* linearity: deviation from the least-squares line over Vctrl in [0.2 Vm, 0.8 Vm]
* S11: Gamma = b / a at each probe tone, from port voltage and current
* power: mean supply current over whole carrier periods, times VDD

Every function raises MeasureError on input it cannot measure; nothing returns a
default figure in place of a measurement.
"""

import math
import sys

import numpy as np

F_NOMINAL = 4.00e9
LOWPASS_PASSES = 3  # moving averages over T/2 after the I/Q mixer


class MeasureError(Exception):
    """Input that cannot be measured: missing, empty, truncated or garbled."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, nvec):
    """Read an ngspice `wrdata` file holding `nvec` vectors.

    wrdata writes, for each vector, a column of time and a column of value
    (2 x nvec columns). Returns (t, [v1, v2, ...]). Raises MeasureError when the
    file is missing, empty, has a line that is not numbers, has the wrong number
    of columns, or is too short to measure.
    """
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: waveform file is missing")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read waveform file ({exc})")
    rows = []
    for n, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 * nvec:
            raise MeasureError(
                f"{path}:{n}: {len(fields)} columns, expected {2 * nvec} (truncated or garbled)")
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in '{text[:60]}'")
        if not all(math.isfinite(x) for x in vals):
            raise MeasureError(f"{path}:{n}: non-finite value")
        rows.append(vals)
    if not rows:
        raise MeasureError(f"{path}: waveform file is empty")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} samples, too short to measure")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return t, [data[:, 2 * k + 1] for k in range(nvec)]


def uniform(t, v, dt):
    """Resample (t, v) on a uniform grid of step dt (linear interpolation)."""
    n = int(math.floor((t[-1] - t[0]) / dt)) + 1
    tu = t[0] + dt * np.arange(n)
    return tu, np.interp(tu, t, v)


def window(t, v, t0, t1):
    """The samples of (t, v) with t0 <= t <= t1; MeasureError if the record does not cover it."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(
            f"window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns lies outside the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 16:
        raise MeasureError("too few samples in the window")
    return t[sel], v[sel]


# ----------------------------------------------------------------------------
# Sine fit
# ----------------------------------------------------------------------------

def _linear_fit(t, v, f):
    """Least-squares A cos + B sin + c at a fixed frequency: (residual, a, b, c)."""
    w = 2 * math.pi * f
    m = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones_like(t)])
    coef, _, _, _ = np.linalg.lstsq(m, v, rcond=None)
    res = v - m @ coef
    return float(np.dot(res, res)), coef


def amplitude_at(t, v, f):
    """Least-squares amplitude of a sine at the fixed frequency f (offset fitted too)."""
    _, (ca, cb, _) = _linear_fit(np.asarray(t, float), np.asarray(v, float), f)
    return math.hypot(ca, cb)


def fit_sine(t, v, f_guess=None, min_cycles=20):
    """Least-squares sine fit. Returns dict(freq, amp, phase, offset, cycles, rms_res).

    The frequency starts from the largest FFT bin (or f_guess) and is refined by a
    golden-section search on the residual of the linear fit. The record must hold
    at least `min_cycles` cycles of the fitted frequency.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 16:
        raise MeasureError("too few samples for a sine fit")
    span = t[-1] - t[0]
    if f_guess is None:
        # the largest bin above DC
        f_guess = strongest_line(t, v, 0.5 / span, math.inf)
        if f_guess is None:
            raise MeasureError("no oscillation in the record")
    if f_guess * span < min_cycles:
        raise MeasureError(
            f"record holds {f_guess * span:.1f} cycles, fewer than {min_cycles}")
    # golden-section search over +- 1.5 FFT bins
    lo, hi = f_guess - 1.5 / span, f_guess + 1.5 / span
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c1, c2 = b - g * (b - a), a + g * (b - a)
    r1, r2 = _linear_fit(t, v, c1)[0], _linear_fit(t, v, c2)[0]
    for _ in range(60):
        if r1 < r2:
            b, c2, r2 = c2, c1, r1
            c1 = b - g * (b - a)
            r1 = _linear_fit(t, v, c1)[0]
        else:
            a, c1, r1 = c1, c2, r2
            c2 = a + g * (b - a)
            r2 = _linear_fit(t, v, c2)[0]
    f = (a + b) / 2
    res, (ca, cb, cc) = _linear_fit(t, v, f)
    amp = math.hypot(ca, cb)
    if amp == 0:
        raise MeasureError("no oscillation in the record")
    return {
        "freq": f,
        "amp": amp,
        "phase": math.atan2(ca, cb),
        "offset": float(cc),
        "cycles": f * span,
        "rms_res": math.sqrt(res / t.size),
    }


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

def _boxcar(x, n):
    """Centred moving average over n samples (same length, edges shortened)."""
    if n <= 1:
        return x.copy()
    k = np.ones(n) / n
    return np.convolve(x, k, mode="same")


def envelope(t, v, fc, remove_baseband=True, samples_per_period=256):
    """Envelope of the carrier at fc: returns (tu, env) on a uniform grid.

    1. resample with an integer number (256) of samples per carrier period T;
    2. if remove_baseband: the baseband, a moving average over one period taken
       four times (nulls of fourth order at fc and its harmonics), is taken out,
       so a baseband pulse or step is not read as carrier;
    3. I/Q demodulation at fc, then a moving average over T/2 taken twice, whose
       double nulls at 2 fc, 4 fc ... remove the image; 2 |I + jQ| is the peak
       amplitude of the carrier.
    The detector's own 10 to 90% rise, for a Gaussian-like edge, is DETECTOR_RISE(fc)
    (the T/2 average twice has a variance of 2 (T/2)^2 / 12); see rise_corrected.
    """
    if not (fc > 0):
        raise MeasureError("envelope needs a positive carrier frequency")
    n = samples_per_period
    dt = 1.0 / (fc * n)
    tu, vu = uniform(np.asarray(t, float), np.asarray(v, float), dt)
    if tu.size < 4 * n:
        raise MeasureError("record shorter than four carrier periods")
    hf = vu
    if remove_baseband:
        base = vu
        for _ in range(4):
            base = _boxcar(base, n)
        hf = vu - base
    z = hf * np.exp(-2j * math.pi * fc * (tu - tu[0]))
    for _ in range(LOWPASS_PASSES):
        z = _boxcar(z, n // 2)
    return tu, 2.0 * np.abs(z)


def detector_rise(fc):
    """(Not the rise figure's path since ORCA-KEYER design review D8: see rise_figure.)
    10 to 90% rise that the detector's low-pass adds to a Gaussian-like edge:
    2.563 sigma, sigma^2 = 2 (T/2)^2 / 12 with T = 1 / fc."""
    half = 0.5 / fc
    return 2.5631 * math.sqrt(LOWPASS_PASSES * half * half / 12.0)


def rise_corrected(rise_measured, fc):
    """Rise with the detector's own share taken out in quadrature (exact for a
    Gaussian-like edge, an estimate for others). The raw rise is never smaller."""
    d = detector_rise(fc)
    if rise_measured <= d:
        raise MeasureError("measured rise is not longer than the detector's own")
    return math.sqrt(rise_measured ** 2 - d ** 2)


# ----------------------------------------------------------------------------
# The rise figure: the carrier's own rise (ORCA-KEYER design review, D8)
# ----------------------------------------------------------------------------

# The rise detector's low-pass after the I/Q mixer: moving averages over these
# fractions of the carrier period T. The two one-period averages put a double null
# on every multiple of fc, where the mixer puts the baseband (at fc), the carrier's
# image (2 fc) and its harmonics (harmonic k at (k - 1) fc); the half-period average
# adds a third null on the even multiples (the image). So no baseband removal runs
# before the mixer: a smoothed copy of the record subtracted from it carries part of
# a fast envelope edge with it, with a sign that depends on the carrier's phase.
RISE_KERNEL = (1.0, 1.0, 0.5)
RISE_SAMPLES_PER_PERIOD = 256
RISE_HARMONICS = 4          # harmonics of the settled carrier carried into the reference edge
RISE_SEARCH_PS = (20.0, 2000.0)  # bounds of the reference edge's rise
RISE_SEARCH_STEPS = 24      # bisection steps: (2000 - 20) ps / 2^24, under 0.001 ps


def rise_envelope(t, v, fc):
    """Envelope of the carrier at fc as the rise figure reads it: (tu, env).

    The record is resampled with 256 samples per carrier period T, mixed down by
    exp(-j 2 pi fc t) and low-passed by moving averages over RISE_KERNEL periods;
    2 |I + jQ| is the peak amplitude. The result is the carrier's envelope seen
    through the known kernel (a triangle of 2 T with a T/2 box): rise_figure takes
    that kernel out.
    """
    if not (fc > 0):
        raise MeasureError("envelope needs a positive carrier frequency")
    n = RISE_SAMPLES_PER_PERIOD
    dt = 1.0 / (fc * n)
    tu, vu = uniform(np.asarray(t, float), np.asarray(v, float), dt)
    if tu.size < 8 * n:
        raise MeasureError("record shorter than eight carrier periods")
    z = vu * np.exp(-2j * math.pi * fc * (tu - tu[0]))
    for frac in RISE_KERNEL:
        z = _boxcar(z, int(round(frac * n)))
    return tu, 2.0 * np.abs(z)


def _erf_edge(t, t0, rise):
    """0 to 1 Gaussian-like edge centred on t0 whose 10 to 90% time is `rise`."""
    sig = rise / 2.5631
    x = (np.asarray(t, float) - t0) / (sig * math.sqrt(2.0))
    return 0.5 * (1.0 + np.vectorize(math.erf)(x))


def settled_carrier(t, v, fc, harmonics=RISE_HARMONICS):
    """The settled carrier's waveform over the record (t, v), at fc: a function of
    time, the least-squares sum of the fundamental and its harmonics (offset left
    out), scaled to a fundamental of unit amplitude."""
    t = np.asarray(t, float)
    w = 2 * math.pi * fc
    cols = [np.ones_like(t)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * w * t), np.sin(k * w * t)]
    coef, _, _, _ = np.linalg.lstsq(np.column_stack(cols), np.asarray(v, float), rcond=None)
    a1 = math.hypot(coef[1], coef[2])
    if not a1 > 0:
        raise MeasureError("no carrier in the settled record")

    def wave(tt):
        tt = np.asarray(tt, float)
        y = np.zeros_like(tt)
        for k in range(1, harmonics + 1):
            y += coef[2 * k - 1] * np.cos(k * w * tt) + coef[2 * k] * np.sin(k * w * tt)
        return y / a1
    return wave


def rise_own(read, fc, carrier, t_mid, tu, t_from):
    """The carrier's own 10 to 90% rise from the detector's reading `read`: the rise
    of the erf envelope edge, centred on t_mid and carried by `carrier` (the record's
    own settled waveform, its phase and harmonics) on the grid tu, that the same
    detector reads as `read`, found by bisection. Not a correction formula: exact
    for an erf edge whatever the carrier's phase and harmonics; for other edge shapes
    the tests bound the error."""
    car = carrier(tu)

    def reading(r):
        tt, env = rise_envelope(tu, _erf_edge(tu, t_mid, r) * car, fc)
        return rise_10_90(tt, env, 1.0, t_from=t_from)

    # the longest reference edge keeps its 10% point and the kernel's reach (two
    # periods) after t_from, where the reading starts
    lo = RISE_SEARCH_PS[0] * 1e-12
    hi = min(RISE_SEARCH_PS[1] * 1e-12, 2.0 * (t_mid - t_from - 2.0 / fc))
    if not (hi > lo and reading(lo) <= read <= reading(hi)):
        raise MeasureError(
            f"reading {read * 1e12:.1f} ps lies outside what the detector reads for "
            f"{lo * 1e12:.0f} to {hi * 1e12:.0f} ps edges")
    for _ in range(RISE_SEARCH_STEPS):
        mid = 0.5 * (lo + hi)
        if reading(mid) < read:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def rise_figure(t, v, t_step, t_end, fit_span=5.5e-9, level_span=4e-9):
    """The rise bench's figure from its port record (t, v), control step at t_step,
    record ending at t_end: the carrier fitted over the last fit_span (frequency,
    then its waveform with harmonics), the rise envelope at that frequency, the on
    level (the median of the envelope over the last level_span), the detector's
    10 to 90% reading from 0.5 ns before the step, and the carrier's own rise
    (rise_own, with the edge centred where the envelope crosses half its on level).
    Returns dict(fc, on, read, own) (volts, seconds)."""
    tw, vw = window(t, v, t_end - fit_span, t_end)
    fc = fit_sine(tw, vw)["freq"]
    carrier = settled_carrier(tw, vw, fc)
    tu, env = rise_envelope(t, v, fc)
    settled = tu > t_end - level_span
    # the kernel's last 1.25 periods see past the record's end: left out
    settled &= tu < tu[-1] - 1.25 / fc
    if np.count_nonzero(settled) < 16:
        raise MeasureError("no settled envelope to take the on level from")
    on = float(np.median(env[settled]))
    t_from = t_step - 0.5e-9
    read = rise_10_90(tu, env, on, t_from=t_from)
    t_mid = crossing(tu, env, 0.5 * on, int(np.searchsorted(tu, t_from)))
    own = rise_own(read, fc, carrier, t_mid, tu, t_from)
    return {"fc": fc, "on": on, "read": read, "own": own}


def crossing(t, y, level, start=0, rising=True):
    """First time after index `start` at which y crosses `level` (interpolated)."""
    y = np.asarray(y)
    s = y[start:] - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if idx.size == 0:
        return None
    i = int(idx[0]) + start
    y0, y1 = y[i], y[i + 1]
    frac = (level - y0) / (y1 - y0) if y1 != y0 else 0.0
    return t[i] + frac * (t[i + 1] - t[i])


def rise_10_90(t, env, on_level, t_from=None):
    """10 to 90% rise time of env toward on_level, after t_from. Returns seconds."""
    if not (on_level > 0):
        raise MeasureError("rise needs a positive on level")
    start = 0 if t_from is None else int(np.searchsorted(t, t_from))
    t10 = crossing(t, env, 0.1 * on_level, start)
    if t10 is None:
        raise MeasureError("envelope never reaches 10% of its on level")
    t90 = crossing(t, env, 0.9 * on_level, int(np.searchsorted(t, t10)))
    if t90 is None:
        raise MeasureError("envelope never reaches 90% of its on level")
    return t90 - t10


# ----------------------------------------------------------------------------
# Bursts (keying)
# ----------------------------------------------------------------------------

def strongest_line(t, v, f_lo, f_hi):
    """Frequency of the largest bin of the Hann-windowed spectrum of (t, v) inside
    [f_lo, f_hi], or None when the band holds no bin or no energy."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 16:
        raise MeasureError("too few samples for a spectrum")
    dt = (t[-1] - t[0]) / (t.size - 1)
    _, vu = uniform(t, v, dt)
    spec = np.abs(np.fft.rfft((vu - vu.mean()) * np.hanning(vu.size)))
    freqs = np.fft.rfftfreq(vu.size, dt)
    band = (freqs >= f_lo) & (freqs <= f_hi)
    if not np.any(band) or not np.max(spec[band]) > 0:
        return None
    k = np.nonzero(band)[0][int(np.argmax(spec[band]))]
    return float(freqs[k])


def carrier_fit(t, v, f_nominal=F_NOMINAL, f_tol=0.10, min_cycles=20):
    """The carrier's own least-squares sine fit (fit_sine) over (t, v), started from
    the strongest spectral line inside f_nominal +- f_tol, so baseband content (a
    control edge's feedthrough, however strong) can't take the fit (ORCA-KEYER design
    review, D9). The mean is taken out before the fit. Raises MeasureError when the
    band holds no line, the record is too short, or the fitted frequency leaves the
    band. Returns fit_sine's dict."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    f_lo, f_hi = f_nominal * (1 - f_tol), f_nominal * (1 + f_tol)
    f_line = strongest_line(t, v, f_lo, f_hi)
    if f_line is None:
        raise MeasureError(
            f"no spectral line inside {f_lo / 1e9:.3f} to {f_hi / 1e9:.3f} GHz")
    fit = fit_sine(t, v - np.mean(v), f_guess=f_line, min_cycles=min_cycles)
    if abs(fit["freq"] - f_nominal) > f_tol * f_nominal:
        raise MeasureError(
            f"fitted carrier {fit['freq'] / 1e9:.4f} GHz lies outside "
            f"{f_lo / 1e9:.3f} to {f_hi / 1e9:.3f} GHz")
    return fit


def find_bursts(t, v, f_nominal=F_NOMINAL, min_peak=0.050, f_tol=0.10):
    """Bursts of carrier in the port voltage (t, v).

    The carrier frequency for demodulation is fitted on the whole record by
    carrier_fit (starting from the strongest spectral line inside f_nominal +- f_tol,
    so baseband feedthrough, however strong, can't take the fit; ORCA-KEYER design
    review, D9); each excursion of the envelope above max(half the largest, min_peak)
    is a candidate; its own carrier is fitted over the excursion and must lie within
    f_tol of f_nominal. Returns a list of dict(t_start, t_end, t_centre, peak, freq).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 16:
        raise MeasureError("too few samples for a spectrum")
    try:
        fc = carrier_fit(t, v, f_nominal, f_tol, min_cycles=4)["freq"]
    except MeasureError:
        # no line in the carrier's band, nothing that oscillates, or the strongest
        # tone is not a carrier near 4 GHz: no bursts
        return []
    tu, env = envelope(t, v, fc)
    peak = float(np.max(env))
    thr = max(0.5 * peak, min_peak)
    above = env > thr
    bursts = []
    i = 0
    n = above.size
    while i < n:
        if not above[i]:
            i += 1
            continue
        j = i
        while j < n and above[j]:
            j += 1
        seg_t, seg_e = tu[i:j], env[i:j]
        cycles = (seg_t[-1] - seg_t[0]) * fc if j - i > 1 else 0.0
        freq = float("nan")
        if cycles >= 2:
            sel = (t >= seg_t[0]) & (t <= seg_t[-1])
            tt, vv = t[sel], v[sel]
            if tt.size >= 16:
                try:
                    freq = fit_sine(tt, vv, f_guess=fc, min_cycles=2)["freq"]
                except MeasureError:
                    freq = float("nan")
        if math.isfinite(freq) and abs(freq - f_nominal) <= f_tol * f_nominal:
            w = seg_e - thr
            centre = float(np.sum(seg_t * w) / np.sum(w)) if np.sum(w) > 0 else float(seg_t.mean())
            bursts.append({"t_start": float(seg_t[0]), "t_end": float(seg_t[-1]),
                           "t_centre": centre, "peak": float(seg_e.max()), "freq": freq})
        i = j
    return bursts


def burst_count(bursts, pulse_centres, max_offset=0.5e-9):
    """The keying figure: the number of bursts, or 0 if any burst lies more than
    max_offset from its control pulse after the median delay is removed (bursts and
    pulses paired in order; a mean would let one late burst drag the reference by
    its share of the lateness, ORCA-KEYER design review, D9). A count unequal to the
    pulses' is returned as is."""
    if len(bursts) != len(pulse_centres):
        return len(bursts)
    if not bursts:
        return 0
    d = np.array([b["t_centre"] for b in bursts]) - np.asarray(pulse_centres, float)
    resid = d - np.median(d)
    if np.any(np.abs(resid) > max_offset):
        return 0
    return len(bursts)


# ----------------------------------------------------------------------------
# On and off states (amplitude, isolation, pulling)
# ----------------------------------------------------------------------------

def on_off(t, v, on_window, off_window, f_nominal=F_NOMINAL, f_tol=0.10):
    """The carrier held on, then off: each state fitted at its own frequency by
    carrier_fit over its window (t0, t1) (the off carrier is pulled away from the
    on one, 0.5 to 0.9% in the macro: a fit at the on state's frequency would read
    the off amplitude low by the sinc of the phase it walks over the window;
    ORCA-KEYER design review, S5). Returns dict(on_amp, on_freq, off_amp, off_freq,
    iso_db = 20 log10(on_amp / off_amp), pull_pct = |off_freq - on_freq| / on_freq
    x 100)."""
    on = carrier_fit(*window(t, v, *on_window), f_nominal, f_tol)
    off = carrier_fit(*window(t, v, *off_window), f_nominal, f_tol)
    return {"on_amp": on["amp"], "on_freq": on["freq"],
            "off_amp": off["amp"], "off_freq": off["freq"],
            "iso_db": 20 * math.log10(on["amp"] / off["amp"]),
            "pull_pct": abs(off["freq"] - on["freq"]) / on["freq"] * 100}


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------

def linearity(vctrl, amp, vm, full_scale):
    """Largest deviation of amp from its least-squares line, both taken only at the
    levels inside the window Vctrl in [0.2 Vm, 0.8 Vm] (within 1e-3 Vm of its ends),
    in % of full_scale; vm is the mean of VC + VS. The window beyond the outermost of
    those levels is not read.

    Raises MeasureError if no level lies at or beyond each end of the window, or
    fewer than 3 fall in it. The off and fully-on levels, beyond both ends, count as
    reaching them, though they are neither fitted nor read.
    """
    x = np.asarray(vctrl, float)
    y = np.asarray(amp, float)
    if x.size != y.size or x.size == 0:
        raise MeasureError("linearity needs equal, non-empty level and amplitude lists")
    if not (full_scale > 0):
        raise MeasureError("linearity needs a positive full scale")
    lo, hi = 0.2 * vm, 0.8 * vm
    tol = 1e-3 * vm
    if x.min() > lo + tol or x.max() < hi - tol:
        raise MeasureError(
            f"levels {x.min():.3f} to {x.max():.3f} V do not reach the window "
            f"{lo:.3f} to {hi:.3f} V")
    sel = (x >= lo - tol) & (x <= hi + tol)
    if np.count_nonzero(sel) < 3:
        raise MeasureError("fewer than 3 levels inside the window")
    slope, icpt = np.polyfit(x[sel], y[sel], 1)
    dev = np.abs(y[sel] - (slope * x[sel] + icpt))
    return float(dev.max() / full_scale * 100.0)


# ----------------------------------------------------------------------------
# S11 from probe tones, with the carrier running
# ----------------------------------------------------------------------------
#
# With the carrier running, the port is a pumped (time-periodic) one: a probe tone
# at f is reflected at f (Gamma) and also converted to its image about the carrier,
# 2 fc - f (in the macro 30 to 40 dB under the tone's own reflection 100 MHz or more
# from the carrier, 10 to 20 dB under it within 50 MHz; ORCA-KEYER design review,
# S2). Gamma at f is b(f) / a(f) with no incident wave at f's image, read where no
# other tone's image lies: tones all on one side of the carrier in a run put every
# image on the other side.

S11_HARMONICS = 3   # carrier harmonics fitted beside the tones
S11_DRIFT = 2       # the carrier's fundamental times t and t^2 fitted too: what is
                    # left of its frequency error, amplitude and phase settling
S11_WEIGHT = (0.5, -0.5)  # the fit's weight over the record, a cosine sum (Hann)
S11_FC_STEPS = 4    # corrections of the carrier frequency from its drift terms


def s11_tones(t, v, i, tones, z0=50.0, fc=None, guard=None, report=None):
    """Gamma = b / a at each probe tone, from the port voltage v and the current i
    flowing from the port into the device.

    a = (V + Z0 I) / 2 sqrt(Z0), b = (V - Z0 I) / 2 sqrt(Z0), with V and I the
    complex amplitudes at the tone from one Hann-weighted least-squares fit of the
    record (resampled on its own mean step) to a constant, every probe tone, and,
    if fc is given, the carrier and its harmonics (S11_HARMONICS), the carrier's
    fundamental times t and t^2 over the record (S11_DRIFT: a small error of fc and
    the carrier's slow settling, whose lines lie within a bin or two of fc), and each
    tone's image about the carrier (2 fc - f). Tones need not sit on whole cycles of
    the record; the Hann weight keeps what the fit leaves out (products far from the
    band) from leaking into the tones.

    `tones` are all the tones present in the record. A tone is measured when it lies
    at least `guard` (default 2 / record length: the Hann weight's main lobe) from the
    carrier and from every tone's image; the others are left out (a carrier or an
    image the fit can't part from the tone). Returns a list of (f, gamma complex)
    for the tones measured, in the order given; MeasureError when none is.

    The carrier's frequency is corrected from the fit itself (the quadrature part of
    its t term, repeated to under 1 kHz): a lone sine fit is pulled by a strong tone
    beside it (0.1 MHz by one 100 MHz away with its image). If `report` is a dict,
    report["fc"] gets the corrected frequency.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if not (t.size == v.size == i.size):
        raise MeasureError("S11 needs voltage and current on the same time points")
    n = t.size
    if n < 64:
        raise MeasureError("record too short for S11")
    span = t[-1] - t[0]
    tones = [float(f) for f in tones]
    if not tones:
        raise MeasureError("no probe tones given")
    if guard is None:
        guard = 2.0 / span
    if len(set(round(f) for f in tones)) != len(tones):
        raise MeasureError("a probe tone is given twice")
    nyq = 0.5 * (n - 1) / span
    dt = span / (n - 1)
    tu = t[0] + dt * np.arange(n)
    vu = np.interp(tu, t, v)
    iu = np.interp(tu, t, i)
    if fc is not None and not (fc > 0):
        raise MeasureError("S11 needs a positive carrier frequency")

    def lines(fc):
        """The fitted lines: every tone, and with a carrier its harmonics and the
        tones' images about it."""
        if fc is None:
            return list(tones)
        return (list(tones) + [k * fc for k in range(1, S11_HARMONICS + 1)]
                + [2 * fc - f for f in tones])

    freqs = lines(fc)
    if max(freqs) >= nyq or min(freqs) <= 0:
        raise MeasureError(f"record step {dt * 1e12:.2f} ps is too coarse for {max(freqs) / 1e9:.2f} GHz")
    x = tu - 0.5 * (tu[0] + tu[-1])
    ph = 2 * math.pi * np.arange(n) / (n - 1)
    wgt = np.sqrt(np.maximum(sum(c * np.cos(k * ph) for k, c in enumerate(S11_WEIGHT)), 0.0))

    def columns(fc, drift=S11_DRIFT):
        cols = [np.ones_like(tu)]
        for f in lines(fc):
            w = 2 * math.pi * f
            cols += [np.cos(w * x), np.sin(w * x)]
        if fc is not None:
            w = 2 * math.pi * fc
            for p in range(1, drift + 1):
                cols += [(x / span) ** p * np.cos(w * x), (x / span) ** p * np.sin(w * x)]
        return np.column_stack(cols) * wgt[:, None]

    y = np.column_stack([vu * wgt, iu * wgt])
    for _ in range(S11_FC_STEPS + 1):
        coef, _, _, _ = np.linalg.lstsq(columns(fc), y, rcond=None)
        if fc is None or not np.all(np.isfinite(coef)):
            break
        # the carrier's frequency error from its drift terms: a small error d puts
        # j 2 pi d span P0 on the phasor of (x / span) cos, sin (P1); the fit is
        # repeated at the corrected frequency until it moves by under 1 kHz
        kc = 1 + 2 * len(tones)
        kd = 1 + 2 * (2 * len(tones) + S11_HARMONICS)
        p0 = complex(coef[kc, 0], -coef[kc + 1, 0])
        p1 = complex(coef[kd, 0], -coef[kd + 1, 0])
        if not abs(p0) > 0:
            raise MeasureError("no carrier in the S11 record")
        d = (p1 / p0).imag / (2 * math.pi * span)
        if abs(d) > 0.5 / span:
            raise MeasureError(f"carrier {fc / 1e9:.4f} GHz is more than half a bin off the record's")
        if abs(d) < 1e3:
            break
        fc += d
    if not np.all(np.isfinite(coef)):
        raise MeasureError("S11 fit did not converge")
    if report is not None:
        report["fc"] = fc
    images = [2 * fc - f for f in tones] if fc is not None else []
    near = guard * (1 - 1e-6)  # a tone exactly `guard` away is read
    out = []
    for k, f in enumerate(tones):
        if fc is not None and abs(f - fc) < near:
            continue
        if any(abs(f - g) < near for g in images):
            continue
        cv, sv = coef[1 + 2 * k], coef[2 + 2 * k]
        V = complex(cv[0], -sv[0])
        I = complex(cv[1], -sv[1])
        a = V + z0 * I
        b = V - z0 * I
        if not abs(a) > 0:
            raise MeasureError(f"no incident wave at {f / 1e9:.4f} GHz")
        out.append((f, b / a))
    if not out:
        raise MeasureError("no probe tone clear of the carrier and the images")
    return out


def s11_band(runs, band, tol=1e3):
    """The band's S11 from several runs: `runs` is a list of (label, [(f, gamma)])
    (each run's measured tones, s11_tones), `band` the tones the figure covers.
    Every band tone must be measured in at least one run, or MeasureError names the
    ones left out; tones measured in no band position are refused too. Returns a
    list of (f, worst |gamma| in dB, label of the run that gave it, [(label, dB)
    of every run that measured it]) in band order; the figure is the largest dB."""
    if not runs:
        raise MeasureError("no S11 runs")
    band = [float(f) for f in band]
    per = {k: [] for k in range(len(band))}
    for label, meas in runs:
        for f, g in meas:
            ks = [k for k, fb in enumerate(band) if abs(f - fb) <= tol]
            if not ks:
                raise MeasureError(f"run {label}: tone {f / 1e9:.4f} GHz is not a band tone")
            if not (abs(g) > 0 and math.isfinite(abs(g))):
                raise MeasureError(f"run {label}: no reflection read at {f / 1e9:.4f} GHz")
            per[ks[0]].append((label, 20 * math.log10(abs(g))))
    missing = [band[k] for k in per if not per[k]]
    if missing:
        raise MeasureError("band tones measured in no run: " +
                           ", ".join(f"{f / 1e9:.3f}" for f in missing) + " GHz")
    out = []
    for k, f in enumerate(band):
        label, db = max(per[k], key=lambda x: x[1])
        out.append((f, db, label, per[k]))
    return out


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def mean_power(t, i_supply, vdd, fc, t0, t1):
    """Mean of vdd x i_supply over the largest whole number of carrier periods that
    fits in [t0, t1]. Returns watts."""
    if not (fc > 0):
        raise MeasureError("power needs a positive carrier frequency")
    periods = int(math.floor((t1 - t0) * fc))
    if periods < 1:
        raise MeasureError("window shorter than one carrier period")
    t_end = t0 + periods / fc
    dt = 1.0 / (fc * 256)
    tu = t0 + dt * np.arange(periods * 256 + 1)
    tu = tu[tu <= t_end + 1e-18]
    if tu[0] < t[0] or tu[-1] > t[-1] + 1e-15:
        raise MeasureError("power window lies outside the record")
    iu = np.interp(tu, np.asarray(t, float), np.asarray(i_supply, float))
    # trapezoid mean over whole periods
    mean_i = float(np.sum((iu[1:] + iu[:-1]) * np.diff(tu)) / 2 / (tu[-1] - tu[0]))
    return vdd * mean_i


def main(argv=None):
    """Command line: `python3 -m orca.measure freq FILE` prints the carrier of a
    one-vector wrdata file (frequency in GHz, amplitude in mV); a bad file exits 2."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "freq":
        print("usage: python3 -m orca.measure freq WRDATA_FILE", file=sys.stderr)
        return 2
    try:
        t, (v,) = read_wrdata(argv[1], 1)
        fit = fit_sine(t, v)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"freq_ghz = {fit['freq'] / 1e9:.6f}")
    print(f"amp_mv = {fit['amp'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
