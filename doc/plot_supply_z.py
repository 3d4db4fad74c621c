"""|Z| of the macro's supply against frequency at the five corners, as one small PNG.

    python3 doc/plot_supply_z.py SPEC_DIR RUN_LABEL [BEFORE_SPEC_DIR BEFORE_LABEL]

SPEC_DIR is a run's spec/ folder holding supply_z/<corner>/supply_z_on.wrdata and
supply_z_off.wrdata (benches/supply_z.sp, e.g. `signoff sim signoff/orca_keyer.toml
supply_z --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out DIR`, then DIR/spec). Each
corner's curve is the larger of the control-on and control-off |Z| at each frequency.
With a second run (the undamped decoupling), its tt curve is drawn thin and grey.
Writes doc/plots/supply_z.png; the plot names the runs it came from and says that
the core was extracted. A corner's file missing or garbled stops it with an error.

doc/plots/supply_z.png was made from the runs named in its title (see the commit
that added it).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from orca import measure as M  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
OUT = os.path.join(ROOT, "doc", "plots", "supply_z.png")


def curve(spec, corner):
    zs = []
    f0 = None
    for state in ("on", "off"):
        f, (z,) = M.read_wrdata(os.path.join(spec, "supply_z", corner,
                                             f"supply_z_{state}.wrdata"), 1)
        f = np.asarray(f, dtype=float)
        if f0 is not None and (f.size != f0.size or np.any(np.abs(f - f0) > 1e-6 * f0)):
            raise M.MeasureError(f"{corner}: the on and off sweeps differ")
        f0 = f
        zs.append(np.asarray(z, dtype=float))
    return f0, np.maximum(*zs)


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__, file=sys.stderr)
        return 2
    spec, label = argv[1], argv[2]
    try:
        curves = {c: curve(spec, c) for c in CORNERS}
        before = curve(argv[3], "tt") if len(argv) == 5 else None
    except M.MeasureError as exc:
        print(f"error: plot_supply_z: {exc}", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(7.4, 3.4), dpi=90)
    if before is not None:
        kb = int(np.argmax(before[1]))
        ax.loglog(before[0] / 1e6, before[1], color="0.6", lw=0.8,
                  label=f"tt, undamped ({argv[4]}): peak {before[1][kb]:.1f} ohm, "
                        f"{before[0][kb] / 1e6:.0f} MHz")
    for c, (f, z) in curves.items():
        k = int(np.argmax(z))
        ax.loglog(f / 1e6, z, lw=1.1, label=f"{c}: peak {z[k]:.2f} ohm, {f[k] / 1e6:.0f} MHz")
    ax.axhline(10, color="k", ls="--", lw=0.8)
    ax.text(12, 11, "row supply_z_peak: 10 ohm", fontsize=7)
    ax.set_xlim(10, 5000)
    ax.set_xlabel("frequency (MHz)", fontsize=8)
    ax.set_ylabel("|Z| at the macro's VDD (ohm)", fontsize=8)
    ax.set_title(f"Supply impedance behind the package, control on/off (larger)\n"
                 f"{label}; core extracted, buffer schematic", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.set_ylim(0.1, 60)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    fig.tight_layout()
    fig.savefig(OUT, bbox_inches="tight")
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
