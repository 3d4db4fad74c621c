"""Tests of the real-number model (model/orca_keyer.sv) in Icarus, from parameter
files written for the tests (tests/cases/model_params_*.txt, not from a simulation):
the carrier at two codes whose bits differ (a swapped bit or a wrong table index
reads the other code's frequency), the on amplitude against the table, its sign
(CTLP - CTLN, not the reverse), a point between two table entries, the rise of its
two poles against the bench's own rendering of the model's equations; and a missing,
garbled or incomplete parameter file, each of which must stop the model with a
non-zero exit."""

import os
import shutil
import subprocess

import pytest

from orca import measure as M

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
EXAMPLE = os.path.join(CASES, "model_params_example.txt")
SOURCES = [os.path.join(ROOT, "model", "orca_keyer.sv"), os.path.join(ROOT, "model", "tb_orca_keyer.sv")]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")

# the example's table: f(code) = 4.20 GHz - code x 20 MHz; envelope (-0.62, 2 mV),
# (0, 40 mV), (0.62, 125 mV); tau 100 ps
def f_of(code):
    return 4.20e9 - code * 20e6


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "tb.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + SOURCES,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return str(out)


def run(vvp, tmp_path, params, *plus):
    wave = tmp_path / "wave.txt"
    proc = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+out={wave}"] + list(plus),
                          capture_output=True, text=True)
    return proc, str(wave)


def on_fit(vvp, tmp_path, code, *plus):
    proc, wave = run(vvp, tmp_path, EXAMPLE, "+mode=on", f"+code={code}", "+tstop_ns=8", *plus)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    t, (v,) = M.read_wrdata(wave, 1)
    return M.fit_sine(*M.window(t, v, 2e-9, 8e-9))


@pytest.mark.parametrize("code", [1, 8])
def test_carrier_at_code(vvp, tmp_path, code):
    # codes 1 (0001) and 8 (1000): a swapped bit order reads 4.04 GHz for 1 and
    # 4.18 GHz for 8, 140 MHz off; the bound is 2 MHz
    fit = on_fit(vvp, tmp_path, code)
    assert abs(fit["freq"] - f_of(code)) < 2e6


def test_on_amplitude_is_the_tables(vvp, tmp_path):
    assert on_fit(vvp, tmp_path, 8)["amp"] == pytest.approx(0.125, rel=0.01)


def test_off_amplitude_and_sign(vvp, tmp_path):
    # control held off: CTLP - CTLN = -0.62 V, the table's 2 mV; a swapped sign
    # would read 125 mV
    proc, wave = run(vvp, tmp_path, EXAMPLE, "+mode=off", "+code=8", "+tstop_ns=8")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    t, (v,) = M.read_wrdata(wave, 1)
    a = M.amplitude_at(*M.window(t, v, 2e-9, 8e-9), f_of(8))
    assert a == pytest.approx(0.002, rel=0.02)


def test_between_table_points(vvp, tmp_path):
    # CTLP = 0.31 V, CTLN = 0 V: vd = 0.31 V, halfway between 40 and 125 mV
    fit = on_fit(vvp, tmp_path, 8, "+hi=0.31")
    assert fit["amp"] == pytest.approx(0.0825, rel=0.01)


def test_rise_of_the_two_poles(vvp, tmp_path):
    # the model's carrier for a 100 ps control step, read through the product's
    # detector, against the same equations rendered by the bench (model_bench, which
    # sets tau from it) read the same way; tau = 100 ps reads about 0.39 ns, 50 ps
    # (a factor of 2) about 0.26 ns
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model_bench.py"))
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    table = [(-0.62, 0.002), (0.0, 0.040), (0.62, 0.125)]
    expected = mb.detected_rise(table, 100e-12, 0.0, 0.62, 4.0e9)
    half = mb.detected_rise(table, 50e-12, 0.0, 0.62, 4.0e9)
    proc, wave = run(vvp, tmp_path, EXAMPLE, "+mode=step", "+code=10", "+tstep_ns=3", "+tstop_ns=7")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    t, (v,) = M.read_wrdata(wave, 1)
    tu, env = M.envelope(t, v, 4.0e9)
    on = float(M.np.median(env[tu > 5.5e-9]))
    r = M.rise_10_90(tu, env, on, t_from=2.5e-9)
    assert 320e-12 < expected < 420e-12
    assert expected - half > 100e-12
    assert r == pytest.approx(expected, abs=8e-12)


@pytest.mark.parametrize("params", [
    os.path.join(CASES, "model_params_missing.txt"),      # no such file
    os.path.join(CASES, "model_params_garbled.txt"),      # a word where a frequency stands
    os.path.join(CASES, "model_params_no_tau.txt"),       # a required line left out
    os.path.join(CASES, "model_params_unordered.txt"),    # envelope points out of order
    os.path.join(CASES, "empty.wrdata"),                  # an empty file
])
def test_bad_parameter_file_fails(vvp, tmp_path, params):
    proc, wave = run(vvp, tmp_path, params, "+mode=on", "+tstop_ns=2")
    assert proc.returncode != 0
    assert "orca_keyer" in proc.stdout + proc.stderr


def test_no_parameter_file_named_fails(vvp, tmp_path):
    wave = tmp_path / "wave.txt"
    proc = subprocess.run(["vvp", "-n", vvp, f"+out={wave}"], capture_output=True, text=True)
    assert proc.returncode != 0
    assert "+params" in proc.stdout + proc.stderr


def test_pulse_train_mode(vvp, tmp_path):
    # two control pulses (sigma 0.4 ns) at 3 and 6 ns: two bursts of the table's on
    # amplitude, each within 0.3 ns of its pulse (the two poles delay it about
    # 0.2 ns); an unordered pulse file must fail
    pulses = tmp_path / "pulses.txt"
    pulses.write_text("2\n3.0 6.0\n")
    proc, wave = run(vvp, tmp_path, EXAMPLE, "+mode=pulses", f"+pulses={pulses}", "+code=10",
                     "+tstop_ns=9")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    t, (v,) = M.read_wrdata(wave, 1)
    bursts = M.find_bursts(t, v)
    assert len(bursts) == 2
    for b, c in zip(bursts, (3e-9, 6e-9)):
        assert abs(b["t_centre"] - c) < 0.3e-9
        assert 0.09 < b["peak"] < 0.13
    bad = tmp_path / "bad.txt"
    bad.write_text("2\n6.0 3.0\n")
    proc, _ = run(vvp, tmp_path, EXAMPLE, "+mode=pulses", f"+pulses={bad}", "+tstop_ns=2")
    assert proc.returncode != 0
