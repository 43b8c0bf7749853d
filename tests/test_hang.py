"""Hang guard and hung-run retry tests"""

import ctypes
import io
import json
import os
import subprocess
import sys
import time
import traceback
from pathlib import Path
from types import SimpleNamespace

import pytest

from padrate import characterize, models, netlist, ngspice
from padrate.decks import delay

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p2V_3p3V_25C"

# The point whose operating point never returns at fast@5e-09 when the substrate floats, as padrate's decks left it
# before the netlist tied sub! to ground; with the substrate tied it completes
HUNG_ARC = "sg13g2_IOPadInOut30mA.c2p.pad"
HUNG_POINT = ("rise", 2.5, 10.0, "fast", 5e-9, 9.7658)

# Hang guard settings of the child, in seconds of its stand-in clocks
HANG_CPU = 3.0
HALT_POLLS = 200
STEADY_HANG_CPU = 0.2

# Clock seconds of each accepted point in the child's steady run, so that its 30,011 points span 15 times its limit,
# and of each read of the clock in the hung run
POINT_STEP = 1e-4
READ_STEP = 1 / 64

# Hang guard limit of the stand-in runs and their clock's step a poll, both exact in binary so that a quiet span can
# equal the limit
GUARD_CPU = 2.0
GUARD_STEP = 0.25

# Polls in which a stand-in run accepts a point before it goes quiet, longer together than the limit
BUSY_POLLS = 12

# Runs in the order a point tries them while each one hangs
ORDER = [characterize.run_name(recipe, None) for recipe in ngspice.RECIPES] + \
        [characterize.run_name(recipe, ngspice.GMIN_PAIRS[0][0]) for recipe in ngspice.RECIPES]

# Seconds a slow worker takes to close its pipe
SLOW_CLOSE = 0.5


# Hang guard on a real hang, in a child process, since the stuck ngspice thread outlives the run

class _Reads:
    """A hang guard clock that moves a fixed step each time it is read."""

    def __init__(self, step):
        self.step, self.reads = step, 0

    def __call__(self):
        self.reads += 1
        return self.reads * self.step

    def span(self):
        return (self.reads - 1) * self.step


def _hang(folder):
    # the hang was seen with the kit's own diode models, so the child loads those
    kit_netlist = netlist.write(folder, models.KIT)
    characterize._start_worker(str(folder), CORNER, 1, models.KIT, kit_netlist)
    session = characterize._worker["state"].session
    report = {}

    # run for many HANG_CPU on a clock that moves only with accepted points
    ngspice.HANG_CPU = STEADY_HANG_CPU
    session.clock = lambda: session.count * POINT_STEP
    session.load("stall", (CASES / "stall.sp").read_text())
    run = session.transient(1e-12, 3e-8, "fast")
    report["steady"] = {"status": run.status, "points": run.points, "span": run.cpu}

    # hang in the operating point of the written deck on the netlist with its substrate tie cut, on a clock that
    # moves each poll
    untied = folder / "untied.sp"
    untied.write_text("\n".join(line for line in kit_netlist.read_text().splitlines()
                                 if line not in netlist.SUBSTRATE) + "\n")
    written = delay.deck
    delay.deck = lambda arc, corner, ports, model_lines, _: written(arc, corner, ports, model_lines, untied)
    ngspice.HANG_CPU, ngspice.HALT_POLLS = HANG_CPU, HALT_POLLS
    clock = session.clock = _Reads(READ_STEP)
    arc = characterize.arc_named(HUNG_ARC)
    start = time.time()
    try:
        report["returned"] = characterize._timing_run(arc, *HUNG_POINT)[1]["status"]
    except ngspice.SessionHung as error:
        report["attempt"] = error.attempt
    report.update(points=session.count, reads=clock.reads, span=clock.span(), wall=time.time() - start)
    return report


