"""Command benches threshold, threshold_halved, static, static_halved, held, rate, wake, quiet, release
and model."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import MeasureError, characterise, measure, stimulus, trim
from .model import Model, ModelError
from .ngspice import Session, SimulationError

TOP = "design/okalinksense.spice"
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TARGET_MVPPD = 60.0                     # trim target
RATE_SLOW, RATE_FAST = 100e6, 1.25e9    # bit rates, 1010 pattern
T_PD_FALL = 100e-9                      # PD source starts falling (every program)
T_QUIET = 300e-9                        # input signal starts; SD must stay low before
TRIM_READ = 800e-9                      # SD read 500 ns (>= 400 ns) after the signal starts
# threshold ramps in units of the expected threshold E (mVppd)
RAMP_FAST_NS = 200.0
RAMP_SLOW_PER_US = 10.0 / 60.0
RAMP_LOW, RAMP_HIGH, RAMP_END = 0.6, 1.3, 0.25
SETTLE = 150e-9                         # a crossing read >= 4.5 tau after a fast leg
# static benches: a tenth of the threshold ramp's rate, slow only near the trips
STATIC_SLOW_PER_US = RAMP_SLOW_PER_US / 10
STATIC_LEGS = (0.8, 1.05, 0.8, 0.45)    # fast to, slow up to, fast down to, slow down to
# held bench: each level a run of its own, bracketed to HELD_RESOLUTION
HELD_SPAN = 10e-6                       # each level held 10 us
HELD_PRE = 1.5e-6                       # deassert runs first assert at HELD_PRE_FACTOR x the assert
HELD_PRE_FACTOR = 1.4
HELD_STEP = 0.5                         # mVppd, first steps out from the guess
HELD_RESOLUTION = 0.25                  # mVppd
HELD_RAMP_DELAY = (4.8, 4.7)            # mVppd the threshold ramp adds to the assert, takes from the deassert
HELD_RUNS = 12                          # runs a threshold may take
WAKE_MVPPD, WAKE_SPAN = 200.0, 1000e-9  # burst from PD falling, simulated 1 us
OFF = 1.0                               # s: program delay that keeps it off
DRAW_TOL = 1e-5                         # V: operating-point noise; a new draw moves mV
QUIET_SPAN = 1000e-9                    # no-signal window after PD falls (quiet bench)
# release bench: after the first release, bursts that assert SD, each ended by PD held high
RELEASE_SPAN = 1000e-9                  # no signal after each release
RELEASE_BURST = 1000e-9                 # 200 mVppd 1010 at 100 Mb/s
RELEASE_HOLDS = (0.5e-6, 2e-6, 10e-6)   # PD high after each burst
BENCHES = ("threshold", "threshold_halved", "static", "static_halved", "held", "rate", "wake", "quiet",
           "release", "model")
SAVED = ["v(sd)", "v(pd)", "v(ibias)", "v(xdut.avgp)", "v(xdut.avgn)", "v(xdut.preset)"]


class BenchError(Exception):
    """The bench cannot make its figures."""


# environment and deck

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("not started by sign-off: " + ", ".join(missing) + " unset")
    env = {n: os.environ[n] for n in names}
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
        env["temp"] = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{key} names no file: {env[key]}")
    env["root"] = Path.cwd().resolve()
    if not (env["root"] / TOP).is_file():
        raise BenchError(f"no {TOP} under {env['root']} (a bench starts in the project's root)")
    return env


def trim_header(text, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """The header with only its .temp line and its vdd .param rewritten."""
    out, n_temp, n_vdd = [], 0, 0
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.temp\s", line):
            line, n_temp = f".temp {temp:g}", n_temp + 1
        elif re.match(r"(?i)^\s*\.param\s+vdd\s*=\s*\S+\s*$", line):
            line, n_vdd = f".param vdd={vdd:g}", n_vdd + 1
        out.append(line)
    if n_temp != 1 or n_vdd != 1:
        raise BenchError(f"the header has {n_temp} .temp lines and {n_vdd} '.param vdd=' lines; "
                         "one of each was expected")
    return "\n".join(out) + "\n"


def core_netlist(text):
    """Which okl_core the netlist holds, and the heading line of its source.

    sign-off heads each cell's text with a comment line naming the cell ("* okl_core";
    "* okl_core, extracted by Magic" for an extracted one), possibly some subcircuits
    above the .subckt itself. Returns ("extracted" | "schematic" | "unknown", heading).
    """
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if re.match(r"(?i)^\s*\.subckt\s+okl_core\s", line):
            for j in range(i - 1, -1, -1):
                if re.match(r"(?i)^\*\s*okl_core\b", lines[j].strip()):
                    heading = lines[j].strip()
                    kind = "extracted" if re.search(r"(?i)extract", heading) else "schematic"
                    return kind, heading
            return "unknown", ""
    raise BenchError("the netlist holds no .subckt okl_core")


def ramp_envelope(rising_only, slow=RAMP_SLOW_PER_US):
    """A threshold ramp for E = 1 (unit amplitude), starting at T_QUIET."""
    legs = [(RAMP_LOW, RAMP_LOW / (RAMP_FAST_NS * 1e-3), False),
            (RAMP_HIGH, slow, True)]
    if not rising_only:
        legs.append((RAMP_END, slow, True))
    return stimulus.ramp(T_QUIET, 0.0, legs)


def static_envelope(slow=STATIC_SLOW_PER_US):
    """The static benches' ramp for E = 1, starting at T_QUIET."""
    fast = RAMP_LOW / (RAMP_FAST_NS * 1e-3)
    low, high, turn, end = STATIC_LEGS
    return stimulus.ramp(T_QUIET, 0.0, [(low, fast, False), (high, slow, True),
                                        (turn, fast, False), (end, slow, True)])


