"""benches/supply_z_post.py: the supply-impedance bench's figures from known curves (a
parallel RLC's peak R at its resonance), the larger of the two states in both orders,
and a short, garbled or missing record failing."""

import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "supply_z_post.py")


def rlc(f, r, f0, q):
    """|Z| of a parallel RLC with peak r at f0 and quality q."""
    x = q * (f / f0 - f0 / f)
    return r / np.sqrt(1 + x * x)


def write(folder, name, f, z):
    with open(os.path.join(folder, f"supply_z_{name}.wrdata"), "w") as fh:
        for a, b in zip(f, z):
            fh.write(f" {a:.9e} {b:.9e}\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            figs[k.strip()] = float(v)
    return p.returncode, figs


F = np.logspace(7, math.log10(5e9), 541)


def test_peak_and_larger_state_both_orders(tmp_path):
    for on, off in (((9.0, 700e6), (7.0, 600e6)), ((7.0, 600e6), (9.0, 700e6))):
        write(tmp_path, "on", F, rlc(F, on[0], on[1], 1.2))
        write(tmp_path, "off", F, rlc(F, off[0], off[1], 1.2))
        rc, figs = run(tmp_path)
        assert rc == 0
        assert abs(figs["zpk_ohm"] - 9.0) < 0.01              # not 4.5 or 18: a factor of 2 shows
        assert abs(figs["fpk_mhz"] - 700.0) < 700 * 0.01
        z4 = max(rlc(4e9, on[0], on[1], 1.2), rlc(4e9, off[0], off[1], 1.2))
        assert abs(figs["z4g_ohm"] - z4) < 0.01 * z4


def test_short_garbled_or_missing_fails(tmp_path):
    write(tmp_path, "on", F[:300], rlc(F[:300], 9.0, 700e6, 1.2))      # stops at 160 MHz
    write(tmp_path, "off", F, rlc(F, 7.0, 600e6, 1.2))
    assert run(tmp_path)[0] == 1
    write(tmp_path, "on", F, rlc(F, 9.0, 700e6, 1.2))
    with open(tmp_path / "supply_z_off.wrdata", "a") as fh:
        fh.write(" 6e9 garbled\n")
    assert run(tmp_path)[0] == 1
    os.remove(tmp_path / "supply_z_off.wrdata")
    rc, figs = run(tmp_path)
    assert rc == 1 and not figs
