"""Tests of orca.trim, the production trim procedure: a die with a known
frequency-per-code law is trimmed to the right code; the neighbour is tried in the
error's direction; the best is kept whichever is measured first; bad tables and
bad measurements stop with an error and no code."""

import os
import subprocess
import sys

import pytest

from orca import trim as T

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
TABLE = os.path.join(HERE, "cases", "trim_table_example.csv")


def die(f8, table, skew=0.0):
    """A die whose f(code) follows the table, with its steps scaled by (1 + skew)."""
    def measure(code):
        r = table[code]
        return f8 * (1 + (r - 1) * (1 + skew))
    return measure


@pytest.mark.parametrize("f8", [3.75e9, 3.95e9, 4.0e9, 4.18e9])
def test_trim_lands_within_half_step(f8):
    table = T.read_table(TABLE)
    res = T.trim(die(f8, table), table)
    assert res["err_pct"] <= 0.6
    assert abs(res["untrimmed_err_pct"] - (f8 - 4e9) / 4e9 * 100) < 1e-9
    # the chosen code is the true best of all 16
    best = min(range(16), key=lambda c: abs(die(f8, table)(c) - 4e9))
    assert res["code"] == best


def test_direction_low_die_gets_lower_code():
    table = T.read_table(TABLE)
    lo = T.trim(die(3.80e9, table), table)
    hi = T.trim(die(4.15e9, table), table)
    assert lo["code"] < 8 < hi["code"]


def test_neighbour_tried_when_table_is_off():
    table = T.read_table(TABLE)
    # steps 20% larger than the table says: the first pick overshoots
    m = die(3.80e9, table, skew=0.2)
    res = T.trim(m, table)
    assert len(res["measured"]) == 3
    best = min(range(16), key=lambda c: abs(m(c) - 4e9))
    assert res["code"] == best


def test_keeps_best_in_both_orders():
    table = T.read_table(TABLE)
    for errs in ((0.9e-2, 0.2e-2), (0.2e-2, 0.9e-2)):
        seq = {8: 3.9e9}
        code = T.predicted_code(3.9e9, table)
        seq[code] = 4e9 * (1 + errs[0])
        seq[code + 1] = 4e9 * (1 + errs[1])
        seq[code - 1] = 4e9 * (1 - 0.05)
        res = T.trim(lambda c: seq[c], table)
        want = code if errs[0] < errs[1] else code + 1
        assert res["code"] == want


def _uneven_table(step_up, step_down):
    """Ratios falling with the code; code 11's step to 12 is step_down and its step
    to 10 is step_up (fractions of f8); every other step 1%."""
    ratio = {8: 1.0}
    for c in range(9, 16):
        ratio[c] = ratio[c - 1] - (step_down if c == 12 else
                                   step_up if c == 11 else 0.01)
    for c in range(7, -1, -1):
        ratio[c] = ratio[c + 1] + 0.01
    return ratio


@pytest.mark.parametrize("step_up,step_down", [(0.009, 0.008), (0.008, 0.009)])
def test_neighbour_judged_by_the_step_towards_it(step_up, step_down):
    """ORCA-KEYER design review, D13: the table predicts code 11 at 0.1% high, the die
    reads 0.42% there; half the step towards
    code 12 is under 0.42% in one order of the steps and over it in the other, so
    code 12 is tried exactly when the step towards it says so, whatever the other
    step is."""
    table = _uneven_table(step_up, step_down)
    f8 = 4.0e9 / table[11] * (1 + 0.001)
    seq = {8: f8, 11: 4.0e9 * 1.0042, 12: 4.0e9 * (1 + 0.0042 - step_down * 1.0042),
           10: 4.0e9 * (1 + 0.0042 + step_up)}
    assert T.predicted_code(f8, table) == 11
    res = T.trim(lambda c: seq[c], table)
    tried = 12 in res["measured"]
    assert tried == (0.0042 * 4.0e9 > 0.5 * step_down * f8)
    assert 10 not in res["measured"]
    want = 12 if tried and abs(seq[12] - 4e9) < abs(seq[11] - 4e9) else 11
    assert res["code"] == want


def test_bad_table(tmp_path):
    p = tmp_path / "t.csv"
    p.write_text("code,ratio\n0,1.1\n8,1.0\n")
    with pytest.raises(T.TrimError):
        T.read_table(str(p))
    with pytest.raises(T.TrimError):
        T.read_table(str(tmp_path / "missing.csv"))


def test_cli_bad_waveform_gives_no_code():
    bad = os.path.join(HERE, "cases", "garbled.wrdata")
    proc = subprocess.run([sys.executable, "-m", "orca.trim", "--table", TABLE,
                           "--measure", f"echo {bad}"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "code =" not in proc.stdout


def test_cli_failing_measure_gives_no_code():
    proc = subprocess.run([sys.executable, "-m", "orca.trim", "--table", TABLE,
                           "--measure", "false"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "code =" not in proc.stdout


def test_cli_good_waveform():
    good = os.path.join(HERE, "cases", "carrier_3p97ghz.wrdata")
    proc = subprocess.run([sys.executable, "-m", "orca.trim", "--table", TABLE,
                           "--measure", f"echo {good}"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert "untrimmed_err_pct = -0.75" in proc.stdout
    assert "code = " in proc.stdout