class Program:
    """One input waveform: INP's deviation from the common mode (INN's is its negative)."""

    def __init__(self, name, times, dev, envelope, stop, gain=None, pd=None, pre_until=None):
        self.name, self.times, self.dev, self.envelope = name, times, dev, envelope
        self.stop, self.gain, self.pd, self.pre_until = stop, gain, pd, pre_until

    def gain_names(self, times):
        """Each point's gain parameter: g_NAME_pre up to pre_until (the bit that ends there
        included), g_NAME after."""
        if self.pre_until is None:
            return [f"g_{self.name}"] * len(times)
        return [f"g_{self.name}_pre" if t <= self.pre_until + 1e-15 else f"g_{self.name}" for t in times]

    def lines(self, node_in_p, node_out_p, node_in_n, node_out_n):
        out = []
        for pin, a, b, sign in (("p", node_in_p, node_out_p, 1.0), ("n", node_in_n, node_out_n, -1.0)):
            if self.gain:
                vals = [f"{{{g}*{sign * v:.10g}}}" for g, v in zip(self.gain_names(self.times), self.dev)]
            else:
                vals = [f"{sign * v:.10g}" for v in self.dev]
            pairs = [f"{t:.12g} {v}" for t, v in zip(self.times, vals)]
            body = "\n+ ".join(" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4))
            out.append(f"V{self.name}{pin} {b} {a} PWL({body}) td={{d_{self.name}}}")
        return out


def release_schedule():
    """The release bench's bursts (an Envelope whose slow windows are the bursts), the PD changes
    that the cycles add to the common PD source (high after each burst), and the run's end."""
    points, bursts, pd = [(0.0, 0.0)], [], []
    t = T_PD_FALL + RELEASE_SPAN
    for hold in RELEASE_HOLDS:
        end = t + RELEASE_BURST
        # the amplitude steps between bits, so every bit of the burst is whole
        points += [(t - 1e-9, 0.0), (t - 0.5e-9, WAKE_MVPPD), (end - 0.5e-9, WAKE_MVPPD), (end, 0.0)]
        bursts.append((t, end))
        pd += [(end, 1.0), (end + hold, 0.0)]
        t = end + hold + RELEASE_SPAN
    # past the last span by more than the PD edge
    return stimulus.Envelope(points, bursts), pd, t + 20e-9


def programs_for(name):
    """The input programs a bench uses."""
    progs = []
    trim_env = stimulus.constant(T_QUIET, TARGET_MVPPD, TRIM_READ)
    t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, TRIM_READ, trim_env, vcm=0.0)
    progs.append(Program("trim", t, p, trim_env, TRIM_READ))
    if name in ("threshold", "threshold_halved", "rate", "model"):
        slow = RAMP_SLOW_PER_US / (2.0 if name == "threshold_halved" else 1.0)
        env = ramp_envelope(rising_only=(name == "rate"), slow=slow)
        t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, env.end, env, vcm=0.0)
        progs.append(Program("ramp", t, p, env, env.end, gain=True))
    if name == "rate":
        env = ramp_envelope(rising_only=True)
        t, p, _ = stimulus.pattern(RATE_FAST, T_QUIET, env.end, env, vcm=0.0)
        progs.append(Program("fast", t, p, env, env.end, gain=True))
    if name in ("static", "static_halved"):
        rates = [("slowramp", STATIC_SLOW_PER_US)]
        if name == "static_halved":
            rates.append(("halframp", STATIC_SLOW_PER_US / 2))
        for label, rate in rates:
            env = static_envelope(rate)
            t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, env.end, env, vcm=0.0)
            progs.append(Program(label, t, p, env, env.end, gain=True))
    if name == "held":
        env = ramp_envelope(rising_only=False)
        t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, env.end, env, vcm=0.0)
        progs.append(Program("ramp", t, p, env, env.end, gain=True))
        env = stimulus.constant(T_QUIET, 1.0, T_QUIET + HELD_SPAN)
        t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, env.end, env, vcm=0.0)
        progs.append(Program("rise", t, p, env, env.end, gain=True))
        # the pre level's bits are whole, so the pattern runs on through the step
        step = T_QUIET + round(HELD_PRE * RATE_SLOW) / RATE_SLOW
        env = stimulus.Envelope([(T_QUIET, 1.0), (step + HELD_SPAN, 1.0)], [(step, step + HELD_SPAN)])
        t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, env.end, env, vcm=0.0)
        progs.append(Program("fall", t, p, env, env.end, gain=True, pre_until=step))
    if name == "release":
        env, pd, stop = release_schedule()
        t, p, _ = stimulus.pattern(RATE_SLOW, env.slow[0][0], env.slow[-1][1], env, vcm=0.0)
        progs.append(Program("cycles", t, p, env, stop, pd=pd))
        env = ramp_envelope(rising_only=True)
        t, p, _ = stimulus.pattern(RATE_SLOW, T_QUIET, env.end, env, vcm=0.0)
        progs.append(Program("ramp", t, p, env, env.end, gain=True))
        env = stimulus.constant(T_PD_FALL, WAKE_MVPPD, T_PD_FALL + WAKE_SPAN)
        t, p, _ = stimulus.pattern(RATE_SLOW, T_PD_FALL, T_PD_FALL + WAKE_SPAN, env, vcm=0.0)
        progs.append(Program("slowburst", t, p, env, T_PD_FALL + WAKE_SPAN))
    if name == "wake":
        t_burst = T_PD_FALL
        env = stimulus.constant(t_burst, WAKE_MVPPD, t_burst + WAKE_SPAN)
        t, p, _ = stimulus.pattern(RATE_FAST, t_burst, t_burst + WAKE_SPAN, env, vcm=0.0)
        progs.append(Program("burst", t, p, env, t_burst + WAKE_SPAN))
    return progs


