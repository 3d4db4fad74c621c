"""The model bench (ORCA-KEYER figures, model.amp_err_db): the real-number model's
on-state amplitude against the transistor macro's, at the run's corner.

    python3 benches/model_bench.py        (a command bench, run by signoff)

Everything is simulated here, at the run's corner, through signoff's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn blocks extracted unless the run is
--schematic), in $SIGNOFF_DIR; nothing is read from another bench, a cache or a
committed table. ngspice runs one deck at a time, each with set num_threads=1.

1. Whole macro at code 8, control held on (the amp bench's on state: the host of
   benches/amp.sp, package model, start-up kick, 1 ps step, 2 ps largest step),
   13 ns: A_on = least-squares sine fit of V(PORT) over 7 to 13 ns (at least 20
   settled cycles, orca.measure.fit_sine); the same fit gives f8; fits of V(LP) and
   V(LN) over the same window give the tank's swing (amplitude and mean) that step 2
   drives. One run serves the figure's reference and two model parameters: the
   definitions allow it (same state, same window).
2. The keying path as blocks (ctl_driver, atten, buffer, osc_core for NBIAS, the
   match and the 50 ohm port; every port loaded as the macro loads it: the macro's
   wire loads and decoupling, the package model; LP and LN, held by the sources
   below, need none), its carrier an ideal sine on LP and LN at the tank's swing
   and f8 from step 1 (osc_core's pair hangs on those sources as it hangs on the
   tank): the control from 50 ohm each, CTLP = x and CTLN = ctl_lo + ctl_hi - x
   (the host's fixed levels of benches/host.inc),
   - on from time 0 (the .op on), the on amplitude fitted over 7 to 13 ns as A_on
     is in step 1;
   - then a descending staircase of static levels of vd = CTLP - CTLN, 2.5 ns
     each: at each, the port amplitude at f8 by a least-squares fit over whole
     carrier periods in the level's last 1.5 ns: the envelope transfer A(vd), the
     driver's squaring included;
   - from the last level (fully off), a step to on with 100 ps edges: the
     envelope's 10-90% rise through the product's detector (orca.measure.envelope,
     rise_10_90; on level the median over the last 2.5 of 5 ns), as the rise bench
     reads the transistors'.
3. Whole macro at codes 0 and 15, control on, 11.5 ns: f by the sine fit of
   V(PORT) over 5 to 11.5 ns (at least 20 cycles). The table at the other codes is
   linear in capacitance between codes 0, 8 and 15 (C ~ 1/f^2; a binary bank adds
   equal units): a bit built from a wrong number of units moves code 15 (bits 0 to
   2) or code 8 (bit 3), and the table with it, though the table can't show the
   one step that the slip breaks (the trim_sweep bench, all 16 codes, does).
4. The parameter file (model/orca_keyer.sv's format) in $SIGNOFF_DIR; tau of the
   model's two rise poles set so that the model's carrier, driven by the same
   100 ps control edge through A(vd) and read through the same detector, rises
   10-90% as the transistors' did (bisection, at most 60 halvings, no randomness).
5. Icarus (iverilog -g2012): the model at code 8 with the control held on, 13 ns;
   A_model by the same fit over 7 to 13 ns; and a step run, its rise read through
   the same detector (printed beside the transistors', not a row).
Prints amp_err_db = |20 log10(A_model / A_on)| with both amplitudes and the
parameters. A failed simulation, an unreadable waveform, a measurement that can't
be made or an Icarus failure exits non-zero and prints no figure.
"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from orca import measure as M  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")

CTL_EDGE = 100e-12          # control edge of the rise step (the rise bench's)
T_ON_FIT = (7e-9, 13e-9)    # the on state from time 0, fitted where A_on is (step 1)
LEVEL_HOLD = 2.5e-9         # each static level of the staircase
LEVEL_FIT = 1.5e-9          # fitted at the end of each level (whole periods)
RISE_SPAN = 5e-9            # after the rise step; its on level over the last 2.5 ns
# vd = CTLP - CTLN of the staircase after the on state, descending (the on state
# itself, +0.62 V with the host's levels, is the first point). Dense where the
# driver steers; None is fully off (ctl_lo on CTLP), the last level, from which the
# rise step starts.
VD_LEVELS = [0.45, 0.30, 0.20, 0.15, 0.10, 0.06, 0.03, 0.0, -0.03, -0.06, -0.10, -0.15,
             -0.20, -0.30, None]

MACRO = """model bench: whole macro at code {code}, control held on (benches/model_bench.py)
{header}
.include {netlist}
.include {root}/benches/host.inc
.include {root}/top/offcore.spice
.include {root}/top/orca_keyer.spice
VDD vbrd 0 {{vdd}}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
XT vbrd t0 t1 t2 t3 host_trim b0={b0} b1={b1} b2={b2} b3={b3}
XK lp host_kick
VCP cp 0 {{ctl_hi}}
RCP cp ctlp 50
VCN cn 0 {{ctl_lo}}
RCN cn ctln 50
XDUT vdd 0 iref ctlp ctln t0 t1 t2 t3 lp ln rfo vrf orca_keyer
XTANK lp ln vdd ltank
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
set num_threads=1
save v(port) v(lp) v(ln)
tran 1p {tstop} 0 2p
wrdata {wave} v(port) v(lp) v(ln)
.endc
.end
"""

BLOCKS = """model bench: keying path, ideal carrier at the tank's swing (benches/model_bench.py)
{header}
.include {netlist}
.include {root}/benches/host.inc
.include {root}/top/offcore.spice
VDD vbrd 0 {{vdd}}
XPKG vbrd vdd host_pkg
IIREF vbrd iref 100u
* the carrier: the tank's swing from the whole-macro run at code 8 (bench sources)
VLP lp 0 SIN({lp_dc} {lp_amp} {f8} 0 0 0)
VLN ln 0 SIN({ln_dc} {ln_amp} {f8} 0 0 180)
* the macro's blocks and nets (top/orca_keyer.spice) but the trim bank and the LN
* dummy, which load only the ideal tank sources here
XO lp ln iref nbias 0 osc_core
XB lp rfin nbias vdd 0 buffer
XD ctlp ctln vc vs nbias vdd 0 drvx drvx ctl_driver
XA rfin rfo vc vs vrf vdd 0 attlc attlc atten
* the macro's decoupling (top/orca_keyer.spice): C1 straight, six arms damped
XCDEC1 vdd 0 cap_cmim w=50u l=50u
XCDEC2 vdd dec2 cap_cmim w=70u l=70u
XRDEC2 dec2 0 0 rppd w=6u l=0.65u b=0
XCDEC3 vdd dec3 cap_cmim w=70u l=70u
XRDEC3 dec3 0 0 rppd w=6u l=0.65u b=0
XCDEC4 vdd dec4 cap_cmim w=70u l=70u
XRDEC4 dec4 0 0 rppd w=6u l=0.65u b=0
XCDEC5 vdd dec5 cap_cmim w=70u l=70u
XRDEC5 dec5 0 0 rppd w=6u l=0.65u b=0
XCDEC6 vdd dec6 cap_cmim w=70u l=70u
XRDEC6 dec6 0 0 rppd w=6u l=0.65u b=0
XCDEC7 vdd dec7 cap_cmim w=50u l=50u
XRDEC7 dec7 0 0 rppd w=3u l=0.65u b=0
CwRFIN rfin 0 8f
CwRFO rfo 0 10f
CwVC vc 0 15f
CwVS vs 0 10f
CwNB nbias 0 20f
* control: CTLP = x, CTLN = ctl_lo + ctl_hi - x, each from 50 ohm
VCP cp 0 PWL({pwl_p})
RCP cp ctlp 50
VCN cn 0 PWL({pwl_n})
RCN cn ctln 50
XMATCH rfo vrf port lmatch
RPORT port 0 50
.control
set num_threads=1
save v(port)
tran 1p {tstop} 0 2p
wrdata {wave} v(port)
.endc
.end
"""


class BenchError(Exception):
    pass


def spice(name, text):
    """Write and run one deck in the run's folder; the waveform file's path."""
    deck = os.path.join(RUN, f"{name}.sp")
    wave = os.path.join(RUN, f"{name}.wrdata")
    if os.path.exists(wave):
        os.remove(wave)
    with open(deck, "w") as fh:
        fh.write(text.replace("@WAVE@", wave))
    proc = subprocess.run(["ngspice", "-b", deck], cwd=RUN, capture_output=True, text=True)
    with open(deck[:-3] + ".log", "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "rror" in proc.stderr:
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}); see {deck[:-3]}.log")
    return wave


def macro_run(code, tstop):
    bits = [(code >> k) & 1 for k in range(4)]
    text = MACRO.format(code=code, header=open(HEADER).read(), netlist=NETLIST, root=ROOT,
                        b0=bits[0], b1=bits[1], b2=bits[2], b3=bits[3],
                        tstop=f"{tstop * 1e9:.3f}n", wave="@WAVE@")
    return M.read_wrdata(spice(f"macro_c{code}", text), 3)


def fit(t, v, t0, t1, f_guess=None):
    return M.fit_sine(*M.window(t, v, t0, t1), f_guess=f_guess)


def host_levels():
    """ctl_lo and ctl_hi of benches/host.inc (the host's fixed control levels)."""
    text = open(os.path.join(ROOT, "benches", "host.inc")).read()
    out = []
    for name in ("ctl_lo", "ctl_hi"):
        m = re.search(r"^\.param\s+" + name + r"\s*=\s*([0-9.eE+-]+)\s*$", text, flags=re.M)
        if not m:
            raise BenchError(f"benches/host.inc has no plain .param {name}")
        out.append(float(m.group(1)))
    return out


def staircase(lo, hi):
    """The block run's control: PWL points of CTLP, the levels' fit windows as
    (vd, t_fit0, t_fit1), the rise step's time and the run's end."""
    def x_of(vd):
        return lo if vd is None else (vd + lo + hi) / 2
    t = T_ON_FIT[1]
    pts = [(0.0, hi), (t, hi)]
    windows = [(hi - lo, T_ON_FIT[0], T_ON_FIT[1])]
    for vd in VD_LEVELS:
        x = x_of(vd)
        pts.append((t + CTL_EDGE, x))
        t += LEVEL_HOLD
        pts.append((t, x))
        windows.append((lo - hi if vd is None else vd, t - LEVEL_FIT, t))
    for vd, _, _ in windows:
        if not (lo - hi - 1e-12 <= vd <= hi - lo + 1e-12):
            raise BenchError(f"control level {vd} V lies outside the host's swing")
    t_step = t
    pts.append((t_step + CTL_EDGE, hi))
    t_end = t_step + RISE_SPAN
    pts.append((t_end, hi))
    return pts, windows, t_step, t_end


def whole_periods(t, v, t0, t1, f):
    """The window [t1 - n/f, t1] holding the largest whole number of periods in [t0, t1]."""
    n = math.floor((t1 - t0) * f)
    if n < 4:
        raise BenchError("fewer than 4 carrier periods in a level's window")
    return M.window(t, v, t1 - n / f, t1)


def block_run(f8, lp, ln, lo, hi):
    pts, windows, t_step, tstop = staircase(lo, hi)
    pwl_p = " ".join(f"{a * 1e9:.4f}n {b:.5f}" for a, b in pts)
    pwl_n = " ".join(f"{a * 1e9:.4f}n {lo + hi - b:.5f}" for a, b in pts)
    text = BLOCKS.format(header=open(HEADER).read(), netlist=NETLIST, root=ROOT,
                         lp_dc=f"{lp['offset']:.6f}", lp_amp=f"{lp['amp']:.6f}",
                         ln_dc=f"{ln['offset']:.6f}", ln_amp=f"{ln['amp']:.6f}",
                         f8=f"{f8:.6e}", pwl_p=pwl_p, pwl_n=pwl_n,
                         tstop=f"{tstop * 1e9:.3f}n", wave="@WAVE@")
    t, (port,) = M.read_wrdata(spice("blocks", text), 1)
    table = []
    for vd, t0, t1 in windows:
        table.append((vd, M.amplitude_at(*whole_periods(t, port, t0, t1, f8), f8)))
    a_on = table[0][1]
    table.sort()
    # the rise: the product's detector on the record, as the rise bench reads it;
    # the on level is the median envelope over the last 2.5 ns after the step
    tu, env = M.envelope(t, port, f8)
    on_level = float(np.median(env[tu > tstop - 2.5e-9]))
    r = M.rise_10_90(tu, env, on_level, t_from=t_step - 0.5e-9)
    if t_step + r > tstop - 2.5e-9:
        raise BenchError("the block run's envelope does not settle after its rise step")
    return table, a_on, r


def freq_table(f0, f8, f15):
    """f at every code, linear in capacitance (C ~ 1/f^2) between codes 0, 8 and 15."""
    x0, x8, x15 = 1.0, (f0 / f8) ** 2, (f0 / f15) ** 2
    out = []
    for c in range(16):
        x = x0 + (x8 - x0) * c / 8 if c <= 8 else x8 + (x15 - x8) * (c - 8) / 7
        out.append(f0 / math.sqrt(x))
    return out


def envelope_of_model(table, tau, lo, hi, dt=0.5e-12, span=3e-9):
    """The model's envelope (the equations of model/orca_keyer.sv) for a control step
    with CTL_EDGE edges at t = 0, starting from off: (t, y2)."""
    vds = np.array([p[0] for p in table])
    amps = np.array([p[1] for p in table])
    t = np.arange(int(span / dt)) * dt
    share = np.clip(t / CTL_EDGE, 0.0, 1.0)
    x = lo + (hi - lo) * share
    vd = x - (hi - share * (hi - lo))
    a_s = np.interp(vd, vds, amps)
    k = 1.0 - math.exp(-dt / tau)
    y1 = y2 = a_s[0]
    out = np.empty_like(t)
    for i in range(t.size):
        y1 += k * (a_s[i] - y1)
        y2 += k * (y1 - y2)
        out[i] = y2
    return t, out


def detected_rise(table, tau, lo, hi, fc):
    """10-90% rise of the model's envelope for the control step, read as the rise
    bench reads the transistors': the model's carrier y2 sin(2 pi fc t) through the
    product's detector (orca.measure.envelope, rise_10_90), the step 1 ns into the
    record, the on level the median envelope over the record's last 1.5 ns."""
    t_s, dt = 1e-9, 0.5e-12
    span = max(4e-9, 14 * tau)
    te, y = envelope_of_model(table, tau, lo, hi, dt=dt, span=span)
    t = t_s + te
    pre = np.arange(int(t_s / dt)) * dt
    t = np.concatenate([pre, t])
    y = np.concatenate([np.full(pre.size, y[0]), y])
    v = y * np.sin(2 * math.pi * fc * t)
    tu, env = M.envelope(t, v, fc)
    on = float(np.median(env[tu > t[-1] - 1.5e-9]))
    return M.rise_10_90(tu, env, on, t_from=t_s - 0.5e-9)


def fit_tau(table, target, lo, hi, fc):
    """tau of the two poles that gives the model's envelope, read through the
    detector, the transistors' 10-90% rise read the same way (bisection on log tau,
    at most 60 halvings, stopped at 0.01%)."""
    t_a, t_b = 1e-12, 1e-9
    if not (detected_rise(table, t_a, lo, hi, fc) < target < detected_rise(table, t_b, lo, hi, fc)):
        raise BenchError(f"no tau between 1 ps and 1 ns gives a {target * 1e12:.1f} ps rise")
    for _ in range(60):
        tm = math.sqrt(t_a * t_b)
        if detected_rise(table, tm, lo, hi, fc) < target:
            t_a = tm
        else:
            t_b = tm
        if t_b / t_a < 1 + 1e-4:
            break
    return math.sqrt(t_a * t_b)


def write_params(path, freqs, table, tau, note):
    with open(path, "w") as fh:
        fh.write(f"# ORCA-KEYER model parameters, {note} (benches/model_bench.py)\n")
        fh.write("freq_hz " + " ".join(f"{f:.6e}" for f in freqs) + "\n")
        fh.write(f"env_points {len(table)}\n")
        for vd, a in table:
            fh.write(f"env {vd:.6f} {a:.6e}\n")
        fh.write(f"tau_s {tau:.6e}\n")


def icarus(params, lo, hi):
    vvp = os.path.join(RUN, "model.vvp")
    src = [os.path.join(ROOT, "model", "orca_keyer.sv"), os.path.join(ROOT, "model", "tb_orca_keyer.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, cwd=RUN, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"iverilog failed: {proc.stderr.strip()[-400:]}")

    def run(tag, *plus):
        wave = os.path.join(RUN, f"model_{tag}.txt")
        if os.path.exists(wave):
            os.remove(wave)
        p = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+out={wave}",
                            f"+lo={lo}", f"+hi={hi}"] + list(plus),
                           cwd=RUN, capture_output=True, text=True)
        with open(os.path.join(RUN, f"model_{tag}.log"), "w") as fh:
            fh.write(p.stdout + p.stderr)
        if p.returncode != 0 or "FATAL" in p.stdout + p.stderr or "ERROR" in p.stdout + p.stderr:
            raise BenchError(f"the model failed in Icarus ({tag}, exit {p.returncode}); "
                             f"see model_{tag}.log")
        return M.read_wrdata(wave, 1)
    return run


def main_bench():
    t_start = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lo, hi = host_levels()
    # 1. whole macro, code 8, control on: A_on, f8, the tank's swing
    t, (port, lp, ln) = macro_run(8, 13e-9)
    on = fit(t, port, 7e-9, 13e-9)
    a_on, f8 = on["amp"], on["freq"]
    lp_fit = fit(t, lp, 7e-9, 13e-9, f_guess=f8)
    ln_fit = fit(t, ln, 7e-9, 13e-9, f_guess=f8)
    # 2. the keying path as blocks: envelope transfer and rise
    table, a_blk, r_meas = block_run(f8, lp_fit, ln_fit, lo, hi)
    # 3. whole macro, codes 0 and 15
    f_end = {}
    for code in (0, 15):
        tc, (pc, _, _) = macro_run(code, 11.5e-9)
        f_end[code] = fit(tc, pc, 5e-9, 11.5e-9)["freq"]
    freqs = freq_table(f_end[0], f8, f_end[15])
    # 4. parameters
    tau = fit_tau(table, r_meas, lo, hi, f8)
    params = os.path.join(RUN, "model_params.txt")
    write_params(params, freqs, table, tau, f"corner {corner}")
    # 5. the model in Icarus
    run = icarus(params, lo, hi)
    tm, (vm,) = run("on", "+mode=on", "+code=8", "+tstop_ns=13")
    a_model = fit(tm, vm, 7e-9, 13e-9)["amp"]
    ts, (vs,) = run("step", "+mode=step", "+code=8", "+tstep_ns=6", "+tstop_ns=12")
    tu, env = M.envelope(ts, vs, freqs[8])
    level = float(np.median(env[tu > 8e-9]))
    r_model = M.rise_10_90(tu, env, level, t_from=5.5e-9)

    for vd, a in table:
        print(f"# envelope transfer: vd {vd:+.3f} V, {a * 1e3:.2f} mV")
    print("# frequency per code (GHz): " + " ".join(f"{f / 1e9:.4f}" for f in freqs))
    print(f"# tank swing at code 8: LP {lp_fit['amp'] * 1e3:.1f} mV about {lp_fit['offset']:.4f} V, "
          f"LN {ln_fit['amp'] * 1e3:.1f} mV about {ln_fit['offset']:.4f} V")
    print(f"# bench time {time.time() - t_start:.0f} s wall")
    print(f"a_on_mv = {a_on * 1e3:.2f}")
    print(f"a_model_mv = {a_model * 1e3:.2f}")
    print(f"a_blocks_mv = {a_blk * 1e3:.2f}")
    print(f"f8_ghz = {f8 / 1e9:.5f}")
    print(f"f0_ghz = {f_end[0] / 1e9:.5f}")
    print(f"f15_ghz = {f_end[15] / 1e9:.5f}")
    print(f"rise_ps = {r_meas * 1e12:.1f}")
    print(f"rise_own_ps = {M.rise_corrected(r_meas, f8) * 1e12:.1f}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"model_rise_ps = {r_model * 1e12:.1f}")
    print(f"amp_err_db = {abs(20 * math.log10(a_model / a_on)):.3f}")


def main():
    for name, val in (("SIGNOFF_DIR", RUN), ("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", NETLIST)):
        if not val:
            print(f"error: {name} is not set (run through signoff)", file=sys.stderr)
            return 2
    try:
        main_bench()
    except (BenchError, M.MeasureError, OSError, ValueError) as exc:
        print(f"error: model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
