"""Block characterisation for the model: each block simulated alone at one corner."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import MeasureError, measure, trim
from .ngspice import ERROR_LINE, SPICEINIT

TOP = "design/okalinksense.spice"
VCM_IN = 0.9
EDGE_HALF = 66.5e-12            # half of a 133 ps edge (80 ps 20-80 %)
CORE_SWEEP_MV = 80.0
CORE_FIT_MV = 60.0
CORE_K_MV = 30.0
SWEEP_LEAD, SWEEP_SPAN = 1e-6, 16e-6
CODE_HOLD = 400e-9              # about 8 averager time constants a code
VTOI_SWEEP_MV = 40.0
RATES = (100e6, 250e6, 625e6, 1.25e9)
AMPLITUDES = (30.0, 60.0, 120.0, 240.0, 480.0)
TRIP_SPAN_MV = (-16.0, 10.0)    # Vd range of the comparator triangle
TRIP_LEAD = 1e-6                # PD pulse and release before the triangle
TRIP_POWER = 2 / 3
NOISE_BAND = (1e3, 1e11)
DECK_TIMEOUT = 900


class CharacterisationError(Exception):
    """A block could not be characterised from what ngspice gave."""


# fixtures cut from the top cell

def top_cell(text):
    """Ports and body lines of .subckt okalinksense."""
    lines = [line.strip() for line in text.splitlines()]
    start = next((i for i, line in enumerate(lines)
                  if re.match(r"(?i)^\.subckt\s+okalinksense\s", line)), None)
    if start is None:
        raise CharacterisationError("no .subckt okalinksense in the top")
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        if re.match(r"(?i)^\.ends\b", line):
            return ports, body
        if line and not line.startswith("*"):
            if line.startswith("+"):
                raise CharacterisationError("continuation lines in the top are not handled")
            body.append(line)
    raise CharacterisationError("the top's .subckt okalinksense has no .ends")


def fixture(text, name, drop=(), ports=()):
    """The top with the instances of the cells in `drop` removed and `ports` brought out.

    IDAC reaches its node through the ammeter vidac, so its current can be read.
    """
    top_ports, body = top_cell(text)
    drop = {cell.lower() for cell in drop}
    kept, bias = [], 0
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x" and words[-1].lower() in drop:
            continue
        if words[0][0].lower() == "x" and words[-1].lower() == "okl_bias":
            node = words[-2]
            words[-2] = "idac_meter"
            line = " ".join(words)
            kept.append(f"vidac idac_meter {node} 0")
            bias += 1
        kept.append(line)
    if bias != 1:
        raise CharacterisationError(f"{bias} okl_bias instances in the top; one was expected")
    # wire loads left on nets of dropped cells would float
    wired = {w.lower() for line in kept if line[0].lower() in "xv" for w in line.split()[1:-1]}
    wired |= {p.lower() for p in ports} | {"vdd", "vss"}
    kept = [line for line in kept
            if line[0].lower() in "xv" or all(w.lower() in wired for w in line.split()[1:3])]
    used = {w.lower() for line in kept for w in line.split()[1:]}
    outer = [p for p in top_ports if p.lower() in used]
    for port in ports:
        if port.lower() not in used:
            raise CharacterisationError(f"{name}: no net {port} left in the top")
    all_ports = outer + [p for p in ports if p.lower() not in {q.lower() for q in outer}]
    return all_ports, "\n".join([f".subckt {name} " + " ".join(all_ports)] + kept + [".ends"])


class Fixture:
    """One fixture instance in a deck, with its own IBIAS, PD and TRIM sources."""

    def __init__(self, prefix, name, ports, code, pd="0"):
        self.prefix, self.name, self.ports = prefix, name, ports
        self.code, self.pd = code, pd
        self.trims = None

    def node(self, port):
        p = port.lower()
        if p == "vdd":
            return "vdd"
        if p == "vss":
            return "0"
        return f"{self.prefix}_{p}"

    def probe(self, net):
        """A net's name in the deck: the outer node for a port, else the inner path."""
        if net.lower() in {q.lower() for q in self.ports}:
            return self.node(net)
        return f"x{self.prefix}.{net.lower()}"

    def lines(self):
        p = self.prefix
        out = [f"I{p}bias vdd {p}_ibias 10u", f"V{p}pd {p}_pd 0 {self.pd}"]
        for level, b in zip(trim.bits_of(self.code), range(4, -1, -1)):
            value = self.trims[b] if self.trims else f"{{{level}*vdd}}"
            out.append(f"V{p}t{b} {p}_trim{b} 0 {value}")
        # the comparator without its V-to-I stage is released from its preset
        if "preset" in {q.lower() for q in self.ports}:
            out.append(f"V{p}preset {p}_preset 0 0")
        out.append(f"X{p} " + " ".join(self.node(q) for q in self.ports) + f" {self.name}")
        if "sd" in {q.lower() for q in self.ports}:
            out.append(f"C{p}sd {p}_sd 0 20f")
        return out

    def set_code(self, code, vdd):
        """Control lines that move the TRIM sources to a code."""
        return [f"alter v{self.prefix}t{b} dc = {level * vdd:g}"
                for level, b in zip(trim.bits_of(code), range(4, -1, -1))]


