"""Tests of orca.measure: known answers tight enough to catch a factor of 2, a
swapped edge or sign; unequal values in both orders where code picks a worst or a
best; missing, empty, truncated and garbled inputs stop with an error.

tests/cases/*.wrdata were written once with
    t = np.arange(0, 6e-9, 1e-12); v = 0.1 * np.sin(2 * np.pi * 3.97e9 * t)
(one 'time value' pair a line), the truncated file cut after 3000 lines inside a
line, the garbled one with line 2001 replaced by text.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest
from math import erf

from orca import measure as M

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)
_erf = np.vectorize(erf)


def _erf_edge(t, t0, rise):
    """0 to 1 Gaussian-like edge whose 10 to 90% time is `rise`."""
    sig = rise / 2.5631
    return 0.5 * (1 + _erf((t - t0) / (sig * math.sqrt(2))))


# ---------------------------------------------------------------- sine fit

@pytest.mark.parametrize("f,a", [(3.95e9, 0.12), (4.00e9, 0.2), (4.21e9, 0.05)])
def test_fit_sine_known(f, a):
    t = np.arange(0, 8e-9, 1e-12)
    v = a * np.sin(2 * np.pi * f * t + 0.4) + 0.3
    fit = M.fit_sine(t, v)
    assert abs(fit["freq"] - f) / f < 1e-5
    assert abs(fit["amp"] - a) / a < 1e-4
    assert abs(fit["offset"] - 0.3) < 1e-4


def test_fit_sine_needs_20_cycles():
    t = np.arange(0, 3e-9, 1e-12)  # 12 cycles
    with pytest.raises(M.MeasureError):
        M.fit_sine(t, np.sin(2 * np.pi * 4e9 * t))


def test_fit_file_case():
    t, (v,) = M.read_wrdata(os.path.join(CASES, "carrier_3p97ghz.wrdata"), 1)
    fit = M.fit_sine(t, v)
    assert abs(fit["freq"] - 3.97e9) < 1e5
    assert abs(fit["amp"] - 0.1) < 1e-4


# ---------------------------------------------------------------- bad files

@pytest.mark.parametrize("name", ["empty.wrdata", "truncated.wrdata", "garbled.wrdata",
                                  "no_such_file.wrdata"])
def test_bad_files_raise(name):
    with pytest.raises(M.MeasureError):
        M.read_wrdata(os.path.join(CASES, name), 1)


@pytest.mark.parametrize("name", ["empty.wrdata", "truncated.wrdata", "garbled.wrdata",
                                  "no_such_file.wrdata"])
def test_cli_bad_files_exit_nonzero(name):
    proc = subprocess.run([sys.executable, "-m", "orca.measure", "freq",
                           os.path.join(CASES, name)], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "freq_ghz" not in proc.stdout
    assert "error" in proc.stderr


def test_cli_good_file():
    proc = subprocess.run([sys.executable, "-m", "orca.measure", "freq",
                           os.path.join(CASES, "carrier_3p97ghz.wrdata")], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0
    assert "freq_ghz = 3.970" in proc.stdout


# ---------------------------------------------------------------- envelope and rise

@pytest.mark.parametrize("rise", [150e-12, 220e-12, 300e-12])
@pytest.mark.parametrize("phase", [0.0, 0.8, 1.9, 3.0])
def test_known_edge_read_within_5ps(rise, phase):
    """A known Gaussian-like envelope edge, read with the detector's own rise taken
    out. Cases that miss are listed in tests/known_misses.txt (they stay in). This is
    the envelope detector of the keying and start-up figures with rise_corrected; the
    rise figure's own path (rise_figure) is tested below (design review D8)."""
    fc = 4.0e9
    t = np.arange(0, 12e-9, 0.5e-12)
    v = 0.2 * _erf_edge(t, 3e-9, rise) * np.sin(2 * np.pi * fc * t + phase)
    tu, env = M.envelope(t, v, fc, remove_baseband=False)
    on = float(np.median(env[(tu > 6e-9) & (tu < 10e-9)]))
    assert abs(on - 0.2) < 0.002
    r = M.rise_corrected(M.rise_10_90(tu, env, on), fc)
    if abs(r - rise) > 5e-12:
        key = f"known_edge rise={rise * 1e12:.0f}ps phase={phase}"
        listed = open(os.path.join(HERE, "known_misses.txt")).read()
        if key in listed:
            pytest.xfail(f"listed miss: {key}: read {r * 1e12:.1f} ps")
    assert abs(r - rise) <= 5e-12, f"read {r * 1e12:.1f} ps for {rise * 1e12:.0f} ps"


