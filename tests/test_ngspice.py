"""ngspice session tests"""

import collections
import ctypes
import json
import os
import re
import shutil
import string
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from padrate import characterize, kit, models, netlist, ngspice

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p2V_3p3V_25C"

# Point limit of the stall runs, far below what the stall deck needs at a 1 ps step
LIMIT = 2000

# The timing point compared with a second simulation
ARC = "sg13g2_IOPadIn.pad.p2c"
SLEW = 0.12
LOAD = 0.096
TOLERANCE_PCT = 1.0


# Model lines

def test_model_lines_of_the_typical_corner():
    print("typical corner model sections")
    folder = kit.kit_root() / "libs.tech/ngspice/models"
    lines = models.lines(kit.corner(CORNER))
    assert f".lib {folder}/cornerMOSlv.lib mos_tt" in lines
    assert f".lib {folder}/cornerMOShv.lib mos_tt" in lines
    assert f".lib {folder}/cornerDIO.lib dio_tt" in lines


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_model_sections_exist(name):
    print(f"{name} model files and sections")
    for line in models.lines(kit.corner(name)):
        words = line.split()
        path = Path(words[1])
        assert path.is_file(), line
        if words[0] == ".lib":
            sections = re.findall(r"^\.lib\s+(\S+)", path.read_text(errors="replace"), flags=re.MULTILINE | re.IGNORECASE)
            assert words[2] in sections, line


# Stop rule

def test_stop_above():
    print("stop once at or above 3.135 V after 1 ns")
    stop = ngspice.Stop("pad", 1e-9, above=3.135)
    assert stop.met(1e-9, 3.135)
    assert not stop.met(1e-9, 3.134)
    assert not stop.met(0.999e-9, 3.3)


def test_stop_below():
    print("stop once at or below 0.06 V after 1 ns")
    stop = ngspice.Stop("p2c", 1e-9, below=0.06)
    assert stop.met(2e-9, 0.06)
    assert not stop.met(2e-9, 0.0601)
    assert not stop.met(0.999e-9, 0.0)


def test_relative_stop_takes_its_first_value():
    # The operating point's -2 mA comes before the time, and later values count as shares of it
    print("relative stop at 10 percent of the first value, after 1 ns")
    stop = ngspice.Stop("vprobe#branch", 1e-9, below=0.1, relative=True)
    assert not stop.met(0.0, -2e-3)
    assert stop.reference == 2e-3
    assert not stop.met(2e-9, -4e-3)
    assert stop.reference == 2e-3


@pytest.mark.parametrize("value, met", [
    (-0.2e-3, True),
    (-0.1999e-3, True),
    (-0.2001e-3, False),
    (0.1999e-3, True),
    (0.2001e-3, False),
], ids=["on", "just-past", "just-short", "sign-flipped-past", "sign-flipped-short"])
def test_relative_stop_below(value, met):
    print(f"{value:g} A against a first value of -2 mA: met {met}")
    stop = ngspice.Stop("vprobe#branch", 1e-9, below=0.1, relative=True)
    stop.met(0.0, -2e-3)
    assert stop.met(2e-9, value) is met


def test_relative_stop_above():
    print("relative stop at 150 percent of a first value of 2 mA")
    stop = ngspice.Stop("vprobe#branch", 1e-9, above=1.5, relative=True)
    stop.met(0.0, 2e-3)
    assert stop.met(2e-9, 3.0001e-3)
    assert stop.met(2e-9, -3.0001e-3)
    assert not stop.met(2e-9, 2.9999e-3)


def test_relative_stop_before_its_time():
    print("a current at zero before 1 ns")
    stop = ngspice.Stop("vprobe#branch", 1e-9, below=0.1, relative=True)
    stop.met(0.0, -2e-3)
    assert not stop.met(0.999e-9, 0.0)
    assert stop.met(1e-9, 0.0)


