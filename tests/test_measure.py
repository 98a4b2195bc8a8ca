import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from okalinksense import MeasureError, measure  # noqa: E402
from okalinksense.stimulus import Envelope  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def sd_wave(t_up, t_down=None, stop=10e-6, edge=50e-12):
    """A rail-to-rail SD with straight edges: up at t_up, down at t_down."""
    t = [0.0, t_up, t_up + edge]
    v = [0.0, 0.0, VDD]
    if t_down is not None:
        t += [t_down, t_down + edge]
        v += [VDD, 0.0]
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_crossing_known_answer_and_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.75])
    assert measure.first_crossing(t, v, 1.0, "rise") == pytest.approx(1.5)
    assert measure.first_crossing(t, v, 1.0, "fall") == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        measure.first_crossing(t, v, 1.0, "rise", after=2.0)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 1.0, "up")


def test_value_and_max_windows():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 3.0, 1.0, 0.0])
    assert measure.value_at(t, v, 0.5) == pytest.approx(1.5)
    assert measure.max_between(t, v, 0.0, 0.5) == pytest.approx(1.5)
    assert measure.max_between(t, v, 1.5, 3.0) == pytest.approx(2.0)
    assert measure.max_between(t, v, 0.0, 3.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.value_at(t, v, 3.5)
    with pytest.raises(MeasureError):
        measure.max_between(t, v, 2.0, 4.0)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),       # NaN
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),          # time going back
    ([0.0, 1.0], [0.0, 1.0, 2.0]),               # unequal lengths
    ([0.0], [1.0]),                              # one point
    ([], []),                                    # nothing
])
def test_garbled_series_fails(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "rise")


def ramp():
    """0 at 0 us rising to 100 mVppd at 5 us, back to 0 at 10 us; all slow."""
    return Envelope([(0.0, 0.0), (5e-6, 100.0), (10e-6, 0.0)], [(0.0, 10e-6)])


def test_ramp_thresholds_known_answer():
    t, sd = sd_wave(3e-6, 7e-6)
    a, d = measure.ramp_thresholds(t, sd, VDD, ramp(), 0.0)
    # SD crosses vdd/2 half way up each 50 ps edge
    assert a == pytest.approx(60.0 + 100 / 5e-6 * 25e-12, rel=1e-9)
    assert d == pytest.approx(60.0 - 100 / 5e-6 * 25e-12, rel=1e-9)
    assert measure.hysteresis_db(a, d) == pytest.approx(0.0, abs=1e-3)
    t, sd = sd_wave(3e-6, 8.5e-6)
    a, d = measure.ramp_thresholds(t, sd, VDD, ramp(), 0.0)
    assert (a, d) == (pytest.approx(60.0, abs=1e-3), pytest.approx(30.0, abs=1e-3))
    assert measure.hysteresis_db(a, d) == pytest.approx(6.0206, abs=1e-3)


def test_ramp_thresholds_rising_only_and_missing():
    t, sd = sd_wave(2e-6)
    assert measure.ramp_thresholds(t, sd, VDD, ramp(), 0.0, rising_only=True) == \
        (pytest.approx(40.0, abs=1e-3), None)
    with pytest.raises(MeasureError, match="fall"):          # never deasserts
        measure.ramp_thresholds(t, sd, VDD, ramp(), 0.0)
    t = np.array([0.0, 10e-6])
    with pytest.raises(MeasureError, match="rise"):          # never asserts
        measure.ramp_thresholds(t, np.zeros(2), VDD, ramp(), 0.0)


