import json
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from okalinksense import bench, measure, tester  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SIGNOFF_NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_SEED"]


def threshold(base, lsb, polarity, code):
    return base + lsb * (code if polarity > 0 else 31 - code)


class FakeSession:
    """ngspice's place: SD of a comparator that asserts above base + lsb x code mVppd,
    deasserts 3 dB lower and is cleared while PD is high."""

    base, lsb, polarity, writes_raw = 6.25, 2.5, 1, True

    def __init__(self, folder):
        self.folder = Path(folder)
        self.params, self.dc, self.seconds = {}, {}, 0.0
        self.programs = {p.name: p for p in bench.programs_for("threshold")}

    def load(self, deck):
        assert Path(deck).is_file()

    def alterparam(self, **values):
        self.params.update(values)

    def set_temperature(self, celsius):
        pass

    def command(self, text):
        pass

    def alter_dc(self, source, value):
        self.dc[source] = value

    def tran(self, stop, vectors, raw_name, step=1e-10, max_step=None, stop_when=None):
        if not self.writes_raw:
            return measure.read_raw(self.folder / raw_name)
        vdd = self.params["vdd"]
        code = sum(int(self.dc[f"vtrim{b}"] > vdd / 2) << b for b in range(5))
        t = np.linspace(0.0, stop, int(round(stop / 1e-9)) + 1)
        amp = np.zeros_like(t)
        for name, prog in self.programs.items():
            if self.params[f"d_{name}"] == 0.0:
                scale = self.params.get(f"g_{name}", 1.0) if prog.gain else 1.0
                amp = np.where(t < bench.T_QUIET, 0.0, prog.envelope(t) * scale)
        upper = threshold(self.base, self.lsb, self.polarity, code)
        state, sd = False, np.zeros_like(t)
        for i, (when, a) in enumerate(zip(t, amp)):
            if when < bench.T_PD_FALL:
                state = False
            elif a > upper:
                state = True
            elif a < upper / 10 ** (3 / 20):
                state = False
            sd[i] = vdd if state else 0.0
        return {"time": t, "v(sd)": sd, "v(pd)": np.where(t < bench.T_PD_FALL, vdd, 0.0),
                "v(ibias)": np.full_like(t, 0.76)}


@pytest.fixture
def project(monkeypatch, tmp_path):
    """Project root as the working folder, a kit of empty model files, sign-off variables restored."""
    monkeypatch.chdir(ROOT)
    for name in SIGNOFF_NAMES:
        monkeypatch.setenv(name, "unset")
    kit = tmp_path / "pdk"
    for entry in tester.corner_table().values():
        for path in tester.model_files(kit, entry):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return tmp_path


def fake(monkeypatch, **attributes):
    session = type("Session", (FakeSession,), attributes)
    monkeypatch.setattr(bench, "Session", session)


def run(argv, capsys):
    status = tester.main(argv)
    out, err = capsys.readouterr()
    return status, out, err


# the transistor path, with the synthetic comparator in ngspice's place

@pytest.mark.parametrize("base, expected", [(6.25, 21), (30.1, 11)])
def test_transistor_path_lands_exactly(project, monkeypatch, capsys, base, expected):
    fake(monkeypatch, base=base)
    status, out, err = run(["--out", str(project / "run")], capsys)
    assert status == 0, err
    figures = measure.parse_figures(out, required=("code", "assert_mvppd"))
    assert figures["code"] == expected
    assert figures["assert_mvppd"] == pytest.approx(threshold(base, 2.5, 1, expected), abs=0.05)
    assert f"-> code {expected}" in out
    assert (project / "run" / "header.spice").is_file() and (project / "run" / "cells.spice").is_file()


def test_transistor_path_at_a_given_code(project, monkeypatch, capsys):
    fake(monkeypatch)
    status, out, err = run(["--code", "9", "--out", str(project / "run")], capsys)
    assert status == 0, err
    figures = measure.parse_figures(out)
    assert figures["code"] == 9 and figures["assert_mvppd"] == pytest.approx(28.75, abs=0.05)
    assert "-> code" not in out


def test_transistor_path_swapped_polarity_fails(project, monkeypatch, capsys):
    fake(monkeypatch, polarity=-1)
    status, out, err = run(["--out", str(project / "run")], capsys)
    assert status == 1
    assert err.count("\n") == 1 and "TrimError: trim ended at code 31" in err
    assert "code =" not in out


def test_missing_ngspice_result_fails(project, monkeypatch, capsys):
    fake(monkeypatch, writes_raw=False)
    status, out, err = run(["--out", str(project / "run")], capsys)
    assert status == 1
    assert err.count("\n") == 1 and "no raw file" in err and "01_trim_code16.raw" in err
    assert "code =" not in out


# the model path, with a stand-in model

class StandIn:
    rates = []

    def __init__(self, base, lsb, polarity, garbled=False):
        self.base, self.lsb, self.polarity, self.garbled = base, lsb, polarity, garbled

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))

    def sd_asserts(self, amplitude_mvppd, code, rate_bps=100e6):
        self.rates.append(rate_bps)
        if self.garbled:
            return None
        return amplitude_mvppd > threshold(self.base, self.lsb, self.polarity, code)

    def assert_mvppd(self, code, rate_bps=100e6):
        self.rates.append(rate_bps)
        return threshold(self.base, self.lsb, self.polarity, code)


@pytest.fixture
def model(monkeypatch, tmp_path):
    module = types.ModuleType("okalinksense.model")
    module.Model = StandIn
    monkeypatch.setitem(sys.modules, "okalinksense.model", module)
    StandIn.rates = []

    def write(**params):
        path = tmp_path / "params.json"
        path.write_text(json.dumps(params))
        return str(path)
    return write


