"""benches/crossings_worst.py: a row worst at a crossing is found on its bound's side,
in both orders, and must be covered; rows that list corners are left out; a missing
value fails."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import crossings_worst as C  # noqa: E402
import datasheet_table as D  # noqa: E402

ROWS = [{"name": "startup", "figure": "startup.t_ns", "max": 20},
        {"name": "iso", "figure": "amp.iso_db", "min": 30},
        {"name": "power_on", "figure": "power.on_mw", "max": 16, "corners": ["tt"]}]


def vals(pairs):
    out = {}
    for row, corner, v in pairs:
        out.setdefault(row, []).append((corner, "", None, v, ""))
    return out


def test_worst_at_a_crossing_and_covered():
    main = vals([("startup", "tt", 3.4), ("startup", "ss_cold", 5.2), ("iso", "tt", 43.0),
                 ("iso", "ff_hot", 39.5)])
    cross = vals([("startup", "ss_bcs", 5.0), ("startup", "ff_wcs", 2.7), ("iso", "ss_bcs", 38.0),
                  ("iso", "ff_wcs", 47.0), ("power_on", "ff_wcs", 18.0)])
    res = {r[0]: r for r in C.compare(ROWS, main, cross, covered={"iso"})}
    assert set(res) == {"startup", "iso"}          # power_on lists corners: left out
    assert res["startup"][3] is False and res["startup"][1][0] == "ss_cold"
    assert res["iso"][3] is True and res["iso"][2][0] == "ss_bcs" and res["iso"][4] is True
    # the other order: the crossing now the better one on each side
    main2 = vals([("startup", "tt", 3.4), ("iso", "tt", 37.0)])
    cross2 = vals([("startup", "ss_bcs", 6.0), ("iso", "ss_bcs", 38.0)])
    res2 = {r[0]: r for r in C.compare(ROWS, main2, cross2, covered=set())}
    assert res2["startup"][3] is True and res2["startup"][4] is False
    assert res2["iso"][3] is False


def test_missing_value_fails():
    main = vals([("startup", "tt", 3.4)])
    cross = vals([("startup", "ss_bcs", 5.0), ("iso", "ss_bcs", 38.0)])
    with pytest.raises(D.TableError, match="iso"):
        C.compare(ROWS, main, cross, covered=set())
