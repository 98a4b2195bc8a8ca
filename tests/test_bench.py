import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import pytest  # noqa: E402

from okalinksense import bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_trim_header_rewrites_only_temp_and_vdd():
    text = (CASES / "header_tt_mm.spice").read_text().replace("SEED", "7")
    text = text.replace(".temp 27", ".temp -40").replace(".param vdd=1.8", ".param vdd=1.62")
    out = bench.trim_header(text)
    old, new = text.splitlines(), out.splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert changed == [(".temp -40", ".temp 27"), (".param vdd=1.62", ".param vdd=1.8")]
    assert len(old) == len(new) and ".option seed=7" in new


@pytest.mark.parametrize("drop", [".temp", ".param vdd"])
def test_trim_header_without_a_line_fails(drop):
    text = "\n".join(line for line in (CASES / "header_tt_mm.spice").read_text().splitlines()
                     if not line.startswith(drop))
    with pytest.raises(bench.BenchError):
        bench.trim_header(text)


def test_core_netlist_kind():
    schematic = "* The cells of bench x\n* okl_core\n.subckt okl_core VDD VSS A B\nXM1 a b c d x\n.ends\n"
    extracted = "* okl_core, extracted by Magic\n.subckt okl_core VDD VSS A B\nC0 a b 1f\n.ends\n"
    assert bench.core_netlist(schematic) == ("schematic", "* okl_core")
    assert bench.core_netlist(extracted) == ("extracted", "* okl_core, extracted by Magic")
    # hierarchical cell as sign-off writes it
    nested = ("* okl_input\n.subckt okl_input A\n.ends\n* okl_core\n.subckt okl_max A\n.ends\n"
              ".subckt okl_min A\n.ends\n\n.subckt okl_core VDD VSS A B\n.ends\n")
    assert bench.core_netlist(nested) == ("schematic", "* okl_core")
    assert bench.core_netlist(".subckt okl_core VDD VSS A B\n.ends\n") == ("unknown", "")
    with pytest.raises(bench.BenchError):
        bench.core_netlist("* nothing\n.subckt okl_comp A B\n.ends\n")


def test_deck_stimulus_and_loads():
    progs = bench.programs_for("rate")
    deck = bench.deck_text("t", Path("/h.spice"), Path("/n.spice"), Path("/top.spice"), progs)
    assert re.search(r"(?m)^Rsp inp_\d+ inp 50$", deck) and re.search(r"(?m)^Rsn inn_\d+ inn 50$", deck)
    assert "Csd sd 0 20f" in deck and "Ibias vdd ibias 10u" in deck and "Vvdd vdd 0 {vdd}" in deck
    assert "Rpd pd_s pd 1k" in deck and all(f"Rtrim{b} trim{b}_s trim{b} 1k" in deck for b in range(5))
    assert "Vcmp inp_0 0 0.9" in deck and "Vcmn inn_0 0 0.9" in deck
    assert [p.name for p in progs] == ["trim", "ramp", "fast"]
    for p in progs:
        assert f"td={{d_{p.name}}}" in deck
    assert ".param d_trim=1 d_ramp=1 d_fast=1" in deck and ".param g_ramp=60 g_fast=60" in deck
    assert "okalinksense" in deck.splitlines()[-2] and deck.splitlines()[-1] == ".end"
    assert not re.search(r"(?mi)^\s*\.(lib|temp)\b", deck)


def test_trim_program_is_60_mvppd_at_100m():
    trim = bench.programs_for("threshold")[0]
    assert max(trim.dev) == pytest.approx(0.015) and min(trim.dev) == pytest.approx(-0.015)
    assert trim.times[1] == pytest.approx(bench.T_QUIET)
    assert bench.TRIM_READ - bench.T_QUIET >= 400e-9


def test_ramp_window_and_rate():
    env = bench.ramp_envelope(rising_only=False)
    (a0, a1), (b0, b1) = env.slow
    assert env(a0) == pytest.approx(0.6) and env(a1) == pytest.approx(1.3)
    assert env(b1) == pytest.approx(0.25)
    # 10 mVppd/us at 60 mVppd
    assert (env(a1) - env(a0)) * 60 / ((a1 - a0) * 1e6) == pytest.approx(10.0)


