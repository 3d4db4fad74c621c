"""ORCA-KEYER production trim of the carrier frequency (product code).

The procedure (ORCA-KEYER figures, trim):
  1. measure f at code 8 (mid-code): the untrimmed error;
  2. pick the code whose predicted f = f8 x ratio[code] / ratio[8] is nearest
     4.00 GHz, from the committed frequency-per-code ratio table;
  3. measure f there; if the error exceeds half the step from that code towards
     its neighbour in the error's direction (from the table), measure that
     neighbour (ORCA-KEYER design review, D13: the step towards it, not the
     larger of the code's two steps);
  4. keep the measured code with the smallest error.

err = |f - 4.00 GHz| / 4.00 GHz x 100. The frequency comes from a waveform of the
on-state carrier at the port, fitted by orca.measure.fit_sine. A missing or bad
waveform stops the procedure with an error and no code.

Command line:
  python3 -m orca.trim --table orca/trim_table.csv --measure "CMD {code}"
CMD is run for each code it needs; it must print the path of a one-vector
wrdata file of the port voltage (the last line of its output) and exit 0.
"""

import argparse
import csv
import subprocess
import sys

from orca.measure import F_NOMINAL, MeasureError, fit_sine, read_wrdata

CODES = range(16)
MID_CODE = 8


class TrimError(Exception):
    """The trim could not run: bad table, failed measurement."""


def read_table(path):
    """The frequency-per-code ratio table: code -> f(code) / f(8)."""
    try:
        with open(path, newline="", encoding="ascii") as fh:
            rows = [r for r in csv.reader(fh) if r and not r[0].startswith("#")]
    except FileNotFoundError:
        raise TrimError(f"{path}: ratio table is missing")
    if not rows or rows[0] != ["code", "ratio"]:
        raise TrimError(f"{path}: the table must start with the header 'code,ratio'")
    table = {}
    for r in rows[1:]:
        try:
            code, ratio = int(r[0]), float(r[1])
        except (ValueError, IndexError):
            raise TrimError(f"{path}: bad row {r}")
        table[code] = ratio
    if sorted(table) != list(CODES):
        raise TrimError(f"{path}: codes must be 0 to 15, each once")
    if abs(table[MID_CODE] - 1.0) > 1e-9:
        raise TrimError(f"{path}: ratio at code 8 must be 1")
    return table


def predicted_code(f8, table, f_target=F_NOMINAL):
    """The code whose predicted frequency lies nearest the target."""
    return min(CODES, key=lambda c: (abs(f8 * table[c] - f_target), c))


def step_towards(code, neighbour, table, f8):
    """Predicted frequency step from `code` to `neighbour` (Hz)."""
    return abs(table[code] - table[neighbour]) * f8


def neighbour_towards(code, f, table, f_target=F_NOMINAL):
    """The neighbour of `code` that moves f towards the target, or None at the
    table's end. Which way a higher code moves f, the table says."""
    slope_down = table[min(code + 1, 15)] < table[max(code - 1, 0)]
    nb = code + (1 if (f > f_target) == slope_down else -1)
    return nb if nb in table else None


def err_pct(f, f_target=F_NOMINAL):
    return abs(f - f_target) / f_target * 100.0


def trim(measure, table, f_target=F_NOMINAL):
    """Run the procedure. `measure(code)` returns the carrier frequency in Hz
    (and raises on a bad measurement). Returns a dict with the untrimmed error,
    the chosen code, the trimmed error and every measurement made."""
    measured = {}

    def meas(code):
        if code not in measured:
            f = measure(code)
            if not (f > 0):
                raise TrimError(f"measurement at code {code} gave no frequency")
            measured[code] = f
        return measured[code]

    f8 = meas(MID_CODE)
    code = predicted_code(f8, table, f_target)
    f = meas(code)
    nb = neighbour_towards(code, f, table, f_target)
    if nb is not None and abs(f - f_target) > 0.5 * step_towards(code, nb, table, f8):
        meas(nb)
    best = min(measured, key=lambda c: (err_pct(measured[c], f_target), c))
    return {
        "untrimmed_err_pct": (f8 - f_target) / f_target * 100.0,
        "code": best,
        "freq": measured[best],
        "err_pct": err_pct(measured[best], f_target),
        "measured": dict(measured),
    }


def freq_from_file(path):
    """Carrier frequency of a one-vector wrdata file of the port voltage."""
    t, (v,) = read_wrdata(path, 1)
    return fit_sine(t, v)["freq"]


def _command_measure(template):
    def measure(code):
        cmd = template.replace("{code}", str(code))
        proc = subprocess.run(cmd, shell=True, capture_output=True, text=True)
        if proc.returncode != 0:
            raise TrimError(f"measurement command failed at code {code} "
                            f"(exit {proc.returncode}): {proc.stderr.strip()[-300:]}")
        lines = [x for x in proc.stdout.splitlines() if x.strip()]
        if not lines:
            raise TrimError(f"measurement command printed no waveform path at code {code}")
        return freq_from_file(lines[-1].strip())
    return measure


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m orca.trim", description=__doc__.split("\n")[0])
    ap.add_argument("--table", required=True, help="frequency-per-code ratio table (csv)")
    ap.add_argument("--measure", required=True,
                    help="command run for each code; {code} is replaced; prints a wrdata path")
    args = ap.parse_args(argv)
    try:
        table = read_table(args.table)
        res = trim(_command_measure(args.measure), table)
    except (TrimError, MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"untrimmed_err_pct = {res['untrimmed_err_pct']:.4f}")
    print(f"code = {res['code']}")
    print(f"freq_ghz = {res['freq'] / 1e9:.6f}")
    print(f"err_pct = {res['err_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
