"""Characterisation jobs and their workers"""

import faulthandler
import hashlib
import multiprocessing
import multiprocessing.connection
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import kit, measure, ngspice

DECKS = jinja2.Environment(loader=jinja2.PackageLoader("padrate", "decks"), undefined=jinja2.StrictUndefined,
                           keep_trailing_newline=True)

# Pins that swing between vss and vdd; the others swing to iovdd
CORE_PINS = {"c2p", "c2p_en", "p2c"}

# Time of the input edge's start, after the operating point settles
EDGE_START = 0.1e-9

# Longest time step of a timing run
TIME_STEP = 5e-12

# Time after the input ramp within which the output must settle
SETTLE_WINDOW = 100e-9

# Share of the swing from the rail at which the output counts as settled. The kit's pad diodes abort
# falling runs once the pad is within 1.5 to 2 percent of iovss, after the last slew threshold.
SETTLE_SHARE = 0.05


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    pin: str
    timing_type: str = "combinational"
    timing_sense: str = "positive_unate"
    sides: tuple = ()

    @property
    def name(self):
        return f"{self.cell}.{self.related}.{self.pin}"


@dataclass(frozen=True)
class CapacitancePin:
    cell: str
    pin: str
    sides: tuple = ()
    loads: tuple = ()
    margin: float = 0.0
    ramp: float = 2e-9


# Arcs and pins built so far
ARCS = [
    Arc("sg13g2_IOPadOut4mA", "c2p", "pad"),
    Arc("sg13g2_IOPadIn", "pad", "p2c"),
]
# The pad's diodes stall a run once the pad nears a rail, so a pad pin is swept between 5 and 95 percent of
# its swing. A core input's ramp ends before the gate driver it switches reaches iovdd, where the same stall
# comes, and its output pad is loaded so that it stays clear of its rail while the input charge is taken.
CAPACITANCE_PINS = [
    CapacitancePin("sg13g2_IOPadOut4mA", "c2p", loads=(("pad", 10e-12),), ramp=0.5e-9),
    CapacitancePin("sg13g2_IOPadIn", "pad", margin=0.05),
]
BUILT_CELLS = sorted({arc.cell for arc in ARCS})


def swing(pin, corner):
    return corner.vdd if pin in CORE_PINS else corner.iovdd


def arc_named(name):
    return next(arc for arc in ARCS if arc.name == name)


def thresholds(header, edge):
    """Liberty's percentages for an output edge; the input threshold follows the input's own edge."""
    return {"output": header.output_threshold_pct_rise if edge == "rise" else header.output_threshold_pct_fall,
            "lower": header.slew_lower_threshold_pct_rise if edge == "rise" else header.slew_lower_threshold_pct_fall,
            "upper": header.slew_upper_threshold_pct_rise if edge == "rise" else header.slew_upper_threshold_pct_fall,
            "derate": header.slew_derate_from_library}


def input_rises(arc, edge):
    return (edge == "rise") == (arc.timing_sense == "positive_unate")


def render_timing(arc, corner, ports):
    return DECKS.get_template("timing.sp.j2").render(
        cell=arc.cell, related=arc.related, pin=arc.pin, corner=corner, models=ngspice.model_lines(corner),
        netlist=kit.netlist_path(), input_swing=swing(arc.related, corner), sides=dict(arc.sides),
        ports=ports, pull=None)


def render_capacitance(pin, corner, ports):
    return DECKS.get_template("capacitance.sp.j2").render(
        cell=pin.cell, pin=pin.pin, corner=corner, models=ngspice.model_lines(corner),
        netlist=kit.netlist_path(), swing=swing(pin.pin, corner), sides=dict(pin.sides), loads=dict(pin.loads),
        ports=ports)


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


# worker state, one session per process
_worker = {}


def _start_worker(root, corner_name, index):
    corner = kit.corner(corner_name)
    ports = kit.check_cells(BUILT_CELLS, corner_name=corner_name)
    session = ngspice.Session(Path(root) / f"worker{index}", seed=index)
    _worker.update(session=session, corner=corner, header=kit.read_header(corner_name), ports=ports, hashes={})


def _circuit(name, text):
    session = _worker["session"]
    session.load(name, text)
    _worker["hashes"][name] = deck_hash(text)
    return session