def test_ramp_crossing_outside_slow_window_fails():
    env = Envelope([(0.0, 0.0), (1e-6, 60.0), (5e-6, 100.0)], [(1e-6, 5e-6)])
    t, sd = sd_wave(0.5e-6, stop=5e-6)
    with pytest.raises(MeasureError, match="outside the slow"):
        measure.ramp_thresholds(t, sd, VDD, env, 0.0, slow=env.slow, rising_only=True)
    t, sd = sd_wave(1.05e-6, stop=5e-6)                     # inside, but before settling
    with pytest.raises(MeasureError, match="outside the slow"):
        measure.ramp_thresholds(t, sd, VDD, env, 0.0, slow=env.slow, settle=0.1e-6, rising_only=True)
    t, sd = sd_wave(3e-6, stop=5e-6)
    a, _ = measure.ramp_thresholds(t, sd, VDD, env, 0.0, slow=env.slow, settle=0.1e-6, rising_only=True)
    assert a == pytest.approx(80.0, abs=1e-3)


def test_ramp_ignores_crossings_before_start():
    t = np.array([0.0, 1e-6, 1.01e-6, 1.5e-6, 1.51e-6, 3e-6, 3.01e-6, 10e-6])
    sd = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    a, _ = measure.ramp_thresholds(t, sd, VDD, ramp(), 2e-6, rising_only=True)
    assert a == pytest.approx(60.1, abs=0.05)


def test_wake_delay_known_answer_and_swapped_edge():
    t = np.array([0.0, 100e-9, 100.1e-9, 230e-9, 230.1e-9, 500e-9])
    pd = np.array([VDD, VDD, 0.0, 0.0, 0.0, 0.0])
    sd = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD])
    assert measure.wake_delay(t, pd, sd, VDD) == pytest.approx(130e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="PD does not fall"):     # PD rising instead
        measure.wake_delay(t, VDD - pd, sd, VDD)
    with pytest.raises(MeasureError, match="SD does not rise"):     # SD never rises after PD
        measure.wake_delay(t, pd, 0.0 * sd, VDD)


def test_wake_counts_the_rise_that_holds():
    t = np.array([0.0, 100e-9, 100.1e-9, 160e-9, 160.1e-9, 170e-9, 170.1e-9, 230e-9, 230.1e-9, 500e-9])
    pd = np.array([VDD, VDD] + [0.0] * 8)
    glitch = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    assert measure.wake_delay(t, pd, glitch, VDD) == pytest.approx(130e-9, abs=1e-12)
    falls = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="low at the end"):
        measure.wake_delay(t, pd, falls, VDD)


def test_wake_fails_when_sd_high_before_pd_falls():
    t = np.array([0.0, 40e-9, 40.1e-9, 60e-9, 60.1e-9, 100e-9, 100.1e-9, 230e-9, 230.1e-9, 500e-9])
    pd = np.array([VDD] * 6 + [0.0] * 4)
    sd = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, 0.0, 0.0, VDD, VDD])
    with pytest.raises(MeasureError, match="before PD fell"):
        measure.wake_delay(t, pd, sd, VDD)


def test_step_read():
    t = np.array([0.0, 300e-9, 600e-9, 600.1e-9, 800e-9])
    sd = np.array([0.0, 0.0, 0.0, VDD, VDD])
    assert measure.step_read(t, sd, VDD, 300e-9, 800e-9) == (True, True)
    assert measure.step_read(t, np.zeros(5), VDD, 300e-9, 800e-9) == (True, False)
    glitch = np.array([0.0, VDD, 0.0, 0.0, 0.0])
    assert measure.step_read(t, glitch, VDD, 300e-9, 800e-9) == (False, False)
    with pytest.raises(MeasureError):
        measure.step_read(t, sd, VDD, 300e-9, 900e-9)       # read beyond the run


def test_hysteresis_and_ratio_signs_both_orders():
    assert measure.hysteresis_db(60, 42.43) == pytest.approx(3.0, abs=0.01)
    assert measure.hysteresis_db(42.43, 60) == pytest.approx(-3.0, abs=0.01)
    assert measure.ratio_db(70, 60) == pytest.approx(1.339, abs=1e-3)
    assert measure.ratio_db(60, 70) == pytest.approx(-1.339, abs=1e-3)
    assert measure.ratio_db(120, 60) == pytest.approx(6.0206, abs=1e-3)
    for bad in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(MeasureError):
            measure.hysteresis_db(60, bad)
        with pytest.raises(MeasureError):
            measure.ratio_db(bad, 60)