def test_relative_stop_from_a_zero_reference():
    # A pad that carries nothing at its operating point counts as released, and measure.release rejects the run
    print("relative stop whose first value is zero")
    below = ngspice.Stop("vprobe#branch", 1e-9, below=0.1, relative=True)
    assert not below.met(0.0, 0.0)
    assert below.reference == 0.0
    assert not below.met(0.999e-9, 2e-3)
    assert below.met(1e-9, 2e-3)

    above = ngspice.Stop("vprobe#branch", 1e-9, above=1.5, relative=True)
    above.met(0.0, 0.0)
    assert not above.met(2e-9, 2e-3)


def test_absolute_stop_keeps_no_reference():
    print("a plain stop compares the value itself")
    stop = ngspice.Stop("pad", 1e-9, below=0.1)
    assert not stop.met(0.0, 2.0)
    assert stop.reference is None
    assert stop.met(2e-9, 0.1)
    assert not stop.met(2e-9, 0.1001)


# Collapse rule, fed straight into the data callback

def _stalled(steps):
    """Whether the session's data callback flags a stall for accepted points at these steps."""
    state = SimpleNamespace(count=0, _index=None, stop=None, stopped=False, stalled=False, now=0.0, watching=True,
                            recent=collections.deque(maxlen=ngspice.STALL_POINTS))
    now = 0.0
    for step in [0.0] + steps:
        now += step
        value = ngspice._VecValues(b"time", now, 0.0, True, False)
        pointers = (ctypes.POINTER(ngspice._VecValues) * 1)(ctypes.pointer(value))
        data = ngspice._VecValuesAll(1, 0, pointers)
        ngspice.Session._on_data(state, ctypes.pointer(data), 1, 0, None)
    return state.stalled


def test_collapse_just_below_min_step():
    print("a stretch of points at 0.999 MIN_STEP")
    assert _stalled([0.999 * ngspice.MIN_STEP] * (ngspice.STALL_POINTS - 1))


def test_collapse_needs_a_full_stretch():
    print("one point short of a stretch at 0.001 MIN_STEP")
    assert not _stalled([0.001 * ngspice.MIN_STEP] * (ngspice.STALL_POINTS - 2))


def test_no_collapse_well_above_min_step():
    print("a long run at 1.01 MIN_STEP")
    assert not _stalled([1.01 * ngspice.MIN_STEP] * (3 * ngspice.STALL_POINTS))


def test_no_collapse_just_above_min_step():
    print("a stretch of points at 1.001 MIN_STEP")
    assert not _stalled([1.001 * ngspice.MIN_STEP] * (ngspice.STALL_POINTS - 1))


# Session runs, each in a child process, since a process holds only one session

def _session_checks(folder):
    session = ngspice.Session(folder / "session")
    report = {"threads": session.threads()}

    # start a second session
    try:
        ngspice.Session(folder / "second")
        report["second"] = "started"
    except ngspice.NgspiceError as error:
        report["second"] = str(error)

    # load a garbled deck
    try:
        session.load("garbled", (CASES / "garbled.sp").read_text())
        report["garbled"] = "loaded"
    except ngspice.NgspiceError as error:
        report["garbled"] = str(error)

    # run the stall deck into each limit, then once in full
    session.load("stall", (CASES / "stall.sp").read_text())
    runs = {"count": (1e-12, 1e-8, LIMIT), "collapse": (ngspice.MIN_STEP / 1000, 1e-9, LIMIT),
            "full": (1e-11, 1e-9, LIMIT)}
    for name, (step, stop, limit) in runs.items():
        run = session.transient(step, stop, "fast", limit=limit, vectors=("out",))
        times = run.vectors.get("time")
        ends = (float(times[0]), float(times[-1])) if times is not None else (None, None)
        report[name] = {"status": run.status, "points": run.points, "first": ends[0], "last": ends[1]}

    # a stop rule that fires while the main thread sleeps 50 ms between looks: ngspice accepts points until the halt
    poll, ngspice.POLL_SECONDS = ngspice.POLL_SECONDS, 0.05
    try:
        run = session.transient(1e-12, 1e-8, "fast", stop=ngspice.Stop("out", 0.0, above=0.5), vectors=("out",))
    finally:
        ngspice.POLL_SECONDS = poll
    out = run.vectors["out"]
    report["cut"] = {"status": run.status, "points": run.points, "accepted": session.count,
                     "length": len(run.vectors["time"]), "lengths": len(out), "last": float(out[-1]),
                     "before": float(out[-2])}

    # stop on a vector the circuit lacks
    try:
        run = session.transient(1e-11, 1e-9, "fast", stop=ngspice.Stop("nosuch", 0.0, above=0.0))
        report["unknown_stop"] = run.status
    except ngspice.NgspiceError as error:
        report["unknown_stop"] = f"raised: {error}"
    return report


