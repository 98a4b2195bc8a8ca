"""The model's equations, the fits of the block characterisation, and failing inputs."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import pytest  # noqa: E402

from okalinksense import MeasureError, bench, characterise  # noqa: E402
from okalinksense.characterise import CharacterisationError  # noqa: E402
from okalinksense.model import Model, ModelError  # noqa: E402

GAIN, K, OFFSET, RT = 0.9, 0.8, 2.0, 30.0      # vtoi gain, core k, core offset mV, kohm
UNIT, BASE = 30.0, 90.0                        # nA
UP, DN = 0.5, -5.5                             # mV at AVGP - AVGN


def hand_params(**changes):
    """A model with a flat input, an ideal rectifier and a linear DAC."""
    params = {
        "input": {"gain": 1.0, "gain_fast": 1.0, "highpass_hz": 1e6},
        "core": {"offset_mv": OFFSET, "k": K, "width_mv": 1e-9, "odd": 0.0},
        "rect": {"rates": [100e6, 1.25e9], "amplitudes_mvppd": [30.0, 240.0],
                 "ratio": [[1.0, 1.0], [0.5, 0.5]]},
        "vtoi": {"gain": GAIN, "offset_mv": 0.0, "tau_ns": 50.0},
        "dac": {"idac_na": [BASE + UNIT * c for c in range(32)], "unit_na": UNIT, "base_na": BASE,
                "transresistance_kohm": RT},
        "comp": {"trip_up_mv": UP, "trip_dn_mv": DN, "up_delay_mv": 0.0, "dn_delay_mv": 0.0,
                 "slope_power": 2 / 3},
    }
    for path, value in changes.items():
        block, key = path.split("__")
        params[block][key] = value
    return params


def closed_form(code, trip, ratio=1.0):
    """A where GAIN (OFFSET + ratio K A/2) - RT IDAC = trip."""
    idac = (BASE + UNIT * code) * 1e-3
    return 2 * ((trip + RT * idac) / GAIN - OFFSET) / (K * ratio)


# the model against its closed form

@pytest.mark.parametrize("code", [8, 17, 30])
def test_thresholds_match_the_closed_form(code):
    model = Model.from_params(hand_params())
    assert model.assert_mvppd(code) == pytest.approx(closed_form(code, UP), rel=1e-6)
    assert model.deassert_mvppd(code) == pytest.approx(closed_form(code, DN), rel=1e-6)


def test_a_higher_code_is_a_higher_threshold():
    model = Model.from_params(hand_params())
    low, high = model.assert_mvppd(10), model.assert_mvppd(20)
    assert high - low == pytest.approx(2 * RT * UNIT * 1e-3 * 10 / (GAIN * K), rel=1e-6)


def test_rate_scales_the_rectified_signal():
    model = Model.from_params(hand_params())
    assert model.assert_mvppd(17, 1.25e9) == pytest.approx(closed_form(17, UP, ratio=0.5), rel=1e-6)


def test_ramp_moves_each_trip_by_delay_and_averager_lag():
    delay, tau, ramp = 0.8, 50.0, 10.0
    model = Model.from_params(hand_params(comp__up_delay_mv=delay, comp__dn_delay_mv=-delay,
                                          vtoi__tau_ns=tau))
    slope = ramp * GAIN * K / 2
    shift = delay * slope ** (2 / 3) + tau * 1e-3 * slope
    assert model.assert_mvppd(17, ramp_mvppd_per_us=ramp) == pytest.approx(closed_form(17, UP + shift), rel=1e-5)
    assert model.deassert_mvppd(17, ramp_mvppd_per_us=ramp) == pytest.approx(closed_form(17, DN - shift), rel=1e-5)


def test_sd_asserts_either_side_of_the_threshold():
    model = Model.from_params(hand_params())
    a = closed_form(17, UP)
    assert model.sd_asserts(1.01 * a, 17) and not model.sd_asserts(0.99 * a, 17)


def test_saddle_node_flip_time_of_a_step():
    delay = 0.85
    model = Model.from_params(hand_params(comp__up_delay_mv=delay))
    beta = (2.338107 / delay) ** 3
    start, final = UP - 10.0, UP + 2.0
    mu0, mu1 = beta * (start - UP), beta * (final - UP)
    expected = (math.pi / 2 + math.atan(math.sqrt(-mu0 / mu1))) / math.sqrt(mu1)
    assert model.comp.flip_us(start, final, 1e-6, 10.0) == pytest.approx(expected, abs=3e-3)
    assert model.comp.flip_us(start, UP - 0.1, 1e-6, 10.0) == math.inf


def test_a_small_overdrive_asserts_only_when_held_long():
    model = Model.from_params(hand_params(comp__up_delay_mv=0.85))
    a = closed_form(17, UP)
    assert model.sd_asserts(1.005 * a, 17, read_ns=math.inf)
    assert not model.sd_asserts(1.005 * a, 17)
    assert model.sd_asserts(1.3 * a, 17)
    assert not model.sd_asserts(0.99 * a, 17, read_ns=math.inf)


def test_soft_corner_lowers_the_signal_near_zero():
    sharp = Model.from_params(hand_params())
    soft = Model.from_params(hand_params(core__width_mv=2.0))
    assert soft.core.dc_mv(0.0) == pytest.approx(OFFSET)
    assert soft.core.dc_mv(1.0) < sharp.core.dc_mv(1.0)
    assert soft.core.dc_mv(100.0) == pytest.approx(OFFSET + K * (100.0 - 2.0), rel=1e-3)


def test_save_and_load_keep_the_thresholds(tmp_path):
    model = Model.from_params(hand_params())
    model.save(tmp_path / "p.json")
    again = Model.load(tmp_path / "p.json")
    assert again.assert_mvppd(17) == pytest.approx(model.assert_mvppd(17))
    assert "model" in json.loads((tmp_path / "p.json").read_text())["label"]


# the model refuses what it cannot answer

def test_trips_in_the_wrong_order_fail():
    with pytest.raises(ModelError):
        Model.from_params(hand_params(comp__trip_up_mv=-6.0))


def test_negative_gains_fail():
    with pytest.raises(ModelError):
        Model.from_params(hand_params(vtoi__gain=-GAIN))
    with pytest.raises(ModelError):
        Model.from_params(hand_params(core__k=-K))


def test_asserting_with_no_signal_has_no_threshold():
    model = Model.from_params(hand_params(comp__trip_up_mv=-20.0, comp__trip_dn_mv=-30.0))
    with pytest.raises(ModelError):
        model.assert_mvppd(0)


def test_no_deassert_when_zero_input_stays_above_the_lower_trip():
    model = Model.from_params(hand_params())
    assert model.vd_mv(0.0, 5) > DN
    with pytest.raises(ModelError):
        model.deassert_mvppd(5)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(ModelError):
        Model.from_params(hand_params()).assert_mvppd(code)


def test_missing_garbled_or_absent_parameter_files_fail(tmp_path):
    with pytest.raises(ModelError):
        Model.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(ModelError):
        Model.load(tmp_path / "bad.json")
    params = hand_params()
    del params["comp"]["trip_up_mv"]
    (tmp_path / "short.json").write_text(json.dumps(params))
    with pytest.raises(ModelError):
        Model.load(tmp_path / "short.json")
    params = hand_params(vtoi__gain="0.9")
    with pytest.raises(ModelError):
        Model.from_params(params)
    params = hand_params()
    params["dac"]["idac_na"] = params["dac"]["idac_na"][:31]
    with pytest.raises(ModelError):
        Model.from_params(params)


# the agreement figure

@pytest.mark.parametrize("model_value, transistors", [(62.0, 58.0), (58.0, 62.0)])
def test_agreement_is_against_the_transistors_either_way(model_value, transistors):
    expected = abs(model_value - transistors) / transistors * 100
    assert bench.percent_error(model_value, transistors) == pytest.approx(expected)
    assert bench.percent_error(model_value, transistors) > 0


def test_agreement_refuses_a_zero_reference():
    with pytest.raises(bench.BenchError):
        bench.percent_error(60.0, 0.0)


# fits of the characterisation

def test_core_fit_recovers_gain_and_corner():
    d = np.linspace(-80, 80, 161)
    vr = 2.2 + 0.94 * characterise.soft_abs(d, 1.8) + 0.01 * d
    k, width, odd = characterise.fit_core(d, vr, 2.2)
    assert k == pytest.approx(0.94, rel=1e-3)
    assert width == pytest.approx(1.8, rel=2e-2)
    assert odd == pytest.approx(0.01, abs=1e-4)


def test_core_fit_refuses_an_inverted_core():
    d = np.linspace(-80, 80, 161)
    with pytest.raises(CharacterisationError):
        characterise.fit_core(d, 2.2 - 0.9 * np.abs(d), 2.2)


def test_line_fit_keeps_the_sign():
    x = np.linspace(-40, 40, 41)
    assert characterise.line_fit(x, -0.88 * x + 3)[0] == pytest.approx(-0.88)
    assert characterise.line_fit(x, 0.88 * x + 3) == pytest.approx((0.88, 3.0))


def test_corner_frequencies_of_single_poles():
    f = np.logspace(3, 11, 400)
    low = 1 / np.sqrt(1 + (f / 5e8) ** 2)
    assert characterise.corner_frequency(f, low) == pytest.approx(5e8, rel=1e-2)
    high = (f / 1e6) / np.sqrt(1 + (f / 1e6) ** 2)
    assert characterise.corner_frequency(f, high, 5e7, side="low") == pytest.approx(1e6, rel=1e-2)


def test_flat_noise_integrates_to_its_band():
    f = np.linspace(0, 1e6, 1001)
    assert characterise.rms(f, np.full_like(f, 10e-9)) == pytest.approx(10e-6, rel=1e-6)


def test_window_mean_of_a_step():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert characterise.window_mean(t, v, 0.5, 1.5) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("up_first", [True, False])
def test_trip_points_read_up_then_down(up_first):
    t = np.linspace(0, 10e-6, 10001)
    vd = np.interp(t, [0, 1e-6, 5.5e-6, 10e-6], [-10, -10, 8, -10])
    up, dn = (0.3, -5.9) if up_first else (1.2, -2.0)
    sd = np.zeros_like(t)
    on = False
    for i, x in enumerate(vd):
        on = (x > up) if not on else (x > dn)
        sd[i] = 1.8 if on else 0.0
    got_up, got_dn = characterise.trip_points(t, vd, sd, 1.8, 1e-6)
    assert got_up == pytest.approx(up, abs=0.05) and got_dn == pytest.approx(dn, abs=0.05)
    assert got_up > got_dn


def test_trip_points_fail_when_sd_never_rises():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        characterise.trip_points(t, np.zeros_like(t), np.zeros_like(t), 1.8, 1e-6)


# simulator output that is missing or garbled

def test_columns_read_back(tmp_path):
    (tmp_path / "a.txt").write_text(" frequency g\n 1e3 1.0\n 1e4 0.5\n")
    out = characterise.read_columns(tmp_path / "a.txt", ["frequency", "g"])
    assert list(out["g"]) == [1.0, 0.5]


@pytest.mark.parametrize("text", ["", " frequency g\n 1e3 1.0\n", " frequency g\n 1e3 x\n 1e4 1\n",
                                  " frequency g\n 1e3 nan\n 1e4 1\n", " frequency g\n 1e3 1 2\n 1e4 1 2\n",
                                  " frequency h\n 1e3 1\n 1e4 1\n"])
def test_garbled_columns_fail(tmp_path, text):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(MeasureError):
        characterise.read_columns(tmp_path / "a.txt", ["frequency", "g"])


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        characterise.read_columns(tmp_path / "none.txt", ["frequency"])


def test_a_deck_that_does_not_print_its_figure_fails(tmp_path):
    deck = "* nothing printed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho m_other = 1\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        characterise.run_deck(tmp_path, "empty", deck, ["m_wanted"])


def test_a_deck_with_an_error_fails(tmp_path):
    deck = "* error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet q = v(nowhere)\necho m_q = $&q\n.endc\n.end\n"
    with pytest.raises(CharacterisationError):
        characterise.run_deck(tmp_path, "error", deck, ["m_q"])


# fixtures cut from the top

def test_fixtures_drop_cells_and_their_loads():
    text = (ROOT / "design/okalinksense.spice").read_text()
    ports, sub = characterise.fixture(text, "fx_vtoi", drop=["okl_input", "okl_core"],
                                      ports=["outmax", "outmin"])
    assert "okl_input" not in sub and "okl_core" not in sub and "okl_vtoi" in sub
    assert "cwinpa" not in sub and "cwmax" in sub
    assert "vidac idac_meter avgn 0" in sub and "idac_meter okl_bias" in sub
    assert ports[-2:] == ["outmax", "outmin"] and "INP" not in ports
    with pytest.raises(CharacterisationError):
        characterise.fixture(text, "fx", drop=["okl_core"], ports=["nonet"])


# the curves command

def test_curves_print_model_figures(tmp_path, capsys):
    from okalinksense import model as model_module
    params = hand_params()
    params.update({"code": 17, "chain_noise_uv": 150.0})
    params["comp"]["noise_in_uv"] = 100.0
    (tmp_path / "p.json").write_text(json.dumps(params))
    assert model_module.main([str(tmp_path / "p.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# model figures")
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert all(name.startswith("model_") for name in figures)
    assert float(figures["model_assert_code17_mvppd"]) == pytest.approx(closed_form(17, UP), rel=1e-5)
    assert float(figures["model_assert_1250mbps_mvppd"]) == pytest.approx(closed_form(17, UP, 0.5), rel=1e-5)
    assert float(figures["model_noise_at_comparator_uv"]) == pytest.approx(math.hypot(150.0, 100.0), rel=1e-5)


def test_curves_without_a_parameter_file_fail(tmp_path):
    from okalinksense import model as model_module
    assert model_module.main([str(tmp_path / "none.json")]) == 1


def test_chatter_follows_rice_and_needs_noise_figures():
    params = hand_params()
    params["chain_noise_uv"] = 3000.0
    params["comp"]["noise_in_uv"] = 4000.0
    model = Model.from_params(params)
    sigma, window = 5.0, UP - DN
    expected = 1 / (4 * 50e-9) / math.sqrt(3) * math.exp(-window ** 2 / (2 * sigma ** 2))
    assert model.chatter_per_s() == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ModelError):
        Model.from_params(hand_params()).chatter_per_s()
