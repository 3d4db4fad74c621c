"""The datasheet's curves from a whole sign-off run (its spec/ folder), as small PNGs.

    python3 doc/plot_datasheet.py SPEC_DIR RUN_LABEL [OUT_DIR]

SPEC_DIR is the run's build/signoff/orca_keyer/spec; OUT_DIR defaults to doc/plots.
  envelope_vctrl.png  on-state carrier amplitude against Vctrl = V(VC), lin bench, at
                      each corner (the levels its post prints: "# level: Vctrl ..., A ...")
  freq_code.png       carrier frequency against trim code, trim_sweep bench, each corner
                      (its "f_codeN_ghz = ..." lines)
  s11_band.png        |Gamma| at the probe tones across 3.75 to 4.25 GHz, s11 bench, each
                      corner (its "# tone F GHz: |Gamma| X dB" lines)
A corner's file missing or a line that does not parse stops it with an error: no curve
is drawn from part of a run. Every plot says the run it came from and that the core was
extracted.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "ss_bcs", "ff_wcs"]
LEVEL = re.compile(r"# level: Vctrl ([-\d.]+) V \([-\d.]+% of Vm\), A ([-\d.]+) mV")
FCODE = re.compile(r"f_code(\d+)_ghz = ([-\d.eE+]+)")
TONE = re.compile(r"# tone ([\d.]+) GHz: \|Gamma\| ([-\d.]+) dB")


class PlotError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path) as f:
        return f.read()


def grab(path, pattern, n_min):
    pts = [tuple(float(x) for x in m.groups()) for m in pattern.finditer(read(path))]
    if len(pts) < n_min:
        raise PlotError(f"{path}: {len(pts)} points, at least {n_min} needed")
    return pts


def corners_with(spec, bench):
    here = [c for c in CORNERS if os.path.isdir(os.path.join(spec, bench, c))]
    if not here:
        raise PlotError(f"{spec}/{bench}: no corner folders")
    return here


def figure(title, xlabel, ylabel, label):
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel, fontsize=8)
    ax.set_ylabel(ylabel, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, f"extracted core, schematic buffer; {label}", fontsize=6, color="0.4")
    return fig, ax


def save(fig, ax, out):
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    spec, label = argv[1], argv[2]
    out = argv[3] if len(argv) == 4 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "plots")
    try:
        fig, ax = figure("Envelope against Vctrl (lin bench, static levels)", "Vctrl = V(VC) (V)",
                         "on-state amplitude at the port (mV)", label)
        for c in corners_with(spec, "lin"):
            pts = sorted(grab(os.path.join(spec, "lin", c, "post.log"), LEVEL, 9))
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", label=c)
        save(fig, ax, os.path.join(out, "envelope_vctrl.png"))

        fig, ax = figure("Carrier frequency against trim code (trim_sweep bench)", "trim code",
                         "carrier frequency (GHz)", label)
        for c in corners_with(spec, "trim_sweep"):
            pts = sorted(grab(os.path.join(spec, "trim_sweep", c, "run.log"), FCODE, 16))
            if [int(p[0]) for p in pts] != list(range(16)):
                raise PlotError(f"trim_sweep {c}: codes {[int(p[0]) for p in pts]}, not 0 to 15 once each")
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", label=c)
        ax.axhline(4.0, color="k", lw=0.6, ls="--")
        save(fig, ax, os.path.join(out, "freq_code.png"))

        fig, ax = figure("Output S11 while running, control on (s11 bench, probe tones)",
                         "frequency (GHz)", "|Gamma| (dB)", label)
        for c in corners_with(spec, "s11"):
            pts = sorted(grab(os.path.join(spec, "s11", c, "post.log"), TONE, 4))
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, label=c)
        ax.axhline(-10, color="r", lw=0.6, ls="--")
        save(fig, ax, os.path.join(out, "s11_band.png"))
    except PlotError as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