def deck_text(title, header_path, netlist_path, top_path, programs):
    pd_t, pd_v = stimulus.levels(1.0, [(T_PD_FALL, 0.0)])
    pd_pwl = " ".join(f"{t:.12g} {{{v:g}*vdd}}" for t, v in zip(pd_t, pd_v))
    pd_extra = [p for p in programs if p.pd]
    lines = [
        f"* {title}",
        f".include {header_path}",
        f".include {netlist_path}",
        f".include {top_path}",
        ".param " + " ".join(f"d_{p.name}={OFF:g}" for p in programs),
        ".param " + " ".join(f"g_{p.name}={TARGET_MVPPD:g}" for p in programs if p.gain) if any(p.gain for p in programs) else "",
        ".param " + " ".join(f"g_{p.name}_pre={TARGET_MVPPD:g}" for p in programs if p.pre_until is not None)
        if any(p.pre_until is not None for p in programs) else "",
        "* Supply, and IBIAS 10 uA from VDD into the pin (the bench's own reference).",
        "Vvdd vdd 0 {vdd}",
        "Ibias vdd ibias 10u",
        "* PD through 1 kohm, 100 ps edges: high (power-down) until T_PD_FALL, then low.",
    ]
    # a program's own PD pulses in series, from 0 V while the program waits
    chain = [f"pd_{k}" for k in range(len(pd_extra))] + ["pd_s"]
    lines.append(f"Vpd {chain[0]} 0 PWL({pd_pwl})")
    for k, prog in enumerate(pd_extra):
        t, v = stimulus.levels(0.0, prog.pd)
        pwl = " ".join(f"{a:.12g} {{{b:g}*vdd}}" for a, b in zip(t, v))
        lines.append(f"Vpd_{prog.name} {chain[k + 1]} {chain[k]} PWL({pwl}) td={{d_{prog.name}}}")
    lines += [
        "Rpd pd_s pd 1k",
        "* TRIM4..TRIM0 through 1 kohm; DC levels, static within a run (set by alter).",
    ]
    for b in range(4, -1, -1):
        lines += [f"Vtrim{b} trim{b}_s 0 DC 0", f"Rtrim{b} trim{b}_s trim{b} 1k"]
    lines += ["* Input: 0.9 V common mode plus the programs in series, each pin through 50 ohm.",
              "Vcmp inp_0 0 0.9", "Vcmn inn_0 0 0.9"]
    for k, prog in enumerate(programs):
        lines += prog.lines(f"inp_{k}", f"inp_{k + 1}", f"inn_{k}", f"inn_{k + 1}")
    k = len(programs)
    lines += [f"Rsp inp_{k} inp 50", f"Rsn inn_{k} inn 50",
              "* SD load.",
              "Csd sd 0 20f",
              "Xdut vdd 0 inp inn ibias pd trim4 trim3 trim2 trim1 trim0 sd okalinksense",
              ".end"]
    return "\n".join(line for line in lines if line != "") + "\n"


