import numpy as np

VCM_IN = 0.9          # V, limiting amplifier output
EDGE_2080 = 80e-12    # s, input edges 20-80 %
EDGE_PIN = 100e-12    # s, PD and TRIM edges 0-100 %


def full_edge(t2080):
    """0-100 % time of a straight edge whose 20-80 % time is t2080."""
    return t2080 / 0.6


class Envelope:
    """Input amplitude in mVppd against time, linear between (t, A) points. `slow` holds the
    (t0, t1) windows in which a threshold can be read."""

    def __init__(self, points, slow=()):
        times = np.array([p[0] for p in points], dtype=float)
        amps = np.array([p[1] for p in points], dtype=float)
        if len(times) < 1 or np.any(np.diff(times) < 0) or np.any(amps < 0):
            raise ValueError("envelope points must have increasing times and amplitudes >= 0")
        self.times, self.amps, self.slow = times, amps, [tuple(w) for w in slow]

    def __call__(self, t):
        return np.interp(t, self.times, self.amps)

    @property
    def end(self):
        return float(self.times[-1])


def ramp(t0, start_mvppd, legs):
    """The Envelope from start_mvppd at t0 through legs of (target mVppd, mVppd/us, slow), a leg
    at rate 0 being a step."""
    points = [(t0, start_mvppd)]
    slow = []
    t, a = t0, start_mvppd
    for target, rate, is_slow in legs:
        span = 0.0 if rate == 0 else abs(target - a) / rate * 1e-6
        if rate == 0:
            span = 1e-12
        points.append((t + span, target))
        if is_slow:
            slow.append((t, t + span))
        t, a = t + span, target
    return Envelope(points, slow)


def constant(t0, mvppd, t_end):
    """The envelope of a pattern of fixed amplitude from t0 to t_end."""
    return Envelope([(t0, mvppd), (t_end, mvppd)], [(t0, t_end)])


def pattern(bit_rate, t_start, t_end, envelope, vcm=VCM_IN, edge_2080=EDGE_2080):
    """PWL points (t, v_inp, v_inn) of a 1010 pattern from t_start to t_end, INP high in the
    first bit. Each pin sits A/4 from vcm, A being the envelope at the bit's start."""
    period = 1.0 / bit_rate
    rise = full_edge(edge_2080)
    if rise >= period:
        raise ValueError("edges longer than a bit")
    nbits = int(round((t_end - t_start) / period))
    if nbits < 1:
        raise ValueError("no whole bit between t_start and t_end")
    starts = t_start + period * np.arange(nbits)
    sign = np.where(np.arange(nbits) % 2 == 0, 1.0, -1.0)
    half = sign * np.asarray(envelope(starts), dtype=float) * 1e-3 / 4.0
    prev = np.concatenate(([0.0], half[:-1]))
    t = np.empty(2 * nbits + 1)
    d = np.empty(2 * nbits + 1)
    t[0], d[0] = 0.0, 0.0
    t[1::2], d[1::2] = starts, prev
    t[2::2], d[2::2] = starts + rise, half
    if t_start <= 0:
        t, d = t[1:], d[1:]
    return t, vcm + d, vcm - d


def levels(initial, changes, edge=EDGE_PIN):
    """PWL points of a control pin: `initial` volts, then (time, volts) changes."""
    t, v = [0.0], [float(initial)]
    for when, value in changes:
        if when <= t[-1]:
            raise ValueError("pin changes must come in time order, after 0")
        t += [when, when + edge]
        v += [v[-1], float(value)]
    return np.array(t), np.array(v)


def pwl_text(times, values, per_line=4):
    """The inside of PWL(...), with '+' continuation lines of a SPICE deck."""
    pairs = [f"{t:.12g} {v:.10g}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "\n+ ".join(lines)