def test_model_lands_exactly(model, capsys):
    status, out, err = run(["--model", model(base=6.25, lsb=2.5, polarity=1)], capsys)
    assert status == 0, err
    figures = measure.parse_figures(out, required=("code", "assert_model_mvppd"))
    assert figures == {"code": 21, "assert_model_mvppd": 58.75}
    assert set(StandIn.rates) == {100e6}


def test_model_swapped_polarity_fails(model, capsys):
    status, out, err = run(["--model", model(base=6.25, lsb=2.5, polarity=-1)], capsys)
    assert status == 1 and err.count("\n") == 1 and "trim ended at code 31" in err


def test_model_garbled_answer_fails(model, capsys):
    status, out, err = run(["--model", model(base=6.25, lsb=2.5, polarity=1, garbled=True)], capsys)
    assert status == 1 and "gave no result" in err and "code =" not in out


def test_model_at_a_given_code(model, capsys):
    status, out, err = run(["--model", model(base=6.25, lsb=2.5, polarity=1), "--code", "0"], capsys)
    assert status == 0 and measure.parse_figures(out) == {"code": 0, "assert_model_mvppd": 6.25}


def test_model_missing_module_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "okalinksense.model", None)
    path = tmp_path / "params.json"
    path.write_text("{}")
    status, out, err = run(["--model", str(path)], capsys)
    assert status == 1 and "the model cannot be loaded" in err


# bad input

@pytest.mark.parametrize("argv, message", [
    (["--code", "32"], "--code 32 is outside 0 to 31"),
    (["--code", "-1"], "--code -1 is outside 0 to 31"),
    (["--code", "x"], "not a whole number"),
    (["--seed", "0"], "--seed 0 must be 1 or more"),
    (["--corner", "xx_warm"], "unknown corner 'xx_warm'"),
    (["--netlist", "tests/cases/none.spice"], "no cells netlist at tests/cases/none.spice"),
    (["--core", "tests/cases/none.spice"], "no core netlist at tests/cases/none.spice"),
    (["--model", "tests/cases/none.json"], "no model parameter file at tests/cases/none.json"),
    (["--model", "x.json", "--seed", "3"], "--seed cannot be given with --model"),
    (["--core", "design/core.spice", "--netlist", "design/core.spice"], "do not go together"),
    (["--width", "3"], "unrecognized arguments"),
])
def test_bad_input(project, capsys, argv, message):
    status, out, err = run(argv, capsys)
    assert status == 1 and err.count("\n") == 1 and message in err and out == ""


def test_kit_missing_or_unset(project, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    status, out, err = run([], capsys)
    assert status == 1 and "the kit lacks" in err and "parameters_fet_tt.spice" in err
    monkeypatch.delenv("PDK_ROOT")
    status, out, err = run([], capsys)
    assert status == 1 and "PDK_ROOT is not set" in err


def test_core_without_okl_core_fails(project, capsys):
    status, out, err = run(["--core", "design/comparator.spice", "--out", str(project / "run")], capsys)
    assert status == 1 and "holds no .subckt okl_core" in err


# header and cells

def test_header_matches_the_signoff_form():
    entry = tester.corner_table()["tt"]
    mine = tester.header_text("tt", entry, "/opt/pdk", seed=7).splitlines()
    form = (CASES / "header_tt_mm.spice").read_text().replace("SEED", "7").splitlines()
    body = [line for line in form if not line.startswith("*")]
    assert mine[1:] == body
    nominal = tester.header_text("tt", entry, "/opt/pdk").splitlines()
    assert ".param MC_MM_SWITCH=0" in nominal and ".param MC_MM_SWITCH=1" not in nominal


def test_header_of_the_extreme_corners():
    table = tester.corner_table()
    slow = tester.header_text("ss_cold", table["ss_cold"], "/k")
    fast = tester.header_text("ff_hot", table["ff_hot"], "/k")
    for text, process, rc in ((slow, "ss", "high"), (fast, "ff", "low")):
        assert f"continuous/parameters_fet_{process}.spice" in text
        assert f"continuous/parameters_res_{rc}.spice" in text and f"parameters_cap_{rc}.spice" in text
        assert f"corners/{process}.spice" in text and f"corners/{process}/specialized_cells.spice" in text
        assert f"rescap/res_{rc}__cap_{rc}.spice" in text and f"rescap/res_{rc}__cap_{rc}__lin.spice" in text
    assert ".temp -40" in slow and ".param vdd=1.62" in slow
    assert ".temp 85" in fast and ".param vdd=1.98" in fast


def test_cells_inline_every_leaf_once():
    text = tester.cells_text()
    subckts = [line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert sorted(subckts) == sorted(["okl_input", "okl_max", "okl_min", "okl_core", "okl_vtoi",
                                      "okl_comp", "okl_bias"])
    assert ".include" not in text.lower() and "okalinksense" not in subckts
    assert bench.core_netlist(text) == ("schematic", "* okl_core")


def test_cells_with_an_extracted_core(tmp_path):
    core = tmp_path / "okl_core.spice"
    core.write_text("* okl_core, extracted by Magic\n.subckt okl_core VDD VSS INPA INNA VBN VBP OUTMAX OUTMIN\n"
                    "C0 VDD VSS 1f\n.ends okl_core\n")
    text = tester.cells_text(core)
    assert "okl_max" not in text and "C0 VDD VSS 1f" in text
    assert bench.core_netlist(text)[0] == "extracted"
