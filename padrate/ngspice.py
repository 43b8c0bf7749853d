"""ngspice sessions through libngspice"""

import collections
import contextlib
import ctypes
import os
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, measure, models

# Recipes in the order they are tried. The alternate recipe keeps the default sparse solver, because switching a
# loaded circuit to KLU and back crashes libngspice once KLU has failed a factorisation.
RECIPES = {
    "fast": "method=gear",
    "alternate": "method=gear reltol=4e-3 vntol=1e-5 abstol=1e-11",
    "loose": "method=gear reltol=1e-2",
}

# Options that a recipe may change, with ngspice's defaults
DEFAULT_OPTIONS = "method=trap reltol=1e-3 vntol=1e-6 abstol=1e-12 chgtol=1e-14 gmin=1e-12"

# Raised gmin pairs for the zero-gmin extrapolation, each tried where the ones before fail. The delay is linear in
# gmin only below about 2e-9 S and saturates above it (the input pad's fall delay moves 4.8 ps per nS near zero and
# 0.2 ps per nS at 2e-8), so the lowest pair that completes is used. Completion at raised gmin is patchy, hence the list.
# The last pair is there for points of the bidirectional pad at 10 pF (c2p rising at 0.64 ns, enable rising at
# 1.26 ns) where every recipe stalls below 2e-8 S.
GMIN_PAIRS = ((1e-9, 2e-9), (2e-9, 4e-9), (5e-9, 1e-8), (1e-8, 2e-8), (1e-8, 3e-8), (1.5e-8, 3e-8), (2e-8, 3e-8))

# Accepted time points after which a run counts as stalled
POINT_LIMIT = 50_000

# A stretch of accepted points whose mean step is below MIN_STEP also counts as a stall
STALL_POINTS = 300
MIN_STEP = 1e-13


# CPU seconds that a run may spend without accepting a time point before it counts as hung. An accepted point
# takes milliseconds, but a run that accepts none never reaches the count rules above: survey and build runs of
# the 16 and 30 mA pads were seen to spin for over an hour in one time step.
HANG_CPU = 60

# Polls after a halt request within which a hung run must end; past them the session cannot go on
HALT_POLLS = 20_000

# Seconds between the main thread's looks at a running transient. ngspice's thread goes on accepting points until
# the halt arrives, so every run is cut where its stop rule fired (Session.transient).
POLL_SECONDS = 0.0005


class NgspiceError(Exception):
    pass


def _text(line):
    """A line of ngspice's output without the stream's name that the shared library puts before it."""
    return line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line


class SessionHung(NgspiceError):
    """A hung run did not end on a halt request, so its session is lost."""

    def __init__(self, message, attempt):
        super().__init__(message)
        self.attempt = attempt


class _VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(_VecValues)))]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VecValuesAll), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_Running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def read_printed(lines, name):
    """The value that ngspice's print gave for name, from its output lines; a missing or garbled line raises."""
    found = [line for line in lines if line.strip().lower().startswith(f"{name.lower()} =")]
    if len(found) != 1:
        raise NgspiceError(f"print {name} gave no value: " + " | ".join(lines)[-200:])
    try:
        return float(found[0].split("=", 1)[1])
    except ValueError:
        raise NgspiceError(f"print {name} gave {found[0].strip()!r}") from None


@dataclass
class Stop:
    """Ends a run once a vector has settled past a time.

    A relative stop compares the vector's magnitude as a share of its first value, the operating point's.
    """
    vector: str
    after: float
    above: float | None = None
    below: float | None = None
    relative: bool = False
    reference: float | None = None

    def met(self, now, value):
        if self.relative:
            if self.reference is None:
                self.reference = abs(value)
            value = abs(value) / self.reference if self.reference else 0.0
        if now < self.after:
            return False
        if self.above is not None:
            return value >= self.above
        return value <= self.below


