import ctypes
import os
import re
import time
from pathlib import Path

from . import measure

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")

# sign-off settings
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set filetype=binary
"""

# lines that void a run
ERROR_LINE = re.compile(r"(?i)(\berror\b|\bfatal\b|singular matrix|timestep too small|"
                        r"no such vector|can't find|cannot|unknown (?:parameter|device|subckt))")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_session_made = False


class SimulationError(Exception):
    """ngspice failed, or gave no result where one was expected."""


def _load_library():
    errors = []
    for name in LIBRARY_NAMES:
        try:
            return ctypes.CDLL(name)
        except OSError as error:
            errors.append(str(error))
    raise SimulationError("cannot load the ngspice shared library: " + "; ".join(errors))


class Session:
    """An ngspice shared-library session in its own run folder, one a process."""

    def __init__(self, folder, log_name="ngspice.log"):
        global _session_made
        if _session_made:
            raise SimulationError("one ngspice session a process (the library keeps one state)")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.folder / log_name, "a", buffering=1)
        self.errors = []
        self.exited = None
        self.seconds = 0.0
        # ngspice reads .spiceinit from the working folder
        os.chdir(self.folder)
        self.lib = _load_library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit),
                           _SEND_DATA(), _SEND_INIT(), _BG_RUNNING(self._on_bg))
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, _SEND_DATA, _SEND_INIT,
                                          _BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        if self.lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise SimulationError("ngSpice_Init failed")
        _session_made = True
        self.loaded = False

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line[7:] if line.startswith("stderr ") else line
        if ERROR_LINE.search(body) and not body.lstrip().lower().startswith(("warning", "note")):
            self.errors.append(body.strip())
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        self.log.write(f"# ngspice asked to exit with status {status}\n")
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    def command(self, text):
        """Run one ngspice command. SimulationError for any error it reports."""
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited (status {self.exited}); no more commands")
        before = len(self.errors)
        self.log.write(f"# > {text if len(text) < 300 else text[:300] + ' ...'}\n")
        start = time.monotonic()
        status = self.lib.ngSpice_Command(text.encode())
        self.seconds += time.monotonic() - start
        new = self.errors[before:]
        if status != 0 or new or self.exited is not None:
            what = "; ".join(new) or f"status {status}, exit {self.exited}"
            raise SimulationError(f"ngspice command `{text.split()[0]} ...` failed: {what}")

    def load(self, deck_path):
        """Read the deck (no .control section): models, netlist and sources."""
        deck_path = Path(deck_path).resolve()
        if not deck_path.is_file():
            raise SimulationError(f"no deck at {deck_path}")
        self.command(f"source {deck_path}")
        self.loaded = True

    def alterparam(self, **values):
        """Change .param values and reset the circuit, which keeps the mismatch draw."""
        for name, value in values.items():
            self.command(f"alterparam {name}={value:.10g}")
        self.command("reset")

    def set_temperature(self, celsius):
        """Set the temperature of the next analyses, until the next reset."""
        self.command(f"option temp={celsius:.10g}")

    def alter_pwl(self, source, times, values):
        """Replace a PWL source's points without a reset."""
        pairs = " ".join(f"{t:.12g} {v:.10g}" for t, v in zip(times, values))
        self.command(f"alter @{source}[pwl] = [ {pairs} ]")

    def alter_dc(self, source, value):
        self.command(f"alter {source} dc={value:.10g}")

    def tran(self, stop, vectors, raw_name, step=1e-10, max_step=None, stop_when=None):
        """Run a transient and return `vectors` as written to raw_name and read back. With
        stop_when (the conditions of ngspice's stop command, "when time > 1e-6 when v(x) > 0.9")
        the run may end where they are all met."""
        if not self.loaded:
            raise SimulationError("no deck loaded")
        raw = self.folder / raw_name
        if raw.exists():
            raw.unlink()
        self.command("save " + " ".join(vectors))
        if stop_when:
            self.command(f"stop {stop_when}")
        limit = f" 0 {max_step:.6g}" if max_step else ""
        try:
            self.command(f"tran {step:.6g} {stop:.12g}{limit}")
        finally:
            if stop_when:
                self.command("delete all")
        self.command(f"write {raw} " + " ".join(vectors))
        data = measure.read_raw(raw)
        end = data["time"][-1]
        early = stop_when and end < stop
        if abs(end - stop) > 1e-6 * stop + 1e-15 and not early:
            raise SimulationError(f"transient stopped at {end:.6g} s, not {stop:.6g} s ({raw.name})")
        return data

    def close(self):
        self.log.close()
