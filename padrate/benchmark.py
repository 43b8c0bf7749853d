"""Session, process and diode model benchmarks"""

import argparse
import ast
import collections
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import build, characterize, kit, measure, models, netlist, ngspice, spec, vectors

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
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED,
                               netlist.write(Path(folder).parent, models.CORRECTED))
    worker = characterize._worker["state"]
    session = worker.circuit(arc.name, characterize.render_timing(arc, worker.corner, worker.ports[arc.cell],
                                                                 worker.models, worker.netlist))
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
    circuit = characterize.render_timing(arc, corner, worker.ports[arc.cell], worker.models, worker.netlist)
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


# Kit and corrected diode models

# Arcs whose points both sides run. The 30 mA pad's falling edges stalled under the kit's models.
MODEL_ARCS = ("sg13g2_IOPadOut4mA.c2p.pad", "sg13g2_IOPadOut30mA.c2p.pad")

# Events in the order that --events takes them. The rising ones at 85 C stall under the kit's models.
EVENTS = (("sg13g2_IOPadOut4mA.01c2p", 85.0), ("sg13g2_IOPadOut30mA.01c2p", 85.0),
          ("sg13g2_IOPadOut4mA.10c2p", 25.0), ("sg13g2_IOPadOut30mA.10c2p", 25.0),
          ("sg13g2_IOPadOut4mA.01c2p", 25.0), ("sg13g2_IOPadOut30mA.01c2p", 25.0),
          ("sg13g2_IOPadOut4mA.10c2p", 85.0), ("sg13g2_IOPadOut30mA.10c2p", 85.0))

MODELS_FOLDER = Path("build/runs/benchmark-models")
SIDES = (models.KIT, models.CORRECTED)

# Difference between the two sides' delay or pad charge that the report marks, in percent
MODEL_TOLERANCE = 1.0


def model_tasks(count, events, header):
    """The tasks that both sides run, each by the build's whole method from the default gmin, events first."""
    recipes = ",".join(ngspice.RECIPES)
    tasks = []

    # events at the kit's first slew and middle load
    for name, temp in EVENTS[:events]:
        slews, loads = build.base_grid(header, vectors.timing_arc(vectors.vector_named(name)), sample=True)
        tasks.append({"kind": "em", "vector": name, "slew": slews[0], "load": loads[1], "temp": temp,
                      "external": loads[1], "start": 0, "recipes": recipes, "exclude": ""})

    # timing points of each arc, both edges
    for name in MODEL_ARCS:
        for point in pick_points(count, characterize.arc_named(name), header):
            tasks.append({"kind": "timing", "arc": name, "edge": point.edge, "slew": point.slew, "load": point.load,
                          "external": point.load, "role": "benchmark", "start": 0, "recipes": recipes,
                          "exclude": "", "checks": False})
    return [dict(task, number=number) for number, task in enumerate(tasks)]


@dataclass
class Side:
    name: str
    records: list
    wall: float
    load: float


def run_pool(folder, side, tasks, workers):
    """The records of numbered tasks run through the build's pool, each once, and the wall time it took."""
    started = time.perf_counter()
    pool = characterize.Pool(folder, CORNER, workers, side)
    try:
        records = pool.run(tasks)
    finally:
        pool.close()
    if sorted(record["number"] for record in records) != [task["number"] for task in tasks]:
        raise RuntimeError(f"the {side} pool returned {len(records)} records for {len(tasks)} tasks")
    return records, time.perf_counter() - started


def run_side(side, tasks, root, workers):
    load = os.getloadavg()[0]
    records, wall = run_pool(root / side, side, tasks, workers)

    # check that every task came back from the side's models
    for record in records:
        if record.get("diodes") != side:
            raise models.ModelError(f"{characterize._label(record)} ran with the {record.get('diodes')} diode models "
                                    f"in the {side} pool")
    return Side(side, sorted(records, key=lambda record: record["number"]), wall, load)