# ngspice in batch, one deck a folder

def read_columns(path, names):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale) as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file at {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise MeasureError(f"{path.name}: fewer than two rows of data")
    head = [w.lower() for w in rows[0].split()]
    try:
        table = np.array([[float(w) for w in row.split()] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"{path.name}: garbled data") from None
    if table.ndim != 2 or table.shape[1] != len(head):
        raise MeasureError(f"{path.name}: {len(head)} names for rows of another length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: holds NaN or infinity")
    out = {}
    for name in names:
        if name.lower() not in head:
            raise MeasureError(f"{path.name}: no column {name}")
        out[name] = table[:, head.index(name.lower())]
    return out


def run_deck(folder, name, text, required=()):
    """Run one deck in its own folder; the figures it echoes with the prefix m_."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(SPICEINIT)
    deck = where / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True,
                              text=True, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}: ngspice ran past {DECK_TIMEOUT} s") from None
    except OSError as error:
        raise CharacterisationError(f"{name}: ngspice could not be started: {error}") from None
    (where / "ngspice.log").write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if ERROR_LINE.search(line) and not line.lstrip().lower().startswith(("warning", "note"))]
    if done.returncode != 0 or errors:
        raise CharacterisationError(f"{name}: ngspice failed (exit {done.returncode}): "
                                    + "; ".join(errors[:3]) + f" ({where / 'ngspice.log'})")
    lines = [line for line in done.stdout.splitlines() if line.startswith("m_")]
    figures = measure.parse_figures("\n".join(lines), required=required)
    return where, figures


def max_step(rate):
    """Transient step limit for a pattern: 160 steps a period, at most 20 ps."""
    return min(20e-12, 2 / rate / 160)


def head(title, header, netlist, subckts):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", *subckts,
                      "Vvdd vdd 0 {vdd}"])


# fitting

def soft_abs(d, width):
    """A rectifier's |d| with a rounded corner of the given width; 0 at d = 0."""
    return np.sqrt(np.square(d) + width * width) - width


def fit_core(d, vr, offset):
    """(k, width, odd) of vr = offset + k soft_abs(d, width) + odd d, least squares."""
    d, vr = np.asarray(d, float), np.asarray(vr, float)
    inside = np.abs(d) <= CORE_FIT_MV
    d, y = d[inside], vr[inside] - offset
    if len(d) < 8:
        raise CharacterisationError("too few points for the core fit")

    def solve(width):
        a = np.column_stack([soft_abs(d, width), d])
        coef, *_ = np.linalg.lstsq(a, y, rcond=None)
        return float(np.sum(np.square(a @ coef - y))), coef

    grid = np.geomspace(0.01, 30.0, 200)
    errors = [solve(w)[0] for w in grid]
    best = int(np.argmin(errors))
    fine = np.linspace(grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)], 101)
    width = float(min(fine, key=lambda w: solve(w)[0]))
    k, odd = solve(width)[1]
    if not k > 0:
        raise CharacterisationError(f"core fit gives a gain of {k:.3g}: no rectification")
    return float(k), width, float(odd)


