"""doc/ci_time.py: seconds per bench, corner, sample and fault from a sign-off run's
report and run folders (a made-up run in a temporary folder, times set by hand)."""

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import ci_time  # noqa: E402

DOC = f"head text\n{ci_time.BEGIN}\nold table\n{ci_time.END}\ntail text\n"


def make_run(base, folder, start, end, cmd="run.log.cmd"):
    d = os.path.join(base, "spec", *folder.split("/"))
    os.makedirs(d)
    for name, t in ((cmd, start), ("post.log", end)):
        p = os.path.join(d, name)
        open(p, "w").close()
        os.utime(p, (t, t))
    return d


def make_config(tmp_path, name="cfg"):
    base = tmp_path / "build" / "signoff" / name
    base.mkdir(parents=True)
    rep = {"name": name, "verdict": "PASS",
           "checks": {"lock": {"seconds": 0.0}, "spec": {"seconds": 130.0},
                      "faults": {"seconds": 20.0, "items": [{"name": "f1", "status": "pass"}]}}}
    (base / "report.json").write_text(json.dumps(rep))
    t = 1_000_000.0
    make_run(str(base), "osc/tt", t, t + 40)
    make_run(str(base), "osc/ss_hot", t, t + 70)
    make_run(str(base), "trim/tt_temp_27", t, t + 25, cmd="command.log.cmd")
    make_run(str(base), "trim/tt_temp_27_sample_1", t, t + 10, cmd="command.log.cmd")
    make_run(str(base), "trim/tt_temp_27_sample_2", t, t + 12, cmd="command.log.cmd")
    make_run(str(base), "drift/ss_hot_temp_-20", t, t + 5, cmd="command.log.cmd")
    make_run(str(base), "drift/ss_hot_temp_85", t, t + 6, cmd="command.log.cmd")
    fdir = base / "faults" / "f1"
    (fdir / "run").mkdir(parents=True)
    for name, tt in (("patch.log.cmd", t), ("build.log", t + 3), ("run.log", t + 14)):
        (fdir / name).write_text("")
        os.utime(fdir / name, (tt, tt))
    return str(base / "report.json")


def run(tmp_path, reports, doc_text=DOC):
    doc = tmp_path / "ci_time.md"
    doc.write_text(doc_text)
    rc = ci_time.main(["--run", "test run", "--cores", "8", "--wall", "600",
                       "--doc", str(doc)] + reports)
    return rc, doc.read_text()


def test_seconds_by_bench_corner_and_sample(tmp_path):
    rc, text = run(tmp_path, [make_config(tmp_path)])
    assert rc == 0
    assert text.startswith("head text\n") and text.endswith("tail text\n")
    assert "old table" not in text
    lines = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| ")}
    # osc: 40 s at tt, 70 s at ss_hot, 110 in all; the longer row comes first
    assert "| osc | 40 | 70 |  | 110 |" in text
    # trim: 25 s at tt, two samples of 10 and 12 s
    assert "| trim | 25 |  | 2: 22 | 47 |" in text
    # drift's two temperatures at ss_hot are one corner, summed
    assert "| drift |  | 11 |  | 11 |" in text
    assert text.index("| osc |") < text.index("| trim |") < text.index("| drift |")
    assert "| all |" in lines["all"]
    assert "168" in lines["all"]
    assert "| cfg | f1 | pass | 14 |" in text
    assert "8 cores" in text and "600 s" in text


def test_missing_start_file_fails(tmp_path):
    rep = make_config(tmp_path)
    os.remove(os.path.join(os.path.dirname(rep), "spec", "osc", "tt", "run.log.cmd"))
    rc, text = run(tmp_path, [rep])
    assert rc == 1
    assert "old table" in text


def test_missing_marker_fails(tmp_path):
    rc, text = run(tmp_path, [make_config(tmp_path)], doc_text="no markers here\n")
    assert rc == 1


def test_garbled_report_fails(tmp_path):
    base = tmp_path / "build" / "signoff" / "bad"
    base.mkdir(parents=True)
    (base / "report.json").write_text("{ not json")
    rc, _ = run(tmp_path, [str(base / "report.json")])
    assert rc == 1


def test_report_without_checks_fails(tmp_path):
    base = tmp_path / "build" / "signoff" / "bad"
    base.mkdir(parents=True)
    (base / "report.json").write_text(json.dumps({"name": "bad", "verdict": "PASS"}))
    rc, _ = run(tmp_path, [str(base / "report.json")])
    assert rc == 1


@pytest.mark.parametrize("name,corner,sample", [
    ("tt", "tt", False), ("ss_hot_temp_85", "ss_hot", False),
    ("tt_temp_27_sample_6", "tt", True), ("ff_hot_vdd_1.08", "ff_hot", False),
    ("ss_cold_temp_-20", "ss_cold", False)])
def test_run_names(name, corner, sample):
    assert ci_time.parse_run(name) == (corner, sample)