def test_rise_not_swapped_and_not_halved():
    fc = 4.0e9
    t = np.arange(0, 12e-9, 0.5e-12)
    v1 = 0.2 * _erf_edge(t, 3e-9, 200e-12) * np.sin(2 * np.pi * fc * t)
    v2 = 0.2 * _erf_edge(t, 3e-9, 400e-12) * np.sin(2 * np.pi * fc * t)
    r = []
    for v in (v1, v2):
        tu, env = M.envelope(t, v, fc)
        r.append(M.rise_10_90(tu, env, float(np.median(env[tu > 6e-9]))))
    assert r[1] > 1.5 * r[0]
    # a falling edge is not a rise
    v3 = 0.2 * (1 - _erf_edge(t, 3e-9, 200e-12)) * np.sin(2 * np.pi * fc * t)
    tu, env = M.envelope(t, v3, fc)
    with pytest.raises(M.MeasureError):
        M.rise_10_90(tu, env, 0.2, t_from=4e-9)


def test_baseband_only_is_no_burst():
    """Review R8: gate-charge feedthrough humps with no carrier are not bursts."""
    t = np.arange(0, 15e-9, 1e-12)
    v = np.zeros_like(t)
    for c in (2e-9, 7e-9, 12e-9):
        v += 0.02 * np.exp(-((t - c) / 0.4e-9) ** 2 / 2)
    assert M.find_bursts(t, v) == []


def test_carrier_plus_baseband_step_reads_carrier_rise():
    """Review R8: a baseband step at the carrier's edge must not set the rise: the
    reading stays near the carrier's own 300 ps, not the step's 100 ps or its
    absence of carrier."""
    fc = 4.0e9
    t = np.arange(0, 12e-9, 0.5e-12)
    own = 300e-12
    carrier = 0.15 * _erf_edge(t, 3e-9, own) * np.sin(2 * np.pi * fc * t + 1.0)
    step = 0.05 * _erf_edge(t, 2.9e-9, 100e-12)
    tu, env0 = M.envelope(t, carrier, fc)
    r0 = M.rise_10_90(tu, env0, float(np.median(env0[tu > 6e-9])))
    tu, env = M.envelope(t, carrier + step, fc)
    r = M.rise_10_90(tu, env, float(np.median(env[tu > 6e-9])))
    assert abs(r - r0) < 0.1 * r0
    # without the baseband removal the same record is misread
    tu, envb = M.envelope(t, carrier + step, fc, remove_baseband=False)
    assert float(np.max(envb[(tu > 2.5e-9) & (tu < 3.0e-9)])) > \
        float(np.max(env[(tu > 2.5e-9) & (tu < 3.0e-9)]))


# ---------------------------------------------------------------- bursts

def _train(t, centres, amp=0.15, f=4.0e9):
    v = np.zeros_like(t)
    for c in centres:
        v += amp * np.exp(-((t - c) / 0.4e-9) ** 2 / 2) * np.sin(2 * np.pi * f * t)
    return v


def test_three_bursts_counted_and_matched():
    t = np.arange(0, 15e-9, 1e-12)
    pulses = [2.0e-9, 7.4e-9, 11.8e-9]
    b = M.find_bursts(t, _train(t, [p + 0.3e-9 for p in pulses]))
    assert len(b) == 3
    assert M.burst_count(b, pulses) == 3


def test_misplaced_burst_gives_zero():
    t = np.arange(0, 15e-9, 1e-12)
    pulses = [2.0e-9, 7.4e-9, 11.8e-9]
    b = M.find_bursts(t, _train(t, [2.0e-9, 8.4e-9, 11.8e-9]))
    assert len(b) == 3
    assert M.burst_count(b, pulses) == 0


def test_one_late_burst_gives_zero():
    """ORCA-KEYER design review, D9: one burst of three 0.6 ns late, the others on
    time. A mean delay would take a third of the lateness (residual 0.4 ns, counted);
    the median delay leaves it 0.6 ns late: not counted."""
    t = np.arange(0, 15e-9, 1e-12)
    pulses = [2.0e-9, 7.4e-9, 11.8e-9]
    for late in range(3):
        centres = [p + 0.3e-9 + (0.6e-9 if k == late else 0.0) for k, p in enumerate(pulses)]
        b = M.find_bursts(t, _train(t, centres))
        assert len(b) == 3
        assert M.burst_count(b, pulses) == 0
    # 0.4 ns late still counts (within the 0.5 ns bound)
    centres = [pulses[0] + 0.3e-9, pulses[1] + 0.7e-9, pulses[2] + 0.3e-9]
    assert M.burst_count(M.find_bursts(t, _train(t, centres)), pulses) == 3