class EventStop:
    """Ends an electromigration event once its window closes (measure.window_closed), after a time.

    vectors maps each pin to the ngspice vector of its current into the cell, taken with the sign of sign; outputs
    maps each output's voltage vector to its final rail and swing, the event's own output first. Each pin's current
    is kept with its static current taken off (measure.static_level): its first value, the operating point's, up to
    middle, the input's 50 percent crossing, and from there on its value in afters, the state after the event.
    displaced holds each pin's displacement current as a share of the output's (measure.window_closed).
    """

    def __init__(self, after, outputs, share, vectors, output_pin, carrying, middle, afters, displaced=None,
                 sign=-1.0, capacity=1024):
        self.after, self.outputs, self.share, self.middle = after, dict(outputs), share, middle
        self.afters, self.displaced = dict(afters), displaced
        self.vectors, self.output_pin, self.carrying, self.sign = dict(vectors), output_pin, carrying, sign
        self.peaks = {pin: 0.0 for pin in self.vectors}
        self.change_peaks = {pin: 0.0 for pin in self.vectors}
        self.starts = None
        self.count = 0
        self.history = {pin: np.empty(capacity) for pin in self.vectors}
        self.names = (*self.outputs, *self.vectors.values())

    def _keep(self, now, present):
        """Append each pin's present current, its static level taken off, doubling the arrays when full."""
        if self.count == len(next(iter(self.history.values()))):
            self.history = {pin: np.concatenate((values, np.empty(len(values))))
                            for pin, values in self.history.items()}
        for pin, value in present.items():
            static = self.starts[pin] if now < self.middle else self.afters[pin]
            self.history[pin][self.count] = value - static
        self.count += 1

    def met(self, now, values):
        voltages = dict(zip(self.outputs, values))
        currents = values[len(self.outputs):]
        present = {pin: self.sign * value for pin, value in zip(self.vectors, currents)}
        if self.starts is None:
            self.starts = dict(present)
        for pin, value in present.items():
            if abs(value) > abs(self.peaks[pin]):
                self.peaks[pin] = value
            if abs(value - self.starts[pin]) > abs(self.change_peaks[pin]):
                self.change_peaks[pin] = value - self.starts[pin]
        self._keep(now, present)
        if now < self.after:
            return False
        levels = {name: (voltages[name], *rail) for name, rail in self.outputs.items()}
        return measure.window_closed(levels, self.share, present, self.starts, self.peaks, self.change_peaks,
                                     self.output_pin, self.carrying, self.afters,
                                     {pin: values[:self.count] for pin, values in self.history.items()},
                                     self.displaced)


@dataclass
class Run:
    status: str                      # settled, ended, stalled, hung, aborted
    points: int                      # accepted points, up to the one where the stop rule fired
    vectors: dict = field(default_factory=dict)
    log: list = field(default_factory=list)
    cpu: float = 0.0
    readback: dict = field(default_factory=dict)


