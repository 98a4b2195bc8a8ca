"""Behavioural model of the okalinksense signal path, fitted from block simulations."""

import json
import math
from pathlib import Path

import numpy as np

LABEL = "okalinksense model parameters, fitted from block simulations (model figures, not transistors)"
BISECT_LIMITS = (0.1, 2000.0)   # mVppd
TRIM_READ_NS = 500.0
AIRY_ZERO = 2.338107            # first zero of Ai(-z): the delay of a saddle-node on a ramp
CODES = 32


class ModelError(Exception):
    """The model cannot give the figure asked for."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value}")
    return value


def _get(params, path):
    node = params
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter {path} is missing")
        node = node[key]
    return node


def soft_abs(d, width):
    """|d| with a rounded corner of the given width, 0 at d = 0."""
    return math.sqrt(d * d + width * width) - width


def _interp_log(x, xs, ys):
    """Linear in log x, held at the ends."""
    lx = np.log(np.asarray(xs, float))
    return float(np.interp(math.log(x), lx, np.asarray(ys, float)))


class Input:
    """AC coupling and re-bias: a flat gain above its high-pass corner."""

    def __init__(self, p):
        self.gain = _number(p["gain"], "input.gain")
        self.gain_fast = _number(p["gain_fast"], "input.gain_fast")
        self.highpass_hz = _number(p["highpass_hz"], "input.highpass_hz")
        self.noise_in_uv = _number(p.get("noise_in_uv", 0.0), "input.noise_in_uv")

    def peak_mv(self, amplitude_mvppd, rate_bps):
        """INPA - INNA in each bit of a 1010 pattern: +-gain A/2."""
        gain = _interp_log(rate_bps / 2, [50e6, 625e6], [self.gain, self.gain_fast])
        return gain * amplitude_mvppd / 2


class Core:
    """Max-min rectifier: OUTMAX - OUTMIN = offset + k soft_abs(d) + odd d at DC, and the
    pattern's mean scaled by the rectification ratio at its rate and amplitude."""

    def __init__(self, p, rect):
        self.offset_mv = _number(p["offset_mv"], "core.offset_mv")
        self.k = _number(p["k"], "core.k")
        self.width_mv = _number(p["width_mv"], "core.width_mv")
        self.odd = _number(p.get("odd", 0.0), "core.odd")
        self.k30 = _number(p.get("k30", self.k), "core.k30")
        self.bw_max_ghz = _number(p.get("bw_max_ghz", 0.0), "core.bw_max_ghz")
        self.bw_min_ghz = _number(p.get("bw_min_ghz", 0.0), "core.bw_min_ghz")
        self.noise_in_uv = _number(p.get("noise_in_uv", 0.0), "core.noise_in_uv")
        self.rates = [_number(r, "rect.rates") for r in rect["rates"]]
        self.amplitudes = [_number(a, "rect.amplitudes_mvppd") for a in rect["amplitudes_mvppd"]]
        self.ratio = np.array(rect["ratio"], dtype=float)
        if self.ratio.shape != (len(self.rates), len(self.amplitudes)) or not np.all(np.isfinite(self.ratio)):
            raise ModelError("rect.ratio is not a finite table of rates by amplitudes")
        if sorted(self.rates) != self.rates or sorted(self.amplitudes) != self.amplitudes:
            raise ModelError("rect.rates and rect.amplitudes_mvppd must increase")
        if self.k <= 0:
            raise ModelError(f"core.k is {self.k}: the core does not rectify")

    def dc_mv(self, d_mv):
        return self.offset_mv + self.k * soft_abs(d_mv, self.width_mv) + self.odd * d_mv

    def rect_ratio(self, rate_bps, amplitude_mvppd):
        """Rectified mean over its DC value; bilinear in log rate and log amplitude."""
        by_rate = [_interp_log(amplitude_mvppd, self.amplitudes, row) for row in self.ratio]
        return _interp_log(rate_bps, self.rates, by_rate)

    def mean_mv(self, peak_mv, rate_bps, amplitude_mvppd):
        """Mean OUTMAX - OUTMIN of a 1010 pattern (the odd term cancels over two bits)."""
        ratio = self.rect_ratio(rate_bps, amplitude_mvppd)
        return self.offset_mv + ratio * self.k * soft_abs(peak_mv, self.width_mv)


