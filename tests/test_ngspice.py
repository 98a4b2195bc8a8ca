import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import pytest  # noqa: E402

CASES = HERE / "cases"
VECTORS = ["v(g1)", "v(g2)", "v(r)"]


def session_run(seed, temp, folder):
    """Print as JSON one session's readings at the start, after alterparam and reset, at
    `option temp=85` and after another reset."""
    from okalinksense.bench import trim_header
    from okalinksense.ngspice import Session

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = (CASES / "header_tt_mm.spice").read_text().replace("SEED", seed)
    (folder / "header.spice").write_text(trim_header(header, temp=float(temp), vdd=1.8))
    deck = (CASES / "draw_deck.sp").read_text().replace("HEADER", str(folder / "header.spice"))
    (folder / "deck.sp").write_text(deck)
    session = Session(folder)
    session.load(folder / "deck.sp")
    out = {}

    def read(label):
        data = session.tran(2e-9, VECTORS, f"{len(out) + 1:02d}_{label}.raw")
        out[label] = {name: float(data[name][0]) for name in VECTORS}

    read("start")
    session.alterparam(iscale=2.0)
    read("scaled")
    session.alterparam(iscale=1.0)
    read("after")
    session.set_temperature(85)
    read("hot")
    session.alterparam(iscale=1.0)
    read("reset")
    # a stop time that six digits do not hold
    data = session.tran(1.0000049e-9, VECTORS, "06_odd_stop.raw")
    out["odd_end"] = float(data["time"][-1])
    print(json.dumps(out))


def probe(seed, temp, folder):
    run = subprocess.run([sys.executable, str(Path(__file__).resolve()), str(seed), str(temp), str(folder)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("draw")
    return {"seed1": probe(1, 27, base / "s1"), "seed2": probe(2, 27, base / "s2"),
            "hot": probe(1, 85, base / "hot")}


def offset(reading):
    return reading["v(g2)"] - reading["v(g1)"]


def test_one_draw_through_alterparam_and_reset(runs):
    r = runs["seed1"]
    # a draw was made, and two alterparam and reset cycles keep it
    assert abs(offset(r["start"])) > 1e-3
    for key in ("v(g1)", "v(g2)", "v(r)"):
        assert r["after"][key] == pytest.approx(r["start"][key], abs=1e-6)
        assert r["reset"][key] == pytest.approx(r["start"][key], abs=1e-6)
    # the reset applied the doubled current
    assert r["scaled"]["v(g2)"] - r["start"]["v(g2)"] > 0.02
    assert r["scaled"]["v(g1)"] == pytest.approx(r["start"]["v(g1)"], abs=1e-6)


def test_stop_time_kept_to_twelve_digits(runs):
    assert runs["seed1"]["odd_end"] == pytest.approx(1.0000049e-9, rel=1e-9)


def test_another_seed_is_another_draw(runs):
    assert abs(offset(runs["seed2"]["start"]) - offset(runs["seed1"]["start"])) > 1e-3


def test_option_temp_changes_temperature_as_dot_temp(runs):
    s1, hot = runs["seed1"], runs["hot"]
    # option temp moves the diodes
    assert s1["start"]["v(g1)"] - s1["hot"]["v(g1)"] > 0.01
    assert abs(s1["hot"]["v(r)"] - s1["start"]["v(r)"]) > 1e-4
    # and matches .temp 85 in a fresh session
    for key in ("v(g1)", "v(g2)", "v(r)"):
        assert s1["hot"][key] == pytest.approx(hot["start"][key], abs=1e-6)
    # reset returns to the deck's .temp
    assert s1["reset"]["v(g1)"] == pytest.approx(s1["start"]["v(g1)"], abs=1e-6)


def test_session_errors_fail(tmp_path):
    # one session a process, so the cases run in a subprocess
    script = f"""
import sys
sys.path.insert(0, {str(HERE.parent)!r})
from pathlib import Path
from okalinksense.ngspice import Session, SimulationError
folder = Path({str(tmp_path)!r})
(folder / 'bad.sp').write_text('* bad deck\\nXU1 a 0 no_such_subckt\\nR1 a 0 1k\\n.end\\n')
s = Session(folder)
out = []
try:
    s.load(folder / 'absent.sp')
except SimulationError as e:
    out.append('absent')
try:
    s.load(folder / 'bad.sp')
    s.tran(1e-9, ['v(a)'], 'x.raw')
except SimulationError as e:
    out.append('bad')
try:
    s.tran(1e-9, ['v(nowhere)'], 'y.raw')
except SimulationError as e:
    out.append('vector')
print(' '.join(out))
"""
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["absent", "bad", "vector"]


def test_one_session_a_process():
    # a second session in one process is refused
    script = f"""
import sys
sys.path.insert(0, {str(HERE.parent)!r})
from okalinksense.ngspice import Session, SimulationError
import tempfile
d = tempfile.mkdtemp()
Session(d)
try:
    Session(d)
except SimulationError:
    print('refused')
"""
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert run.stdout.strip() == "refused", run.stderr


if __name__ == "__main__":
    session_run(*sys.argv[1:4])


STOP_SCRIPT = """
import json, sys
from okalinksense.ngspice import Session
session = Session(sys.argv[1])
session.load(sys.argv[2])
early = session.tran(5e-6, ["v(out)"], "early.raw", step=1e-9, stop_when="when time > 2e-6 when v(out) > 0.3")
full = session.tran(5e-6, ["v(out)"], "full.raw", step=1e-9)
print(json.dumps({"early": float(early["time"][-1]), "full": float(full["time"][-1])}))
"""


def test_tran_stops_where_its_conditions_hold_and_the_next_runs_whole(tmp_path):
    run = subprocess.run([sys.executable, "-c", STOP_SCRIPT, str(tmp_path), str(CASES / "rc_deck.sp")],
                         cwd=HERE.parent, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    ends = json.loads(run.stdout.strip().splitlines()[-1])
    assert 2e-6 <= ends["early"] < 2.1e-6
    assert ends["full"] == pytest.approx(5e-6)
