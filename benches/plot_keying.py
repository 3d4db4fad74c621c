"""Draws the keying bench's port waveform and its envelope (doc/plots/keying_tt.png).

    python3 benches/plot_keying.py KEYING_WRDATA OUT_PNG
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from orca import measure as M  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot_keying.py KEYING_WRDATA OUT_PNG", file=sys.stderr)
        return 2
    try:
        t, (port, vc, vs, ctlp) = M.read_wrdata(sys.argv[1], 4)
        fit = M.fit_sine(t, port - port.mean(), min_cycles=4)
        tu, env = M.envelope(t, port, fit["freq"])
    except M.MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, dpi=100)
    a1.plot(t * 1e9, port * 1e3, lw=0.4, color="0.55", label="port voltage")
    a1.plot(tu * 1e9, env * 1e3, lw=1.2, color="C3", label="envelope (I/Q)")
    a1.set_ylabel("mV")
    a1.legend(loc="upper right", fontsize=7)
    a1.set_title("ORCA-KEYER keying, 3-pulse TH-PPM train, tt (transistors: core extracted, buffer schematic)", fontsize=9)
    a2.plot(t * 1e9, ctlp, lw=1, label="CTLP (pin)")
    a2.plot(t * 1e9, vc, lw=1, label="VC (series gates)")
    a2.plot(t * 1e9, vs, lw=1, label="VS (shunt gate)")
    a2.set_ylabel("V")
    a2.set_xlabel("time (ns)")
    a2.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[2])), exist_ok=True)
    fig.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