class VtoI:
    """Degenerated V-to-I into two RC averagers: AVGP - AVGN = gain x + offset - Rt IDAC."""

    def __init__(self, p, dac):
        self.gain = _number(p["gain"], "vtoi.gain")
        self.offset_mv = _number(p["offset_mv"], "vtoi.offset_mv")
        self.tau_ns = _number(p["tau_ns"], "vtoi.tau_ns")
        self.noise_out_uv = _number(p.get("noise_out_uv", 0.0), "vtoi.noise_out_uv")
        self.noise_in_uv = _number(p.get("noise_in_uv", 0.0), "vtoi.noise_in_uv")
        self.rt_kohm = _number(dac["transresistance_kohm"], "dac.transresistance_kohm")
        if self.gain <= 0:
            raise ModelError(f"vtoi.gain is {self.gain}: AVGP - AVGN must rise with OUTMAX - OUTMIN")

    def vd_mv(self, x_mv, idac_na):
        return self.gain * x_mv + self.offset_mv - self.rt_kohm * idac_na * 1e-3


class Bias:
    """Threshold DAC: IDAC at each code, a base of three units plus the code."""

    def __init__(self, p):
        table = p["idac_na"]
        if not isinstance(table, list) or len(table) != CODES:
            raise ModelError(f"dac.idac_na must list {CODES} currents")
        self.idac = [_number(i, "dac.idac_na") for i in table]
        self.unit_na = _number(p["unit_na"], "dac.unit_na")
        self.base_na = _number(p["base_na"], "dac.base_na")

    def idac_na(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ModelError(f"code {code!r} is not one of 0 to {CODES - 1}")
        return self.idac[int(code)]


class Comparator:
    """Hysteresis comparator on AVGP - AVGN: asserts above the upper trip, deasserts below the
    lower. On a ramp each trip is overshot by delay x slope^power (mV, slope in mV/us)."""

    def __init__(self, p):
        self.trip_up_mv = _number(p["trip_up_mv"], "comp.trip_up_mv")
        self.trip_dn_mv = _number(p["trip_dn_mv"], "comp.trip_dn_mv")
        self.up_delay_mv = _number(p.get("up_delay_mv", 0.0), "comp.up_delay_mv")
        self.dn_delay_mv = _number(p.get("dn_delay_mv", 0.0), "comp.dn_delay_mv")
        self.power = _number(p.get("slope_power", 1.0), "comp.slope_power")
        self.noise_in_uv = _number(p.get("noise_in_uv", 0.0), "comp.noise_in_uv")
        if self.trip_up_mv <= self.trip_dn_mv:
            raise ModelError(f"comparator trips {self.trip_up_mv:.3g} / {self.trip_dn_mv:.3g} mV: "
                             "the upper must lie above the lower")

    def up_mv(self, slope_mv_per_us=0.0):
        return self.trip_up_mv + self.up_delay_mv * abs(slope_mv_per_us) ** self.power

    def dn_mv(self, slope_mv_per_us=0.0):
        return self.trip_dn_mv + self.dn_delay_mv * abs(slope_mv_per_us) ** self.power

    def flip_us(self, start_mv, final_mv, tau_us, limit_us):
        """Time to assert after AVGP - AVGN starts settling from start_mv to final_mv with tau_us,
        or math.inf past limit_us.

        Near its trip the comparator is a saddle-node, dx/dt = beta (Vd - trip) + x^2, and beta
        follows from the ramp delay: delay = AIRY_ZERO beta^(-1/3).
        """
        if self.up_delay_mv <= 0 or abs(self.power - 2 / 3) > 1e-9:
            return 0.0 if final_mv > self.trip_up_mv else math.inf
        beta = (AIRY_ZERO / self.up_delay_mv) ** 3
        mu = lambda t: beta * (final_mv + (start_mv - final_mv) * math.exp(-t / tau_us) - self.trip_up_mv)
        x = -math.sqrt(-mu(0.0)) if mu(0.0) < 0 else 0.0
        t = 0.0
        while t < limit_us:
            dt = min(1e-3, 0.02 / (abs(x) + math.sqrt(abs(mu(t))) + 1e-9))
            k1 = mu(t) + x * x
            k2 = mu(t + dt / 2) + (x + dt / 2 * k1) ** 2
            k3 = mu(t + dt / 2) + (x + dt / 2 * k2) ** 2
            k4 = mu(t + dt) + (x + dt * k3) ** 2
            x += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += dt
            if x > 1e3:
                return t
        return math.inf


class Model:
    def __init__(self, params):
        if not isinstance(params, dict):
            raise ModelError("the parameters must be a mapping")
        try:
            self.input = Input(_get(params, "input"))
            self.core = Core(_get(params, "core"), _get(params, "rect"))
            self.vtoi = VtoI(_get(params, "vtoi"), _get(params, "dac"))
            self.bias = Bias(_get(params, "dac"))
            self.comp = Comparator(_get(params, "comp"))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"bad parameters: {error!r}") from None
        self.params = params

    @classmethod
    def from_params(cls, params):
        return cls(params)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            params = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"cannot read model parameters {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        return cls(params)

    def save(self, path):
        params = dict(self.params)
        params["label"] = LABEL
        Path(path).write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")

    # the signal path
    def vd_mv(self, amplitude_mvppd, code, rate_bps=100e6):
        """AVGP - AVGN, settled, for a 1010 pattern held at the amplitude."""
        if not amplitude_mvppd >= 0:
            raise ModelError(f"amplitude {amplitude_mvppd!r} mVppd")
        if not rate_bps > 0:
            raise ModelError(f"data rate {rate_bps!r} b/s")
        peak = self.input.peak_mv(amplitude_mvppd, rate_bps)
        amplitude = max(amplitude_mvppd, 1e-6)
        x = self.core.mean_mv(peak, rate_bps, amplitude)
        return self.vtoi.vd_mv(x, self.bias.idac_na(code))

    def gain_mv_per_mvppd(self, amplitude_mvppd, code, rate_bps=100e6):
        step = max(1e-3 * amplitude_mvppd, 1e-3)
        return (self.vd_mv(amplitude_mvppd + step, code, rate_bps)
                - self.vd_mv(max(amplitude_mvppd - step, 0.0), code, rate_bps)) / (2 * step)

    def _solve(self, level, code, rate_bps):
        """Amplitude where level(A) - Vd(A) changes sign; None if it never does."""
        lo, hi = BISECT_LIMITS
        f = lambda a: self.vd_mv(a, code, rate_bps) - level(a)
        if f(lo) >= 0 or f(hi) < 0:
            return None
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if f(mid) >= 0:
                hi = mid
            else:
                lo = mid
        return math.sqrt(lo * hi)

    def assert_mvppd(self, code, rate_bps=100e6, ramp_mvppd_per_us=0.0):
        """Assert amplitude (mVppd) for a 1010 pattern, static or on a slowly rising ramp."""
        def level(a):
            slope = ramp_mvppd_per_us * self.gain_mv_per_mvppd(a, code, rate_bps)
            return self.comp.up_mv(slope) + slope * self.vtoi.tau_ns * 1e-3
        found = self._solve(level, code, rate_bps)
        if found is None:
            raise ModelError(f"no assert amplitude between {BISECT_LIMITS[0]} and {BISECT_LIMITS[1]} "
                             f"mVppd at code {code}, {rate_bps:.4g} b/s")
        return found

    def deassert_mvppd(self, code, rate_bps=100e6, ramp_mvppd_per_us=0.0):
        """Deassert amplitude (mVppd), static or on a slowly falling ramp."""
        def level(a):
            slope = ramp_mvppd_per_us * self.gain_mv_per_mvppd(a, code, rate_bps)
            return self.comp.dn_mv(slope) - slope * self.vtoi.tau_ns * 1e-3
        found = self._solve(level, code, rate_bps)
        if found is None:
            raise ModelError(f"no deassert amplitude between {BISECT_LIMITS[0]} and {BISECT_LIMITS[1]} "
                             f"mVppd at code {code}, {rate_bps:.4g} b/s")
        return found

    def sd_asserts(self, amplitude_mvppd, code, rate_bps=100e6, read_ns=TRIM_READ_NS):
        """SD read_ns after a held stimulus begins, starting deasserted after a PD pulse (the trim
        step reads at 500 ns); read_ns=math.inf for a stimulus held indefinitely."""
        start = self.vd_mv(0.0, code, rate_bps)
        final = self.vd_mv(amplitude_mvppd, code, rate_bps)
        if final <= self.comp.trip_up_mv:
            return False
        if math.isinf(read_ns):
            return True
        return self.comp.flip_us(start, final, self.vtoi.tau_ns * 1e-3, read_ns * 1e-3) <= read_ns * 1e-3

    # noise
    def noise_at_comparator_uv(self):
        """Rms noise at AVGP - AVGN from the chain, and the comparator's own, combined."""
        chain = _number(self.params.get("chain_noise_uv", 0.0), "chain_noise_uv")
        return math.hypot(chain, self.comp.noise_in_uv)

    def chatter_per_s(self):
        """Noise-driven deasserts a second while the input is held just above the assert
        threshold: Rice's rate of down-crossings of a level one static hysteresis window below,
        for noise in the averager's noise bandwidth, 1/(4 tau)."""
        sigma = self.noise_at_comparator_uv() * 1e-3
        if sigma <= 0:
            raise ModelError("no noise figures in the parameters")
        window = self.comp.trip_up_mv - self.comp.trip_dn_mv
        bandwidth = 1 / (4 * self.vtoi.tau_ns * 1e-9)
        return bandwidth / math.sqrt(3) * math.exp(-window ** 2 / (2 * sigma ** 2))


