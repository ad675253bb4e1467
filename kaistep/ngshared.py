"""ngspice as a shared library, for benches that decide their next input from the last result."""
import bisect
import ctypes
import os
import re
import subprocess
from pathlib import Path

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so")

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_Source = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                           ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class SimulationError(RuntimeError):
    pass


class Source:
    """A piecewise-linear level that the caller extends as it goes: each change ramps over `edge` seconds."""

    def __init__(self, level, edge):
        self.times, self.levels = [0.0], [level]
        self.edge = edge

    def set(self, time, level):
        start = max(time, self.times[-1])
        here = self.at(start)
        self.times += [start, start + self.edge]
        self.levels += [here, level]

    def at(self, time):
        # ngspice asks for many instants a step, so the segment is found by bisection.
        after = bisect.bisect_right(self.times, time)
        if after >= len(self.times):
            return self.levels[-1]
        if after == 0:
            return self.levels[0]
        span = self.times[after] - self.times[after - 1]
        if span <= 0:
            return self.levels[after - 1]
        fraction = (time - self.times[after - 1]) / span
        return self.levels[after - 1] + (self.levels[after] - self.levels[after - 1]) * fraction


class Ngspice:
    """One ngspice instance in this process. Sources named in `sources` are EXTERNAL in the deck."""

    _loaded = False

    def __init__(self, log_path, sources):
        if Ngspice._loaded:
            raise SimulationError("libngspice holds one circuit a process")
        Ngspice._loaded = True
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.sources = {name.lower(): source for name, source in sources.items()}
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = None
        self._captured = None
        self._callbacks = [_SendChar(self._print), _SendStat(lambda *_: 0), _Exit(self._exit), _Source(self._source)]
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.library.ngSpice_Init_Sync(self._callbacks[3], None, None, ctypes.pointer(ctypes.c_int(0)), None)

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[-1]
        if self._captured is not None:
            self._captured.append(body)
        if body.lower().startswith(("error", "fatal")) or "timestep too small" in body.lower():
            self.errors.append(body)
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = status
        return 0

    def _source(self, value, time, name, _identity, _user):
        source = self.sources.get(name.decode().lower())
        if source is None:
            self.errors.append(f"no level for the external source {name.decode()}")
            value[0] = 0.0
        else:
            value[0] = source.at(time)
        return 0

    def command(self, text):
        self.library.ngSpice_Command(text.encode())
        self._check(text)

    def load(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.library.ngSpice_Circ(array)
        self._check("loading the deck")

    def output(self, text):
        """The lines that a command prints."""
        self._captured = []
        try:
            self.command(text)
            return self._captured
        finally:
            self._captured = None

    def run_to(self, time, first=False):
        """Simulate up to `time` (the transient must be declared long enough in the deck).

        Only the earlier stop conditions are deleted: `delete all` would also drop the deck's
        .save list, and every node would then be kept.
        """
        for line in self.output("status"):
            fields = line.split()
            if len(fields) >= 2 and fields[0].isdigit() and fields[1] == "stop":
                self.command(f"delete {fields[0]}")
        self.command(f"stop when time > {time:.6e}")
        self.command("run" if first else "resume")
        if self.now() < time:
            raise SimulationError(f"the transient stopped at {self.now():.4e} s before {time:.4e} s")

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"no vector {name}")
        info = pointer.contents
        if info.length < 1 or not info.real:
            raise SimulationError(f"the vector {name} is empty")
        return [info.real[index] for index in range(info.length)]

    def last(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or pointer.contents.length < 1 or not pointer.contents.real:
            raise SimulationError(f"no value of {name}")
        return pointer.contents.real[pointer.contents.length - 1]

    def now(self):
        return self.last("time")

    def _check(self, doing):
        self.log.flush()
        if self.errors or self.exited not in (None, 0):
            raise SimulationError(f"ngspice failed while {doing}: {'; '.join(self.errors[:3]) or self.exited}")


def with_cells(deck, header, netlist):
    """A deck's text with the sign-off header and cell netlist included under its title line."""
    title, body = Path(deck).read_text().split("\n", 1)
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"


def batch(folder, name, text, timeout=600):
    """ngspice -b on `text` written as folder/name.sp; returns its log, which is kept as name.log.

    A non-zero exit or an error line in the log raises SimulationError.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", log):
        raise SimulationError(f"the deck {name}.sp failed (exit {run.returncode}), see {name}.log")
    return log
