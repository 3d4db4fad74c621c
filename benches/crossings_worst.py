"""Which rows are worst at a crossing of the passives against the transistors.

    python3 benches/crossings_worst.py MAIN_VALUES CROSSINGS_ALL_VALUES

MAIN_VALUES is the spec/values.csv of a whole run of signoff/orca_keyer.toml (the
lock's five corners); CROSSINGS_ALL_VALUES that of `make crossings-all` (every bench
of that configuration at ss_bcs and ff_wcs, nominal samples). For every row of the
main configuration that lists no corners (it holds at every corner), the worst figure
over the five corners is set against the worst over the two crossings, on the side of
the row's bound (doc/datasheet_table.py's rule). A row worst at a crossing must be a
row of signoff/crossings.toml, which CI runs there; the script lists each such row
and exits 1 if one is not. A row with no value in either run is an error. Rows that
list corners (a bound that holds only there, such as a share of one supply) are not
compared: the crossings' supplies are other ones.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_table as D  # noqa: E402

CROSSINGS = ("ss_bcs", "ff_wcs")


def compare(rows, main, cross, covered):
    """[(row, worst main, worst crossing, at crossing?, covered?)] for rows with no corners."""
    out = []
    for row in rows:
        if row.get("corners") or row["figure"].startswith("rules."):
            continue
        name = row["name"]
        m = [v for v in main.get(name, []) if v[2] is None]
        c = [v for v in cross.get(name, []) if v[2] is None and v[0] in CROSSINGS]
        if not m or not c:
            raise D.TableError(f"row {name}: no value in the {'main' if not m else 'crossings'} run")
        wm, wc = D.worst(row, m), D.worst(row, c)
        worse = D.worst(row, [wm, wc]) is wc and wc[3] != wm[3]
        out.append((name, wm, wc, worse, name in covered))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = D.load_rows("signoff/orca_keyer.toml")
        covered = {r["name"] for r in D.load_rows("signoff/crossings.toml")}
        res = compare(rows, D.read_values(argv[1]), D.read_values(argv[2]), covered)
    except D.TableError as exc:
        print(f"crossings_worst: {exc}", file=sys.stderr)
        return 1
    bad = 0
    for name, wm, wc, worse, cov in res:
        if worse:
            state = "covered by signoff/crossings.toml" if cov else "NOT in signoff/crossings.toml"
            bad += not cov
            print(f"{name}: worst at {wc[0]} ({D.fmt(wc[3])}) against {D.fmt(wm[3])} at {wm[0]}: {state}")
        else:
            print(f"{name}: worst at {wm[0]} ({D.fmt(wm[3])}); crossings {D.fmt(wc[3])} at {wc[0]}")
    print(f"crossings_worst: {sum(r[3] for r in res)} of {len(res)} rows worst at a crossing, "
          f"{bad} not covered")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
