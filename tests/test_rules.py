"""Tests of layout/rules.py, the project's own LU.b and wide-metal spacing measurement.

Each test draws a small GDS with klayout.db: one break of one rule, and beside it the
same shapes just legal, so that a factor of 2 or a swapped width and run shows."""
import os
import subprocess
import sys

import pytest

import klayout.db as db  # noqa: E402  (installed by .ci/run; a missing module fails the tests)

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import rules  # noqa: E402


def gds(tmp_path, name, shapes):
    """Write a GDS with one top cell; shapes: (layer, datatype, x1, y1, x2, y2) in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for layer, dt, x1, y1, x2, y2 in shapes:
        top.shapes(ly.layer(layer, dt)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / f"{name}.gds")
    ly.write(path)
    return path


def rule_breaks(path):
    _, lub, wide = rules.measure(path)
    return lub.count(), {k: v.count() for k, v in wide.items()}


M1, M2, M3, M5, TM2 = 8, 10, 30, 67, 134


def test_lu_b_far_nplus_is_a_break_and_near_is_not(tmp_path):
    tie = [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1)]
    near = [(1, 0, 18.0, 0, 19.0, 1)]           # 17 to 18 um from the tie's edge
    far = [(1, 0, 0, 30.0, 1, 31.0)]            # 29 um above the tie
    assert rule_breaks(gds(tmp_path, "near", tie + near))[0] == 0
    assert rule_breaks(gds(tmp_path, "far", tie + near + far))[0] == 1


def test_lu_b_counts_the_part_beyond_20um_of_a_long_strip(tmp_path):
    # a strip of N+ from 0 to 40 um beside a tie at its left end: its right half breaks
    shapes = [(1, 0, -1.5, 0, -0.5, 1), (14, 0, -1.6, -0.1, -0.4, 1.1), (1, 0, 0, 0, 40, 1)]
    _, lub, _ = rules.measure(gds(tmp_path, "strip", shapes))
    assert lub.count() == 1
    b = lub.bbox()
    assert abs(b.left * 0.001 - 19.5) < 0.1 and abs(b.right * 0.001 - 40.0) < 1e-6


def test_lu_b_ignores_nplus_in_nwell_and_ptaps_in_nwell_are_no_ties(tmp_path):
    nwell_tie = [(31, 0, -5, -5, 5, 5), (1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1)]
    ntap = [(1, 0, 2, 2, 3, 3)]                 # N+ inside the well: not judged
    nplus = [(1, 0, 10, 0, 11, 1)]              # N+ outside: no tie counts, so a break
    assert rule_breaks(gds(tmp_path, "well", nwell_tie + ntap + nplus))[0] == 1


@pytest.mark.parametrize("layer,name,wide,space_bad,space_ok", [
    (M1, "M1.e", 0.5, 0.20, 0.22),
    (M2, "M2.e", 0.5, 0.22, 0.24),
    (M3, "M3.e", 0.5, 0.22, 0.24),
    (M5, "M5.e", 0.5, 0.22, 0.24),
])
def test_wide_line_space_over_a_long_run(tmp_path, layer, name, wide, space_bad, space_ok):
    def pair(s):
        return [(layer, 0, 0, 0, 5, wide), (layer, 0, 0, wide + s, 5, wide + s + 0.2)]
    _, bad = rule_breaks(gds(tmp_path, "bad", pair(space_bad)))
    _, ok = rule_breaks(gds(tmp_path, "ok", pair(space_ok)))
    assert bad.get(name, 0) >= 1
    assert ok == {}


def test_narrow_lines_and_short_runs_are_not_judged(tmp_path):
    # Metal1 0.30 um wide (not wider than 0.3) at 0.20 um: not this rule's
    narrow = [(M1, 0, 0, 0, 5, 0.30), (M1, 0, 0, 0.50, 5, 0.70)]
    # wide Metal1 facing a line over only 0.8 um of run at 0.20 um: not judged
    short = [(M1, 0, 0, 10, 5, 10.5), (M1, 0, 1, 10.7, 1.8, 10.9)]
    # the same over 1.2 um of run: a break
    long_ = [(M1, 0, 0, 20, 5, 20.5), (M1, 0, 1, 20.7, 2.2, 20.9)]
    assert rule_breaks(gds(tmp_path, "narrow", narrow))[1] == {}
    assert rule_breaks(gds(tmp_path, "short", short))[1] == {}
    assert rule_breaks(gds(tmp_path, "long", long_))[1].get("M1.e", 0) >= 1


def test_very_wide_lines_need_0p6um(tmp_path):
    # 12 um wide, 15 um run: 0.5 um breaks M3.f (0.6), 0.6 um does not
    bad = [(M3, 0, 0, 0, 15, 12), (M3, 0, 0, 12.5, 15, 13.0)]
    ok = [(M3, 0, 0, 0, 15, 12), (M3, 0, 0, 12.6, 15, 13.1)]
    assert rule_breaks(gds(tmp_path, "bad", bad))[1].get("M3.f", 0) >= 1
    assert rule_breaks(gds(tmp_path, "ok", ok))[1] == {}


def test_notch_of_one_wide_line_is_judged(tmp_path):
    # a U of Metal2: a wide arm and a narrow arm of the same polygon 0.22 um apart
    u = [(M2, 0, 0, 0, 5, 0.5), (M2, 0, 0, 0.72, 5, 0.92), (M2, 0, 4.5, 0, 5, 0.92)]
    assert rule_breaks(gds(tmp_path, "notch", u))[1].get("M2.e", 0) >= 1


def test_topmetal2_wide_long_lines_need_5um(tmp_path):
    bad = [(TM2, 0, 0, 0, 60, 6), (TM2, 0, 0, 10, 60, 12)]     # 4 um over 60 um
    ok = [(TM2, 0, 0, 0, 60, 6), (TM2, 0, 0, 11, 60, 13)]      # 5 um
    short = [(TM2, 0, 0, 0, 40, 6), (TM2, 0, 0, 10, 40, 12)]   # 4 um over 40 um only
    assert rule_breaks(gds(tmp_path, "bad", bad))[1].get("TM2.bR", 0) >= 1
    assert rule_breaks(gds(tmp_path, "ok", ok))[1] == {}
    assert rule_breaks(gds(tmp_path, "short", short))[1] == {}


def test_missing_and_garbled_gds_fail(tmp_path):
    script = os.path.join(HERE, "..", "layout", "rules.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.gds")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "no GDS" in r.stderr
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"this is not a GDS stream\n" * 10)
    r = subprocess.run([sys.executable, script, str(bad)], capture_output=True, text=True)
    assert r.returncode == 2
    r = subprocess.run([sys.executable, script, "--bench", "nosuchblock"],
                       capture_output=True, text=True, cwd=str(tmp_path))
    assert r.returncode == 2 and r.stdout == ""


def test_bench_prints_a_count_per_block(tmp_path):
    os.makedirs(tmp_path / "build" / "gds")
    gds(tmp_path / "build" / "gds", "blk", [(1, 0, 0, 0, 1, 1), (M1, 0, 0, 0, 5, 0.5),
                                          (M1, 0, 0, 0.7, 5, 0.9)])
    script = os.path.join(HERE, "..", "layout", "rules.py")
    r = subprocess.run([sys.executable, script, "--bench", "blk"], capture_output=True,
                       text=True, cwd=str(tmp_path))
    assert r.returncode == 0
    assert "blk_lub = 1" in r.stdout and "blk_wide_space = 1" in r.stdout
