import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

__all__ = ["MeasureError", "series", "crossings", "first_crossing", "value_at", "max_between",
           "ramp_thresholds", "delay", "wake_delay", "step_read", "releases", "hysteresis_db", "ratio_db", "figure_line",
           "read_raw", "parse_figures"]


def series(t, v, name="signal"):
    """(t, v) as float arrays. MeasureError unless they are equal in length, finite, two points or
    more and increasing in time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"{name}: time and value differ in shape ({t.shape}, {v.shape})")
    if len(t) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return t, v


def crossings(t, v, level, direction, name="signal"):
    """Interpolated times at which v rises to or above level ("rise") or falls to or below it
    ("fall")."""
    t, v = series(t, v, name)
    if direction == "rise":
        above = v >= level
    elif direction == "fall":
        above = v <= level
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_crossing(t, v, level, direction, after=None, before=None, name="signal"):
    """The first crossing in (after, before]; MeasureError if there is none."""
    times = crossings(t, v, level, direction, name)
    if after is not None:
        times = times[times > after]
    if before is not None:
        times = times[times <= before]
    if len(times) == 0:
        span = f" after {after:.4g} s" if after is not None else ""
        span += f" before {before:.4g} s" if before is not None else ""
        raise MeasureError(f"{name} does not {direction} through {level:.4g}{span}")
    return float(times[0])


def value_at(t, v, at, name="signal"):
    """v at time `at` (linear interpolation); `at` must lie inside the waveform."""
    t, v = series(t, v, name)
    if not (t[0] <= at <= t[-1]):
        raise MeasureError(f"{name}: {at:.4g} s lies outside {t[0]:.4g}..{t[-1]:.4g} s")
    return float(np.interp(at, t, v))


def max_between(t, v, t0, t1, name="signal"):
    """Largest v over [t0, t1], the interpolated end points included."""
    t, v = series(t, v, name)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"{name}: window {t0:.4g}..{t1:.4g} s lies outside the waveform")
    inside = v[(t > t0) & (t < t1)]
    ends = [np.interp(t0, t, v), np.interp(t1, t, v)]
    return float(max(np.max(inside, initial=-np.inf), *ends))


def ramp_thresholds(t, sd, vdd, envelope, t_start, slow=None, settle=0.0, rising_only=False):
    """(assert, deassert) envelope at SD's first rise after t_start and the fall after it (None
    with rising_only). MeasureError for a crossing outside `slow` or within `settle` of a start."""
    level = vdd / 2.0
    t_assert = first_crossing(t, sd, level, "rise", after=t_start, name="SD")
    times = [t_assert]
    if not rising_only:
        times.append(first_crossing(t, sd, level, "fall", after=t_assert, name="SD"))
    out = []
    for when in times:
        if slow is not None and not any(a + settle <= when <= b for a, b in slow):
            raise MeasureError(f"SD crossed at {when * 1e9:.1f} ns, outside the slow part of the ramp")
        amp = float(envelope(when))
        if not (math.isfinite(amp) and amp > 0):
            raise MeasureError(f"the envelope at {when * 1e9:.1f} ns is {amp}")
        out.append(amp)
    return (out[0], None) if rising_only else (out[0], out[1])


def delay(t, pd, sd, vdd, after=0.0):
    """Time from PD falling through vdd/2 to SD rising through vdd/2 (seconds)."""
    level = vdd / 2.0
    t_pd = first_crossing(t, pd, level, "fall", after=after, name="PD")
    t_sd = first_crossing(t, sd, level, "rise", after=t_pd, name="SD")
    return t_sd - t_pd


def wake_delay(t, pd, sd, vdd):
    """Seconds from PD falling to SD's last rise, both at vdd/2. MeasureError if SD was high
    before PD fell, is low at the end, or an edge is missing."""
    t, pd = series(t, pd, "PD")
    t_pd = first_crossing(t, pd, vdd / 2.0, "fall", name="PD")
    if max_between(t, sd, t[0], t_pd, name="SD") >= vdd / 2.0:
        raise MeasureError("SD was high before PD fell (power-down must hold SD low)")
    t_first = delay(t, pd, sd, vdd) + t_pd
    if value_at(t, sd, float(t[-1]), name="SD") < vdd / 2.0:
        raise MeasureError(f"SD rose at {t_first:.4g} s but is low at the end of the run")
    # a glitch is no assert: count from the rise that holds
    rises = crossings(t, sd, vdd / 2.0, "rise", name="SD")
    return float(rises[rises > t_pd][-1]) - t_pd


def step_read(t, sd, vdd, t_signal, t_read):
    """One trim step's reading: (SD low from the start to t_signal, SD high at t_read)."""
    low = max_between(t, sd, float(t[0]), t_signal, name="SD") < vdd / 2.0
    high = value_at(t, sd, t_read, name="SD") > vdd / 2.0
    return bool(low), bool(high)