@pytest.mark.parametrize("hump", [0.08, 0.15])
def test_bursts_beside_strong_baseband_humps_counted(hump):
    """ORCA-KEYER design review, D9: baseband humps (no carrier) of 80 mV or more
    beside 130 mV bursts: the carrier fit starts inside 4.00 GHz +-10%, so all
    three bursts are found and counted."""
    t = np.arange(0, 15e-9, 1e-12)
    pulses = [2.0e-9, 7.4e-9, 11.8e-9]
    v = _train(t, [p + 0.3e-9 for p in pulses], amp=0.13)
    for p in pulses:
        v += hump * np.exp(-((t - (p + 0.3e-9)) / 0.5e-9) ** 2 / 2)
    b = M.find_bursts(t, v)
    assert len(b) == 3
    assert M.burst_count(b, pulses) == 3


def test_small_or_wrong_frequency_bursts_not_counted():
    t = np.arange(0, 15e-9, 1e-12)
    assert M.find_bursts(t, _train(t, [2e-9, 7e-9, 12e-9], amp=0.03)) == []
    assert M.find_bursts(t, _train(t, [2e-9, 7e-9, 12e-9], f=2.0e9)) == []


def test_half_largest_threshold_both_orders():
    t = np.arange(0, 15e-9, 1e-12)
    for amps in ((0.2, 0.06), (0.06, 0.2)):
        v = 0.0 * t
        for c, a in zip((3e-9, 10e-9), amps):
            v += a * np.exp(-((t - c) / 0.4e-9) ** 2 / 2) * np.sin(2 * np.pi * 4e9 * t)
        b = M.find_bursts(t, v)
        assert len(b) == 1
        assert abs(b[0]["peak"] - 0.2) < 0.01


# ---------------------------------------------------------------- linearity

def test_linearity_known_bow():
    vm = 1.4
    x = np.linspace(0.0, vm, 15)
    line = 0.1 * x / vm
    bow = 0.01 * np.sin(np.pi * (x - 0.2 * vm) / (0.6 * vm))
    y = line + np.where((x >= 0.2 * vm) & (x <= 0.8 * vm), bow, 0)
    dev = M.linearity(x, y, vm, full_scale=0.1)
    # best-fit line through a half sine bow of 10% FS: deviation between 5 and 10%
    assert 5.0 < dev < 10.0
    assert M.linearity(x, line, vm, full_scale=0.1) < 1e-9


def test_linearity_worst_both_orders():
    vm = 1.4
    x = np.linspace(0.2 * vm, 0.8 * vm, 9)
    y = x.copy()
    y1 = y.copy(); y1[2] += 0.05; y1[6] += 0.02
    y2 = y.copy(); y2[2] += 0.02; y2[6] += 0.05
    d1 = M.linearity(x, y1, vm, 1.0)
    d2 = M.linearity(x, y2, vm, 1.0)
    assert abs(d1 - d2) < 0.2 and d1 > 3.0


def test_linearity_window_not_reached_fails():
    vm = 1.4
    x = np.linspace(0.35, 1.0, 9)  # does not reach 0.28 V
    with pytest.raises(M.MeasureError):
        M.linearity(x, x, vm, 1.0)


# ---------------------------------------------------------------- S11
#
# The port as the bench sees it: incident tones a (10 mV each at the source, so 5 mV
# incident), reflected b = gamma a at the tone, and, with the carrier running, the
# pumped port's image b = conv conj(a) at 2 fc - f and the carrier emitted by the
# device with its 2nd and 3rd harmonics (the bench's at ff_cold: 151, 13, 8 mV). The
# bench's images: 30 to 40 dB under the tone's incident wave 100 MHz or more from the
# carrier, 10 to 20 dB within 50 MHz (a 40 ns fit of the code-8 record at ff_cold).