# the simulation

class Bench:
    def __init__(self, name, env):
        self.name, self.env = name, env
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        header = trim_header(Path(env["SIGNOFF_HEADER"]).read_text())
        (self.dir / "header_trim.spice").write_text(header)
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.core = core_netlist(netlist.read_text())
        self.programs = {p.name: p for p in programs_for(name)}
        deck = deck_text(f"okalinksense command bench {name}", self.dir / "header_trim.spice",
                         netlist, env["root"] / TOP, list(self.programs.values()))
        self.deck = self.dir / f"{name}.sp"
        self.deck.write_text(deck)
        self.session = Session(self.dir)
        self.session.load(self.deck)
        self.runs = 0
        self.active = None
        self.gains = {p: TARGET_MVPPD for p in self.programs if self.programs[p].gain}
        self.state = (TRIM_VDD, TRIM_TEMP)
        self.draw = None

    def condition(self, program, vdd, temp, gain=None, pre=None):
        """Switch to a program at a supply and temperature (alterparam + reset)."""
        params = {f"d_{p}": (0.0 if p == program else OFF) for p in self.programs}
        params["vdd"] = vdd
        if gain is not None:
            params[f"g_{program}"] = gain
        if pre is not None:
            params[f"g_{program}_pre"] = pre
        self.session.alterparam(**params)
        self.session.set_temperature(temp)
        self.active, self.state = program, (vdd, temp)
        if gain is not None:
            self.gains[program] = gain

    def run(self, code, stop, label, stop_when=None):
        vdd = self.state[0]
        for level, b in zip(trim.bits_of(code), range(4, -1, -1)):
            self.session.alter_dc(f"vtrim{b}", level * vdd)
        self.runs += 1
        raw = f"{self.runs:02d}_{label}.raw"
        data = self.session.tran(stop, SAVED, raw, step=1e-10, max_step=1e-9, stop_when=stop_when)
        self.session.command("destroy all")
        self.data = data
        first = data["v(ibias)"][0]
        if self.state == (TRIM_VDD, TRIM_TEMP):
            if self.draw is None:
                self.draw = first
            elif abs(first - self.draw) > DRAW_TOL:
                raise BenchError(f"the mismatch draw changed within the session: V(IBIAS) at the "
                                 f"operating point {self.draw:.9f} V, then {first:.9f} V ({raw})")
        return data

    # trim
    def trim_step(self, code):
        data = self.run(code, TRIM_READ, f"trim_code{code:02d}")
        return measure.step_read(data["time"], data["v(sd)"], self.state[0], T_QUIET, TRIM_READ)

    def trim(self):
        self.condition("trim", TRIM_VDD, TRIM_TEMP)
        code, log = trim.search(self.trim_step)
        info("trim at 27 C, 1.8 V, 60 mVppd 1010 at 100 Mb/s: " +
             ", ".join(f"code {c} SD {int(a)}" for c, a in log) + f" -> code {code}")
        return code

    # thresholds
    def threshold(self, code, program, vdd, temp, rising_only, label):
        """(assert, deassert) mVppd from a ramp, re-centred when a crossing misses its
        slow window (at most three runs)."""
        prog = self.programs[program]
        gain = TARGET_MVPPD
        for attempt in range(3):
            self.condition(program, vdd, temp, gain=gain)
            env = prog.envelope
            # A rising-only reading stops where the slow rising leg ends.
            stop = env.slow[0][1] if rising_only else env.end
            data = self.run(code, stop, f"{label}_g{gain:.0f}")
            t, sd = data["time"], data["v(sd)"]
            if measure.max_between(t, sd, 0.0, T_QUIET, name="SD") >= vdd / 2:
                raise BenchError(f"{label}: SD was high after the PD release with no signal")
            scale = lambda when: float(env(when)) * gain
            slow = env.slow
            try:
                return measure.ramp_thresholds(t, sd, vdd, scale, T_QUIET, slow=slow, settle=SETTLE,
                                               rising_only=rising_only)
            except MeasureError as error:
                try:
                    found, _ = measure.ramp_thresholds(t, sd, vdd, scale, T_QUIET, rising_only=True)
                except MeasureError:
                    found = None
                if found is None:
                    gain *= 2.0
                elif abs(found - gain) > 0.25 * gain:
                    gain = found
                elif not rising_only and not np.any(measure.crossings(t, sd, vdd / 2, "fall", name="SD")
                                                    > measure.first_crossing(t, sd, vdd / 2, "rise",
                                                                             after=T_QUIET, name="SD")):
                    raise BenchError(f"{label}: SD asserted at {found:.1f} mVppd and did not deassert "
                                     f"down to {env.amps[-1] * gain:.1f} mVppd (code {code})") from None
                else:
                    raise BenchError(f"{label}: {error}") from None
                info(f"{label}: {error}; ramp re-centred on {gain:.1f} mVppd")
        raise BenchError(f"{label}: no threshold found in three ramps (last centre {gain:.1f} mVppd)")

    # held levels
    def held_level(self, code, program, level, vdd, temp, pre=None):
        """One held level: True when SD has changed state by the end of the hold (asserted on
        "rise", deasserted on "fall"), and when it last crossed."""
        prog = self.programs[program]
        t0 = prog.envelope.slow[0][0]
        # the run ends once SD is well past its change
        rule = f"> {0.9 * vdd:.6g}" if program == "rise" else f"< {0.1 * vdd:.6g}"
        self.condition(program, vdd, temp, gain=level, pre=pre)
        data = self.run(code, prog.stop, f"{program}_{level:.3f}", f"when time > {t0:.12g} when v(sd) {rule}")
        t, sd = data["time"], data["v(sd)"]
        if measure.max_between(t, sd, 0.0, T_QUIET, name="SD") >= vdd / 2:
            raise BenchError(f"{program} at {level:.3f} mVppd: SD was high after the PD release with no signal")
        if program == "fall" and measure.value_at(t, sd, t0, name="SD") < vdd / 2:
            raise BenchError(f"fall: {pre:.2f} mVppd held {HELD_PRE * 1e6:g} us did not assert SD "
                             f"(code {code})")
        high = measure.value_at(t, sd, float(t[-1]), name="SD") > vdd / 2
        changed = high if program == "rise" else not high
        direction = "rise" if program == "rise" else "fall"
        times = measure.crossings(t, sd, vdd / 2, direction, name="SD")
        times = times[times > t0]
        when = float(times[-1]) - t0 if changed and len(times) else None
        return changed, when

    def held_threshold(self, code, program, guess, vdd, temp, pre=None):
        """(level that changes SD, level that does not), HELD_RESOLUTION apart or closer.
        Changing levels lie above the threshold for "rise" and below it for "fall"."""
        sign = 1.0 if program == "rise" else -1.0
        found = {}
        step, level = HELD_STEP, guess
        while True:
            if len(found) >= HELD_RUNS:
                raise BenchError(f"{program}: no bracket of {HELD_RESOLUTION} mVppd in {HELD_RUNS} runs "
                                 f"(levels {sorted(found)})")
            if level <= 0:
                raise BenchError(f"{program}: the search reached {level:.3f} mVppd")
            changed, when = self.held_level(code, program, level, vdd, temp, pre)
            found[level] = changed
            info(f"{program} {level:.3f} mVppd held {HELD_SPAN * 1e6:g} us: SD "
                 + ((("asserted" if program == "rise" else "deasserted") + f" {when * 1e6:.2f} us after the step")
                    if changed else "unchanged"))
            yes = [v for v, c in found.items() if c]
            no = [v for v, c in found.items() if not c]
            if yes and no:
                near_yes = min(yes, key=lambda v: sign * v)
                near_no = max(no, key=lambda v: sign * v)
                if sign * (near_yes - near_no) <= 0:
                    raise BenchError(f"{program}: SD changed at {near_yes:.3f} mVppd but not at "
                                     f"{near_no:.3f}, which lies further past the threshold")
                if abs(near_yes - near_no) <= HELD_RESOLUTION + 1e-9:
                    return near_yes, near_no
                level = 0.5 * (near_yes + near_no)
            elif yes:
                level, step = level - sign * step, 2 * step
            else:
                level, step = level + sign * step, 2 * step

    def wake(self, code, vdd, temp, program="burst"):
        self.condition(program, vdd, temp)
        data = self.run(code, self.programs[program].stop, "wake")
        return measure.wake_delay(data["time"], data["v(pd)"], data["v(sd)"], vdd)

    def quiet(self, code, vdd, temp):
        """Largest SD and the final V(AVGN) - V(AVGP) with no signal after PD falls."""
        self.condition(None, vdd, temp)
        data = self.run(code, T_PD_FALL + QUIET_SPAN, "quiet")
        t = data["time"]
        sd_max = measure.max_between(t, data["v(sd)"], T_PD_FALL, T_PD_FALL + QUIET_SPAN, name="SD")
        margin = data["v(xdut.avgn)"][-1] - data["v(xdut.avgp)"][-1]
        return sd_max, margin

    def release(self, code, vdd, temp):
        """Every PD release of the cycles program (the first from power-down at the operating
        point, then one after each burst), each followed by no signal."""
        self.condition("cycles", vdd, temp)
        prog = self.programs["cycles"]
        data = self.run(code, prog.stop, "release")
        t, sd = data["time"], data["v(sd)"]
        for k, (_, end) in enumerate(prog.envelope.slow):
            if measure.value_at(t, sd, end - 1e-9, name="SD") < vdd / 2:
                raise BenchError(f"burst {k + 1} ({WAKE_MVPPD:g} mVppd at 100 Mb/s) did not assert SD "
                                 f"(code {code})")
        margin = data["v(xdut.avgn)"] - data["v(xdut.avgp)"]
        found = measure.releases(t, data["v(pd)"], data["v(xdut.preset)"], sd, margin, vdd, RELEASE_SPAN)
        if len(found) != 1 + len(RELEASE_HOLDS):
            raise BenchError(f"{len(found)} PD releases in the cycles run; "
                             f"{1 + len(RELEASE_HOLDS)} were expected")
        for r, hold in zip(found, (None,) + RELEASE_HOLDS):
            after = "power-down from the operating point" if hold is None else \
                f"a burst and {hold * 1e6:g} us of power-down"
            info(f"release at {r['release'] * 1e6:.2f} us after {after}: comparator preset let go "
                 f"{(r['open'] - r['release']) * 1e9:.1f} ns later, least V(AVGN) - V(AVGP) "
                 f"{r['least'] * 1e3:.2f} mV, {r['settled'] * 1e3:.2f} mV at "
                 f"{RELEASE_SPAN * 1e9:.0f} ns, SD at most {r['sd_max']:.3f} V")
        return found

    def upper_trip(self, code, vdd, temp):
        """V(AVGN) - V(AVGP) when SD rises on the slow rising ramp."""
        self.threshold(code, "ramp", vdd, temp, True, "trip")
        t = self.data["time"]
        t_up = measure.first_crossing(t, self.data["v(sd)"], vdd / 2, "rise", after=T_QUIET, name="SD")
        return measure.value_at(t, self.data["v(xdut.avgn)"] - self.data["v(xdut.avgp)"], t_up)

    def check_draw(self):
        """Back at 27 C, 1.8 V: the operating point must be that of the first trim step."""
        self.condition("trim", TRIM_VDD, TRIM_TEMP)
        self.run(16, 2e-9, "draw_check")
        info(f"one mismatch draw: V(IBIAS) at 27 C, 1.8 V {self.draw:.9f} V at the first trim "
             f"step and after the last measurement")