def line_fit(x, y):
    """(slope, intercept) of a straight line through (x, y)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise CharacterisationError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def corner_frequency(freq, mag, ref_at=None, side="high"):
    """Where mag is 3 dB below its value at ref_at (default: the band's low end), above or
    below ref_at."""
    freq, mag = np.asarray(freq, float), np.asarray(mag, float)
    ref_at = freq[0] if ref_at is None else ref_at
    level = gain_at(freq, mag, ref_at) / math.sqrt(2)
    if side == "high":
        idx = np.nonzero((freq > ref_at) & (mag <= level))[0]
        if len(idx) == 0:
            raise CharacterisationError("no -3 dB point above the reference in the swept band")
        i = idx[0]
    else:
        idx = np.nonzero((freq < ref_at) & (mag <= level))[0]
        if len(idx) == 0:
            raise CharacterisationError("no -3 dB point below the reference in the swept band")
        i = idx[-1] + 1
    f0, f1, m0, m1 = freq[i - 1], freq[i], mag[i - 1], mag[i]
    frac = (level - m0) / (m1 - m0)
    return float(math.exp(math.log(f0) + frac * (math.log(f1) - math.log(f0))))


def gain_at(freq, mag, at):
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(mag))))


def rms(freq, density):
    """Integrated rms of a noise density (V/rtHz) over the swept band."""
    return float(math.sqrt(np.trapezoid(np.square(density), freq)))


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1], end points interpolated."""
    t, v = measure.series(t, v, "waveform")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("mean window outside the waveform")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))


def trip_points(t, vd, sd, vdd, t_start):
    """Vd at SD's first rise after t_start and at its next fall."""
    if measure.max_between(t, sd, t_start - 0.5e-6, t_start, name="SD") >= vdd / 2:
        raise CharacterisationError("SD was high before the comparator triangle")
    t_up = measure.first_crossing(t, sd, vdd / 2, "rise", after=t_start, name="SD")
    t_dn = measure.first_crossing(t, sd, vdd / 2, "fall", after=t_up, name="SD")
    return measure.value_at(t, vd, t_up, "Vd"), measure.value_at(t, vd, t_dn, "Vd")


# the characterisation