class _LateStart:
    """libngspice as seen when the run's background thread starts after the session's first look.

    libngspice counts a run as running only from the first instruction of its thread, which a loaded machine
    can delay past the session's fixed wait.
    """

    def __init__(self, library):
        self.library = library
        self.looks = 0

    def __getattr__(self, name):
        return getattr(self.library, name)

    def ngSpice_running(self):
        self.looks += 1
        return self.looks > 1 and self.library.ngSpice_running()


def _late_start(folder):
    session = ngspice.Session(folder / "session")
    session.load("stall", (CASES / "stall.sp").read_text())
    library = session.lib
    session.lib = _LateStart(library)
    run = session.transient(1e-12, 2e-9, "fast")
    session.lib = library
    report = {"status": run.status, "points": run.points,
              "last": float(run.vectors["time"][-1]) if run.vectors else None}

    # let the run that went on in the background end before the process does
    seen = -1
    for _ in range(200):
        time.sleep(0.05)
        if session.count == seen and not library.ngSpice_running():
            break
        seen = session.count
    return report


def _timing_runs(folder):
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    arc = characterize.arc_named(ARC)
    report = {}
    for edge in ("fall", "rise"):
        values, attempt = characterize._timing_run(arc, edge, SLEW, LOAD, "loose", 1e-8)
        report[edge] = dict(values or {}, status=attempt["status"], points=attempt["points"])
    return report


def _operating_points(folder):
    """The operating point of the input pad's delay deck, as padrate writes it and on a copy of its netlist with the
    substrate tie cut."""
    session = ngspice.Session(folder / "session")
    arc = characterize.arc_named(ARC)
    ports = kit.check_cells([arc.cell], corner_name=CORNER)[arc.cell]
    written = netlist.write(folder, models.CORRECTED)

    # cut only the tie, since the kit's rppd resistors name sub! as their bulk
    untied = folder / "untied.sp"
    untied.write_text("\n".join(line for line in written.read_text().splitlines()
                                 if line not in netlist.SUBSTRATE) + "\n")
    model_lines = models.lines(kit.corner(CORNER))
    text = characterize.render_timing(arc, kit.corner(CORNER), ports, model_lines, written)
    cut = characterize.render_timing(arc, kit.corner(CORNER), ports, model_lines, untied)
    report = {}
    for name, deck in (("written", text), ("cut", cut)):
        session.load(name, deck)
        mark = len(session.output)
        session.command("op")
        report[name] = [line for line in session.output[mark:] if "singular" in line or "failed" in line]
    return report


CHILD_TASKS = {"session": _session_checks, "late_start": _late_start, "timing": _timing_runs,
               "operating_point": _operating_points}


def _child(task, folder):
    """Run one task in a fresh Python process and return its report."""
    result = subprocess.run([sys.executable, __file__, task, str(folder)], capture_output=True, text=True,
                            timeout=600)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0 and lines, f"{task} child failed ({result.returncode}): {result.stderr[-2000:]}"
    return json.loads(lines[-1])


@pytest.fixture(scope="module")
def session_report(tmp_path_factory):
    report = _child("session", tmp_path_factory.mktemp("session"))
    print(f"session child: {report}")
    return report


def test_one_thread(session_report):
    print(f"num_threads {session_report['threads']}")
    assert session_report["threads"] == 1


def test_second_session_refused(session_report):
    print(f"second session: {session_report['second']}")
    assert "one ngspice session per process" in session_report["second"]


def test_garbled_deck_refused(session_report):
    print(f"garbled deck: {session_report['garbled']}")
    assert "garbled.sp" in session_report["garbled"]
    assert "Error" in session_report["garbled"]