def _timing_run(arc, edge, slew, load, recipe, gmin):
    """One transient of one point; the measured delay and transition, or the reason it failed."""
    corner, header = _worker["corner"], _worker["header"]
    session = _circuit(arc.name, render_timing(arc, corner, _worker["ports"][arc.cell]))

    rising = input_rises(arc, edge)
    high = swing(arc.related, corner)
    first, last = (0.0, high) if rising else (high, 0.0)
    ramp = slew * 1e-9 / 0.8
    end = EDGE_START + ramp
    session.command(f"alter @vin[pwl] = [ 0 {first} {EDGE_START:g} {first} {end:.6g} {last} ]")
    session.command(f"alter cload c={load * 1e-12:.6g}")

    out_swing = swing(arc.pin, corner)
    settle = SETTLE_SHARE * out_swing
    stop = ngspice.Stop(arc.pin, end, above=out_swing - settle) if edge == "rise" else \
        ngspice.Stop(arc.pin, end, below=settle)
    run = session.transient(TIME_STEP, end + SETTLE_WINDOW, recipe, gmin, stop, vectors=(arc.related, arc.pin))
    attempt = {"recipe": recipe, "gmin": gmin or 0.0, "status": run.status, "points": run.points, "cpu": run.cpu}
    if run.status != "settled":
        attempt["error"] = run.status + ": " + " | ".join(line for line in run.log if "stderr" in line)[-300:]
        return None, attempt
    try:
        values = measure.timing(run.vectors["time"], run.vectors[arc.related], run.vectors[arc.pin],
                                high, out_swing, edge == "rise", rising, edge_thresholds(header, edge, rising))
    except measure.MeasureError as error:
        attempt["error"] = str(error)
        return None, attempt
    return {name: value * 1e9 for name, value in values.items()}, attempt


def edge_thresholds(header, edge, input_rising):
    """Liberty's percentages for an output edge, with the input's own threshold."""
    levels = thresholds(header, edge)
    levels["input"] = header.input_threshold_pct_rise if input_rising else header.input_threshold_pct_fall
    return levels


def _zero_gmin(arc, edge, slew, load, recipes, pair, attempts):
    """Runs at a pair of raised gmin values by the first recipe that completes both, extrapolated to zero."""
    for recipe in recipes:
        runs = []
        for gmin in pair:
            values, attempt = _timing_run(arc, edge, slew, load, recipe, gmin)
            attempts.append(attempt)
            if not values:
                break
            runs.append(values)
        if len(runs) == 2:
            low, high = runs
            share = pair[0] / (pair[1] - pair[0])
            return recipe, {name: low[name] - share * (high[name] - low[name]) for name in ("delay", "transition")}
    return None


def timing_point(task):
    """Measure one table point by the recipes in order, extrapolating to zero gmin where none completes."""
    arc = arc_named(task["arc"])
    edge, slew, load = task["edge"], task["slew"], task["load"]
    attempts = []
    record = dict(task, delay=None, transition=None, method="failed", recipe="")

    # default gmin, recipes in order
    for recipe in ngspice.RECIPES:
        values, attempt = _timing_run(arc, edge, slew, load, recipe, None)
        attempts.append(attempt)
        if values:
            record.update(values, method="default", recipe=recipe)
            break

    # raised gmin pairs, extrapolated to zero
    recipes = [record["recipe"]] if record["recipe"] else list(ngspice.RECIPES)
    for pair in ngspice.GMIN_PAIRS:
        extrapolated = _zero_gmin(arc, edge, slew, load, recipes, pair, attempts)
        if extrapolated is None:
            continue
        recipe, values = extrapolated
        if record["method"] == "default":
            record.update({f"{name}_extrapolated": values[name] for name in values}, pair=f"{pair[0]:g}/{pair[1]:g}")
        else:
            record.update(values, method="zero_gmin", recipe=recipe, pair=f"{pair[0]:g}/{pair[1]:g}")
        break

    record["attempts"] = repr(attempts)
    record["cpu"] = sum(attempt["cpu"] for attempt in attempts)
    record["deck"] = _worker["hashes"].get(arc.name, "")
    return record


def capacitance_point(task, ramp=None):
    """Charge into a pin over its swing for a slow ramp, at the default gmin."""
    pin = next(item for item in CAPACITANCE_PINS if (item.cell, item.pin) == (task["cell"], task["pin"]))
    corner = _worker["corner"]
    ramp = ramp or pin.ramp
    name = f"{pin.cell}.{pin.pin}.capacitance"
    session = _circuit(name, render_capacitance(pin, corner, _worker["ports"][pin.cell]))

    high = swing(pin.pin, corner)
    low, high = pin.margin * high, (1 - pin.margin) * high
    first, last = (low, high) if task["edge"] == "rise" else (high, low)
    end = EDGE_START + ramp
    session.command(f"alter @vin[pwl] = [ 0 {first} {EDGE_START:g} {first} {end:.6g} {last} ]")
    record = dict(task, capacitance=None, ramp=ramp, recipe="")
    attempts = []
    for recipe in ngspice.RECIPES:
        run = session.transient(TIME_STEP * 4, end + ramp / 4, recipe, None, None, vectors=("vin#branch",))
        attempts.append({"recipe": recipe, "status": run.status, "points": run.points, "cpu": run.cpu})
        if run.status == "ended":
            delivered = -measure.charge(run.vectors["time"], run.vectors["vin#branch"], 0.0, end + ramp / 4)
            record.update(capacitance=delivered / (last - first) * 1e12, recipe=recipe)
            break
    record["attempts"] = repr(attempts)
    record["deck"] = _worker["hashes"].get(name, "")
    return record