class Characterisation:
    def __init__(self, folder, header, netlist, root, vdd, temp, code):
        self.folder = Path(folder).resolve()
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.vdd, self.temp, self.code = float(vdd), float(temp), int(code)
        text = (Path(root) / TOP).read_text()
        self.cells = {
            "top": fixture(text, "fx_top", ports=["inpa", "inna", "outmax", "outmin", "avgp", "avgn"]),
            "core": fixture(text, "fx_core", drop=["okl_input"],
                            ports=["inpa", "inna", "outmax", "outmin", "avgp", "avgn"]),
            "vtoi": fixture(text, "fx_vtoi", drop=["okl_input", "okl_core"],
                            ports=["outmax", "outmin", "avgp", "avgn"]),
            "comp": fixture(text, "fx_comp", drop=["okl_input", "okl_core", "okl_vtoi"],
                            ports=["avgp", "avgn", "preset"]),
        }
        self.params = {"vdd": self.vdd, "temp": self.temp, "code": self.code}

    def deck_head(self, title, *kinds):
        return head(f"okalinksense model: {title}", self.header, self.netlist,
                    [self.cells[k][1] for k in kinds])

    def fx(self, prefix, kind, pd="0"):
        return Fixture(prefix, f"fx_{kind}", self.cells[kind][0], self.code, pd)

    # core and input block
    def core(self):
        c, t = self.fx("c", "core"), self.fx("t", "top")
        deck = [self.deck_head("okl_core and okl_input", "core", "top"), *c.lines(), *t.lines(),
                "* core inputs: vcm +- d/2 through 50 ohm",
                "Vccm c_cm 0 {vdd/4}", "Vcd c_d c_sweep dc 0 ac 1",
                f"Vcs c_sweep 0 PWL(0 0 {SWEEP_LEAD:g} {-CORE_SWEEP_MV / 1e3:g} "
                f"{SWEEP_LEAD + SWEEP_SPAN:g} {CORE_SWEEP_MV / 1e3:g})",
                "Ecp c_ps c_cm c_d 0 0.5", "Ecn c_ns c_cm c_d 0 -0.5",
                "Rcp c_ps c_inpa 50", "Rcn c_ns c_inna 50",
                "* macro inputs: common mode +- d/2 through 50 ohm",
                f"Vtcm t_cm 0 {VCM_IN:g}", "Vtd t_d 0 dc 0 ac 1",
                "Etp t_ps t_cm t_d 0 0.5", "Etn t_ns t_cm t_d 0 -0.5",
                "Rtp t_ps t_inp 50", "Rtn t_ns t_inn 50",
                ".control", "set wr_vecnames", "set wr_singlescale", "option sparse",
                "op",
                f"let q = v({c.probe('outmax')})", "echo m_outmax = $&q",
                f"let q = v({c.probe('outmin')})", "echo m_outmin = $&q",
                "* a slow ramp instead of a dc sweep, because every dc point needs gmin stepping",
                f"tran 10n {SWEEP_LEAD + SWEEP_SPAN:g} 0 20n",
                "let dd = v(c_d)",
                f"let vr = v({c.probe('outmax')}) - v({c.probe('outmin')})",
                "wrdata core_dc.txt dd vr", "destroy all"]
        for sign, out, tag in ((1, "outmax", "max"), (-1, "outmin", "min")):
            deck += [f"alter vcd dc = {sign * CORE_K_MV / 1e3}", "op",
                     "ac dec 40 1e6 1e11",
                     f"let g = mag(v({c.probe(out)}))",
                     f"wrdata core_ac_{tag}.txt g"]
        deck += [f"alter vcd dc = {CORE_K_MV / 1e3}",
                 f"noise v({c.probe('outmax')}, {c.probe('outmin')}) vcd dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot previous", "wrdata core_noise.txt onoise_spectrum",
                 f"noise v({c.probe('avgp')}, {c.probe('avgn')}) vcd dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot previous", "wrdata chain_noise.txt onoise_spectrum",
                 "op", "ac dec 40 1e4 1e11",
                 f"let g = mag(v({t.probe('inpa')}, {t.probe('inna')}))",
                 "wrdata input_ac.txt g",
                 f"noise v({t.probe('inpa')}, {t.probe('inna')}) vtd dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot previous", "wrdata input_noise.txt onoise_spectrum",
                 ".endc", ".end"]
        where, fig = run_deck(self.folder, "core", "\n".join(deck) + "\n", ["m_outmax", "m_outmin"])

        sweep = read_columns(where / "core_dc.txt", ["time", "dd", "vr"])
        ramp = sweep["time"] >= SWEEP_LEAD
        d, vr = sweep["dd"][ramp] * 1e3, sweep["vr"][ramp] * 1e3
        offset = (fig["m_outmax"] - fig["m_outmin"]) * 1e3
        k, width, odd = fit_core(d, vr, offset)
        up = float(np.interp(CORE_K_MV, d, vr)) - offset
        down = float(np.interp(-CORE_K_MV, d, vr)) - offset
        ac_max = read_columns(where / "core_ac_max.txt", ["frequency", "g"])
        ac_min = read_columns(where / "core_ac_min.txt", ["frequency", "g"])
        core_noise = read_columns(where / "core_noise.txt", ["frequency", "onoise_spectrum"])
        chain_noise = read_columns(where / "chain_noise.txt", ["frequency", "onoise_spectrum"])
        inp = read_columns(where / "input_ac.txt", ["frequency", "g"])
        inp_noise = read_columns(where / "input_noise.txt", ["frequency", "onoise_spectrum"])
        gain_in = gain_at(inp["frequency"], inp["g"], RATES[0] / 2)
        self.params["input"] = {
            "gain": gain_in,
            "gain_fast": gain_at(inp["frequency"], inp["g"], RATES[-1] / 2),
            "highpass_hz": corner_frequency(inp["frequency"], inp["g"], RATES[0] / 2, side="low"),
            "noise_in_uv": rms(inp_noise["frequency"], inp_noise["onoise_spectrum"]) / gain_in * 1e6,
        }
        self.params["core"] = {
            "offset_mv": offset, "k": k, "width_mv": width, "odd": odd,
            "k30": (up + down) / 2 / CORE_K_MV,
            "outmax_v": fig["m_outmax"], "outmin_v": fig["m_outmin"],
            "bw_max_ghz": corner_frequency(ac_max["frequency"], ac_max["g"]) / 1e9,
            "bw_min_ghz": corner_frequency(ac_min["frequency"], ac_min["g"]) / 1e9,
            "noise_in_uv": rms(core_noise["frequency"], core_noise["onoise_spectrum"]) / k * 1e6,
        }
        self.params["chain_noise_uv"] = rms(chain_noise["frequency"], chain_noise["onoise_spectrum"]) * 1e6

    # V-to-I, averager, DAC and comparator
    def vtoi(self):
        core = self.params["core"]
        v, k = self.fx("v", "vtoi"), self.fx("k", "comp")
        vmax, vmin = core["outmax_v"], core["outmin_v"]
        off = core["offset_mv"] / 1e3
        # every code at zero input, then a slow ramp of x at the held code
        x_lo, x_hi = off - VTOI_SWEEP_MV / 1e3, off + VTOI_SWEEP_MV / 1e3
        t_codes = 32 * CODE_HOLD
        t_ramp = t_codes + 2 * CODE_HOLD
        steps = [(i * CODE_HOLD, i) for i in range(32)] + [(t_codes, self.code)]
        trims = {}
        for b in range(5):
            points = [(0.0, (steps[0][1] >> b) & 1)]
            for start, code in steps[1:]:
                points += [(start, points[-1][1]), (start + 1e-10, (code >> b) & 1)]
            trims[b] = "PWL(" + " ".join(f"{t:.9g} {u * self.vdd:g}" for t, u in points) + ")"
        v.trims = trims
        deck = [self.deck_head("okl_vtoi, okl_comp and okl_bias", "vtoi", "comp"), *v.lines(), *k.lines()]
        deck += ["* vtoi inputs at the core's levels, OUTMAX - OUTMIN = x",
                 f"Vvx v_x v_ramp dc 0 ac 1",
                 f"Vvr v_ramp 0 PWL(0 {off:.9g} {t_codes:.9g} {off:.9g} {t_codes + 1e-10:.9g} {x_lo:.9g} "
                 f"{t_ramp:.9g} {x_lo:.9g} {t_ramp + SWEEP_SPAN:.9g} {x_hi:.9g})",
                 f"Evp v_outmax 0 vol = '{vmax:.9g} + 0.5*(v(v_x) - {off:.9g})'",
                 f"Evn v_outmin 0 vol = '{vmin:.9g} - 0.5*(v(v_x) - {off:.9g})'",
                 "* comparator inputs about the averagers' level, AVGP - AVGN = y, deasserted",
                 "Vky k_y 0 dc -0.01 ac 1", "Vkc k_c 0 dc 0.35",
                 "Ekp k_avgp k_c k_y 0 0.5", "Ekn k_avgn k_c k_y 0 -0.5",
                 "* a lone poly resistor into 1 pF, for kT/C",
                 "XRN rn_a rn_b 0 sky130_fd_pr__res_high_po W=1 L=101", "Vrn rn_b 0 dc 0 ac 1",
                 "CRN rn_a 0 1p",
                 ".control", "set wr_vecnames", "set wr_singlescale", "option sparse",
                 "* gear, because the trapezoidal rule rings in the ammeter's current",
                 "option method=gear",
                 f"tran 10n {t_ramp + SWEEP_SPAN:.9g} 0 20n",
                 f"let vd = v({v.probe('avgp')}) - v({v.probe('avgn')})",
                 f"let idac = i(v.x{v.prefix}.vidac)",
                 "let xx = v(v_x)",
                 "wrdata vtoi_tran.txt vd idac xx", "destroy all",
                 f"alter @vvr[pwl] = [ 0 {off:.9g} 1 {off:.9g} ]",
                 *[f"alter @vvt{b}[pwl] = [ 0 {level * self.vdd:g} 1 {level * self.vdd:g} ]"
                   for level, b in zip(trim.bits_of(self.code), range(4, -1, -1))],
                 "op",
                 f"let q = v({v.probe('avgp')})", "echo m_avgp = $&q",
                 f"let q = v({v.probe('avgn')})", "echo m_avgn = $&q",
                 "ac dec 40 1e4 1e10",
                 f"let g = mag(v({v.probe('avgp')}, {v.probe('avgn')}))", "wrdata vtoi_ac.txt g",
                 f"noise v({v.probe('avgp')}, {v.probe('avgn')}) vvx dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot previous", "wrdata vtoi_noise.txt onoise_spectrum",
                 f"noise v({k.probe('xcomp.a')}, {k.probe('xcomp.b')}) vky dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot previous", "wrdata comp_noise.txt onoise_spectrum inoise_spectrum",
                 f"noise v(rn_a) vrn dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                 "setplot previous", "wrdata poly_noise.txt onoise_spectrum",
                 ".endc", ".end"]
        where, fig = run_deck(self.folder, "vtoi", "\n".join(deck) + "\n", ["m_avgp", "m_avgn"])
        tran = read_columns(where / "vtoi_tran.txt", ["time", "vd", "idac", "xx"])
        t = tran["time"]
        ends = (np.arange(32) + 1) * CODE_HOLD - 1e-9
        vd0 = np.interp(ends, t, tran["vd"]) * 1e3
        idac = np.interp(ends, t, tran["idac"]) * 1e9
        ramp = (t >= t_ramp) & (t <= t_ramp + SWEEP_SPAN)
        x, y = tran["xx"][ramp] * 1e3, tran["vd"][ramp] * 1e3
        gain, _ = line_fit(x, y)
        if not gain > 0:
            raise CharacterisationError(f"V-to-I gain {gain:.3g}: AVGP - AVGN does not rise with "
                                        "OUTMAX - OUTMIN")
        ac = read_columns(where / "vtoi_ac.txt", ["frequency", "g"])
        noise = read_columns(where / "vtoi_noise.txt", ["frequency", "onoise_spectrum"])
        comp_noise = read_columns(where / "comp_noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        poly = read_columns(where / "poly_noise.txt", ["frequency", "onoise_spectrum"])
        kt_c = math.sqrt(1.380649e-23 * (self.temp + 273.15) / 1e-12)
        poly_ratio = rms(poly["frequency"], poly["onoise_spectrum"]) / kt_c
        if not 0.8 < poly_ratio < 1.2:
            raise CharacterisationError(f"a lone poly resistor gives {poly_ratio:.2f} of kT/C in .noise")
        # Vd at zero input is the V-to-I's offset less the threshold current's drop
        rt, c0 = line_fit(idac, vd0)
        comp_gain = gain_at(comp_noise["frequency"],
                            comp_noise["onoise_spectrum"] / comp_noise["inoise_spectrum"], 1e4)
        self.params["vtoi"] = {
            "gain": gain, "offset_mv": c0 - gain * self.params["core"]["offset_mv"],
            "tau_ns": 1e9 / (2 * math.pi * corner_frequency(ac["frequency"], ac["g"])),
            "noise_out_uv": rms(noise["frequency"], noise["onoise_spectrum"]) * 1e6,
            "noise_in_uv": rms(noise["frequency"], noise["onoise_spectrum"]) / gain * 1e6,
            "avgp_v": fig["m_avgp"], "avgn_v": fig["m_avgn"],
        }
        self.params["dac"] = {
            "idac_na": [float(i) for i in idac], "vd_mv": [float(x) for x in vd0],
            "transresistance_kohm": -rt * 1e3,
            "unit_na": line_fit(np.arange(32), idac)[0], "base_na": line_fit(np.arange(32), idac)[1],
        }
        self.params["poly_noise_ratio"] = poly_ratio
        self.params["comp_noise_in_uv"] = rms(comp_noise["frequency"], comp_noise["onoise_spectrum"]) / comp_gain * 1e6

    def comparator(self, slopes_mv_per_us):
        """Trip points at AVGP - AVGN on triangles of the given slopes, vtoi driven."""
        vt, core = self.params["vtoi"], self.params["core"]
        v = self.fx("v", "vtoi", pd="PWL(0 {vdd} 100n {vdd} 100.1n 0)")
        vmax, vmin, off = core["outmax_v"], core["outmin_v"], core["offset_mv"] / 1e3
        vd_at_offset = vt["offset_mv"] + vt["gain"] * core["offset_mv"] \
            - self.params["dac"]["transresistance_kohm"] * self.params["dac"]["idac_na"][self.code] / 1e3
        x_lo = off + (TRIP_SPAN_MV[0] - vd_at_offset) / vt["gain"] / 1e3
        x_hi = off + (TRIP_SPAN_MV[1] - vd_at_offset) / vt["gain"] / 1e3
        runs = []
        for slope in slopes_mv_per_us:
            span = (TRIP_SPAN_MV[1] - TRIP_SPAN_MV[0]) / slope * 1e-6
            t1, t2 = TRIP_LEAD + span, TRIP_LEAD + 2 * span
            runs.append((slope, t2, f"0 {x_lo:.9g} {TRIP_LEAD:.9g} {x_lo:.9g} {t1:.9g} {x_hi:.9g} "
                                    f"{t2:.9g} {x_lo:.9g}"))
        deck = [self.deck_head("comparator trip points", "vtoi"), *v.lines(),
                f"Vvx v_x 0 PWL({runs[0][2]})",
                f"Evp v_outmax 0 vol = '{vmax:.9g} + 0.5*(v(v_x) - {off:.9g})'",
                f"Evn v_outmin 0 vol = '{vmin:.9g} - 0.5*(v(v_x) - {off:.9g})'",
                ".control", "option sparse"]
        saved = f"v({v.probe('avgp')}) v({v.probe('avgn')}) v(v_sd)"
        for i, (slope, stop, pwl) in enumerate(runs):
            if i:
                deck.append(f"alter @vvx[pwl] = [ {pwl} ]")
            deck += [f"save {saved}", f"tran 1n {stop:.9g} 0 2n", f"write trip{i}.raw {saved}", "destroy all"]
        deck += [".endc", ".end"]
        where, _ = run_deck(self.folder, "comp", "\n".join(deck) + "\n")
        trips = []
        for i, (slope, stop, _) in enumerate(runs):
            data = measure.read_raw(where / f"trip{i}.raw")
            vd = (data[f"v({v.probe('avgp')})"] - data[f"v({v.probe('avgn')})"]) * 1e3
            up, dn = trip_points(data["time"], vd, data["v(v_sd)"], self.vdd, TRIP_LEAD)
            trips.append((slope, up, dn))
        # a regenerative comparator overshoots a ramp by about slope^(2/3)
        s = np.array([t[0] for t in trips]) ** TRIP_POWER
        up_delay, up0 = line_fit(s, [t[1] for t in trips])
        dn_delay, dn0 = line_fit(s, [t[2] for t in trips])
        self.params["comp"] = {"trip_up_mv": up0, "trip_dn_mv": dn0,
                               "up_delay_mv": up_delay, "dn_delay_mv": dn_delay,
                               "slope_power": TRIP_POWER,
                               "trips": [list(t) for t in trips],
                               "noise_in_uv": self.params.pop("comp_noise_in_uv")}

    # rectification against rate and amplitude
    def rectification(self, rates=RATES, amplitudes=AMPLITUDES):
        t = self.fx("t", "top")
        deck = [self.deck_head("rectification against rate", "top"), *t.lines(),
                f"Vtcm t_cm 0 {VCM_IN:g}"]
        runs = []
        for i, rate in enumerate(rates):
            period = 2 / rate
            e = EDGE_HALF
            deck.append(f"Vw{i} w{i} 0 PWL(0 0 {e:.6g} 1 {period / 2 - e:.6g} 1 {period / 2 + e:.6g} -1 "
                        f"{period - e:.6g} -1 {period + e:.6g} 1) r={e:.6g}")
            start = period * math.ceil(4e-9 / period)
            count = math.ceil(8e-9 / period)
            runs.append((i, rate, start, start + count * period))
        chain_p, chain_n = "t_cm", "t_cm"
        for i in range(len(rates)):
            deck += [f"Ep{i} t_p{i} {chain_p} w{i} 0 0", f"En{i} t_n{i} {chain_n} w{i} 0 0"]
            chain_p, chain_n = f"t_p{i}", f"t_n{i}"
        deck += [f"Rtp {chain_p} t_inp 50", f"Rtn {chain_n} t_inn 50",
                 ".control", "option sparse", "op",
                 f"let q = v({t.probe('outmax')}) - v({t.probe('outmin')})", "echo m_offset = $&q"]
        saved = f"v({t.probe('outmax')}) v({t.probe('outmin')})"
        names = []
        for i, rate, start, stop in runs:
            for amp in amplitudes:
                name = f"rect_{i}_{amp:g}"
                names.append((rate, amp, name, start, stop))
                deck += [f"alter @ep{i}[gain] = {amp / 4e3:.9g}", f"alter @en{i}[gain] = {-amp / 4e3:.9g}",
                         f"save {saved}", f"tran 2p {stop:.6g} 0 {max_step(rate):.6g}",
                         f"write {name}.raw {saved}",
                         "destroy all",
                         f"alter @ep{i}[gain] = 0", f"alter @en{i}[gain] = 0"]
        deck += [".endc", ".end"]
        where, fig = run_deck(self.folder, "rect", "\n".join(deck) + "\n", ["m_offset"])
        from .model import Input
        core, inp = self.params["core"], Input(self.params["input"])
        offset = fig["m_offset"] * 1e3
        table = np.zeros((len(rates), len(amplitudes)))
        for rate, amp, name, start, stop in names:
            data = measure.read_raw(where / f"{name}.raw")
            vr = (data[f"v({t.probe('outmax')})"] - data[f"v({t.probe('outmin')})"]) * 1e3
            mean = window_mean(data["time"], vr, start, stop)
            dc = core["k"] * float(soft_abs(inp.peak_mv(amp, rate), core["width_mv"]))
            table[rates.index(rate), amplitudes.index(amp)] = (mean - offset) / dc
        self.params["rect"] = {"rates": list(rates), "amplitudes_mvppd": list(amplitudes),
                               "ratio": table.tolist(), "offset_mv": offset}


def ramp_gain(params, amplitude=60.0, rate=RATES[0]):
    """d(AVGP - AVGN)/dA near an amplitude, from the blocks fitted so far (mV per mVppd)."""
    from .model import Core, Input
    inp, core = Input(params["input"]), Core(params["core"], params["rect"])
    x = [core.mean_mv(inp.peak_mv(a, rate), rate, a) for a in (0.95 * amplitude, 1.05 * amplitude)]
    return params["vtoi"]["gain"] * (x[1] - x[0]) / (0.1 * amplitude)


def characterise(folder, header, netlist, root, vdd, temp, code, ramp_mvppd_per_us, corner=""):
    """Every block at the corner, and the fitted parameters of the model."""
    c = Characterisation(folder, header, netlist, root, vdd, temp, code)
    c.core()
    c.vtoi()
    c.rectification(RATES, AMPLITUDES)
    slope = ramp_mvppd_per_us * ramp_gain(c.params)
    if not slope > 0:
        raise CharacterisationError(f"AVGP - AVGN does not rise with the amplitude ({slope:.3g} mV/us)")
    c.comparator([slope, slope / 2])
    c.params["corner"] = corner
    return c.params