# Electromigration blocks

# The vector whose blocks are profiled and timed, its temperatures and the events of each block, spread over its
# uniform grid
BLOCK_VECTOR = "sg13g2_IOPadOut30mA.01c2p"
BLOCK_TEMPS = (25.0, -40.0)
BLOCK_EVENTS = 24
BLOCKS_FOLDER = Path("build/runs/benchmark-blocks")

# The parts of an event task that the profile times, by the function that does each
PHASES = ("load", "own capacitance", "after state", "transient", "measurement")

# The share of the event task's CPU over its transients' CPU that blocks are built to keep within
BLOCK_TARGET = 1.5


def block_tasks(header, vector_name=BLOCK_VECTOR, temps=BLOCK_TEMPS, count=BLOCK_EVENTS):
    """count events of a vector at each temperature, spread evenly over its uniform grid, one block each."""
    vector = vectors.vector_named(vector_name)
    slews, loads, _ = build.em_grid(header, vector, False)
    points = [(slew, load) for slew in slews for load in loads]
    chosen = [points[int(number * len(points) / count)] for number in range(count)]
    return [{"kind": "em", "vector": vector.name, "slew": slew, "load": load, "temp": temp, "external": load,
             "number": number}
            for number, (temp, (slew, load)) in enumerate((temp, point) for temp in temps for point in chosen)]


def profile_child(folder, tasks_path, out_path):
    """Run the blocks of tasks_path in this process, as one worker runs them, with each phase's process CPU timed
    by a wrapper around the function that does it, and the store's by writing the block's records; writes JSON."""
    from .decks import em, own_capacitance
    spent = dict.fromkeys(PHASES, 0.0)
    inner = [0.0]

    # each phase's own CPU: a phase called inside another (the own capacitance's deck load) counts once, as its own
    def timed(owner, name, phase):
        function = getattr(owner, name)

        def wrapper(*arguments, **keywords):
            started, outer = time.process_time(), inner[0]
            inner[0] = 0.0
            try:
                return function(*arguments, **keywords)
            finally:
                total = time.process_time() - started
                spent[phase] += total - inner[0]
                inner[0] = outer + total
        setattr(owner, name, wrapper)

    for owner, name, phase in ((ngspice.Session, "load", "load"), (own_capacitance, "run", "own capacitance"),
                               (em, "after_state", "after state"), (ngspice.Session, "transient", "transient"),
                               (em, "figures", "measurement")):
        timed(owner, name, phase)
    tasks = json.loads(Path(tasks_path).read_text())
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    rows = []
    for block in characterize.blocks(tasks):
        for name in spent:
            spent[name] = 0.0
        started = time.process_time()
        records = [characterize._run_task(event) for event in block["events"]]
        before_store = time.process_time()
        pd.DataFrame(records).to_parquet(Path(folder) / "block.parquet")
        store_cpu = time.process_time() - before_store
        done = [record for record in records if record["method"] != "failed"]
        rows.append({"temp": block["temp"], "events": len(records), "completed": len(done),
                     "task": (time.process_time() - started) / len(records), **{name: value / len(records)
                                                                                for name, value in spent.items()},
                     "store": store_cpu / len(records),
                     "run": sum(record["cpu"] for record in records) / len(records)})
    Path(out_path).write_text(json.dumps(rows))


