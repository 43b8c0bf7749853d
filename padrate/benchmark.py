"""Session against process-per-point benchmark"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterize, kit, measure, ngspice

ARC = "sg13g2_IOPadOut4mA.c2p.pad"
CORNER = "typ_1p2V_3p3V_25C"
RECIPE = "alternate"
GMIN = 1e-8

SESSION_FOLDER = Path("build/runs/benchmark-session")
PROCESS_FOLDER = Path("build/runs/benchmark-process")

# Delay difference between the two ways that the report marks, in percent
DELAY_TOLERANCE = 0.5

# Stop time of the batch run that measures only process start, deck load and operating point
STARTUP_STOP = 10e-12

# Linux charges a child with its parent's peak RSS when the child execs, so an ngspice started
# straight from the session process would report the session's memory as its own. The batch runs
# therefore go through this small launcher, which also takes the CPU time of each child. The
# launcher's own figure is inflated the same way and is not reported.
LAUNCHER = """
import json, resource, subprocess, sys, time
for line in sys.stdin:
    deck = json.loads(line)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    with open(deck["log"], "w") as log:
        subprocess.run(["ngspice", "-b", deck["name"]], cwd=deck["folder"], stdout=log, stderr=subprocess.STDOUT)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(json.dumps({"cpu": cpu, "wall": wall, "child_rss": after.ru_maxrss}), flush=True)
