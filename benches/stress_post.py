"""Device stress over a whole-macro transient: the largest |VGS|, |VGD| and |VDS| of
every MOS in the macro, from the stress bench's raw file (all node voltages), over
the whole record: the supply ramp from 0, the oscillator's start-up and the keying
train (benches/stress.sp). The figures are the worst over the macro and the record;
the log says where each falls (device and time), the worst of each block, the worst
before the train (ramp and start-up, up to 1 ns before the first pulse's centre) and
over the train, and the peak of the macro's VDD with its time.

The device list comes from the run's netlists: the cells (cells.spice in the run
folder) and the macro (top/orca_keyer.spice) are parsed, each MOS's terminals are
followed up the hierarchy to the node names ngspice saves (xdut.xatt.mid,
xdut.rfin, ...). A node that the raw file lacks stops the script with an error.

    python3 benches/stress_post.py     (in signoff's post step: reads $SIGNOFF_DIR)
"""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.environ.get("SIGNOFF_DIR", ".")
LIMIT_V = 1.65


class StressError(Exception):
    pass


def read_raw(path):
    """ngspice binary raw file (real transient): dict name -> array."""
    with open(path, "rb") as fh:
        data = fh.read()
    marker = b"Binary:\n"
    k = data.find(marker)
    if k < 0:
        raise StressError(f"{path}: not a binary raw file")
    head = data[:k].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise StressError(f"{path}: unreadable header")
    arr = np.frombuffer(data[k + len(marker):], dtype="<f8")
    if arr.size < nvar * npts:
        raise StressError(f"{path}: truncated ({arr.size} of {nvar * npts} values)")
    arr = arr[:nvar * npts].reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def parse_subckts(text):
    """name -> (ports, [instance lines]) for every .subckt in text."""
    subs = {}
    cur = None
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]\s?", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            parts = [p for p in low.split() if "=" not in p]
            cur = parts[1]
            subs[cur] = (parts[2:], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] == "x":
            subs[cur][1].append(low.split())
    return subs


def devices(subs, top, prefix, portmap, out):
    """Walk the hierarchy from `top`; collect (name, d, g, s) node names of kit MOS."""
    ports, insts = subs[top]
    for inst in insts:
        name = inst[0]
        args = [a for a in inst[1:] if "=" not in a]
        model = args[-1]
        nodes = args[:-1]

        def resolve(n):
            if n in ("0", "gnd"):
                return "0"
            if n in portmap:
                return portmap[n]
            return f"{prefix}.{n}" if prefix else n

        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s = (resolve(x) for x in nodes[:3])
            out.append((f"{prefix}.{name}", d, g, s))
        elif model in subs:
            sub_ports = subs[model][0]
            if len(sub_ports) != len(nodes):
                raise StressError(f"{name}: {len(nodes)} nodes for {model}'s {len(sub_ports)} ports")
            pm = {p: resolve(n) for p, n in zip(sub_ports, nodes)}
            devices(subs, model, f"{prefix}.{name}" if prefix else name, pm, out)
    return out


def deck_param(name):
    """A .param of the run's deck, in seconds (engineering suffix n or p)."""
    text = open(os.path.join(RUN, "run.sp")).read()
    m = re.search(r"^\.param\s+(?:.*\s)?" + name + r"\s*=\s*([0-9.eE+-]+)([np]?)\s", text,
                  flags=re.M | re.I)
    if not m:
        raise StressError(f"run.sp has no plain .param {name}")
    return float(m.group(1)) * {"": 1.0, "n": 1e-9, "p": 1e-12}[m.group(2).lower()]


def main():
    try:
        text = open(os.path.join(RUN, "cells.spice")).read()
        text += "\n" + open(os.path.join(ROOT, "top", "orca_keyer.spice")).read()
        subs = parse_subckts(text)
        if "orca_keyer" not in subs:
            raise StressError("no orca_keyer subcircuit")
        top_ports = subs["orca_keyer"][0]
        bench_nodes = ["vdd", "0", "iref", "ctlp", "ctln", "t0", "t1", "t2", "t3",
                       "lp", "ln", "rfo", "vrf"]
        pm = dict(zip(top_ports, bench_nodes))
        devs = devices(subs, "orca_keyer", "xdut", pm, [])
        if not devs:
            raise StressError("no MOS device found in the macro")
        raw = read_raw(os.path.join(RUN, "stress.raw"))
        t = raw.get("time")
        if t is None or t.size < 100:
            raise StressError("raw file has no time, or too few points")
        t = np.abs(t)
        # the train's first pulse centre: ramp and start-up before it, less 1 ns
        t_train = deck_param("host_ramp") + deck_param("t1") - 1e-9
        if not t[0] < t_train < t[-1]:
            raise StressError(f"the train's start {t_train * 1e9:.2f} ns is outside the record")
        phases = {"ramp and start-up": t < t_train, "keying train": t >= t_train}

        def v(n):
            if n == "0":
                return np.zeros_like(t)
            for key in (f"v({n})", n):
                if key in raw:
                    return raw[key]
            raise StressError(f"node {n} is not in the raw file")

        keys = ("vgs", "vgd", "vds")
        worst = {k: (0.0, "", 0.0) for k in keys}
        worst_phase = {(p, k): (0.0, "", 0.0) for p in phases for k in keys}
        per_block = {}
        for name, d, g, s in devs:
            vd, vg, vs = v(d), v(g), v(s)
            block = name.split(".")[1]
            for key, x in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
                a = np.abs(x)
                i = int(np.argmax(a))
                m = float(a[i])
                if m > worst[key][0]:
                    worst[key] = (m, name, float(t[i]))
                if m > per_block.get((block, key), (0.0, "", 0.0))[0]:
                    per_block[(block, key)] = (m, name, float(t[i]))
                for p, sel in phases.items():
                    j = int(np.argmax(np.where(sel, a, -1.0)))
                    if a[j] > worst_phase[(p, key)][0]:
                        worst_phase[(p, key)] = (float(a[j]), name, float(t[j]))
        vdd = v("vdd")
        k = int(np.argmax(vdd))
        vdd_pk, t_pk = float(vdd[k]), float(t[k])
        vdd_end = float(np.median(vdd[t >= t[-1] - 2e-9]))
    except (StressError, OSError, ValueError, KeyError) as exc:
        print(f"error: stress: {exc}", file=sys.stderr)
        return 1
    print(f"# {len(devs)} MOS devices read, {t.size} points over 0 to {t[-1] * 1e9:.2f} ns "
          f"(the whole record)")
    print(f"# VDD (macro's node): peak {vdd_pk:.3f} V at {t_pk * 1e9:.3f} ns, "
          f"{vdd_end:.3f} V over the last 2 ns")
    for key, (m, name, tt) in worst.items():
        print(f"# largest |{key.upper()}| {m:.3f} V on {name} at {tt * 1e9:.3f} ns")
    for (p, key), (m, name, tt) in worst_phase.items():
        print(f"# {p}: largest |{key.upper()}| {m:.3f} V on {name} at {tt * 1e9:.3f} ns")
    for (block, key), (m, name, tt) in sorted(per_block.items()):
        print(f"# {block}: largest |{key.upper()}| {m:.3f} V on {name} at {tt * 1e9:.3f} ns")
    print(f"vdd_peak_mv = {vdd_pk * 1e3:.1f}")
    for key, (m, _, _) in worst.items():
        print(f"{key}_max_mv = {m * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