def run_blocks(header, folder, workers):
    """The profile of one block a temperature in a process of its own, then the same blocks through a pool: the
    event tasks' CPU against their transients'."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    tasks = block_tasks(header)
    (folder / "tasks.json").write_text(json.dumps(tasks))
    subprocess.run([sys.executable, "-m", "padrate.benchmark", "--profile-child", str(folder / "profile"),
                    str(folder / "tasks.json"), str(folder / "profile.json")], check=True)
    profile = json.loads((folder / "profile.json").read_text())
    records, wall = run_pool(folder / "pool", models.CORRECTED, tasks, workers)
    return profile, records, wall


def block_ratio(records):
    """The event tasks' CPU over their transients' CPU, over whole blocks; a task of unknown CPU stops it."""
    if not records or any(record.get("task_cpu") is None for record in records):
        raise RuntimeError("an event's task CPU is unknown, so the blocks' ratio is not measured")
    transient = sum(record["cpu"] for record in records)
    if transient <= 0:
        raise RuntimeError("the blocks' transients took no CPU")
    return sum(record["task_cpu"] for record in records) / transient


def blocks_section(profile, records, wall, workers):
    lines = ["## Electromigration blocks", "",
             f"The event tasks of {BLOCK_VECTOR} in blocks of one vector at one temperature, {BLOCK_EVENTS} events "
             f"each at {' and '.join(f'{temp:g} C' for temp in BLOCK_TEMPS)}, spread over its uniform event grid "
             "(`build.em_grid`). A worker keeps each block's circuit loaded, measures the output's own capacitance once "
             "a block and the state after the event once for each recipe and gmin the block uses, and sets each "
             "point's load, ramp, side inputs and hold again before its run.", "",
             "### Profile", "",
             "One block a temperature, run in one process as one worker runs it, with each part's process CPU taken "
             "by a wrapper around the function that does it (`--profile-child`); the store is the block's records "
             "written to parquet. A part called inside another, as the own capacitance's deck load, counts in its own column "
             "alone. Other is the task's CPU outside them.", "",
             "| temperature (C) | events | completed | " + " | ".join(PHASES) + " | store | other | event task | "
             "task over its transients |", "|---|---|---|" + "---|" * (len(PHASES) + 4)]
    for row in profile:
        other = row["task"] - sum(row[name] for name in PHASES) - row["store"]
        lines.append(f"| {row['temp']:g} | {row['events']} | {row['completed']} | "
                     + " | ".join(f"{row[name]:.3f}" for name in PHASES)
                     + f" | {row['store']:.4f} | {other:.3f} | {row['task']:.3f} | {row['task'] / row['run']:.2f} |")
    ratio = block_ratio(records)
    lines += ["", "Figures in CPU s per event; the transient column holds the whole call, with the reading of its "
              "vectors and the reset after a halted run, and the ratio takes the CPU of the transients alone as the "
              "build stores it.", "", "### Blocks through the pool", "",
              f"The same {len(records)} events through the build's pool on {workers} worker{'s' * (workers != 1)} took "
              f"{wall:.0f} s of wall "
              f"time. Their event tasks took {sum(record['task_cpu'] for record in records):.1f} CPU s and their "
              f"transients {sum(record['cpu'] for record in records):.1f} CPU s: a ratio of **{ratio:.2f}** against "
              f"the target of {BLOCK_TARGET:g} (`benchmark.block_ratio`).", ""]
    return lines


# Report

def _number(value, digits):
    return "none" if value is None else f"{value:.{digits}g}"


def difference(reference, value):
    """value against reference in percent, or None where either is missing."""
    if reference is None or value is None or reference == 0:
        return None
    return (value - reference) / reference * 100


def _percent(value):
    return f"{value:.3f}".replace("-0.000", "0.000")


def _difference_text(session_delay, batch_delay):
    value = difference(session_delay, batch_delay)
    return "no comparison" if value is None else f"{_percent(value)} %"


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def measured_sum(values):
    """The sum of figures, or None where there are none or any is missing."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        return None
    return sum(values)


def measured_mean(values):
    values = list(values)
    total = measured_sum(values)
    return None if total is None else total / len(values)


def completed(record):
    return record.get("method") in ("default", "zero_gmin")


def figure(record, name, scale=1.0):
    """A completed record's figure, scaled, else None."""
    value = record.get(name)
    if not completed(record) or value is None or not math.isfinite(value):
        return None
    return value * scale


def figure_text(record, name, scale=1.0, digits=5):
    if not completed(record):
        return "failed"
    value = figure(record, name, scale)
    return "missing" if value is None else f"{value:.{digits}g}"