@pytest.fixture(scope="module")
def hang_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hang")
    start = time.time()
    result = subprocess.run([sys.executable, __file__, str(folder)], capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0 and lines, f"hang child failed ({result.returncode}): {result.stderr[-2000:]}"
    report = json.loads(lines[-1])
    report["child"] = time.time() - start
    print(f"hang child: {report}")
    return report


def test_steady_run_longer_than_hang_cpu(hang_report):
    steady = hang_report["steady"]
    print(f"HANG_CPU {STEADY_HANG_CPU} s at {POINT_STEP} s a point, steady run: {steady['status']} after "
          f"{steady['points']} points, {steady['span']:.2f} s")
    assert steady["status"] == "ended"
    assert steady["span"] == pytest.approx(steady["points"] * POINT_STEP)
    assert steady["span"] > 2 * STEADY_HANG_CPU


def test_hung_operating_point(hang_report):
    print(f"{HUNG_ARC} {HUNG_POINT}: {hang_report.get('attempt')} after {hang_report['points']} points, "
          f"{hang_report['reads']} reads at {READ_STEP} s, {hang_report['span']:.3f} s "
          f"({hang_report['wall']:.1f} s on the host)")
    assert hang_report.get("attempt") == "fast@5e-09"
    assert hang_report["points"] == 0

    # the guard fires on the first read past the limit, then reads the clock at most once a poll of the halt
    assert HANG_CPU < hang_report["span"] <= HANG_CPU + (HALT_POLLS + 2) * READ_STEP


def test_hung_attempt_is_the_run_name(hang_report):
    print("SessionHung names its run as run_name does")
    assert hang_report.get("attempt") == characterize.run_name(HUNG_POINT[3], HUNG_POINT[4])


def test_unknown_arc_refused():
    print("an arc name with a typo")
    with pytest.raises(KeyError, match="no arc"):
        characterize.arc_named("sg13g2_IOPadInOut30mA.c2p.pads")


# Hang guard at its limit, on a stand-in libngspice

class _Scripted:
    """libngspice as the hang guard sees it. A run takes a step of the clock on each poll (a call of
    ngSpice_running), accepts a point on each poll its script marks, and ends with its script or at the poll after a
    halt. It signals its thread's end as it starts, so that the session polls ngSpice_running from the first poll."""

    def __init__(self):
        self.time, self.script, self.halted, self.times = 0.0, [], False, []
        self.ngSpice_running = lambda: self._poll()
        self.ngGet_Vec_Info = lambda name: ctypes.pointer(self._vector())

    def ngSpice_Init(self, *callbacks):
        self.send_data, self.running = callbacks[3], callbacks[5]

    def ngSpice_Command(self, line):
        if line.startswith(b"bg_tran"):
            self.running(True, 0, None)
        elif line == b"bg_halt":
            self.halted = True
        return 0

    def _poll(self):
        if self.halted or not self.script:
            return False
        self.time += GUARD_STEP
        if self.script.pop(0):
            self._send(len(self.times) * 1e-12)
        return True

    def _send(self, now):
        self.times.append(now)
        value = ngspice._VecValues(b"time", now, 0.0, True, False)
        vectors = (ctypes.POINTER(ngspice._VecValues) * 1)(ctypes.pointer(value))
        self.send_data(ctypes.pointer(ngspice._VecValuesAll(1, 0, vectors)), 1, 0, None)

    def _vector(self):
        self.data = (ctypes.c_double * len(self.times))(*self.times)
        return ngspice._VectorInfo(b"time", 0, 0, ctypes.cast(self.data, ctypes.POINTER(ctypes.c_double)), None,
                                   len(self.times))


@pytest.fixture
def scripted(tmp_path, monkeypatch):
    library = _Scripted()
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setattr(ngspice.ctypes, "CDLL", lambda name: library)
    monkeypatch.setattr(ngspice.Session, "_library", None)
    monkeypatch.setattr(ngspice, "HANG_CPU", GUARD_CPU)
    return ngspice.Session(tmp_path / "session"), library


def test_guard_clock_is_cpu_time(scripted):
    print("a session's own hang guard clock")
    session, _ = scripted
    assert session.clock is time.process_time


@pytest.mark.parametrize("quiet, status", [
    (GUARD_CPU - GUARD_STEP, "ended"),
    (GUARD_CPU, "ended"),
    (GUARD_CPU + GUARD_STEP, "hung"),
], ids=["under", "at", "past"])
def test_quiet_span_at_the_limit(scripted, quiet, status):
    print(f"HANG_CPU {GUARD_CPU} s: {BUSY_POLLS * GUARD_STEP} s of points, then {quiet} s without one, {status}")
    session, library = scripted
    session.clock = lambda: library.time
    library.script = [True] * BUSY_POLLS + [False] * round(quiet / GUARD_STEP)
    run = session.transient(1e-12, 1e-9, "fast")
    assert run.status == status
    assert run.points == BUSY_POLLS and len(run.vectors["time"]) == BUSY_POLLS
    assert run.cpu == BUSY_POLLS * GUARD_STEP + quiet


# Exclusion in _timing_run, with stand-ins for the worker and the procedure

@pytest.fixture
def procedure(monkeypatch):
    calls = []

    def run(worker, arc, edge, slew, external, recipe, gmin):
        calls.append((recipe, gmin, external))
        return {"delay": 1.0, "transition": 0.5}, {"recipe": recipe, "gmin": gmin or 0.0, "status": "settled"}

    monkeypatch.setitem(characterize._worker, "state", SimpleNamespace(exclude=("fast@5e-09",), hashes={}))
    monkeypatch.setitem(characterize.PROCEDURES, "delay", SimpleNamespace(run=run))
    return calls


def test_excluded_run_is_skipped(procedure):
    print("fast@5e-09 excluded: not run, recorded as hung")
    values, attempt = characterize._timing_run(characterize.arc_named(HUNG_ARC), *HUNG_POINT)
    assert values is None
    assert attempt == {"recipe": "fast", "gmin": 5e-9, "status": "hung", "points": 0, "cpu": 0.0}
    assert procedure == []


@pytest.mark.parametrize("recipe, gmin", [("fast", 5.00001e-9), ("fast", 1e-8), ("alternate", 5e-9), ("fast", None)])
def test_run_beside_an_excluded_one(procedure, recipe, gmin):
    print(f"fast@5e-09 excluded: {characterize.run_name(recipe, gmin)} is run")
    values, attempt = characterize._timing_run(characterize.arc_named(HUNG_ARC), "rise", 2.5, 10.0, recipe, gmin,
                                               9.7658)
    assert values == {"delay": 1.0, "transition": 0.5}
    assert procedure == [(recipe, gmin, 9.7658)]


def test_run_name_of_default_gmin():
    print("run names at the default gmin")
    assert characterize.run_name("fast", None) == "fast@0"
    assert characterize.run_name("fast", 0.0) == "fast@0"
    assert characterize.run_name("loose", 1.5e-8) == "loose@1.5e-08"


def test_timing_run_without_a_worker(monkeypatch):
    print("a run before any worker has started")
    monkeypatch.delitem(characterize._worker, "state", raising=False)
    with pytest.raises(KeyError):
        characterize._timing_run(characterize.arc_named(HUNG_ARC), *HUNG_POINT)


# Exclusion set by _run_task

@pytest.fixture
def worker(monkeypatch):
    state = SimpleNamespace(exclude=("stale@0",), hashes={})
    monkeypatch.setitem(characterize._worker, "state", state)
    monkeypatch.setattr(characterize, "timing_point", lambda task: dict(task, seen=state.exclude))
    return state


@pytest.mark.parametrize("exclude, expected", [
    ("fast@0,alternate@5e-09", ("fast@0", "alternate@5e-09")),
    ("fast@0,", ("fast@0",)),
    ("", ()),
    (None, ()),
], ids=["two", "trailing-comma", "empty", "missing"])
def test_exclude_from_task(worker, exclude, expected):
    print(f"task {'without exclude' if exclude is None else f'exclude {exclude!r}'}: {expected}")
    task = {"kind": "timing"} if exclude is None else {"kind": "timing", "exclude": exclude}
    assert characterize._run_task(task)["seen"] == expected


def test_exclude_cleared_by_next_task(worker):
    print("a task without exclude after one with it")
    characterize._run_task({"kind": "timing", "exclude": "fast@0"})
    assert characterize._run_task({"kind": "timing"})["seen"] == ()


def test_garbled_exclude_refused(worker):
    print("task exclude None")
    with pytest.raises(AttributeError):
        characterize._run_task({"kind": "timing", "exclude": None})


def test_task_without_kind_refused(worker):
    print("task without a kind")
    with pytest.raises(KeyError):
        characterize._run_task({"exclude": "fast@0"})


# Pool, with characterize._serve driven by a scripted procedure in place of ngspice

def _serve_scripted(root, corner_name, index, connection, *sides):
    """The pool's worker loop, whose runs hang where the root's hangs file lists them."""
    root = Path(root)
    hangs = set((root / "hangs").read_text().splitlines())

    def run(worker, arc, edge, slew, external, recipe, gmin):
        name = characterize.run_name(recipe, gmin)
        with open(root / "runs", "a") as log:
            log.write(f"{index} {external:g} {name}\n")
        if f"{external:g} {name}" in hangs:
            raise ngspice.SessionHung(f"{name} hangs by script", name)
        if f"{external:g} dies" in hangs and not (root / "died").exists():
            (root / "died").write_text("")
            os._exit(9)
        return {"delay": 1.0, "transition": 0.5}, {"recipe": recipe, "gmin": gmin or 0.0, "status": "settled",
                                                   "points": 1, "cpu": 0.0}

    characterize._start_worker = lambda *arguments: characterize._worker.update(
        state=SimpleNamespace(exclude=(), hashes={}))
    characterize.PROCEDURES["delay"] = SimpleNamespace(run=run)
    characterize._serve(str(root), corner_name, index, connection, *sides)


class _SlowClose:
    """A worker's end of its pipe that closes late, as when the worker is descheduled after its last send."""

    def __init__(self, connection):
        self.connection = connection

    def __getattr__(self, name):
        return getattr(self.connection, name)

    def close(self):
        time.sleep(SLOW_CLOSE)
        self.connection.close()


def _serve_slow_to_close(root, corner_name, index, connection, *sides):
    _serve_scripted(root, corner_name, index, _SlowClose(connection), *sides)


def _task(load):
    return {"kind": "timing", "arc": HUNG_ARC, "edge": "rise", "slew": 2.5, "load": load, "role": "grid"}


def _pool(root, monkeypatch, hangs, serve=_serve_scripted):
    (root / "hangs").write_text("".join(f"{load:g} {name}\n" for load, name in hangs))
    (root / "runs").write_text("")
    monkeypatch.setattr(characterize, "_serve", serve)
    return characterize.Pool(root, CORNER, workers=1)


def _runs(root):
    return [line.split() for line in (root / "runs").read_text().splitlines()]


def test_pool_hangs_within_retries(tmp_path, monkeypatch):
    hung = ORDER[:characterize.HUNG_RETRIES]
    print(f"{len(hung)} hung runs on one point: {hung}")
    pool = _pool(tmp_path, monkeypatch, [(10.0, name) for name in hung])
    out = io.StringIO()
    try:
        records = pool.run([_task(10.0)], out=out)
    finally:
        pool.close()
    record, = records
    assert "failure" not in record and "hung" not in record
    assert record["delay"] == 1.0
    assert record["exclude"] == ",".join(hung)
    assert record["task_cpu"] >= 0 and "spent" not in record
    assert out.getvalue().count("going on without it") == len(hung)
    assert pool.started == len(hung) + 1

    # each hung run tried once, on its own worker, and the point finished on the first gmin pair
    pair = [characterize.run_name("fast", gmin) for gmin in ngspice.GMIN_PAIRS[0]]
    assert [(int(index), name) for index, _, name in _runs(tmp_path)] == \
        [*enumerate(hung, 1), *[(len(hung) + 1, name) for name in pair]]


def test_pool_hangs_past_retries(tmp_path, monkeypatch):
    hung = ORDER[:characterize.HUNG_RETRIES + 1]
    print(f"{len(hung)} hung runs on one point: {hung}")
    pool = _pool(tmp_path, monkeypatch, [(10.0, name) for name in hung])
    out = io.StringIO()
    try:
        record, = pool.run([_task(10.0)], out=out)
    finally:
        pool.close()
    assert record["hung"] == hung[-1]
    assert record["failure"].startswith("SessionHung")
    assert record["exclude"] == ",".join(hung[:-1])
    assert "delay" not in record
    assert out.getvalue().count("going on without it") == characterize.HUNG_RETRIES
    assert [(int(index), name) for index, _, name in _runs(tmp_path)] == list(enumerate(hung, 1))


def test_pool_replaces_a_dead_worker(tmp_path, monkeypatch):
    print("an idle worker killed before its task is sent")
    pool = _pool(tmp_path, monkeypatch, [])
    try:
        process = pool.live[0]["process"]
        process.terminate()
        process.join(timeout=30)
        records = pool.run([_task(1.0)], out=io.StringIO())
    finally:
        pool.close()
    assert records[0]["delay"] == 1.0
    assert pool.started == 2
    assert {index for index, _, _ in _runs(tmp_path)} == {"2"}


def test_task_cpu_lost_with_a_worker_that_died_on_it(tmp_path, monkeypatch):
    print("a worker that dies on its point once: the point completes on a fresh one, its CPU unknown")
    pool = _pool(tmp_path, monkeypatch, [(5.0, "dies")])
    try:
        records = pool.run([_task(5.0), _task(1.0)], out=io.StringIO())
    finally:
        pool.close()
    by_load = {record["load"]: record for record in records}
    assert by_load[5.0]["delay"] == 1.0 and by_load[5.0]["task_cpu"] is None
    assert by_load[1.0]["task_cpu"] >= 0


def test_cpu_over_tries():
    print("CPU of tries added up, unknown once any try's is")
    assert characterize._added(0.0, 1.5) == 1.5
    assert characterize._added(2.0, 1.5) == 3.5
    assert characterize._added(None, 1.5) is None
    assert characterize._added(2.0, None) is None


def test_pool_after_a_worker_slow_to_close(tmp_path, monkeypatch):
    # After a point's last hung record the pool keeps its worker, which is on its way out. Until the worker has
    # closed its pipe it counts as alive, so the pool sends it the next point, and closing with that point unread
    # resets the pipe under the pool.
    hung = ORDER[:characterize.HUNG_RETRIES + 1]
    print(f"{len(hung)} hung runs, the worker closing its pipe {SLOW_CLOSE} s after its last record, then a "
          f"healthy point")
    pool = _pool(tmp_path, monkeypatch, [(10.0, name) for name in hung], serve=_serve_slow_to_close)
    out = io.StringIO()
    try:
        records = pool.run([_task(10.0), _task(1.0)], out=out)
    finally:
        pool.close()
    assert [record.get("delay") for record in records] == [None, 1.0]
    assert "worker died" not in out.getvalue()


if __name__ == "__main__":
    try:
        print(json.dumps(_hang(Path(sys.argv[1]).resolve())), flush=True)
    except Exception:
        traceback.print_exc()
        sys.stderr.flush()
        os._exit(1)

    # the stuck ngspice thread would keep the process alive
    os._exit(0)