def run_bench(name, env):
    return subprocess.run([sys.executable, "-m", "okalinksense.bench", name], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def figure_lines(text):
    return [line for line in text.splitlines() if re.match(r"^\s*\w+\s*=", line)]


def test_bench_without_signoff_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = run_bench("threshold", env)
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr
    assert figure_lines(run.stdout) == []
    assert run_bench("nonsense", env).returncode != 0


def test_bench_failing_simulation_prints_no_figure(tmp_path):
    # netlist with missing cells
    header = (CASES / "header_tt_mm.spice").read_text().replace("SEED", "1")
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* okl_core\n.subckt okl_core VDD VSS INPA INNA VBN VBP OUTMAX OUTMIN\n"
                                          "R1 INPA OUTMAX 1k\n.ends okl_core\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    run = run_bench("wake", env)
    assert run.returncode != 0
    assert "SimulationError" in run.stderr
    assert figure_lines(run.stdout) == []


def test_halved_ramp_takes_twice_as_long():
    full = bench.programs_for("threshold")[1].envelope
    half = bench.programs_for("threshold_halved")[1].envelope
    (a0, a1), _ = full.slow
    (h0, h1), _ = half.slow
    assert h0 == pytest.approx(a0) and (h1 - h0) == pytest.approx(2 * (a1 - a0))
    assert half(h1) == pytest.approx(full(a1))


def test_quiet_bench_has_no_input_program():
    assert [p.name for p in bench.programs_for("quiet")] == ["trim"]
    assert bench.main(["nokit"]) == 2


def test_release_program_and_pd_chain():
    progs = bench.programs_for("release")
    assert [p.name for p in progs] == ["trim", "cycles", "ramp", "slowburst"]
    cycles = progs[1]
    bursts = cycles.envelope.slow
    assert len(bursts) == len(bench.RELEASE_HOLDS)
    # PD rises as each burst ends and falls after its hold
    rises, falls = cycles.pd[0::2], cycles.pd[1::2]
    assert [t for t, v in rises] == pytest.approx([end for _, end in bursts])
    assert all(v == 1.0 for _, v in rises) and all(v == 0.0 for _, v in falls)
    assert [f[0] - r[0] for r, f in zip(rises, falls)] == pytest.approx(list(bench.RELEASE_HOLDS))
    assert cycles.stop > falls[-1][0] + bench.RELEASE_SPAN
    # a burst of whole bits at 200 mVppd, none outside the bursts
    assert max(cycles.dev) == pytest.approx(0.05) and cycles.envelope(bursts[0][0] - 2e-9) == 0
    deck = bench.deck_text("t", Path("/h.spice"), Path("/n.spice"), Path("/top.spice"), progs)
    assert re.search(r"(?m)^Vpd pd_0 0 PWL\(", deck)
    assert re.search(r"(?m)^Vpd_cycles pd_s pd_0 PWL\(.*\) td=\{d_cycles\}$", deck)
    assert "Rpd pd_s pd 1k" in deck


def test_static_ramps_are_slow_and_halved():
    full = bench.programs_for("static")[1]
    half = bench.programs_for("static_halved")[2]
    assert full.name == "slowramp" and half.name == "halframp" and full.gain and half.gain
    (a0, a1), (b0, b1) = full.envelope.slow
    # a tenth of the threshold ramp's rate: 1 mVppd/us at 60 mVppd
    assert (full.envelope(a1) - full.envelope(a0)) * 60 / ((a1 - a0) * 1e6) == pytest.approx(1.0)
    assert full.envelope(a0) < 0.9 < 1.0 < full.envelope(a1)
    assert full.envelope(b1) < 0.5 < 0.7 < full.envelope(b0)
    (h0, h1), _ = half.envelope.slow
    assert (h1 - h0) == pytest.approx(2 * (a1 - a0))


def test_held_programs_hold_levels_and_step_from_the_pre_level():
    progs = bench.programs_for("held")
    assert [p.name for p in progs] == ["trim", "ramp", "rise", "fall"]
    rise, fall = progs[2], progs[3]
    assert rise.stop - bench.T_QUIET == pytest.approx(bench.HELD_SPAN)
    (s0, s1), = fall.envelope.slow
    assert s1 - s0 == pytest.approx(bench.HELD_SPAN) and s0 - bench.T_QUIET == pytest.approx(bench.HELD_PRE)
    names = fall.gain_names(fall.times)
    # the bit that ends at the step is the pre level's, the next one the held level's
    k = min(range(len(fall.times)), key=lambda i: abs(fall.times[i] - s0))
    assert names[k] == "g_fall_pre" and names[k + 1] == "g_fall"
    assert fall.dev[k] == -fall.dev[k + 1]
    assert set(names[:k + 1]) == {"g_fall_pre"} and set(names[k + 1:]) == {"g_fall"}
    deck = bench.deck_text("t", Path("/h.spice"), Path("/n.spice"), Path("/top.spice"), progs)
    assert ".param g_fall_pre=60" in deck and "{g_fall*" in deck and "{g_rise*" in deck


class FakeHeld(bench.Bench):
    """A Bench whose held levels change SD past a fixed threshold, with no simulation."""

    def __init__(self, threshold):
        self.threshold_mvppd, self.levels = threshold, []

    def held_level(self, code, program, level, vdd, temp, pre=None):
        self.levels.append(level)
        changed = level >= self.threshold_mvppd if program == "rise" else level <= self.threshold_mvppd
        return changed, 1e-6 if changed else None


@pytest.mark.parametrize("program,threshold,guess", [("rise", 50.1, 55.0), ("rise", 58.3, 52.0),
                                                      ("fall", 42.6, 47.0), ("fall", 44.9, 40.0)])
def test_held_search_brackets_the_threshold(program, threshold, guess):
    fake = FakeHeld(threshold)
    yes, no = fake.held_threshold(0, program, guess, 1.8, 27.0)
    assert abs(yes - no) <= bench.HELD_RESOLUTION + 1e-9
    assert min(yes, no) <= threshold <= max(yes, no)
    assert (yes >= threshold) if program == "rise" else (yes <= threshold)
    assert len(fake.levels) == len(set(fake.levels)) <= bench.HELD_RUNS


def test_held_search_gives_up_by_count():
    fake = FakeHeld(1e6)
    with pytest.raises(bench.BenchError, match="no bracket"):
        fake.held_threshold(0, "rise", 50.0, 1.8, 27.0)
    assert len(fake.levels) == bench.HELD_RUNS