class Session:
    """One libngspice instance in this process, working in its own run folder."""

    _library = None

    def __init__(self, folder, seed=1, diodes=models.CORRECTED):
        if diodes not in models.SIDES:
            raise models.ModelError(f"no diode models named {diodes}; choose {' or '.join(models.SIDES)}")
        if Session._library is not None:
            raise NgspiceError("one ngspice session per process")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.diodes = diodes
        shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", self.folder / ".spiceinit")
        os.environ["PDK"] = kit.KIT
        os.chdir(self.folder)

        self.output = []
        self.signals = []
        self.missing = None
        self.count = 0
        self.stop = None
        self.stopped = self.stalled = False
        self.fired = None
        self.now = 0.0
        self.recent = collections.deque(maxlen=STALL_POINTS)
        self.watching = False
        self._index = None

        # time the hang guard in CPU seconds
        self.clock = time.process_time

        self._callbacks = [_SendChar(self._on_char), _SendStat(lambda *args: 0), _Exit(self._on_exit),
                           _SendData(self._on_data), _SendInit(self._on_init), _Running(self._on_running)]

        library = ctypes.CDLL("libngspice.so")
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_running.restype = ctypes.c_bool
        library.ngSpice_Init(*self._callbacks, None)
        Session._library = self.lib = library

        # ngspice runs two threads per run unless told before anything loads
        self.command("set num_threads=1")
        self.command(f"setseed {int(seed)}")
        self.current = None

    # library callbacks
    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.output.append(f"ngspice exit {status}")
        return 0

    def _on_running(self, flag, ident, user):
        self.signals.append(bool(flag))
        return 0

    def _on_init(self, info, ident, user):
        self._index = None
        return 0

    def _on_data(self, values, count, ident, user):
        # only a transient's points are watched; a small-signal run's come with no time vector
        if not self.watching:
            return 0
        self.count += 1
        data = values.contents
        if self._index is None:
            names = [data.vecsa[i].contents.name.decode().lower() for i in range(data.veccount)]
            wanted = [name.lower() for name in getattr(self.stop, "names", None) or
                      ((self.stop.vector,) if self.stop else ())]
            found = [name if name in names else f"v({name})" for name in wanted]
            absent = [name for name, item in zip(wanted, found) if item not in names]
            if absent:
                self.missing = absent[0]
                self.stalled = True
                return 0
            self._index = (names.index("time"), *[names.index(name) for name in found])
        now = data.vecsa[self._index[0]].contents.creal

        # count collapsed steps over the last stretch of points
        self.recent.append(now)
        self.now = now
        if len(self.recent) == STALL_POINTS and now - self.recent[0] < (STALL_POINTS - 1) * MIN_STEP:
            self.stalled = True

        if self.stop is not None and not self.stopped:
            values = [data.vecsa[index].contents.creal for index in self._index[1:]]
            self.stopped = self.stop.met(now, values if hasattr(self.stop, "names") else values[0])
            if self.stopped:
                self.fired = self.count
        return 0

    # commands
    def command(self, line):
        if self.lib.ngSpice_Command(line.encode()) != 0:
            raise NgspiceError(f"ngspice refused: {line}")

    def threads(self):
        """The num_threads variable as ngspice holds it."""
        mark = len(self.output)
        self.command("echo $num_threads")
        return int(self.output[mark:][-1].split()[-1])

    def load(self, name, deck_text):
        """Write a deck into the run folder and make it the session's one circuit."""
        if self.current == (name, deck_text):
            return
        if self.current is not None:
            self.command("remcirc")
        self.current = None
        path = self.folder / f"{name}.sp"
        path.write_text(deck_text)
        mark = len(self.output)
        self.command(f"source {path.name}")
        errors = [line for line in self.output[mark:] if "rror" in line and "stderr" in line]
        if errors:
            raise NgspiceError(f"{path}: " + "; ".join(errors[:3]))
        self.diode_transit_times(path)
        self.current = (name, deck_text)

    def diode_transit_times(self, path=None):
        """List the loaded circuit's dantenna diodes from its expanded listing, read each one's tt back with showmod,
        and stop unless every one is the session's side. showmod takes device names but not a nested model's name,
        and the kit's global darea card stays loaded in every session, so the devices are read one by one. A deck
        with no subcircuit instance holds no cell, and has nothing to read."""
        mark = len(self.output)
        self.command("listing e")
        listing = [_text(line) for line in self.output[mark:]]
        del self.output[mark:]
        devices = models.dantenna_diodes(listing)
        if not devices and not models.has_instances(listing):
            return {}
        try:
            values = {}
            for device in devices:
                mark = len(self.output)
                self.command(f"showmod {device} : tt")
                values[device] = models.read_back([_text(line) for line in self.output[mark:]], device)
            return models.check_side(values, self.diodes)
        except models.ModelError as error:
            self.command("remcirc")
            self.current = None
            raise models.ModelError(f"{path or 'the circuit'}: {error}") from None

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise NgspiceError(f"no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    @contextlib.contextmanager
    def _analysis(self, line, options, what):
        """Run one analysis that reports no time points, raise if its log names an error, and clear its plot once
        the caller has read it."""
        for option in options:
            self.command(f"option {option}")
        self.watching = False
        mark = len(self.output)
        self.command(line)
        log = self.output[mark:]
        try:
            if any("rror" in line or "aborted" in line or "failed" in line for line in log):
                raise NgspiceError(f"{what} failed: " + " | ".join(line for line in log if "stderr" in line)[-300:])
            yield
        finally:
            self.command("destroy all")

    def admittances(self, sources, frequency):
        """The small-signal branch currents of sources at one frequency, at the default options: complex numbers by
        source."""
        with self._analysis(f"ac lin 1 {frequency:.6g} {frequency:.6g}", [DEFAULT_OPTIONS], "the small-signal run"):
            values = {}
            for source in sources:
                pointer = self.lib.ngGet_Vec_Info(f"{source}#branch".encode())
                if not pointer or not pointer.contents.v_compdata or pointer.contents.v_length != 1:
                    raise NgspiceError(f"the small-signal run gave no complex current of {source}")
                pair = ctypes.cast(pointer.contents.v_compdata, ctypes.POINTER(ctypes.c_double))
                values[source] = complex(pair[0], pair[1])
            return values

    def operating_point(self, recipe, gmin=None, vectors=()):
        """The operating point's values of the named vectors, by the recipe's options and gmin."""
        options = [DEFAULT_OPTIONS, RECIPES[recipe]] + ([f"gmin={gmin:g}"] if gmin is not None else [])
        with self._analysis("op", options, "the operating point"):
            values = {}
            for name in vectors:
                value = self.vector(name)
                if value.size != 1 or not np.isfinite(value[0]):
                    raise NgspiceError(f"the operating point gave no value of {name}")
                values[name] = float(value[0])
            return values

    def read(self, name):
        """The value of a device parameter, as '@cload[c]', by ngspice's print."""
        mark = len(self.output)
        self.command(f"print {name}")
        lines = [_text(line) for line in self.output[mark:]]
        return read_printed(lines, name)

    def transient(self, step, stop_time, recipe, gmin=None, stop=None, vectors=(), limit=None, readback=()):
        """Run one transient and return its vectors; halted on the stop rule or the point limit. readback names
        device parameters read after the run, before a reset returns the circuit to its deck."""
        self.command(f"option {DEFAULT_OPTIONS}")
        self.command(f"option {RECIPES[recipe]}")
        if gmin is not None:
            self.command(f"option gmin={gmin:g}")

        limit = limit or POINT_LIMIT
        self.count, self.stop, self.stopped, self.stalled, self._index = 0, stop, False, False, None
        self.fired = None
        self.watching = True
        self.missing = None
        self.now = -1.0
        self.recent.clear()
        mark, signals = len(self.output), len(self.signals)
        start = self.clock()
        self.command(f"bg_tran {step:.6g} {stop_time:.6g} 0 {step:.6g}")

        # wait for the thread's own end signal, since ngSpice_running is false until the thread has started
        halted, seen, quiet, polls = None, 0, start, 0
        while True not in self.signals[signals:] or self.lib.ngSpice_running():
            if self.count != seen:
                seen, quiet = self.count, self.clock()
            if halted is None and (self.stopped or self.stalled or self.count >= limit):
                halted = "settled" if self.stopped else "stalled"
                self.command("bg_halt")
            elif halted is None and self.clock() - quiet > HANG_CPU:
                halted = "hung"
                self.command("bg_halt")
            if halted == "hung":
                polls += 1
                if polls > HALT_POLLS:
                    raise SessionHung(f"a {recipe} run at gmin {gmin or 0:g} accepted no point for {HANG_CPU} CPU s "
                                      f"after {self.count} points and did not end on a halt", f"{recipe}@{gmin or 0:g}")
            time.sleep(POLL_SECONDS)
        cpu = self.clock() - start

        log = self.output[mark:]
        if self.missing:
            self.command("destroy all")
            raise NgspiceError(f"the stop rule names {self.missing}, which the circuit does not save")
        if halted is None:
            aborted = any("aborted" in line or "too small" in line or "rror" in line for line in log)
            halted = "aborted" if aborted else ("settled" if self.stopped else "ended")
        self.watching = False

        # keep the points up to the one where the stop rule fired; those the thread accepted before the halt
        # reached it vary with the host's threads
        points = self.fired if self.stopped else self.count
        run = Run(halted, points, log=log, cpu=cpu)
        if self.count:
            run.vectors = {name: self.vector(name)[:points] for name in ("time", *vectors)}
            run.readback = {name: self.read(name) for name in readback}
        self.stop = None

        # A halted analysis leaves its matrix factored, and the next run would trip over it, so the circuit is
        # set up afresh; old plots go too, to hold memory flat over thousands of runs.
        self.command("destroy all")
        if halted in ("settled", "stalled", "hung"):
            self.command("reset")
        return run