def model_figures(bench, env, code):
    """Fit the model at the corner, then set its assert threshold against the transistors'."""
    vdd, temp = env["vdd"], env["temp"]
    start = time.monotonic()
    params = characterise.characterise(bench.dir / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       env["root"], vdd, temp, code, RAMP_SLOW_PER_US * TARGET_MVPPD,
                                       corner=os.environ.get("SIGNOFF_CORNER", ""))
    model = Model.from_params(params)
    model.save(bench.dir / "model_params.json")
    info(f"blocks characterised in {time.monotonic() - start:.0f} s; parameters in "
         f"{bench.dir / 'model_params.json'}")
    assert_mv, deassert_mv = bench.threshold(code, "ramp", vdd, temp, False, "held")
    bench.check_draw()
    # the model on the ramp the transistors were read on
    ramp = RAMP_SLOW_PER_US * bench.gains["ramp"]
    model_assert = model.assert_mvppd(code, RATE_SLOW, ramp)
    model_deassert = model.deassert_mvppd(code, RATE_SLOW, ramp)
    info("figures with _model_ in the name are the model's, with _transistor_ the transistors'; "
         "fit_ figures are the fitted block parameters")
    core, vtoi, comp, dac = params["core"], params["vtoi"], params["comp"], params["dac"]
    return [
        ("error_pct", percent_error(model_assert, assert_mv)),
        ("assert_model_mvppd", model_assert),
        ("assert_transistor_mvppd", assert_mv),
        ("code", code),
        ("deassert_model_mvppd", model_deassert),
        ("deassert_transistor_mvppd", deassert_mv),
        ("deassert_error_pct", percent_error(model_deassert, deassert_mv)),
        ("assert_model_static_mvppd", model.assert_mvppd(code, RATE_SLOW)),
        ("assert_model_1g25_mvppd", model.assert_mvppd(code, RATE_FAST, ramp)),
        ("fit_core_offset_mv", core["offset_mv"]),
        ("fit_core_k", core["k"]),
        ("fit_core_k30", core["k30"]),
        ("fit_core_width_mv", core["width_mv"]),
        ("fit_rect_ratio_100m_60", model.core.rect_ratio(RATE_SLOW, 60.0)),
        ("fit_rect_ratio_1g25_60", model.core.rect_ratio(RATE_FAST, 60.0)),
        ("fit_core_bw_max_ghz", core["bw_max_ghz"]),
        ("fit_core_bw_min_ghz", core["bw_min_ghz"]),
        ("fit_input_gain", params["input"]["gain"]),
        ("fit_vtoi_gain", vtoi["gain"]),
        ("fit_vtoi_offset_mv", vtoi["offset_mv"]),
        ("fit_vtoi_tau_ns", vtoi["tau_ns"]),
        ("fit_dac_unit_na", dac["unit_na"]),
        ("fit_dac_base_na", dac["base_na"]),
        ("fit_dac_mv_per_unit", dac["unit_na"] * dac["transresistance_kohm"] * 1e-3),
        ("fit_trip_up_mv", comp["trip_up_mv"]),
        ("fit_trip_dn_mv", comp["trip_dn_mv"]),
        ("fit_trip_up_delay_mv", comp["up_delay_mv"]),
        ("fit_trip_dn_delay_mv", comp["dn_delay_mv"]),
        ("fit_noise_core_in_uv", core["noise_in_uv"]),
        ("fit_noise_input_in_uv", params["input"]["noise_in_uv"]),
        ("fit_noise_vtoi_in_uv", vtoi["noise_in_uv"]),
        ("fit_noise_comp_in_uv", comp["noise_in_uv"]),
        ("fit_noise_at_comparator_uv", model.noise_at_comparator_uv()),
        ("fit_poly_noise_ratio", params["poly_noise_ratio"]),
    ]


