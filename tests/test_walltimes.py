import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "walltimes.py"


def make_run(folder, times):
    folder.mkdir(parents=True)
    for i, t in enumerate(times):
        p = folder / f"f{i}"
        p.write_text("x")
        os.utime(p, (t, t))


def run(args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True)


def test_known_answer_and_longest(tmp_path):
    base = tmp_path / "build" / "signoff" / "cfg"
    (base).mkdir(parents=True)
    (base / "report.json").write_text("{}")
    make_run(base / "spec" / "alpha" / "tt", [1000.0, 1012.5])
    make_run(base / "spec" / "alpha" / "ss_cold", [2000.0, 2030.0])   # the longer one second
    make_run(base / "spec" / "beta" / "tt", [500.0, 503.0, 501.0])
    r = run([str(base / "report.json")])
    assert r.returncode == 0, r.stderr
    lines = {l.split()[0]: l for l in r.stdout.splitlines()[1:]}
    assert "total    42.5 s" in lines["alpha"]
    assert "longest   30.0 s (ss_cold)" in lines["alpha"]
    assert "total     3.0 s" in lines["beta"]


def test_longest_in_other_order(tmp_path):
    base = tmp_path / "cfg"
    base.mkdir()
    (base / "report.json").write_text("{}")
    make_run(base / "spec" / "alpha" / "aa", [0.0, 30.0])            # the longer one first
    make_run(base / "spec" / "alpha" / "bb", [0.0, 12.5])
    r = run([str(base / "report.json")])
    assert r.returncode == 0, r.stderr
    assert "longest   30.0 s (aa)" in r.stdout


def test_missing_report_fails(tmp_path):
    r = run([str(tmp_path / "nothing" / "report.json")])
    assert r.returncode != 0


def test_no_run_folders_fails(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    (tmp_path / "spec" / "alpha").mkdir(parents=True)
    r = run([str(tmp_path / "report.json")])
    assert r.returncode != 0


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    (tmp_path / "spec" / "alpha" / "tt").mkdir(parents=True)
    r = run([str(tmp_path / "report.json")])
    assert r.returncode != 0
