"""Tests of layout/pex_merge.py: parallel fingers become one device, nothing else moves."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "pex_merge.py")
CASE = os.path.join(HERE, "cases", "pex_fingers.spice")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import pex_merge  # noqa: E402


def params(line):
    return dict(w.split("=", 1) for w in line.split()[6:])


def test_fingers_merge_by_nets_length_and_model():
    with open(CASE) as fh:
        text, n = pex_merge.merge(fh.readlines())
    mos = [l for l in text if " sg13_lv_" in l]
    assert n == 3 and len(mos) == 3
    short = [l for l in mos if "l=0.13u" in l and "nmos" in l][0]
    p = params(short)
    assert p["ng"] == "3" and abs(float(p["w"][:-1]) - 3.0) < 1e-9
    # channel nets in sorted order (A before VSS), so A is the merged drain
    assert short.split()[1:5] == ["A", "G", "VSS", "VSS"]
    assert abs(float(p["ad"][:-1]) - 0.57) < 1e-9      # A side: 0.19 + 0.19 + 0.19
    assert abs(float(p["as"][:-1]) - 1.02) < 1e-9      # VSS side: 0.34 x 3
    assert abs(float(p["pd"][:-1]) - 4.14) < 1e-9
    long_ = [l for l in mos if "l=0.5u" in l][0]       # other length: kept apart
    assert params(long_)["ng"] == "1"
    pmos = [l for l in mos if "pmos" in l][0]
    assert params(pmos)["ng"] == "2" and abs(float(params(pmos)["w"][:-1]) - 4.0) < 1e-9
    # the VDD side of the pmos took 0.3 + 0.3 pF, the B side 0.2 + 0.2
    assert pmos.split()[1] == "B" and abs(float(params(pmos)["ad"][:-1]) - 0.4) < 1e-9


def test_other_lines_are_copied():
    with open(CASE) as fh:
        lines = fh.readlines()
    text, _ = pex_merge.merge(lines)
    for keep in ("X6 A B VSS rppd", "X7 A VSS cap_cmim", "Cw0 A VSS 1.2e-16", ".ends blk"):
        assert any(l.startswith(keep) for l in text)


def test_missing_and_garbled_inputs_fail(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "no extracted netlist" in r.stderr
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt b A G VSS\nX0 A G VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends b\n")
    r = subprocess.run([sys.executable, SCRIPT, str(bad), str(tmp_path / "o")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "without" in r.stderr
    nosub = tmp_path / "nosub.spice"
    nosub.write_text("X0 A G VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n")
    r = subprocess.run([sys.executable, SCRIPT, str(nosub), str(tmp_path / "o")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "no .subckt" in r.stderr