def releases(t, pd, hold, sd, margin, vdd, span):
    """Each PD release with no signal: a dict of SD's largest value over `span` from PD falling,
    the least `margin` (V(AVGN) - V(AVGP)) after HOLD falls to the end of the span, and `margin`
    at that end. MeasureError when a release has no span after it or the holds stay
    closed."""
    t, pd = series(t, pd, "PD")
    out = []
    for t_pd in crossings(t, pd, vdd / 2.0, "fall", name="PD"):
        t_end = t_pd + span
        if t_end > t[-1]:
            raise MeasureError(f"the release at {t_pd:.4g} s has no {span:.4g} s after it")
        t_open = first_crossing(t, hold, vdd / 2.0, "fall", after=t_pd, before=t_end, name="HOLD")
        _, m = series(t, margin, "margin")
        settled = value_at(t, m, t_end)
        inside = m[(t > t_open) & (t < t_end)]
        out.append({"release": float(t_pd), "open": t_open,
                    "sd_max": max_between(t, sd, t_pd, t_end, name="SD"),
                    "least": float(min(np.min(inside, initial=np.inf), settled)), "settled": settled})
    if not out:
        raise MeasureError("PD never falls")
    return out


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, not {value}")
    return value


def hysteresis_db(assert_amp, deassert_amp):
    """20 log10(assert / deassert)."""
    return 20.0 * math.log10(_positive(assert_amp, "assert") / _positive(deassert_amp, "deassert"))


def ratio_db(fast_amp, slow_amp):
    """20 log10(fast / slow): the threshold at the higher rate over that at the lower."""
    return 20.0 * math.log10(_positive(fast_amp, "threshold at the high rate")
                             / _positive(slow_amp, "threshold at the low rate"))


def figure_line(name, value, digits=6):
    """A 'name = number' line; MeasureError for anything but a finite number."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise MeasureError(f"bad figure name {name!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"{name}: {value!r} is not a number")
    if not math.isfinite(float(value)):
        raise MeasureError(f"{name}: {value} is not a finite number")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.{digits}g}"


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text, required=()):
    """The 'name = number' lines of ngspice output as a dict. MeasureError for a failed measure,
    a value that is no number, a name given twice with two values or a required name missing."""
    out = {}
    for line in text.splitlines():
        if re.search(r"(?i)^\s*\.?meas\w*\s.*\bfailed!?\s*$", line):
            raise MeasureError(f"ngspice: {line.strip()}")
        m = re.match(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*(\S+)", line)
        if not m:
            continue
        name, word = m.group(1).lower(), m.group(2)
        if not re.fullmatch(_NUMBER, word):
            raise MeasureError(f"{name} = {word}: not a number (a failed measure?)")
        value = float(word)
        if name in out and out[name] != value:
            raise MeasureError(f"{name} is given twice ({out[name]} and {value})")
        out[name] = value
    missing = [name for name in required if name.lower() not in out]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    return out


def read_raw(path):
    """One real plot of a binary or ASCII raw file as {lower-case name: array}. MeasureError for a
    missing, truncated or garbled file, complex data or a NaN."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    data = path.read_bytes()
    header = {}
    names = []
    pos = 0
    body_kind = None
    while pos < len(data):
        end = data.find(b"\n", pos)
        if end < 0:
            break
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith(("Binary:", "Values:")):
            body_kind = "binary" if line.startswith("Binary:") else "values"
            break
        if line.startswith("Variables:"):
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path.name}: variables before their count") from None
            for _ in range(count):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"{path.name}: truncated variable list")
                words = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise MeasureError(f"{path.name}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if body_kind is None:
        raise MeasureError(f"{path.name}: not an ngspice raw file (no data section)")
    try:
        nvars = int(header["no. variables"])
        npoints = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: no variable or point count") from None
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path.name}: complex data, a transient was expected")
    if len(names) != nvars or nvars < 1 or npoints < 1:
        raise MeasureError(f"{path.name}: {len(names)} names for {nvars} variables, {npoints} points")
    if body_kind == "binary":
        need = 8 * nvars * npoints
        if len(data) - pos < need:
            raise MeasureError(f"{path.name}: truncated ({len(data) - pos} of {need} data bytes)")
        values = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos)
        values = values.reshape(npoints, nvars)
    else:
        words = data[pos:].decode("latin-1").split()
        values = np.empty((npoints, nvars))
        k = 0
        try:
            for p in range(npoints):
                if int(words[k]) != p:
                    raise MeasureError(f"{path.name}: point {p} is numbered {words[k]}")
                k += 1
                for j in range(nvars):
                    values[p, j] = float(words[k].split(",")[0])
                    k += 1
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: truncated or garbled ASCII data") from None
    out = {}
    for j, name in enumerate(names):
        column = np.array(values[:, j], dtype=float)
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{path.name}: {name} holds NaN or infinity")
        out[name] = column
    return out