"""


@dataclass(frozen=True)
class Point:
    edge: str
    slew: float
    load: float

    @property
    def label(self):
        return f"{self.edge} slew {self.slew:g} ns load {self.load:g} pF"

    @property
    def name(self):
        return f"{self.edge}_s{self.slew:g}_l{self.load:g}"


@dataclass
class Outcome:
    status: str
    end: float
    delay: float | None
    cpu: float
    wall: float
    partial: bool = False


def pick_points(count, arc, header):
    """Points spread evenly over the kit's slew and load grid, half of them per edge."""
    slews, loads, _ = header.tables[(arc.cell, arc.pin, arc.related, arc.timing_type, "cell_rise")]
    grid = [(slew, load) for slew in slews for load in loads]
    points = []
    for edge, share in (("rise", (count + 1) // 2), ("fall", count // 2)):
        for position in range(share):
            index = round(position * (len(grid) - 1) / max(share - 1, 1))
            points.append(Point(edge, *grid[index]))
    return points


def ramp_end(slew):
    """End of the input ramp, as _timing_run sets it."""
    return characterize.EDGE_START + slew * 1e-9 / 0.8


def levels(arc, point, corner, header):
    """Input and output threshold voltages of the delay."""
    rising = characterize.input_rises(arc, point.edge)
    thresholds = characterize.edge_thresholds(header, point.edge, rising)
    return (thresholds["input"] / 100 * characterize.swing(arc.related, corner),
            thresholds["output"] / 100 * characterize.swing(arc.pin, corner))


def library_version(session):
    mark = len(session.output)
    session.command("version -s")
    return _version("\n".join(session.output[mark:]))


def binary_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    return _version(result.stdout)


def _version(text):
    found = re.search(r"ngspice-\S+", text)
    return found.group(0) if found else "unknown"


# Session way

def partial_delay(session, arc, point, corner, header):
    """Delay read from the waveform of a run that stopped before the output settled."""
    rising = characterize.input_rises(arc, point.edge)
    input_level, output_level = levels(arc, point, corner, header)
    try:
        times = session.vector("time")
        start = measure.crossing(times, session.vector(arc.related), input_level, rising)
        middle = measure.crossing(times, session.vector(arc.pin), output_level, point.edge == "rise")
    except (ngspice.NgspiceError, measure.MeasureError):
        return None
    if start is None or middle is None:
        return None
    return (middle - start) * 1e9


def run_session(arc, points, folder):
    shutil.rmtree(folder, ignore_errors=True)

    # start the session and load the circuit
    cpu, wall = time.process_time(), time.perf_counter()
    characterize._start_worker(str(folder), CORNER, 1)
    worker = characterize._worker["state"]
    session = worker.circuit(arc.name, characterize.render_timing(arc, worker.corner, worker.ports[arc.cell]))
    setup = (time.process_time() - cpu, time.perf_counter() - wall)

    outcomes = []
    for number, point in enumerate(points, 1):

        # time one point
        cpu, wall = time.process_time(), time.perf_counter()
        values, attempt = characterize._timing_run(arc, point.edge, point.slew, point.load, RECIPE, GMIN)
        cpu, wall = time.process_time() - cpu, time.perf_counter() - wall

        # take the delay from the waveform where the run did not settle
        if values:
            outcome = Outcome(attempt["status"], session.now * 1e9, values["delay"], cpu, wall)
        else:
            delay = partial_delay(session, arc, point, worker.corner, worker.header)
            outcome = Outcome(attempt["status"], session.now * 1e9, delay, cpu, wall, partial=True)
        outcomes.append(outcome)
        print(f"session {number}/{len(points)} {point.label}: {outcome.status} at {outcome.end:.2f} ns, "
              f"delay {_number(outcome.delay, 5)} ns, {cpu:.2f} CPU s, {wall:.2f} wall s", flush=True)

    memory = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return outcomes, setup, memory, library_version(session)


# Process-per-point way

def batch_deck(circuit, arc, point, corner, header, stop):
    """The session's circuit with this point's source and load, options, analysis and measurement."""
    rising = characterize.input_rises(arc, point.edge)
    high = characterize.swing(arc.related, corner)
    first, last = (0.0, high) if rising else (high, 0.0)
    end = ramp_end(point.slew)
    source = f"vin {arc.related} 0 pwl(0 {first} {characterize.EDGE_START:g} {first} {end:.6g} {last})"
    load = f"cload {arc.pin} 0 {point.load * 1e-12:.6g}"

    # replace the template's source and load
    lines = circuit.splitlines()
    for prefix, line in ((f"vin {arc.related} ", source), (f"cload {arc.pin} ", load)):
        found = [index for index, text in enumerate(lines) if text.startswith(prefix)]
        if len(found) != 1:
            raise RuntimeError(f"timing deck has {len(found)} lines starting '{prefix}'")
        lines[found[0]] = line

    # A .meas card is skipped when the run aborts, so the delay is measured in the control block;
    # quit keeps batch mode from running the analysis a second time after the block.
    input_level, output_level = levels(arc, point, corner, header)
    input_edge = "rise" if rising else "fall"
    step = characterize.TIME_STEP
    control = [
        f".options {ngspice.RECIPES[RECIPE]} gmin={GMIN:g}",
        f".tran {step:g} {stop:.6g} 0 {step:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran delay trig v({arc.related}) val={input_level:g} {input_edge}=1 "
        f"targ v({arc.pin}) val={output_level:g} {point.edge}=1",
        "quit",
        ".endc",
    ]
    end_line = lines.index(".end")
    return "\n".join(lines[:end_line] + control + lines[end_line:]) + "\n"


def read_log(path, stop):
    """Status, end time in ns and delay in ns of one batch run."""
    text = path.read_text(errors="replace")
    delay = re.search(r"^delay\s*=\s*(\S+)", text, flags=re.MULTILINE)
    delay = float(delay.group(1)) * 1e9 if delay else None
    if "simulation(s) aborted" in text:
        found = re.search(r"Timestep too small; time = (\S+),", text)
        return "aborted", float(found.group(1)) * 1e9 if found else float("nan"), delay
    if "No. of Data Rows" in text:
        return "ended", stop * 1e9, delay
    return "failed", float("nan"), delay


class Launcher:
    """The small process that runs each batch deck and measures it."""

    def __init__(self, folder):
        self.folder = folder
        environment = dict(os.environ, PDK=kit.KIT)
        self.process = subprocess.Popen([sys.executable, "-I", "-S", "-c", LAUNCHER], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, text=True, env=environment)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        request = {"name": deck.name, "folder": str(self.folder), "log": str(log)}
        self.process.stdin.write(json.dumps(request) + "\n")
        self.process.stdin.flush()
        answer = self.process.stdout.readline()
        if not answer:
            raise RuntimeError("batch launcher ended early")
        return json.loads(answer), log

    def close(self):
        self.process.stdin.close()
        self.process.wait()


def run_process(arc, points, folder, session_outcomes):
    # set up a fresh run folder with the kit's init file
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    worker = characterize._worker["state"]
    corner, header = worker.corner, worker.header
    circuit = characterize.render_timing(arc, corner, worker.ports[arc.cell])
    launcher = Launcher(folder)

    # measure the fixed price of one process
    deck = batch_deck(circuit, arc, points[0], corner, header, STARTUP_STOP)
    startup, _ = launcher.run("startup", deck)
    startup = (startup["cpu"], startup["wall"])

    # run each point to the session's stop time ceiling
    outcomes = []
    for number, (point, session) in enumerate(zip(points, session_outcomes), 1):
        stop = ramp_end(point.slew) + characterize.SETTLE_WINDOW
        answer, log = launcher.run(point.name, batch_deck(circuit, arc, point, corner, header, stop))
        status, end, delay = read_log(log, stop)
        outcome = Outcome(status, end, delay, answer["cpu"], answer["wall"])
        outcomes.append(outcome)
        print(f"process {number}/{len(points)} {point.label}: {status} at {end:.2f} ns, "
              f"delay {_number(delay, 5)} ns against session {_number(session.delay, 5)} ns "
              f"({_difference_text(session.delay, delay)}), {outcome.cpu:.2f} CPU s, {outcome.wall:.2f} wall s",
              flush=True)

    launcher.close()
    memory = {"child": answer["child_rss"] / 1024}
    return outcomes, startup, memory


# Report

def _number(value, digits):
    return "none" if value is None else f"{value:.{digits}g}"


def difference(session_delay, batch_delay):
    if session_delay is None or batch_delay is None:
        return None
    return (batch_delay - session_delay) / session_delay * 100


def _percent(value):
    return f"{value:.3f}".replace("-0.000", "0.000")


def _difference_text(session_delay, batch_delay):
    value = difference(session_delay, batch_delay)
    return "no comparison" if value is None else f"{_percent(value)} %"


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def write_report(path, command, points, session, process, setup, startup, memory, versions, load):
    count = len(points)
    session_cpu, session_wall = mean(item.cpu for item in session), mean(item.wall for item in session)
    shared_cpu, shared_wall = session_cpu + setup[0] / count, session_wall + setup[1] / count
    process_cpu, process_wall = mean(item.cpu for item in process), mean(item.wall for item in process)
    stops = [(ramp_end(point.slew) + characterize.SETTLE_WINDOW) * 1e9 for point in points]
    partial = sum(item.partial for item in session)
    differences = [difference(left.delay, right.delay) for left, right in zip(session, process)]
    over = sum(value is not None and abs(value) > DELAY_TOLERANCE for value in differences)
    missing = sum(value is None for value in differences)
    largest = max((abs(value) for value in differences if value is not None), default=None)
    aborted = sum(item.status == "aborted" for item in process)
    version = versions[0] if versions[0] == versions[1] else f"{versions[0]} (library), {versions[1]} (binary)"

    lines = [
        "# Session and process-per-point benchmark",
        "",
        f"This report compares two ways of running the same {count} timing points of sg13g2_IOPadOut4mA "
        f"(arc c2p to pad, both edges, corner {CORNER}, recipe {RECIPE} at gmin {GMIN:g}). "
        "The session way runs every point in one libngspice session that loads the circuit once. "
        "The process-per-point way runs a complete deck through `ngspice -b` for each point. "
        f"You get these figures with `{command}`; they were made with {version}, one thread per run, "
        f"on {os.cpu_count()} cores with a load average of {load:.1f} at the start. "
        "Other jobs on the machine move the times by a few tens of percent from run to run.",
        "",
        "## Cost per point",
        "",
        "| Way | Mean CPU s | Mean wall s | Mean simulated ns |",
        "|---|---:|---:|---:|",
        f"| Session | {session_cpu:.3f} | {session_wall:.3f} | {mean(item.end for item in session):.2f} |",
        f"| Session, setup shared over the points | {shared_cpu:.3f} | {shared_wall:.3f} | |",
        f"| Process per point | {process_cpu:.3f} | {process_wall:.3f} | {mean(item.end for item in process):.2f} |",
        f"| Ratio, process to session | {process_cpu / session_cpu:.2f} | {process_wall / session_wall:.2f} | |",
        f"| Ratio, process to session with setup | {process_cpu / shared_cpu:.2f} | {process_wall / shared_wall:.2f} | |",
        "",
        f"Starting the session and loading the circuit took {setup[0]:.2f} CPU s ({setup[1]:.2f} wall s), "
        "which a worker pays once. "
        f"A batch run that stops at {STARTUP_STOP * 1e12:g} ps, which is only process start, deck load and "
        f"operating point, took {startup[0]:.2f} CPU s ({startup[1]:.2f} wall s), which every batch point pays.",
        "",
        "The session stops a run as soon as the output has settled near its rail, by the stop rule of "
        "`_timing_run`. The batch runs go to a fixed stop time, the end of the input ramp plus "
        f"{characterize.SETTLE_WINDOW * 1e9:g} ns ({min(stops):.1f} to {max(stops):.1f} ns here), "
        "which is the ceiling the session is given; a batch run ends earlier only when ngspice aborts it. "
        f"ngspice aborted {aborted} of the {count} batch runs with a time step too small, after the delay's "
        "crossings; the batch deck measures the delay in its control block, so these runs still give it.",
        "",
        "## Memory",
        "",
        f"The session process peaked at {memory['session']:.0f} MB RSS and the largest batch child at "
        f"{memory['child']:.0f} MB, against the project's limit of 2 GB per worker. "
        "The batch runs are started from a small launcher process, because Linux charges a child with "
        "its parent's peak RSS when the child starts a new program; started from the session process, "
        "every ngspice would have shown the session's figure.",
        "",
        "## Points",
        "",
        "| Edge | Slew ns | Load pF | Session run | Batch run | Session CPU s | Batch CPU s | "
        "Session wall s | Batch wall s | Session delay ns | Batch delay ns | Difference % |",
        "|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for point, left, right, value in zip(points, session, process, differences):
        marked = "" if value is None else _percent(value)
        if value is not None and abs(value) > DELAY_TOLERANCE:
            marked = f"**{marked}**"
        lines.append(
            f"| {point.edge} | {point.slew:g} | {point.load:g} | {left.status} at {left.end:.2f} ns | "
            f"{right.status} at {right.end:.2f} ns | {left.cpu:.3f} | {right.cpu:.3f} | {left.wall:.3f} | "
            f"{right.wall:.3f} | {_number(left.delay, 5)}{' *' if left.partial else ''} | "
            f"{_number(right.delay, 5)} | {marked} |")

    # summarise the delay check
    lines += [""]
    if partial:
        lines.append(f"{partial} of the {count} session runs did not settle, so `_timing_run` gave no delay for "
                     "them; their session delay, marked *, is read from the waveform up to where the run stopped.")
    summary = f"{over} of the {count} points differ in delay by more than {DELAY_TOLERANCE:g} % (shown in bold)"
    summary += f", and {missing} could not be compared." if missing else "."
    if largest is not None:
        summary += f" The largest difference is {largest:.2g} %."
    lines.append(summary)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=20, help="timing points, half of them per edge")
    parser.add_argument("--out", type=Path, default=Path("reports/benchmark.md"), help="Markdown report")
    arguments = parser.parse_args(argv)
    if arguments.points < 2:
        parser.error("--points must be at least 2")
    command = " ".join(["python3 -m padrate.benchmark", *(sys.argv[1:] if argv is None else argv)])

    # resolve paths before the session changes folder
    out = arguments.out.resolve()
    session_folder, process_folder = SESSION_FOLDER.resolve(), PROCESS_FOLDER.resolve()

    load = os.getloadavg()[0]
    arc = characterize.arc_named(ARC)
    points = pick_points(arguments.points, arc, kit.read_header(CORNER))

    print(f"session way, {len(points)} points in one session", flush=True)
    session, setup, session_memory, library = run_session(arc, points, session_folder)
    print(f"process-per-point way, {len(points)} batch runs", flush=True)
    process, startup, memory = run_process(arc, points, process_folder, session)
    memory["session"] = session_memory

    write_report(out, command, points, session, process, setup, startup, memory, (library, binary_version()), load)
    print(f"session {mean(item.cpu for item in session):.3f} CPU s per point, "
          f"process {mean(item.cpu for item in process):.3f} CPU s per point; "
          f"peak RSS {memory['session']:.0f} MB session, {memory['child']:.0f} MB largest child", flush=True)
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