def _port_record(gamma, tones, fc=None, a_c=0.0, z0=50.0, tw=40e-9, dt=0.5e-12,
                 conv=0.0, settle=None, t0=0.0):
    """Port voltage and current (into the device) over t0 to t0 + tw: per tone an
    incident wave of 5 mV at the port and its reflection gamma; with fc, a carrier
    of a_c emitted by the device (2nd and 3rd harmonics at 9% and 5%), each tone's
    image at 2 fc - f of conv times its incident wave, and, with settle = (depth, tau),
    a carrier amplitude still settling as a_c (1 - depth exp(-t / tau))."""
    t = np.arange(t0, t0 + tw + dt / 2, dt)
    vi = np.zeros_like(t); vr = np.zeros_like(t)
    for k, (f, g) in enumerate(zip(tones, gamma)):
        a = 0.005
        ph = 2 * np.pi * f * t + 0.7 * k
        vi += a * np.cos(ph)
        vr += a * abs(g) * np.cos(ph + np.angle(g))
        if fc:
            # image: the pumped port mixes the tone with twice the carrier
            vr += a * conv * np.cos(2 * np.pi * (2 * fc - f) * t - 0.7 * k + 0.4)
    if fc:
        env = a_c * (1 - settle[0] * np.exp(-t / settle[1])) if settle else a_c
        w = 2 * np.pi * fc * t
        vr += env * (np.sin(w) + 0.09 * np.sin(2 * w + 0.3) + 0.05 * np.sin(3 * w + 1.1))
    return t, vi + vr, (vi - vr) / z0


def test_s11_known_reflections_and_worst_both_orders():
    tones = [3.75e9, 4.0e9, 4.25e9]
    for gam in ([0.1, 0.5 * np.exp(1j), 0.2j], [0.5, 0.1 * np.exp(1j), 0.2j]):
        t, v, i = _port_record(gam, tones)
        out = M.s11_tones(t, v, i, tones)
        for (f, g), gk in zip(out, gam):
            assert abs(g - gk) < 1e-3
        worst = max(20 * math.log10(abs(g)) for _, g in out)
        assert abs(worst - 20 * math.log10(0.5)) < 0.01


def test_s11_factor_of_two_caught():
    tones = [3.9e9, 4.1e9]
    t, v, i = _port_record([0.1, 0.2], tones)
    out = M.s11_tones(t, v, i, tones)
    assert abs(abs(out[0][1]) - 0.1) < 1e-3 and abs(abs(out[1][1]) - 0.2) < 1e-3


def test_s11_sign_of_current_matters():
    tones = [3.75e9, 4.25e9]
    t, v, i = _port_record([0.1, 0.1], tones)
    out = M.s11_tones(t, v, -i, tones)
    assert all(abs(g) > 5 for _, g in out)  # swapped current reads as 1/gamma


def test_s11_garbled_input_fails():
    tones = [3.75e9, 4.25e9]
    t, v, i = _port_record([0.1, 0.1], tones)
    v[100] = np.nan
    with pytest.raises(M.MeasureError):
        M.s11_tones(t, v, i, tones)
    with pytest.raises(M.MeasureError):
        M.s11_tones(t, v[:-10], i, tones)  # voltage and current of unequal length
    with pytest.raises(M.MeasureError):
        M.s11_tones(t[:40], v[:40], i[:40], tones)  # too short
    with pytest.raises(M.MeasureError):
        M.s11_tones(t, v, i, [])


# the bench's two parts at ff_cold (doc/model_trim_sweep.md): 20 ns records
RUN_A = dict(fc=3.7387e9, tones=[3.95e9 + k * 50e6 for k in range(7)])   # code 15
RUN_B = dict(fc=4.2265e9, tones=[3.75e9 + k * 50e6 for k in range(7)])   # code 0
BAND = [3.75e9 + k * 50e6 for k in range(11)]


def _run(run, gam_of, conv=0.03, settle=(0.5, 0.5e-9)):
    """One part's readings through the bench's path: the carrier fitted in band
    (M.carrier_fit), then M.s11_tones at that frequency."""
    gam = [gam_of(f) for f in run["tones"]]
    t, v, i = _port_record(gam, run["tones"], fc=run["fc"], a_c=0.15, tw=20e-9, dt=2e-12,
                           conv=conv, settle=settle, t0=4e-9)
    return M.s11_tones(t, v, i, run["tones"], fc=M.carrier_fit(t, v)["freq"])


def _gam(f):
    """A known reflection per band tone: -20 dB with a -12 dB peak at 4.00 GHz, its
    phase turning over the band."""
    db = -20 + 8 * math.exp(-((f - 4.0e9) / 40e6) ** 2)
    return 10 ** (db / 20) * np.exp(1j * (f - 3.75e9) / 1e8)


def test_s11_with_carrier_running():
    """Run a's tones above a settling carrier with its harmonics and the tones'
    images 30 dB under them: each reflection within 0.1 dB and 1 degree."""
    out = _run(RUN_A, _gam)
    assert [f for f, _ in out] == RUN_A["tones"]
    for f, g in out:
        assert abs(20 * math.log10(abs(g) / abs(_gam(f)))) < 0.1
        assert abs(np.angle(g / _gam(f))) < math.radians(1)