def test_count_limit(session_report):
    run = session_report["count"]
    print(f"count limit {LIMIT}: {run['status']} after {run['points']} points, at {run['last']} s")
    assert run["status"] == "stalled"
    assert LIMIT <= run["points"] <= LIMIT + LIMIT // 10
    assert run["last"] < 1e-8


def test_collapse_before_the_count_limit(session_report):
    run = session_report["collapse"]
    print(f"step {ngspice.MIN_STEP / 1000:g} s: {run['status']} after {run['points']} points")
    assert run["status"] == "stalled"
    assert ngspice.STALL_POINTS <= run["points"] < LIMIT // 2
    assert run["last"] < 2 * ngspice.STALL_POINTS * ngspice.MIN_STEP / 1000


def test_run_cut_where_its_stop_rule_fired(session_report):
    run = session_report["cut"]
    print(f"stop at 0.5 V with a slow poll: {run['status']}, cut at {run['points']} of {run['accepted']} accepted "
          f"points, last {run['last']:.4f} V after {run['before']:.4f} V")
    assert run["status"] == "settled"
    assert run["length"] == run["lengths"] == run["points"] <= run["accepted"]
    assert run["before"] < 0.5 <= run["last"]


def test_full_run_after_halted_runs(session_report):
    run = session_report["full"]
    print(f"full run: {run['status']} after {run['points']} points, {run['first']} to {run['last']} s")
    assert run["status"] == "ended"
    assert run["first"] == 0.0
    assert run["last"] == pytest.approx(1e-9)
    assert run["points"] < LIMIT


def test_stop_on_an_unknown_vector(session_report):
    print(f"stop on nosuch: {session_report['unknown_stop']}")
    assert session_report["unknown_stop"].startswith("raised")


def test_late_thread_start(tmp_path):
    report = _child("late_start", tmp_path)
    print(f"late start: {report}")
    assert report["status"] == "ended"
    assert report["last"] == pytest.approx(2e-9)


def test_substrate_is_tied(tmp_path):
    print("the input pad's operating point: a floating sub! makes it singular, the written netlist ties it")
    report = _child("operating_point", tmp_path)
    print(f"operating point: {report}")
    assert any("sub!" in line for line in report["cut"])
    assert report["written"] == []


# Delay against a second simulation

def test_delay_against_batch_run(tmp_path):
    session = _child("timing", tmp_path / "session")
    print(f"session: {session}")
    assert session["fall"]["status"] == session["rise"]["status"] == "settled"

    # render the independent deck beside the kit's init file
    folder = tmp_path / "batch"
    folder.mkdir()
    shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    template = string.Template((CASES / "pad_in_fall.sp").read_text())
    lines = models.lines(kit.corner(CORNER))
    deck = template.substitute(models="\n".join(lines), netlist=netlist.write(folder, models.CORRECTED))
    (folder / "pad_in_fall.sp").write_text(deck)

    # run it in batch mode
    result = subprocess.run(["ngspice", "-b", "pad_in_fall.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=kit.KIT), timeout=600)
    log = result.stdout + result.stderr
    batch = {}
    for name in ("delay", "transition"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        assert found, f"batch run gave no {name}: {log[-2000:]}"
        batch[name] = float(found.group(1)) * 1e9
    print(f"batch: {batch}")

    # compare both quantities of the same edge
    for name in ("delay", "transition"):
        difference = abs(session["fall"][name] - batch[name]) / batch[name] * 100
        print(f"fall {name}: session {session['fall'][name]:.5g} ns, batch {batch[name]:.5g} ns, {difference:.3f} %")
        assert difference < TOLERANCE_PCT

    # check that the other edge is far off
    swapped = abs(session["rise"]["delay"] - batch["delay"]) / batch["delay"] * 100
    print(f"rise delay {session['rise']['delay']:.5g} ns against the fall batch: {swapped:.1f} %")
    assert swapped > 10 * TOLERANCE_PCT


if __name__ == "__main__":
    task, folder = sys.argv[1:]
    print(json.dumps(CHILD_TASKS[task](Path(folder).resolve())))
