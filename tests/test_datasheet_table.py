"""The datasheet's generated table (doc/datasheet_table.py): worst picked on the bound's
side in both orders, mismatch samples apart from the corners, a missing row, a garbled
value and missing markers each an error."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet_table as D  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

ROWS = [
    {"name": "keying", "figure": "keying.bursts", "min": 3, "max": 3},
    {"name": "startup", "figure": "startup.t_ns", "max": 20},
    {"name": "amplitude_on", "figure": "amp.on_mv", "min": 100},
    {"name": "off_isolation", "figure": "amp.iso_db", "min": 30},
    {"name": "off_isolation_mismatch", "figure": "amp.iso_db", "min": 30},
    {"name": "carrier_error_untrimmed", "figure": "trim.untrimmed_err_pct"},
]


def line_of(lines, name):
    (hit,) = [ln for ln in lines if ln.startswith(f"| {name} |")]
    return [c.strip() for c in hit.strip("|").split("|")]


def test_worst_on_the_bounds_side():
    vals = D.read_values(os.path.join(CASES, "values_small.csv"))
    lines = D.table(ROWS, vals)
    st = line_of(lines, "startup")
    assert "4.9 (ss_cold)" in st            # largest under a max
    iso = line_of(lines, "off_isolation")
    assert "31 (ff_cold)" in iso            # smallest over a min
    assert iso[-2] == "met"
    k = line_of(lines, "keying")
    assert "2 (ss_hot)" in k and "**missed**" in k
    un = line_of(lines, "carrier_error_untrimmed")
    assert "-1.46 (ff_hot temp=27)" in un   # largest magnitude, sign kept
    assert un[-2] == "reported"


def test_worst_in_both_orders():
    a = [("tt", "", None, 5.0, "ns"), ("ss_cold", "", None, 7.0, "ns")]
    row = {"name": "r", "figure": "b.f", "max": 10}
    assert D.worst(row, a)[3] == 7.0
    assert D.worst(row, a[::-1])[3] == 7.0
    row = {"name": "r", "figure": "b.f", "min": 1}
    assert D.worst(row, a)[3] == 5.0
    assert D.worst(row, a[::-1])[3] == 5.0


def test_samples_kept_apart_from_corners():
    vals = D.read_values(os.path.join(CASES, "values_small.csv"))
    mm = line_of(D.table(ROWS, vals), "off_isolation_mismatch")
    assert "29.5 (ff_hot, 2 samples)" in mm
    assert mm[-2] == "**missed**"
    assert mm[3 + D.CORNERS.index("ff_hot")] == ""   # not shown as the corner's figure


def test_row_with_no_value_fails():
    vals = D.read_values(os.path.join(CASES, "values_small.csv"))
    with pytest.raises(D.TableError, match="s11_out"):
        D.table(ROWS + [{"name": "s11_out", "figure": "s11.max_db", "max": -10}], vals)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(D.TableError, match="not a number"):
        D.read_values(os.path.join(CASES, "values_garbled.csv"))
    with pytest.raises(D.TableError, match="no values file"):
        D.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(D.TableError, match="unparsed"):
        D.parse_where("tt, hot")
    ds = tmp_path / "ds.md"
    ds.write_text("no markers here\n")
    with pytest.raises(D.TableError, match="marker"):
        D.write(str(ds), ["| a |"], "run")


def test_write_replaces_between_markers(tmp_path):
    ds = tmp_path / "ds.md"
    ds.write_text(f"head\n{D.BEGIN}\nold table\n{D.END}\ntail\n")
    D.write(str(ds), ["| new |"], "the run")
    text = ds.read_text()
    assert "old table" not in text and "| new |" in text and "the run" in text
    assert text.startswith("head\n") and text.endswith(f"{D.END}\ntail\n")


def test_two_configurations_merge():
    main = [{"name": "startup", "figure": "startup.t_ns", "max": 20},
            {"name": "power_on", "figure": "power.on_mw", "max": 16}]
    cross = [{"name": "startup", "figure": "startup.t_ns", "max": 20},
             {"name": "amplitude_on_fast_passives", "figure": "amp.on_mv", "min": 100}]
    rows = D.merge_rows(main, cross)
    assert [r["name"] for r in rows] == ["startup", "power_on", "amplitude_on_fast_passives"]
    vals = D.merge_values({"startup": [("tt", "", None, 3.4, "ns")], "power_on": [("tt", "", None, 15.4, "mW")]},
                          {"startup": [("ss_bcs", "", None, 4.8, "ns")],
                           "amplitude_on_fast_passives": [("ss_bcs", "", None, 110.0, "mV")]})
    st = line_of(D.table(rows, vals), "startup")
    assert st[3 + D.CORNERS.index("tt")] == "3.4" and st[3 + D.CORNERS.index("ss_bcs")] == "4.8"
    assert "4.8 (ss_bcs)" in st
    with pytest.raises(D.TableError, match="bound"):
        D.merge_rows(main, [{"name": "startup", "figure": "startup.t_ns", "max": 25}])