def test_figure_line():
    assert measure.figure_line("assert_mvppd", 59.87654321) == "assert_mvppd = 59.8765"
    assert measure.figure_line("code", 17) == "code = 17"
    for bad in (math.nan, math.inf, None, "60", True):
        with pytest.raises(MeasureError):
            measure.figure_line("x", bad)
    with pytest.raises(MeasureError):
        measure.figure_line("bad name", 1.0)


def test_parse_figures():
    good = measure.parse_figures((CASES / "meas_good.txt").read_text(), required=["tgood"])
    assert good["tgood"] == pytest.approx(5e-10)
    assert good["vmax"] == pytest.approx(1.234)
    with pytest.raises(MeasureError, match="failed"):
        measure.parse_figures((CASES / "meas_failed.txt").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        measure.parse_figures("x = nan\n")
    with pytest.raises(MeasureError, match="no value"):
        measure.parse_figures("x = 1\n", required=["y"])
    with pytest.raises(MeasureError, match="twice"):
        measure.parse_figures("x = 1\nx = 2\n")


STEP_POINTS = [(0.0, 0.0, 1.8), (1e-7, 0.0, 0.0), (3e-6, 0.0, 0.0), (3.0000001e-6, 1.8, 0.0),
               (7e-6, 1.8, 0.0), (7.0000001e-6, 0.0, 0.0)]   # SD up at 3 us, down at 7 us


def write_ascii_raw(path, points, n=None):
    """An ngspice ASCII raw file of time, v(sd), v(pd); n overrides the point count."""
    head = ["Title: * synthetic", "Date: (none)", "Plotname: Transient Analysis", "Flags: real",
            "No. Variables: 3", f"No. Points: {len(points) if n is None else n}", "Variables:",
            "\t0\ttime\ttime", "\t1\tv(sd)\tvoltage", "\t2\tv(pd)\tvoltage", "Values:"]
    body = [f" {i}\t{t:.9e}\n\t{sd}\n\t{pd}" for i, (t, sd, pd) in enumerate(points)]
    path.write_text("\n".join(head + body) + "\n")
    return path


def test_read_ascii_raw(tmp_path):
    data = measure.read_raw(write_ascii_raw(tmp_path / "step.raw", STEP_POINTS))
    assert sorted(data) == ["time", "v(pd)", "v(sd)"]
    t, sd = data["time"], data["v(sd)"]
    assert measure.first_crossing(t, sd, 0.9, "rise") == pytest.approx(3.00000005e-6)
    assert measure.first_crossing(t, sd, 0.9, "fall") == pytest.approx(7.00000005e-6)
    assert measure.delay(t, data["v(pd)"], sd, VDD) == pytest.approx(3.00000005e-6 - 0.5e-7)


def write_binary_raw(path, names, columns, flags="real", points=None, cut=0):
    columns = np.array(columns, dtype="<f8")
    n = columns.shape[1] if points is None else points
    head = ["Title: * synthetic", "Date: (none)", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    body = columns.T.tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_read_binary_raw_and_garbled(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    v = np.where(t > 0.45e-6, 1.8, 0.0)
    good = write_binary_raw(tmp_path / "good.raw", ["time", "v(sd)"], [t, v])
    data = measure.read_raw(good)
    assert np.array_equal(data["time"], t) and np.array_equal(data["v(sd)"], v)
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(write_binary_raw(tmp_path / "cut.raw", ["time", "v(sd)"], [t, v], cut=8))
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_raw(write_binary_raw(tmp_path / "nan.raw", ["time", "v(sd)"], [t, v * np.nan]))
    with pytest.raises(MeasureError, match="complex"):
        measure.read_raw(write_binary_raw(tmp_path / "c.raw", ["time", "v(sd)"], [t, v], flags="complex"))
    with pytest.raises(MeasureError, match="no raw file"):
        measure.read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("this is not a raw file\n")
    with pytest.raises(MeasureError, match="not an ngspice raw file"):
        measure.read_raw(tmp_path / "text.raw")


def test_read_ascii_raw_garbled(tmp_path):
    with pytest.raises(MeasureError, match="truncated or garbled"):
        measure.read_raw(write_ascii_raw(tmp_path / "cut.raw", STEP_POINTS[:-1], n=len(STEP_POINTS)))
    with pytest.raises(MeasureError, match="NaN"):
        nan = STEP_POINTS[:4] + [(7e-6, "nan", 0.0)] + STEP_POINTS[5:]
        measure.read_raw(write_ascii_raw(tmp_path / "nan.raw", nan))


def release_waves(decays, span=1e-6, step=1e-9):
    """PD released at 100 ns and again 1 us after each window; HOLD opens 100 ns after each
    release; the margin jumps at the opening and decays by `drop` mV to `settled` mV."""
    t = np.arange(0.0, 0.1e-6 + len(decays) * (span + 0.5e-6), step)
    pd = np.full_like(t, VDD)
    hold = np.full_like(t, VDD)
    margin = np.zeros_like(t)
    t_rel = 0.1e-6
    for settled, drop in decays:
        awake = (t >= t_rel) & (t < t_rel + span)
        pd[awake] = 0.0
        opened = (t >= t_rel + 0.1e-6) & (t < t_rel + span)
        hold[opened] = 0.0
        since = t[opened] - (t_rel + 0.1e-6)
        margin[opened] = (settled + drop * np.exp(-since / 50e-9)) * 1e-3
        t_rel += span + 0.5e-6
    return t, pd, hold, margin


def test_releases_known_answer():
    t, pd, hold, margin = release_waves([(15.0, 30.0), (12.0, -8.0)])
    sd = np.zeros_like(t)
    found = measure.releases(t, pd, hold, sd, margin, VDD, 0.95e-6)
    assert [r["release"] for r in found] == pytest.approx([0.1e-6, 1.6e-6], abs=2e-9)
    assert [r["open"] for r in found] == pytest.approx([0.2e-6, 1.7e-6], abs=2e-9)
    assert found[0]["least"] * 1e3 == pytest.approx(15.0 + 30.0 * math.exp(-750 / 50), abs=0.01)
    assert found[1]["least"] * 1e3 == pytest.approx(12.0 - 8.0, abs=0.01)
    assert found[1]["settled"] * 1e3 == pytest.approx(12.0 - 8.0 * math.exp(-750 / 50), abs=0.01)
    assert all(r["sd_max"] == 0.0 for r in found)


def test_releases_each_release_in_both_orders():
    for decays in ([(15.0, 30.0), (12.0, -8.0)], [(12.0, -8.0), (15.0, 30.0)]):
        t, pd, hold, margin = release_waves(decays)
        found = measure.releases(t, pd, hold, np.zeros_like(t), margin, VDD, 0.95e-6)
        assert min(r["least"] for r in found) * 1e3 == pytest.approx(4.0, abs=0.01)


def test_releases_sd_pulse_is_seen():
    t, pd, hold, margin = release_waves([(15.0, 30.0)])
    sd = np.where((t > 0.25e-6) & (t < 0.26e-6), VDD, 0.0)
    assert measure.releases(t, pd, hold, sd, margin, VDD, 0.95e-6)[0]["sd_max"] == VDD


def test_releases_fail_without_holds_opening_span_or_release():
    t, pd, hold, margin = release_waves([(15.0, 30.0)])
    sd = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.releases(t, pd, np.full_like(t, VDD), sd, margin, VDD, 0.95e-6)
    with pytest.raises(MeasureError):
        measure.releases(t, pd, hold, sd, margin, VDD, 2e-6)
    with pytest.raises(MeasureError):
        measure.releases(t, np.full_like(t, VDD), hold, sd, margin, VDD, 0.95e-6)
    bad = margin.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        measure.releases(t, pd, hold, sd, bad, VDD, 0.95e-6)
