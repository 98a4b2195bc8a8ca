import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from okalinksense import measure, stimulus  # noqa: E402


def fine(t, v, end, step=1e-12):
    """The PWL as ngspice interpolates it (the last value held), on a fine grid."""
    grid = np.arange(t[0], end, step)
    return grid, np.interp(grid, t, v)


def test_pattern_levels_and_edges():
    amp = 60.0                                   # mVppd
    env = stimulus.constant(10e-9, amp, 50e-9)
    t, vp, vn = stimulus.pattern(100e6, 10e-9, 50e-9, env)
    # common mode before the pattern
    assert vp[0] == pytest.approx(0.9) and vn[0] == pytest.approx(0.9)
    # +-15 mV a pin, +-30 mV differential in every bit
    assert vp.max() == pytest.approx(0.915) and vp.min() == pytest.approx(0.885)
    assert np.allclose(vp + vn, 1.8)
    gt, gp = fine(t, vp, 50e-9)
    _, gn = fine(t, vn, 50e-9)
    diff = gp - gn
    for k, mid in enumerate(np.arange(10e-9, 50e-9, 10e-9) + 5e-9):
        assert diff[np.searchsorted(gt, mid)] == pytest.approx(0.030 if k % 2 == 0 else -0.030, abs=1e-9)
    # 20-80 % time of the full swing at 20 ns
    lo, hi = 0.885 + 0.2 * 0.030, 0.885 + 0.8 * 0.030
    t80 = measure.first_crossing(gt, gp, hi, "fall", after=19.9e-9)
    t20 = measure.first_crossing(gt, gp, lo, "fall", after=19.9e-9)
    assert t20 - t80 == pytest.approx(80e-12, abs=2e-12)
    # edge starts at the bit boundary
    t50 = measure.first_crossing(gt, gp, 0.9, "fall", after=19.9e-9)
    assert t50 == pytest.approx(20e-9 + 80e-12 / 0.6 / 2, abs=2e-12)


def test_pattern_at_1g25_period_and_sign():
    env = stimulus.constant(0.0, 200.0, 8e-9)
    t, vp, vn = stimulus.pattern(1.25e9, 0.0, 8e-9, env)
    gt, gp = fine(t, vp, 8e-9)
    falls = measure.crossings(gt, gp, 0.9, "fall")
    # INP high in the first bit, then a fall every 1.6 ns
    assert np.interp(0.4e-9, t, vp) == pytest.approx(0.95)
    assert np.interp(1.2e-9, t, vp) == pytest.approx(0.85)
    assert falls[0] == pytest.approx(0.8e-9 + 80e-12 / 0.6 / 2, abs=2e-12)
    assert np.diff(falls) == pytest.approx(np.full(len(falls) - 1, 1.6e-9), abs=1e-13)
    assert vp.max() - 0.9 == pytest.approx(0.05)          # 200 mVppd, +-50 mV a pin


def test_pattern_follows_envelope():
    env = stimulus.ramp(0.0, 0.0, [(100.0, 100.0, True)])    # 0 to 100 mVppd in 1 us
    t, vp, vn = stimulus.pattern(100e6, 0.0, 1e-6, env)
    # bit k holds the envelope at its start
    k = 50
    mid = k * 10e-9 + 5e-9
    level = np.interp(mid, t, vp - vn)
    assert abs(level) == pytest.approx(env(k * 10e-9) * 1e-3 / 2)
    assert abs(level) == pytest.approx(0.025, abs=1e-9)   # 50 mVppd, 25 mV differential


def test_ramp_envelope_legs():
    env = stimulus.ramp(300e-9, 0.0, [(36.0, 180.0, False), (78.0, 10.0, True), (24.0, 10.0, True)])
    assert env(300e-9 + 200e-9) == pytest.approx(36.0)
    assert env.slow[0] == pytest.approx((500e-9, 500e-9 + 4.2e-6))
    assert env(500e-9 + 2.1e-6) == pytest.approx(57.0)
    assert env.end == pytest.approx(500e-9 + 4.2e-6 + 5.4e-6)


def test_pin_levels_edges():
    t, v = stimulus.levels(1.8, [(100e-9, 0.0)])
    assert list(t) == pytest.approx([0.0, 100e-9, 100.1e-9])
    assert list(v) == [1.8, 1.8, 0.0]
    with pytest.raises(ValueError):
        stimulus.levels(1.8, [(100e-9, 0.0), (50e-9, 1.8)])


def test_bad_patterns_refused():
    env = stimulus.constant(0.0, 60.0, 1e-6)
    with pytest.raises(ValueError):
        stimulus.pattern(10e9, 0.0, 1e-6, env)             # edges longer than a bit
    with pytest.raises(ValueError):
        stimulus.pattern(100e6, 0.0, 1e-9, env)            # not one bit
    with pytest.raises(ValueError):
        stimulus.Envelope([(1.0, 0.0), (0.5, 1.0)])