def seconds_text(value):
    return "missing" if value is None else f"{value:.2f}"


def method_text(record):
    if record.get("method") == "default":
        return f"default, {record['recipe']}"
    if record.get("method") == "zero_gmin":
        return f"{record['pair']} S, {record['recipe']}"
    return "failed"


def marked(value):
    if value is None:
        return "no comparison"
    text = _percent(value)
    return f"**{text}**" if abs(value) > MODEL_TOLERANCE else text


def summarise(records):
    """CPU and completion of one side's timing points or events."""
    records = list(records)
    methods = collections.Counter(record["method"] if completed(record) else "failed" for record in records)
    pairs = collections.Counter(record["pair"] for record in records if record.get("method") == "zero_gmin")
    order = sorted(pairs, key=lambda pair: tuple(float(value) for value in pair.split("/")))
    return {"count": len(records),
            "mean_cpu": measured_mean(record.get("task_cpu") for record in records),
            "total_cpu": measured_sum(record.get("task_cpu") for record in records),
            "mean_run_cpu": measured_mean(record.get("cpu") for record in records),
            "total_run_cpu": measured_sum(record.get("cpu") for record in records),
            "default": methods["default"], "ladder": methods["zero_gmin"], "failed": methods["failed"],
            "pairs": {pair: pairs[pair] for pair in order}}


def output_charge(record):
    return f"{vectors.vector_named(record['vector']).pin}.charge"


def timing_row(kit_record, corrected_record):
    value = difference(figure(kit_record, "delay"), figure(corrected_record, "delay"))
    return (f"| {kit_record['arc'].split('.')[0]} | {kit_record['edge']} | {kit_record['slew']:g} | "
            f"{kit_record['load']:g} | {method_text(kit_record)} | {method_text(corrected_record)} | "
            f"{seconds_text(kit_record.get('task_cpu'))} | {seconds_text(corrected_record.get('task_cpu'))} | "
            f"{figure_text(kit_record, 'delay')} | {figure_text(corrected_record, 'delay')} | {marked(value)} |")


def event_row(kit_record, corrected_record):
    name = output_charge(kit_record)
    value = difference(figure(kit_record, name, 1e12), figure(corrected_record, name, 1e12))
    return (f"| {kit_record['vector']} | {kit_record['temp']:g} | {kit_record['slew']:g} | {kit_record['load']:g} | "
            f"{method_text(kit_record)} | {method_text(corrected_record)} | "
            f"{seconds_text(kit_record.get('task_cpu'))} | {seconds_text(corrected_record.get('task_cpu'))} | "
            f"{figure_text(kit_record, name, 1e12, 6)} | {figure_text(corrected_record, name, 1e12, 6)} | "
            f"{marked(value)} |")


def version_text(found):
    """One version where every source agrees, else each with its source."""
    known = {source: version for source, version in found.items() if version}
    if not known:
        return "an ngspice of unknown version"
    if len(set(known.values())) == 1:
        return next(iter(known.values()))
    return ", ".join(f"{version} ({source})" for source, version in known.items())