def _run_task(task):
    if task["kind"] == "capacitance":
        return capacitance_point(task)
    if task["kind"] == "survey":
        return survey_point(task)
    return timing_point(task)


def _serve(root, corner_name, index, connection):
    """A worker's loop: one session, tasks in, records out."""
    faulthandler.enable()
    _start_worker(root, corner_name, index)
    while True:
        task = connection.recv()
        if task is None:
            return
        try:
            record = _run_task(task)
        except Exception as error:
            record = dict(task, failure=f"{type(error).__name__}: {error}")
        connection.send(record)


class Pool:
    """Worker processes, each with its own ngspice session and run folder.

    A worker that dies takes its point with it: the point is tried once more on a fresh worker, and is recorded
    as failed if that one dies too.
    """

    def __init__(self, root, corner_name, workers=None):
        self.workers = workers or len(os.sched_getaffinity(0))
        self.root, self.corner_name = str(root), corner_name
        Path(root).mkdir(parents=True, exist_ok=True)
        self.context = multiprocessing.get_context("spawn")
        self.started = 0
        self.live = [self._spawn() for _ in range(self.workers)]
        self.done = 0

    def _spawn(self):
        self.started += 1
        mine, theirs = self.context.Pipe()
        process = self.context.Process(target=_serve, args=(self.root, self.corner_name, self.started, theirs),
                                       daemon=True)
        process.start()
        return {"process": process, "connection": mine, "task": None}

    def run(self, tasks, out=sys.stdout):
        results, waiting, crashes = [], list(tasks), {}
        started = time.time()
        while waiting or any(worker["task"] for worker in self.live):
            for worker in self.live:
                if worker["task"] is None and waiting:
                    worker["task"] = waiting.pop(0)
                    worker["connection"].send(worker["task"])

            busy = [worker for worker in self.live if worker["task"] is not None]
            ready = multiprocessing.connection.wait([worker["connection"] for worker in busy]
                                                    + [worker["process"].sentinel for worker in busy])
            for worker in busy:
                task, record = worker["task"], None
                if worker["connection"] in ready:
                    try:
                        record = worker["connection"].recv()
                    except EOFError:
                        record = None
                if record is None and (worker["connection"] in ready or worker["process"].sentinel in ready):
                    worker["process"].join(timeout=5)
                    key = repr(sorted(task.items()))
                    crashes[key] = crashes.get(key, 0) + 1
                    self.live[self.live.index(worker)] = self._spawn()
                    if crashes[key] < 2:
                        waiting.insert(0, task)
                        print(f"worker died on {_label(task)}; trying it again", file=out, flush=True)
                        continue
                    record = dict(task, failure=f"worker died twice (exit {worker['process'].exitcode})")
                elif record is None:
                    continue
                worker["task"] = None
                results.append(record)
                self.done += 1
                value = record.get("capacitance") if record["kind"] == "capacitance" else record.get("delay")
                shown = "failed" if value is None else f"{value:.4g}"
                if record["kind"] == "survey":
                    shown = "surveyed"
                left = len(waiting) + sum(1 for other in self.live if other["task"] is not None)
                print(f"[{self.done} done, {left} left, {time.time() - started:.0f} s] {_label(record)} {shown}",
                      file=out, flush=True)
        return results

    def close(self):
        for worker in self.live:
            if worker["process"].is_alive():
                worker["connection"].send(None)
        for worker in self.live:
            worker["process"].join(timeout=30)


def _label(record):
    if record["kind"] == "capacitance":
        return f"{record['cell']} {record['pin']} {record['edge']} capacitance"
    if record["kind"] == "survey":
        return f"{record['arc']} {record['edge']} slew {record['slew']:g} load {record['load']:g} (survey)"
    return f"{record['arc']} {record['edge']} slew {record['slew']:g} load {record['load']:g} ({record['role']})"


def survey_point(task):
    """Every recipe at the default gmin and at every gmin pair, for the completion report."""
    arc = arc_named(task["arc"])
    rows = []
    for gmin in (None, *sorted({gmin for pair in ngspice.GMIN_PAIRS for gmin in pair})):
        for recipe in ngspice.RECIPES:
            values, attempt = _timing_run(arc, task["edge"], task["slew"], task["load"], recipe, gmin)
            rows.append(dict(attempt, **(values or {}), completed=values is not None))
    return dict(task, runs=repr(rows))