def percent_error(value, reference):
    """|value - reference| / reference in percent."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise BenchError(f"no percentage of {value} against {reference}")
    return abs(value - reference) / reference * 100


def info(text):
    print("# " + text, flush=True)


def figures(pairs):
    lines = [measure.figure_line(name, value) for name, value in pairs]
    print("\n".join(lines), flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python3 -m okalinksense.bench " + "|".join(BENCHES), file=sys.stderr)
        return 2
    name = argv[0]
    start = time.monotonic()
    try:
        env = environment()
        bench = Bench(name, env)
        kind, comment = bench.core
        info(f"core netlist: {kind} ({comment or 'no heading line for okl_core in the netlist'})")
        vdd, temp = env["vdd"], env["temp"]
        code = bench.trim()
        if name == "threshold_halved":
            assert_mv, deassert_mv = bench.threshold(code, "ramp", vdd, temp, False, "held")
            bench.check_draw()
            out = [("code", code), ("assert_mvppd", assert_mv), ("deassert_mvppd", deassert_mv)]
        elif name == "quiet":
            sd_max, margin = bench.quiet(code, vdd, temp)
            if sd_max >= vdd / 2:
                raise BenchError(f"SD rose to {sd_max:.3f} V with no signal after the PD release "
                                 f"(code {code})")
            bench.check_draw()
            out = [("code", code), ("sd_quiet_max_v", sd_max), ("quiet_margin_mv", margin * 1e3)]
        elif name == "static":
            assert_mv, deassert_mv = bench.threshold(code, "slowramp", vdd, temp, False, "static")
            bench.check_draw()
            out = [("code", code), ("assert_mvppd", assert_mv), ("deassert_mvppd", deassert_mv),
                   ("hysteresis_db", measure.hysteresis_db(assert_mv, deassert_mv))]
        elif name == "held":
            ramp_assert, ramp_deassert = bench.threshold(code, "ramp", vdd, temp, False, "guess")
            info(f"threshold ramp (10 mVppd/us at 60 mVppd): {ramp_assert:.2f} and {ramp_deassert:.2f} mVppd")
            up_yes, up_no = bench.held_threshold(code, "rise", ramp_assert - HELD_RAMP_DELAY[0], vdd, temp)
            pre = HELD_PRE_FACTOR * up_yes
            down_yes, down_no = bench.held_threshold(code, "fall", ramp_deassert + HELD_RAMP_DELAY[1], vdd,
                                                     temp, pre)
            bench.check_draw()
            assert_mv, deassert_mv = 0.5 * (up_yes + up_no), 0.5 * (down_yes + down_no)
            out = [("code", code), ("assert_mvppd", assert_mv), ("deassert_mvppd", deassert_mv),
                   ("hysteresis_db", measure.hysteresis_db(assert_mv, deassert_mv)),
                   ("hysteresis_least_db", measure.hysteresis_db(up_no, down_no)),
                   ("hysteresis_most_db", measure.hysteresis_db(up_yes, down_yes)),
                   ("ramp_hysteresis_db", measure.hysteresis_db(ramp_assert, ramp_deassert))]
        elif name == "static_halved":
            assert_mv, deassert_mv = bench.threshold(code, "slowramp", vdd, temp, False, "static")
            assert_h, deassert_h = bench.threshold(code, "halframp", vdd, temp, False, "static_halved")
            bench.check_draw()
            out = [("code", code), ("assert_mvppd", assert_mv), ("deassert_mvppd", deassert_mv),
                   ("assert_halved_mvppd", assert_h), ("deassert_halved_mvppd", deassert_h),
                   ("assert_shift_pct", (assert_h - assert_mv) / assert_mv * 100),
                   ("deassert_shift_pct", (deassert_h - deassert_mv) / deassert_mv * 100)]
        elif name == "release":
            found = bench.release(code, vdd, temp)
            trip = bench.upper_trip(code, vdd, temp)
            wake = bench.wake(code, vdd, temp, "slowburst")
            bench.check_draw()
            least = min(r["least"] for r in found)
            out = [("code", code), ("release_sd_max_v", max(r["sd_max"] for r in found)),
                   ("release_min_mv", least * 1e3),
                   ("release_settled_mv", min(r["settled"] for r in found) * 1e3),
                   ("release_dip_mv", max(r["settled"] - r["least"] for r in found) * 1e3),
                   ("trip_mv", trip * 1e3), ("release_margin_mv", (least - trip) * 1e3),
                   ("wake_100m_ns", wake * 1e9)]
        elif name == "threshold":
            # Untrimmed: code 16 at the trim condition (27 C, 1.8 V, the corner's process),
            # the spread that the DAC range must cover; printed, never gated.
            untrimmed, _ = bench.threshold(16, "ramp", TRIM_VDD, TRIM_TEMP, True, "untrimmed")
            assert_mv, deassert_mv = bench.threshold(code, "ramp", vdd, temp, False, "held")
            bench.check_draw()
            out = [("code", code), ("untrimmed_mvppd", untrimmed), ("assert_mvppd", assert_mv),
                   ("deassert_mvppd", deassert_mv),
                   ("hysteresis_db", measure.hysteresis_db(assert_mv, deassert_mv))]
        elif name == "model":
            out = model_figures(bench, env, code)
        elif name == "rate":
            slow, _ = bench.threshold(code, "ramp", vdd, temp, True, "rate_100m")
            fast, _ = bench.threshold(code, "fast", vdd, temp, True, "rate_1g25")
            bench.check_draw()
            out = [("assert_100m_mvppd", slow), ("assert_1g25_mvppd", fast),
                   ("ratio_db", measure.ratio_db(fast, slow))]
        else:
            delay = bench.wake(code, vdd, temp)
            bench.check_draw()
            out = [("assert_ns", delay * 1e9)]
        info(f"{bench.runs} transient runs, ngspice {bench.session.seconds:.0f} s, "
             f"wall {time.monotonic() - start:.0f} s; corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
             f"{vdd:g} V, {temp:g} C, schematic unless the core line says extracted")
        figures(out)
        return 0
    except (BenchError, trim.TrimError, SimulationError, MeasureError,
            characterise.CharacterisationError, ModelError) as error:
        print(f"okalinksense.bench {name}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