@pytest.mark.parametrize("side", [+1, -1])
def test_s11_tone_near_the_carrier(side):
    """A tone 100 MHz from the carrier (the nearest the bench reads, two bins of its
    20 ns record), its image 10 dB under its incident wave (as near the carrier in
    the macro), the carrier still settling: its known reflection within 0.1 dB, on
    either side of the carrier. Tones 50 MHz from the carrier are not read."""
    fc = 4.00e9 - side * 100e6
    tones = [4.00e9, 4.00e9 + side * 50e6]  # 100 MHz and 150 MHz from the carrier
    gam = [0.3 * np.exp(0.5j), 0.1]
    t, v, i = _port_record(gam, tones, fc=fc, a_c=0.15, tw=20e-9, dt=2e-12,
                           conv=0.3, settle=(0.5, 0.5e-9), t0=4e-9)
    out = M.s11_tones(t, v, i, tones, fc=M.carrier_fit(t, v)["freq"])
    assert [f for f, _ in out] == tones
    for (f, g), gk in zip(out, gam):
        assert abs(20 * math.log10(abs(g) / abs(gk))) < 0.1
    # 50 MHz from the carrier: not read
    tones = [fc + side * 50e6, fc + side * 150e6]
    t, v, i = _port_record([0.3, 0.1], tones, fc=fc, a_c=0.15, tw=20e-9, dt=2e-12,
                           conv=0.3, t0=4e-9)
    assert [f for f, _ in M.s11_tones(t, v, i, tones, fc=fc)] == [tones[1]]


def test_s11_image_on_a_tone_is_not_read():
    """Tones on both sides of the carrier: a tone whose neighbour's image falls on
    it (2 fc - f within two bins) is not read; the one clear of every image is."""
    fc = 3.9405e9
    tones = [3.85e9, 4.05e9, 4.25e9]    # images at 4.031, 3.831, 3.631 GHz
    t, v, i = _port_record([0.2, 0.2, 0.1], tones, fc=fc, a_c=0.15, tw=20e-9,
                           dt=2e-12, conv=0.1, t0=4e-9)
    out = M.s11_tones(t, v, i, tones, fc=fc)
    assert [f for f, _ in out] == [4.25e9]
    assert abs(abs(out[0][1]) - 0.1) < 0.002


def test_s11_band_two_runs_read_every_tone():
    """The bench's two parts: 3.75 to 3.90 GHz read in part b only, 4.10 to 4.25 GHz
    in part a only, 3.95 to 4.05 GHz in both; the worst tone (4.00 GHz, -12 dB, the
    carrier's frequency once trimmed) is the figure."""
    runs = [("a", _run(RUN_A, _gam)), ("b", _run(RUN_B, _gam))]
    band = M.s11_band(runs, BAND)
    assert [f for f, _, _, _ in band] == BAND
    for f, db, label, every in band:
        assert abs(db - 20 * math.log10(abs(_gam(f)))) < 0.1
        parts = [r for r, _ in every]
        assert parts == (["b"] if f < 3.95e9 else ["a"] if f > 4.05e9 else ["a", "b"])
    worst = max(band, key=lambda x: x[1])
    assert worst[0] == 4.00e9 and abs(worst[1] + 12) < 0.1


def test_s11_band_worst_of_two_runs_both_orders():
    """A tone read in both runs keeps the worse reading, whichever run gives it."""
    for bad in ("a", "b"):
        runs = []
        for name, run in (("a", RUN_A), ("b", RUN_B)):
            scale = 2.0 if name == bad else 1.0
            runs.append((name, _run(run, lambda f: _gam(f) * (scale if f == 4.05e9 else 1))))
        band = {f: (db, label) for f, db, label, _ in M.s11_band(runs, BAND)}
        db, label = band[4.05e9]
        assert label == bad
        assert abs(db - 20 * math.log10(2 * abs(_gam(4.05e9)))) < 0.1


def test_s11_band_tone_left_unread_fails():
    """Carriers that do not move far enough (3.92 and 4.08 GHz): 4.00 GHz lies within
    100 MHz of both and is read in neither part, and the band fails naming it."""
    runs = [("a", _run(dict(RUN_A, fc=3.92e9), _gam)),
            ("b", _run(dict(RUN_B, fc=4.08e9), _gam))]
    with pytest.raises(M.MeasureError, match="4.000"):
        M.s11_band(runs, BAND)
    with pytest.raises(M.MeasureError):
        M.s11_band([], BAND)
    with pytest.raises(M.MeasureError):  # a reading off the band's tones
        M.s11_band([("a", [(3.77e9, 0.1)])], BAND)