CURVE_RATES = (100e6, 156.25e6, 250e6, 312.5e6, 500e6, 625e6, 1e9, 1.25e9)


def curves(model, ramp_mvppd_per_us=0.0):
    """(name, value or None, why none) of the model's threshold curves and noise figures."""
    code = int(model.params.get("code", 16))
    out = []
    for c in range(CODES):
        try:
            out.append((f"model_assert_code{c:02d}_mvppd", model.assert_mvppd(c, 100e6, ramp_mvppd_per_us), ""))
        except ModelError:
            out.append((f"model_assert_code{c:02d}_mvppd", None, "SD asserts with no signal"))
    for rate in CURVE_RATES:
        name = f"model_assert_{rate / 1e6:g}mbps_mvppd".replace(".", "p")
        out.append((name, model.assert_mvppd(code, rate, ramp_mvppd_per_us), ""))
    trimmed = [c for c in range(CODES) if model.sd_asserts(60.0, c)]
    sigma = model.noise_at_comparator_uv()
    out += [("model_trim_code", max(trimmed) if trimmed else None, "no code asserts on 60 mVppd"),
            ("model_noise_at_comparator_uv", sigma, ""),
            ("model_noise_input_mvppd", sigma * 1e-3 / model.gain_mv_per_mvppd(
                model.assert_mvppd(code), code), ""),
            ("model_window_static_mv", model.comp.trip_up_mv - model.comp.trip_dn_mv, ""),
            ("model_chatter_per_s", model.chatter_per_s(), "")]
    return code, out


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m okalinksense.model PARAMS.json", file=sys.stderr)
        return 2
    try:
        model = Model.load(argv[0])
        code, out = curves(model)
    except ModelError as error:
        print(f"okalinksense.model: {error}", file=sys.stderr)
        return 1
    p = model.params
    print(f"# model figures, not transistors: {argv[0]} (corner {p.get('corner', '?')}, "
          f"{p.get('vdd', '?')} V, {p.get('temp', '?')} C); static assert thresholds of a held 1010 "
          f"pattern against code, and against rate at code {code}; the trim code reads SD "
          f"{TRIM_READ_NS:g} ns after 60 mVppd starts")
    for name, value, why in out:
        print(f"{name} = {value:.6g}" if value is not None else f"# {name}: {why}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