def session_section(points, session, process, setup, startup, memory):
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

    lines = [
        "## Session and process per point",
        "",
        f"This part compares two ways of running the same {count} timing points of sg13g2_IOPadOut4mA "
        f"(arc c2p to pad, both edges, corner {CORNER}, recipe {RECIPE} at gmin {GMIN:g}, corrected diode models). "
        "The session way runs every point in one libngspice session that loads the circuit once. "
        "The process-per-point way runs a complete deck through `ngspice -b` for each point.",
        "",
        "### Cost per point",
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
        + (f"ngspice aborted {aborted} of the {count} batch runs with a time step too small, after the delay's "
         "crossings; the batch deck measures the delay in its control block, so these runs still give it."
         if aborted else f"No batch run aborted, so all {count} ran to their stop time."),
        "",
        "### Memory",
        "",
        f"The session process peaked at {memory['session']:.0f} MB RSS and the largest batch child at "
        f"{memory['child']:.0f} MB, against the project's limit of 2 GB per worker. "
        "The batch runs are started from a small launcher process, because Linux charges a child with "
        "its parent's peak RSS when the child starts a new program; started from the session process, "
        "every ngspice would have shown the session's figure.",
        "",
        "### Points",
        "",
        "| Edge | Slew ns | Load pF | Session run | Batch run | Session CPU s | Batch CPU s | "
        "Session wall s | Batch wall s | Session delay ns | Batch delay ns | Difference % |",
        "|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for point, left, right, value in zip(points, session, process, differences):
        shown = "" if value is None else _percent(value)
        if value is not None and abs(value) > DELAY_TOLERANCE:
            shown = f"**{shown}**"
        lines.append(
            f"| {point.edge} | {point.slew:g} | {point.load:g} | {left.status} at {left.end:.2f} ns | "
            f"{right.status} at {right.end:.2f} ns | {left.cpu:.3f} | {right.cpu:.3f} | {left.wall:.3f} | "
            f"{right.wall:.3f} | {_number(left.delay, 5)}{' *' if left.partial else ''} | "
            f"{_number(right.delay, 5)} | {shown} |")

    # summarise the delay check
    lines += [""]
    if partial:
        lines.append(f"{partial} of the {count} session runs did not settle, so `_timing_run` gave no delay for "
                     "them; their session delay, marked *, is read from the waveform up to where the run stopped.")
    summary = f"{over} of the {count} points differ in delay by more than {DELAY_TOLERANCE:g} % (shown in bold)"
    summary += f", and {missing} could not be compared." if missing else "."
    if largest is not None:
        summary += f" The largest difference is {largest:.2g} %."
    lines += [summary, ""]
    return lines


def models_section(kit_side, corrected_side, point_count, workers):
    sides = (kit_side, corrected_side)
    timing = [[record for record in side.records if record["kind"] == "timing"] for side in sides]
    events = [[record for record in side.records if record["kind"] == "em"] for side in sides]
    timing_summaries = [summarise(records) for records in timing]
    event_summaries = [summarise(records) for records in events]
    event_names = sorted({record["vector"] for record in events[0]})

    lines = [
        "## Kit and corrected diode models",
        "",
        "This part runs the same timing points and electromigration events twice, once with the kit's own diode "
        "models and once with the corrected ones, in which dantenna's area and perimeter diodes (darea and dperim) "
        "have tt = 0 in place of 700.9 ns. Every point and event runs the build's whole method from the default gmin: "
        "the recipes fast, alternate and loose at the default gmin, then the raised gmin pairs extrapolated to zero "
        f"gmin. The timing points are {point_count} of each of {' and '.join(MODEL_ARCS)}, half of them per edge, "
        "spread over the kit's grid. "
        + (f"The events are {len(events[0])} of {', '.join(event_names)} at the kit's first slew and middle load. "
           if events[0] else "No electromigration event was run. ")
        + f"Each side runs in a pool of its own with {workers} workers, the kit's side first.",
        "",
        "The CPU of a point or event is that of its worker process from the task to its record, which includes "
        "deck loads, operating points and, for an event, the run of the output's own capacitance. "
        "The run CPU is that of the transients alone, which is the figure the build stores. "
        "A task that is sent again after a hung run has the CPU of all its tries.",
        "",
        "### Cost and completion",
        "",
        "| Figure | Kit | Corrected |",
        "|---|---:|---:|",
    ]

    def row(label, values):
        lines.append(f"| {label} | {' | '.join(values)} |")

    def block(noun, summaries):
        row(f"{noun.capitalize()}s", [str(summary["count"]) for summary in summaries])
        row(f"Mean CPU s per {noun}", [seconds_text(summary["mean_cpu"]) for summary in summaries])
        row(f"Total CPU s of the {noun}s", [seconds_text(summary["total_cpu"]) for summary in summaries])
        row(f"Mean run CPU s per {noun}", [seconds_text(summary["mean_run_cpu"]) for summary in summaries])
        row(f"Total run CPU s of the {noun}s", [seconds_text(summary["total_run_cpu"]) for summary in summaries])
        row("Completed at the default gmin", [str(summary["default"]) for summary in summaries])
        row("Completed on the gmin ladder", [str(summary["ladder"]) for summary in summaries])
        row("Failed", [str(summary["failed"]) for summary in summaries])

    block("timing point", timing_summaries)
    if events[0]:
        block("event", event_summaries)
    row("Pool wall s", [f"{side.wall:.0f}" for side in sides])
    row("Load average at the pool's start", [f"{side.load:.1f}" for side in sides])

    lines += ["", ratio_text(timing_summaries, "timing points") + " "
              + (ratio_text(event_summaries, "events") if events[0] else "")]

    # CPU by arc and edge
    lines += ["", "### CPU by arc and edge", "",
              "| Cell | Edge | Points | Kit mean CPU s | Corrected mean CPU s | Ratio, kit to corrected |",
              "|---|---|---:|---:|---:|---:|"]
    for name in MODEL_ARCS:
        for edge in ("rise", "fall"):
            groups = [[record for record in records if (record["arc"], record["edge"]) == (name, edge)]
                      for records in timing]
            kit_mean, corrected_mean = (measured_mean(record.get("task_cpu") for record in group) for group in groups)
            ratio = "missing" if kit_mean is None or not corrected_mean else f"{kit_mean / corrected_mean:.1f}"
            lines.append(f"| {name.split('.')[0]} | {edge} | {len(groups[0])} | {seconds_text(kit_mean)} | "
                         f"{seconds_text(corrected_mean)} | {ratio} |")

    # ladder pairs by side
    ladder = []
    for side, point_summary, event_summary in zip(sides, timing_summaries, event_summaries):
        for noun, summary in (("timing points", point_summary), ("events", event_summary)):
            ladder += [(side.name, noun, pair, count) for pair, count in summary["pairs"].items()]
    lines += ["", "### Gmin ladder", ""]
    if ladder:
        lines += ["The points and events that completed on the ladder used these pairs, the lowest that completed.",
                  "", "| Diode models | Of | Pair S | Count |", "|---|---|---|---:|"]
        lines += [f"| {side} | {noun} | {pair} | {count} |" for side, noun, pair, count in ladder]
    else:
        lines.append("No point or event completed on the ladder.")

    # timing points side by side
    lines += ["", "### Timing points", "",
              "| Cell | Edge | Slew ns | Load pF | Kit method | Corrected method | Kit CPU s | Corrected CPU s | "
              "Kit delay ns | Corrected delay ns | Difference % |",
              "|---|---|---:|---:|---|---|---:|---:|---:|---:|---:|"]
    lines += [timing_row(*pair) for pair in zip(*timing)]
    lines += ["", comparison_text(timing, "delay", "points")]

    # events side by side
    if events[0]:
        lines += ["", "### Electromigration events", "",
                  "| Vector | Temp C | Slew ns | Load pF | Kit method | Corrected method | Kit CPU s | "
                  "Corrected CPU s | Kit pad charge pC | Corrected pad charge pC | Difference % |",
                  "|---|---:|---:|---:|---|---|---:|---:|---:|---:|---:|"]
        lines += [event_row(*pair) for pair in zip(*events)]
        lines += ["", comparison_text(events, None, "events")]
    lines += failure_lines(sides)
    return lines


def ratio_text(summaries, noun):
    kit_total, corrected_total = (summary["total_cpu"] for summary in summaries)
    if kit_total is None or not corrected_total:
        return f"The ratio of CPU on the {noun} is missing, since a CPU figure is missing."
    return f"On the {noun} the kit's models took {kit_total / corrected_total:.1f} times the CPU of the corrected ones."


def comparison_text(pairs, name, noun):
    """How many pairs differ past the tolerance, how many could not be compared, and the largest difference.
    The difference is the corrected side's against the kit's."""
    differences = []
    for kit_record, corrected_record in zip(*pairs):
        field = name or output_charge(kit_record)
        differences.append(difference(figure(kit_record, field), figure(corrected_record, field)))
    over = sum(value is not None and abs(value) > MODEL_TOLERANCE for value in differences)
    missing = sum(value is None for value in differences)
    what = "delay" if name else "pad charge"
    text = (f"The difference is the corrected side's {what} against the kit's. {over} of the {len(differences)} "
            f"{noun} differ by more than {MODEL_TOLERANCE:g} % (shown in bold)")
    text += f", and {missing} could not be compared, since a side failed." if missing else "."
    largest = max((abs(value) for value in differences if value is not None), default=None)
    if largest is not None:
        text += f" The largest difference is {largest:.2g} %."
    return text


def run_statuses(record):
    """The count of a record's runs by how each ended, such as "12 stalled, 3 aborted", or None where the record
    holds no runs."""
    try:
        attempts = ast.literal_eval(record.get("attempts", ""))
    except (ValueError, SyntaxError):
        return None
    counts = collections.Counter(attempt.get("status") or "failed" for attempt in attempts)
    return ", ".join(f"{count} {status}" for status, count in counts.most_common()) or None


def failure_lines(sides):
    """The reason of each failed point or event, by side."""
    lines = []
    for side in sides:
        for record in side.records:
            if not completed(record):
                reason = record.get("failure") or "no recipe completed at the default gmin or on any gmin pair"
                statuses = run_statuses(record)
                if statuses:
                    reason += f" (runs: {statuses})"
                lines.append(f"| {side.name} | {characterize._label(record)} | {reason} |")
    if not lines:
        return []
    return ["", "### Failures", "", "| Diode models | Point or event | Reason |", "|---|---|---|", *lines]


def write_report(path, command, versions, load, seconds, sections, left_out):
    """The whole report; a run that left out a part keeps that part's sections from the report as it stands, and
    its own sections say which run made them."""
    header = [
        "# Benchmarks",
        "",
        "padrate runs its points in libngspice sessions, one per worker process, each of which loads a circuit "
        "once for many points. These benchmarks measure what that way costs against one ngspice process per point, "
        "what the kit's own diode models cost against the corrected ones that the build uses, and what an "
        "electromigration event costs beside its transient. "
        f"You get these figures with `{command}`, which took {seconds:.0f} s of wall time; they were made with "
        f"{version_text(versions)}, one thread per run, on {os.cpu_count()} cores with a load average of {load:.1f} "
        "at the start. Other jobs on the machine move the times by a few tens of percent from run to run.",
        "",
    ]
    if left_out and path.exists():
        made = (f"Made by `{command}`, which took {seconds:.0f} s of wall time with {version_text(versions)} and a "
                f"load average of {load:.1f} at the start; the other sections come from the run that the report's "
                "first paragraph names.")
        kept = _sections(path.read_text())
        for section in sections:
            kept[section[0]] = [section[0], "", made, *section[1:]]
        lines = kept.pop("", header)
        for section in kept.values():
            lines = lines + section
    else:
        lines = header + [line for section in sections for line in section]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def _sections(text):
    """A report's lines by its second-level sections, in order, the lines before the first under ''."""
    found, current = {"": []}, ""
    for line in text.rstrip("\n").split("\n"):
        if line.startswith("## "):
            current = line
            found[current] = []
        found[current].append(line)
    for lines in found.values():
        while lines and not lines[-1]:
            lines.pop()
        lines.append("")
    return found


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=("session", "models", "blocks", "all"), default="all",
                        help="session against process per point, kit against corrected diode models, electromigration "
                             "blocks, or all three")
    parser.add_argument("--points", type=int, default=20, help="timing points of each arc, half of them per edge")
    parser.add_argument("--events", type=int, default=4,
                        help=f"electromigration events of the models part, at most {len(EVENTS)}")
    parser.add_argument("--workers", type=int, default=2, help="worker processes of each side's pool")
    parser.add_argument("--out", type=Path, default=Path("reports/benchmark.md"), help="Markdown report")
    arguments = parser.parse_args(argv)
    if arguments.points < 2:
        parser.error("--points must be at least 2")
    if not 0 <= arguments.events <= len(EVENTS):
        parser.error(f"--events must be between 0 and {len(EVENTS)}")
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--profile-child"]:
        profile_child(*argv[1:4])
        return
    arguments = parse_arguments(argv)
    command = " ".join(["python3 -m padrate.benchmark", *argv])
    started = time.perf_counter()

    # resolve paths before the session changes folder
    out = arguments.out.resolve()
    session_folder, process_folder = SESSION_FOLDER.resolve(), PROCESS_FOLDER.resolve()
    models_folder = MODELS_FOLDER.resolve()

    load = os.getloadavg()[0]
    header = kit.read_header(CORNER)
    sections, versions = [], {}

    if arguments.part in ("session", "all"):
        arc = characterize.arc_named(ARC)
        points = pick_points(arguments.points, arc, header)
        print(f"session way, {len(points)} points in one session", flush=True)
        session, setup, session_memory, library = run_session(arc, points, session_folder)
        print(f"process-per-point way, {len(points)} batch runs", flush=True)
        process, startup, memory = run_process(arc, points, process_folder, session)
        memory["session"] = session_memory
        versions.update({"library": library, "binary": binary_version()})
        sections.append(session_section(points, session, process, setup, startup, memory))
        print(f"session {mean(item.cpu for item in session):.3f} CPU s per point, "
              f"process {mean(item.cpu for item in process):.3f} CPU s per point; "
              f"peak RSS {memory['session']:.0f} MB session, {memory['child']:.0f} MB largest child", flush=True)

    if arguments.part in ("models", "all"):
        versions.setdefault("binary", binary_version())
        tasks = model_tasks(arguments.points, arguments.events, header)
        shutil.rmtree(models_folder, ignore_errors=True)
        sides = []
        for side in SIDES:
            print(f"{side} diode models, {len(tasks)} tasks on {arguments.workers} workers", flush=True)
            sides.append(run_side(side, tasks, models_folder, arguments.workers))
            for kind, noun in (("timing", "point"), ("em", "event")):
                summary = summarise(record for record in sides[-1].records if record["kind"] == kind)
                if summary["count"]:
                    print(f"{side}: {summary['count']} {noun}s, {seconds_text(summary['mean_cpu'])} CPU s per {noun}, "
                          f"{summary['default']} at the default gmin, {summary['ladder']} on the ladder, "
                          f"{summary['failed']} failed", flush=True)
        sections.append(models_section(*sides, arguments.points, arguments.workers))

    if arguments.part in ("blocks", "all"):
        print(f"electromigration blocks of {BLOCK_VECTOR}", flush=True)
        versions.setdefault("binary", binary_version())
        profile, records, wall = run_blocks(header, BLOCKS_FOLDER.resolve(), arguments.workers)
        sections.append(blocks_section(profile, records, wall, arguments.workers))
        print(f"blocks: event task over transient {block_ratio(records):.2f}", flush=True)

    parts = {"session": "session and process per point", "models": "kit and corrected diode models",
             "blocks": "electromigration blocks"}
    left_out = [text for name, text in parts.items() if arguments.part not in (name, "all")]
    write_report(out, command, versions, load, time.perf_counter() - started, sections,
                 " and the ".join(left_out))
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    # skip the check in the profile child: it starts in the parent's session folder, where spec/ is out of reach, and
    # reads no specification
    sys.exit(main() if sys.argv[1:2] == ["--profile-child"] else spec.run(main, "padrate.benchmark"))