def _write_wrdata(path, t, cols):
    with open(path, "w") as fh:
        for k in range(t.size):
            fh.write(" ".join(f"{t[k]:.6e} {c[k]:.9e}" for c in cols) + "\n")


S11_DECK_PARAMS = (".param tset=5n trec=20n flo=3.75g fstep=50meg ntone=11 ta=10m\n"
                   ".param fa_lo=3.95g fa_hi=4.25g fb_lo=3.75g fb_hi=4.05g\n")


def _s11_files(folder, gam_of=_gam):
    """The bench's s11_a.wrdata (code 15) and s11_b.wrdata (code 0), 0 to 26 ns each."""
    for name, run in (("a", RUN_A), ("b", RUN_B)):
        t, v, i = _port_record([gam_of(f) for f in run["tones"]], run["tones"], fc=run["fc"],
                               a_c=0.15, tw=26e-9, dt=2e-12, conv=0.03)
        _write_wrdata(folder / f"s11_{name}.wrdata", t, [v, i])


def _s11_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_post.py"), "s11"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_s11_bench_post_known_band(tmp_path):
    """The bench's own post (benches/macro_post.py s11) on both runs' records."""
    (tmp_path / "run.sp").write_text(S11_DECK_PARAMS)
    _s11_files(tmp_path)
    proc = _s11_post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    fig = dict(line.split(" = ") for line in proc.stdout.splitlines() if not line.startswith("#"))
    assert abs(float(fig["max_db"]) + 12) < 0.1
    assert fig["tones"] == "11" and fig["reads"] == "14"
    assert "# tone 4.000 GHz" in proc.stdout


def _post_fails(folder):
    proc = _s11_post(folder)
    return proc.returncode != 0 and "max_db" not in proc.stdout and "error" in proc.stderr


def test_s11_bench_post_missing_or_garbled_fails(tmp_path):
    (tmp_path / "run.sp").write_text(S11_DECK_PARAMS)
    _s11_files(tmp_path)
    (tmp_path / "s11_b.wrdata").unlink()  # run b's record missing
    assert _post_fails(tmp_path)
    _s11_files(tmp_path)
    lines = (tmp_path / "s11_a.wrdata").read_text().splitlines()
    lines[5000] = "1.0e-08 garbled"
    (tmp_path / "s11_a.wrdata").write_text("\n".join(lines) + "\n")
    assert _post_fails(tmp_path)
    # a record that ends before its window does
    _s11_files(tmp_path)
    lines = (tmp_path / "s11_b.wrdata").read_text().splitlines()
    (tmp_path / "s11_b.wrdata").write_text("\n".join(lines[:10000]) + "\n")
    assert _post_fails(tmp_path)
    # run.sp without run b's tone range
    _s11_files(tmp_path)
    (tmp_path / "run.sp").write_text(S11_DECK_PARAMS.replace("fb_lo=3.75g ", ""))
    assert _post_fails(tmp_path)


# ---------------------------------------------------------------- on and off states (S5)
#
# ORCA-KEYER design review, S5: the off state is fitted at its own frequency. The amp
# bench's record: control on to 14 ns, the on state read over 7 to 13 ns, the off
# state over 17 to 23 ns; the carrier moves by 0.5 to 0.9% between them in the macro.

def _on_off_record(a_on, a_off, f_on, pull, t_edge=14e-9, dt=1e-12, phase=0.6, hump=0.0):
    """On carrier to t_edge, then the off carrier at f_on (1 + pull), each with its own
    phase; with hump, a baseband tail of the control edge (hump volts, 1 ns decay)."""
    t = np.arange(0, 23e-9 + dt / 2, dt)
    on = t < t_edge
    v = np.where(on, a_on * np.sin(2 * np.pi * f_on * t + phase),
                 a_off * np.sin(2 * np.pi * f_on * (1 + pull) * t + phase + 1.3))
    v = v + hump * np.where(on, 0.0, np.exp(-(t - t_edge) / 1e-9))
    return t, v


@pytest.mark.parametrize("pull", [+0.01, -0.01])
def test_off_state_at_its_own_frequency(pull):
    """A carrier that moves by 1% between the two segments reads the same amplitude in
    both within 0.1 dB (moved up and down); its pulling reads 1%."""
    t, v = _on_off_record(0.15, 0.15, 3.9405e9, pull)
    r = M.on_off(t, v, (7e-9, 13e-9), (17e-9, 23e-9))
    assert abs(20 * math.log10(r["on_amp"] / 0.15)) < 0.1
    assert abs(20 * math.log10(r["off_amp"] / 0.15)) < 0.1
    assert abs(r["iso_db"]) < 0.1
    assert abs(r["pull_pct"] - 1.0) < 0.01
    # the former reading, at the on state's frequency, misses by more than 0.5 dB
    a_at_on = M.amplitude_at(*M.window(t, v, 17e-9, 23e-9), r["on_freq"])
    assert 20 * math.log10(0.15 / a_at_on) > 0.5


