"""Post script of the supply-impedance bench (benches/supply_z.sp): reads |Z| of the
macro's VDD node against frequency, control on and off (supply_z_on.wrdata,
supply_z_off.wrdata in $SIGNOFF_DIR), and prints

    zpk_ohm   the larger peak of |Z| over 10 MHz to 5 GHz of the two states (ohm)
    fpk_mhz   the frequency of that peak (MHz)
    z4g_ohm   |Z| at 4.00 GHz, the larger of the two states (ohm)

with each state's own figures as comments. A missing, garbled or short record,
or a sweep that does not span 10 MHz to 5 GHz, exits non-zero and prints no figure.

    python3 benches/supply_z_post.py
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from orca import measure as M  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
F_LO, F_HI, F_CARRIER = 10e6, 5e9, 4.00e9


def state(name):
    f, (z,) = M.read_wrdata(os.path.join(RUN, f"supply_z_{name}.wrdata"), 1)
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=float)
    if f.size < 100 or f[0] > F_LO * 1.001 or f[-1] < F_HI * 0.999:
        raise M.MeasureError(f"{name}: the sweep does not span 10 MHz to 5 GHz")
    if np.any(np.diff(f) <= 0) or np.any(z < 0):
        raise M.MeasureError(f"{name}: frequencies not rising or a negative magnitude")
    k = int(np.argmax(z))
    z4 = float(np.interp(np.log(F_CARRIER), np.log(f), z))
    return float(z[k]), float(f[k]), z4


def main():
    try:
        res = {name: state(name) for name in ("on", "off")}
    except M.MeasureError as exc:
        print(f"error: supply_z: {exc}", file=sys.stderr)
        return 1
    for name, (zpk, fpk, z4) in res.items():
        print(f"# control {name}: peak |Z| {zpk:.3f} ohm at {fpk / 1e6:.1f} MHz, "
              f"|Z| at 4 GHz {z4:.3f} ohm")
    worst = max(res.values(), key=lambda r: r[0])
    print(f"zpk_ohm = {worst[0]:.3f}")
    print(f"fpk_mhz = {worst[1] / 1e6:.1f}")
    print(f"z4g_ohm = {max(r[2] for r in res.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