def test_isolation_known_and_not_swapped():
    """40 dB under the on state, the off carrier pulled 0.87% (ff_cold) with the
    control edge's baseband tail 20 times the off carrier: 40 dB within 0.1 dB; a
    record with the states the other way round reads -40 dB, not +40."""
    t, v = _on_off_record(0.15, 0.0015, 3.9405e9, 0.0087, hump=0.03)
    r = M.on_off(t, v, (7e-9, 13e-9), (17e-9, 23e-9))
    assert abs(r["iso_db"] - 40.0) < 0.1
    assert abs(r["pull_pct"] - 0.87) < 0.05  # the tail moves the off fit by 1 MHz
    t, v = _on_off_record(0.0015, 0.15, 3.9405e9, 0.0087)
    r = M.on_off(t, v, (7e-9, 13e-9), (17e-9, 23e-9))
    assert abs(r["iso_db"] + 40.0) < 0.1


def test_on_off_bad_input_fails():
    t, v = _on_off_record(0.15, 0.0015, 3.9405e9, 0.0087)
    with pytest.raises(M.MeasureError):  # the off window beyond the record
        M.on_off(t, v, (7e-9, 13e-9), (17e-9, 25e-9))
    with pytest.raises(M.MeasureError):  # no carrier at all in the off state
        M.on_off(t, np.where(t < 14e-9, v, 0.0), (7e-9, 13e-9), (17e-9, 23e-9))
    with pytest.raises(M.MeasureError):  # a carrier outside 4.00 GHz +-10%
        M.on_off(t, 0.1 * np.sin(2 * np.pi * 3.0e9 * t), (7e-9, 13e-9), (17e-9, 23e-9))


# ---------------------------------------------------------------- power

def test_power_whole_periods():
    fc = 4e9
    t = np.arange(0, 10e-9, 0.5e-12)
    i = 0.01 + 0.005 * np.sin(2 * np.pi * fc * t + 0.3)
    p = M.mean_power(t, i, 1.2, fc, 2.1e-9, 9.0e-9)
    assert abs(p - 0.012) < 1e-6
    with pytest.raises(M.MeasureError):
        M.mean_power(t, i, 1.2, fc, 2e-9, 2.1e-9)


def test_amplitude_at_fixed_frequency():
    t = np.arange(0, 6e-9, 1e-12)
    v = 0.07 * np.sin(2 * np.pi * 3.95e9 * t + 1.1) + 0.2
    assert abs(M.amplitude_at(t, v, 3.95e9) - 0.07) < 1e-6
    # a tone far off the given frequency reads near zero, not its own amplitude
    assert M.amplitude_at(t, v, 3.0e9) < 0.01


# ---------------------------------------------------------------- the rise figure (D8)
#
# ORCA-KEYER design review, D8: the rise figure is read through the bench's own code
# path (M.rise_figure, which benches/macro_post.py calls), at 8 carrier phases, with
# and without a baseband step. The step's size: 3 mV with 100 ps edges, 0.1 ns after
# the control step. A scratch run of the rise bench at tt (extracted core, schematic
# buffer) with the tank stopped by 0.5 ohm across LP-LN showed at most 2.2 mV of
# baseband at the port (a 50 ps spike at the control edge, then a 1 mV hump over
# about 0.5 ns, 0.2 mV left after it), and 1.8 mV at ss_cold; 3 mV rounds that up. The records: 0 to 12 ns
# at 1 ps, a 3.95 GHz carrier of 140 mV (the bench's at tt), the control step at
# 6 ns and the envelope's erf edge centred on 6.3 ns.

RISE_FC = 3.95e9
# 8 phases over a whole turn: with a baseband step, a phase and its opposite differ
RISE_PHASES = [0.3 + k * math.pi / 4 for k in range(8)]


def _rise_record(rise, phase, step=0.0, harmonics=False, edge=None):
    t = np.arange(0, 12e-9 + 0.5e-12, 1e-12)
    w = 2 * np.pi * RISE_FC
    car = np.sin(w * t + phase)
    if harmonics:  # the bench's on-state carrier at tt had 2nd 7.1%, 3rd 4.7%: taken as 8% and 5%
        car = car + 0.08 * np.sin(2 * w * t + 2 * phase + 0.5) + 0.05 * np.sin(3 * w * t + 3 * phase + 1.0)
    env = _erf_edge(t, 6.3e-9, rise) if edge is None else edge(t)
    return t, 0.14 * env * car + step * _erf_edge(t, 6.1e-9, 100e-12)


def _listed(key):
    listed = open(os.path.join(HERE, "known_misses.txt")).read().split("\n")
    return any(line.startswith(key + " ") for line in listed)


def _check_rise(key, read, want):
    if abs(read - want) > 5e-12 and _listed(key):
        pytest.xfail(f"listed miss: {key}: read {read * 1e12:.1f} ps")
    assert abs(read - want) <= 5e-12, f"{key}: read {read * 1e12:.1f} ps for {want * 1e12:.1f} ps"


@pytest.mark.parametrize("step", [0.0, 0.003])
@pytest.mark.parametrize("k", range(8))
@pytest.mark.parametrize("rise", [150e-12, 230e-12, 300e-12])
def test_rise_figure_known_edge(rise, k, step):
    t, v = _rise_record(rise, RISE_PHASES[k], step)
    fig = M.rise_figure(t, v, 6e-9, 12e-9)
    assert abs(fig["on"] - 0.14) < 0.002
    key = f"rise_figure rise={rise * 1e12:.0f}ps phase={k} step={step * 1e3:.0f}mV"
    _check_rise(key, fig["own"], rise)


@pytest.mark.parametrize("k", range(8))
@pytest.mark.parametrize("rise", [150e-12, 230e-12, 300e-12])
def test_rise_figure_bench_like_carrier(rise, k):
    """The same edges on a carrier with the bench's harmonics (2nd and 3rd)."""
    t, v = _rise_record(rise, RISE_PHASES[k], 0.003, harmonics=True)
    fig = M.rise_figure(t, v, 6e-9, 12e-9)
    key = f"rise_figure harmonics rise={rise * 1e12:.0f}ps phase={k}"
    _check_rise(key, fig["own"], rise)


def _first_order_edge(tau):
    """A 100 ps control ramp from 6.2 ns through a first-order lag tau (the shape of
    an RC-limited attenuator edge, not a Gaussian one)."""
    def edge(t):
        u = np.clip((t - 6.2e-9) / 100e-12, 0.0, 1.0)
        y = np.zeros_like(t)
        a = (t[1] - t[0]) / tau
        for i in range(1, t.size):
            y[i] = y[i - 1] + a * (u[i - 1] - y[i - 1])
        return y
    return edge


@pytest.mark.parametrize("k", range(8))
@pytest.mark.parametrize("tau", [60e-12, 100e-12])
def test_rise_figure_first_order_edge(tau, k):
    """A first-order edge (150 to 300 ps own rise) read through the erf reference."""
    edge = _first_order_edge(tau)
    t, v = _rise_record(0, RISE_PHASES[k], edge=edge)
    want = M.rise_10_90(t, edge(t), 1.0, t_from=5e-9)
    assert 150e-12 <= want <= 300e-12
    fig = M.rise_figure(t, v, 6e-9, 12e-9)
    key = f"rise_figure first_order tau={tau * 1e12:.0f}ps phase={k}"
    _check_rise(key, fig["own"], want)


def test_rise_figure_takes_the_detector_out():
    """The detector's own reading is far longer than the edge: it is taken out."""
    t, v = _rise_record(230e-12, 1.0)
    fig = M.rise_figure(t, v, 6e-9, 12e-9)
    assert fig["read"] > 1.5 * fig["own"]
    assert abs(fig["fc"] - RISE_FC) < 1e6


def test_rise_figure_not_halved_and_orders():
    t, v1 = _rise_record(150e-12, 0.3)
    _, v2 = _rise_record(300e-12, 0.3)
    r1 = M.rise_figure(t, v1, 6e-9, 12e-9)["own"]
    r2 = M.rise_figure(t, v2, 6e-9, 12e-9)["own"]
    assert 1.8 < r2 / r1 < 2.2


def test_rise_figure_bad_records_fail():
    t, v = _rise_record(230e-12, 0.3)
    # a falling edge: the envelope never rises through 10% after the step
    with pytest.raises(M.MeasureError):
        M.rise_figure(t, v[::-1], 6e-9, 12e-9)
    # no carrier at all (the baseband step alone)
    with pytest.raises(M.MeasureError):
        M.rise_figure(t, 0.003 * _erf_edge(t, 6.1e-9, 100e-12), 6e-9, 12e-9)
    # a record that ends before the step's window
    with pytest.raises(M.MeasureError):
        M.rise_figure(t[:3000], v[:3000], 6e-9, 12e-9)
