"""Characterisation jobs and their workers"""

import faulthandler
import math
import multiprocessing
import multiprocessing.connection
import os
import sys
import time
from pathlib import Path

from . import kit, models, netlist as netlists, ngspice
from .arcs import (ARCS, BUILT_CELLS, CAPACITANCE_PINS, CORE_PINS, EDGE_START, SETTLE_SHARE, SETTLE_WINDOW,  # noqa: F401
                   TIME_STEP, Arc, CapacitancePin, arc_named, edge_thresholds, input_rises, swing, thresholds)
from .decks import capacitance, deck_hash, delay, disable, em, own_capacitance
from .vectors import vector_named

PROCEDURES = {"delay": delay, "disable": disable}

# Times a point is sent again after one of its runs hung, each time without that run
HUNG_RETRIES = 3


def run_name(recipe, gmin):
    return f"{recipe}@{gmin or 0:g}"


class Worker:
    """A worker's state: one session with the corner's header and the kit's ports."""

    def __init__(self, root, corner_name, index, diodes, netlist, header=None):
        self.corner = kit.corner(corner_name)
        self.netlist = str(netlist)
        self.ports = kit.check_cells(BUILT_CELLS, corner_name=corner_name)
        self.header = kit.read_header(corner_name)
        self.diodes = diodes
        self.models = [f".include {header}"] if header else models.lines(self.corner)
        self.session = ngspice.Session(Path(root) / f"worker{index}", seed=index, diodes=diodes)
        self.hashes = {}
        self.own = {}
        self.afters = {}
        self.exclude = ()

    def circuit(self, name, text):
        self.session.load(name, text)
        self.hashes[name] = deck_hash(text)
        return self.session


# worker state, one session per process
_worker = {}


def _start_worker(root, corner_name, index, diodes, netlist, header=None):
    _worker["state"] = Worker(root, corner_name, index, diodes, netlist, header)


def render_timing(arc, corner, ports, model_lines, netlist):
    return PROCEDURES[arc.procedure].deck(arc, corner, ports, model_lines, netlist)


def _left_out(recipe, gmin):
    """The attempt of a run that hung on an earlier point of its arc and edge, which is not run again, else None."""
    if run_name(recipe, gmin) in _worker["state"].exclude:
        return {"recipe": recipe, "gmin": gmin or 0.0, "status": "hung", "points": 0, "cpu": 0.0}
    return None


def _timing_run(arc, edge, slew, load, recipe, gmin, external=None):
    """One transient of one point by the arc's procedure; load is the table's, external the capacitor's."""
    skipped = _left_out(recipe, gmin)
    if skipped:
        return None, skipped
    return PROCEDURES[arc.procedure].run(_worker["state"], arc, edge, slew, load if external is None else external,
                                         recipe, gmin)


def _zero_gmin(run, recipes, pair, attempts, keep=()):
    """Runs at a pair of raised gmin values by the first recipe that completes both, each figure extrapolated to
    zero gmin; the figures named in keep are the lower gmin's. run(recipe, gmin) gives (values, attempt)."""
    for recipe in recipes:
        runs = []
        for gmin in pair:
            values, attempt = run(recipe, gmin)
            attempts.append(attempt)
            if not values:
                break
            runs.append(values)
        if len(runs) == 2:
            low, high = runs
            share = pair[0] / (pair[1] - pair[0])
            return recipe, {name: low[name] if name in keep else low[name] - share * (high[name] - low[name])
                            for name in low}
    return None


def _stages(start):
    """The raised gmin pairs by ladder stage, from the start on, then the stages below it."""
    stages = list(enumerate(ngspice.GMIN_PAIRS, 1))
    return [item for item in stages if item[0] >= start] + [item for item in stages if item[0] < start]


# Share by which two recipes that complete one point may differ in delay or transition before the point fails
AGREEMENT = 5e-3


def timing_point(task):
    """Measure one table point by the recipes in order, extrapolating to zero gmin where none completes.

    The task's start names the first ladder stage (0 the default gmin, k the pair GMIN_PAIRS[k - 1]) and its
    recipes the order in which they are tried; stages below the start are tried last, unless only is set, which
    tries the start alone. A point with checks set is run again at its stage by the next recipe, and fails if both
    complete and differ by more than AGREEMENT; where it completes at the default gmin, it is also extrapolated from
    the lowest pair that completes, for the check of the ladder against default runs.
    """
    arc = arc_named(task["arc"])
    edge, slew, load = task["edge"], task["slew"], task["load"]
    external = task.get("external", load)
    start = task.get("start", 0)
    order = task["recipes"].split(",") if task.get("recipes") else list(ngspice.RECIPES)
    attempts = []
    record = dict(task, delay=None, transition=None, method="failed", recipe="", stage=None)

    def run(recipe, gmin):
        return _timing_run(arc, edge, slew, load, recipe, gmin, external)

    def at_default():
        for recipe in order:
            values, attempt = run(recipe, None)
            attempts.append(attempt)
            if values:
                record.update(values, method="default", recipe=recipe, stage=0)
                return

    def at_pairs(stages, recipes):
        for stage, pair in stages:
            extrapolated = _zero_gmin(run, recipes, pair, attempts)
            if extrapolated is not None:
                return stage, pair, *extrapolated
        return None

    # default gmin, recipes in order
    if start == 0:
        at_default()

    # raised gmin pairs, extrapolated to zero
    if record["method"] == "failed" and not (task.get("only") and start == 0):
        stages = [(start, ngspice.GMIN_PAIRS[start - 1])] if task.get("only") else _stages(start)
        found = at_pairs(stages, order)
        if found:
            stage, pair, recipe, values = found
            record.update(values, method="zero_gmin", recipe=recipe, pair=f"{pair[0]:g}/{pair[1]:g}", stage=stage)

    # default gmin last, where the ladder started above it
    if start > 0 and record["method"] == "failed" and not task.get("only"):
        at_default()

    if task.get("checks") and record["method"] != "failed":
        check_point(record, run, attempts)

    record["attempts"] = repr(attempts)
    record["cpu"] = sum(attempt["cpu"] for attempt in attempts)
    record["deck"] = _worker["state"].hashes.get(arc.name, "")
    return record


def check_point(record, run, attempts):
    """Run a completed point again by the next recipe at its stage, and at a default-gmin point the ladder too."""
    recipes = list(ngspice.RECIPES)
    second = recipes[(recipes.index(record["recipe"]) + 1) % len(recipes)]
    if record["method"] == "default":
        values, attempt = run(second, None)
        attempts.append(attempt)
        for pair in ngspice.GMIN_PAIRS:
            found = _zero_gmin(run, [record["recipe"]], pair, attempts)
            if found is not None:
                break
        if found is not None:
            record.update({f"{name}_extrapolated": value for name, value in found[1].items()})
    else:
        pair = ngspice.GMIN_PAIRS[record["stage"] - 1]
        found = _zero_gmin(run, [second], pair, attempts)
        values = found[1] if found else None
    record["second_recipe"] = second
    if values:
        record.update({f"{name}_second": values[name] for name in ("delay", "transition")})
        spread = max(abs(values[name] - record[name]) / max(abs(values[name]), abs(record[name]), 1e-6)
                     for name in ("delay", "transition"))
        record["recipe_spread"] = spread
        if spread > AGREEMENT:
            record.update({f"{name}_first": record[name] for name in ("delay", "transition")}, delay=None,
                          transition=None, method="failed",
                          failure=f"the {record['recipe']} and {second} recipes differ by {spread * 100:.2f} percent, "
                                  f"against {AGREEMENT * 100:g}")


def capacitance_point(task, ramp=None):
    """Charge into a pin over its swing for a slow ramp, at the default gmin."""
    pin = next(item for item in CAPACITANCE_PINS if (item.cell, item.pin) == (task["cell"], task["pin"]))
    worker = _worker["state"]
    ramp = ramp or task.get("ramp") or pin.ramp
    value, recipe, attempts = capacitance.run(worker, pin, task["edge"], ramp)
    record = dict(task, capacitance=value, ramp=ramp, recipe=recipe, attempts=repr(attempts))
    record["deck"] = worker.hashes.get(f"{pin.cell}.{pin.pin}.capacitance", "")
    return record


def _em_run(vector, slew, external, temp, recipe, gmin, own):
    skipped = _left_out(recipe, gmin)
    if skipped:
        return None, skipped
    return em.run(_worker["state"], vector, slew, external, temp, recipe, gmin, own)


def em_point(task):
    """Measure one electromigration event by the recipes in order at the default gmin, else at raised gmin pairs
    extrapolated to zero gmin, every figure alike. The task's start, recipes and only act as in timing_point. An event
    that drives its output to a rail first measures the output's own capacitance there, at the event's
    temperature, for the charge that the carrying supply still moves past the window's end."""
    vector = vector_named(task["vector"])
    slew, load, temp = task["slew"], task["load"], task["temp"]
    external = task.get("external", load)
    start = task.get("start", 0)
    order = task["recipes"].split(",") if task.get("recipes") else list(ngspice.RECIPES)
    attempts, values = [], None
    record = dict(task, method="failed", recipe="", stage=None, pair="", own_capacitance=None)
    if em.carrying(vector) is not None:
        # the output's own capacitance depends on the vector and temperature alone, so each worker measures it once
        # and keeps the event's circuit loaded for the next slew and load
        state = _worker["state"]
        key = (vector.name, temp)
        if key not in state.own:
            try:
                state.own[key] = own_capacitance.run(state, vector, temp, em.final_level(vector, state.corner))
            except ngspice.NgspiceError as error:
                record.update(attempts=repr([{"recipe": "ac", "status": "failed", "error": str(error), "cpu": 0.0}]),
                              cpu=0.0, deck="")
                return record
        own = dict(state.own[key])
        record.update({"own_capacitance": own.pop("total"), **{f"own.{pin}": value for pin, value in own.items()}})
    else:
        own = None

    def at_default():
        for recipe in order:
            found, attempt = _em_run(vector, slew, external, temp, recipe, None, own)
            attempts.append(attempt)
            if found:
                record.update(method="default", recipe=recipe, stage=0)
                return found
        return None

    if start == 0:
        values = at_default()
    if values is None and not (task.get("only") and start == 0):
        # every charge and current figure goes to zero gmin; the window is the lower gmin's
        stages = [(start, ngspice.GMIN_PAIRS[start - 1])] if task.get("only") else _stages(start)
        for stage, pair in stages:
            extrapolated = _zero_gmin(lambda recipe, gmin: _em_run(vector, slew, external, temp, recipe, gmin, own),
                                      order, pair, attempts, keep=em.WINDOW_FIELDS + tuple(em.READ_BACK))
            if extrapolated is not None:
                recipe, values = extrapolated
                record.update(method="zero_gmin", recipe=recipe, stage=stage, pair=f"{pair[0]:g}/{pair[1]:g}")
                break
    if values is None and start > 0 and not task.get("only"):
        values = at_default()
    if values is not None:
        values.update(em.checks(values, em.sources(vector)))
        reason = em.over_added_share(values, vector)
        if reason:
            record.update(method="failed", failure=reason)
    record.update(values or {})
    record["attempts"] = repr(attempts)
    record["cpu"] = sum(attempt["cpu"] for attempt in attempts)
    record["deck"] = _worker["state"].hashes.get(f"{vector.name}@{temp:g}", "")
    return record


def reach_point(task):
    """An event's pin currents over the part of its window that one run at the default gmin reaches, by the task's
    first recipe, for events that the kit's models never complete; the currents are into the cell."""
    vector = vector_named(task["vector"])
    recipe = task["recipes"].split(",")[0]
    result, attempt, branches, _ = em.simulate(_worker["state"], vector, task["slew"], task.get("external", task["load"]),
                                               task["temp"], recipe, None)
    record = dict(task, status=attempt["status"], attempts=repr([attempt]), cpu=attempt["cpu"], method=attempt["status"],
                  recipe=recipe)
    if result is not None and result.vectors:
        record["waveforms"] = {"time": result.vectors["time"].tolist(),
                               "currents": {pin: (-result.vectors[name]).tolist() for pin, name in branches.items()}}
        record["reached_ns"] = (float(result.vectors["time"][-1]) - EDGE_START) * 1e9
    return record


def _run_task(task):
    _worker["state"].exclude = tuple(name for name in task.get("exclude", "").split(",") if name)
    if task["kind"] == "capacitance":
        return capacitance_point(task)
    if task["kind"] == "survey":
        return survey_point(task)
    if task["kind"] == "em":
        return em_point(task)
    if task["kind"] == "reach":
        return reach_point(task)
    return timing_point(task)


def _finish(task, diodes, identity, started):
    """Run one task and give its record, with the worker CPU it took."""
    try:
        record = _run_task(task)
    except ngspice.SessionHung as error:
        record = dict(task, failure=f"SessionHung: {error}", hung=error.attempt)
    except models.ModelError as error:
        record = dict(task, fatal=str(error))
    except Exception as error:
        record = dict(task, failure=f"{type(error).__name__}: {error}")
    record.update(diodes=diodes, netlist=identity, task_cpu=time.process_time() - started)
    return record


def _serve(root, corner_name, index, connection, diodes, netlist, header=None):
    """A worker's loop: one session, tasks in, records out. A block's events run one after another on the block's
    loaded circuit, each sending its record when it ends, and the block ends with a closing message."""
    faulthandler.enable()
    _start_worker(root, corner_name, index, diodes, netlist, header)
    identity = netlists.identity(netlist)
    while True:
        task = connection.recv()
        if task is None:
            return
        for event in task["events"] if task["kind"] == BLOCK else [task]:
            record = _finish(event, diodes, identity, time.process_time())
            connection.send(record)

            # a hung session cannot run again, so the pool starts a fresh worker in its place
            if "hung" in record:
                connection.close()
                os._exit(3)
        if task["kind"] == BLOCK:
            connection.send({"block_end": True})


# Kind of a task that holds electromigration events of one vector at one temperature
BLOCK = "block"

# Most events in a block. A vector's events at one temperature are cut into blocks of at most this many, so that the
# last blocks of a build spread over the workers; a worker whose next block holds the same circuit keeps it loaded.
BLOCK_EVENTS = 40


def blocks(tasks, size=BLOCK_EVENTS):
    """The tasks with the electromigration events put into blocks, each of one vector at one temperature with the
    same ladder start, recipes and left-out runs, of at most size events, in the order of their first events; other
    tasks stay as they are."""
    found, groups = [], {}
    for task in tasks:
        if task.get("kind") != "em":
            found.append(task)
            continue
        key = tuple(task.get(name) for name in ("vector", "temp", "start", "recipes", "only", "exclude"))
        if key not in groups:
            groups[key] = {"kind": BLOCK, "vector": task["vector"], "temp": task["temp"], "events": []}
            found.append(groups[key])
        groups[key]["events"].append(task)
    cut = []
    for task in found:
        if task["kind"] != BLOCK:
            cut.append(task)
            continue
        events = task["events"]
        count = math.ceil(len(events) / size)
        share = math.ceil(len(events) / count)
        cut += [dict(task, events=events[start:start + share]) for start in range(0, len(events), share)]
    return cut


class Pool:
    """Worker processes, each with its own ngspice session and run folder.

    A worker that dies takes its point with it: the point is tried once more on a fresh worker, and is recorded
    as failed if that one dies too. Each record's task_cpu is the worker CPU of the task over all its tries, None where
    a worker died with one.
    """

    def __init__(self, root, corner_name, workers=None, diodes=models.CORRECTED, netlist=None, header=None):
        self.workers = workers or len(os.sched_getaffinity(0))
        self.root, self.corner_name, self.diodes = str(root), corner_name, diodes
        self.header = header
        Path(root).mkdir(parents=True, exist_ok=True)

        # the side's netlist is written here beside the run folder, so that a diode file that the rule does not match
        # stops the run at once
        self.netlist = str(netlist or netlists.write(Path(root).parent, diodes))
        self.identity = netlists.identity(self.netlist)
        self.context = multiprocessing.get_context("spawn")
        self.started = 0
        self.live = [self._spawn() for _ in range(self.workers)]
        self.done = 0

    def _spawn(self):
        self.started += 1
        mine, theirs = self.context.Pipe()
        process = self.context.Process(target=_serve, daemon=True, args=(self.root, self.corner_name, self.started,
                                                                         theirs, self.diodes, self.netlist,
                                                                         self.header))
        process.start()
        return {"process": process, "connection": mine, "task": None}

    def run(self, tasks, out=sys.stdout):
        """The record of every task, electromigration events in blocks (blocks), each printed as it ends. A block
        whose worker dies goes on from its events not yet stored, on a fresh worker."""
        results, waiting, crashes = [], blocks(list(tasks)), {}
        started = time.time()
        while waiting or any(worker["task"] for worker in self.live):
            for index, worker in enumerate(self.live):
                if worker["task"] is None and waiting:
                    task = waiting.pop(0)
                    try:
                        if not worker["process"].is_alive():
                            raise BrokenPipeError
                        worker["connection"].send(task)
                    except (BrokenPipeError, ConnectionResetError):
                        worker["process"].join(timeout=5)
                        worker = self.live[index] = self._spawn()
                        worker["connection"].send(task)
                    worker["task"] = task

            busy = [worker for worker in self.live if worker["task"] is not None]
            ready = multiprocessing.connection.wait([worker["connection"] for worker in busy]
                                                    + [worker["process"].sentinel for worker in busy])
            for worker in busy:
                task, record = worker["task"], None
                if worker["connection"] in ready:
                    try:
                        record = worker["connection"].recv()
                    except (EOFError, ConnectionResetError):
                        record = None
                died = record is None and (worker["connection"] in ready or worker["process"].sentinel in ready)
                if record is None and not died:
                    continue
                if record is not None and record.get("block_end"):
                    worker["task"] = None
                    continue

                # the event or task that the worker was running, and what of its block is left; a worker that dies
                # after its block's last record has nothing left to run again
                block = task["kind"] == BLOCK
                if block and not task["events"]:
                    worker["process"].join(timeout=5)
                    self.live[self.live.index(worker)] = self._spawn()
                    continue
                current = task["events"][0] if block else task
                rest = task["events"][1:] if block else []
                if died:
                    worker["process"].join(timeout=5)
                    key = repr(sorted((name, value) for name, value in current.items() if name != "spent"))
                    crashes[key] = crashes.get(key, 0) + 1
                    self.live[self.live.index(worker)] = self._spawn()
                    if crashes[key] < 2:
                        # the dead try's CPU is lost with its worker
                        retry = dict(current, spent=None)
                        waiting.insert(0, dict(task, events=[retry] + rest) if block else retry)
                        print(f"worker died on {_label(current)}; trying it again", file=out, flush=True)
                        continue
                    record = dict(current, failure=f"worker died twice (exit {worker['process'].exitcode})")
                    if rest:
                        waiting.insert(0, dict(task, events=rest))
                elif block:
                    task["events"] = rest
                else:
                    worker["task"] = None
                if "fatal" in record:
                    raise models.ModelError(record["fatal"])

                # a run that hung is left out and the point goes on from a fresh worker
                # a worker whose run hung exits after its record, so it is replaced at once, and the rest of its block
                # goes on from a fresh worker too
                if "hung" in record:
                    worker["process"].join(timeout=5)
                    self.live[self.live.index(worker)] = self._spawn()
                    for index, other in enumerate(waiting):
                        if _same_edge(other, current):
                            waiting[index] = _excluding(other, record["hung"])
                    if rest:
                        waiting.insert(0, _excluding(dict(task, events=rest), record["hung"]))
                excluded = [name for name in current.get("exclude", "").split(",") if name]
                if "hung" in record and len(excluded) < HUNG_RETRIES:
                    waiting.insert(0, dict(_excluding(current, record["hung"]),
                                           spent=_added(current.get("spent", 0.0), record.get("task_cpu"))))
                    print(f"a run hung on {_label(current)} ({record['hung']}); going on without it", file=out,
                          flush=True)
                    continue
                record.setdefault("diodes", self.diodes)
                record.setdefault("netlist", self.identity)
                record["task_cpu"] = _added(record.pop("spent", 0.0), record.get("task_cpu"))
                results.append(record)
                self.done += 1
                print(f"[{self.done} done, {_left(waiting, self.live)} left, {time.time() - started:.0f} s] "
                      f"{_label(record)} {_shown(record)}", file=out, flush=True)
        return results

    def close(self):
        for worker in self.live:
            if worker["process"].is_alive():
                try:
                    worker["connection"].send(None)
                except (BrokenPipeError, ConnectionResetError):
                    pass
        for worker in self.live:
            worker["process"].join(timeout=30)


def _added(spent, cpu):
    """CPU s of a task over its tries, or None where a try's is unknown."""
    return None if spent is None or cpu is None else spent + cpu


def _left(waiting, live):
    """Tasks and events not yet stored, waiting or running."""
    return sum(len(task["events"]) if task["kind"] == BLOCK else 1
               for task in waiting + [worker["task"] for worker in live if worker["task"] is not None])


def _shown(record):
    """What a progress line says of a finished record."""
    if record["kind"] == "survey":
        return "surveyed"
    if record["kind"] == "reach":
        return f"{record['status']} after {record.get('reached_ns', 0.0):.3g} ns"
    if record["kind"] == "em":
        return f"failed {record.get('failure', '')}".strip() if record.get("method", "failed") == "failed" \
            else f"{record['method']} {record['recipe']} {record['window_ns']:.3g} ns"
    value = record.get("capacitance") if record["kind"] == "capacitance" else record.get("delay")
    return "failed" if value is None else f"{value:.4g}"


def _same_edge(task, other):
    """Whether two tasks measure the same arc and edge, or the same electromigration vector; a block stands for its
    events."""
    kinds = {task.get("kind"), other.get("kind")}
    if kinds <= {"em", BLOCK}:
        return task.get("vector") == other.get("vector")
    return task.get("kind") == other.get("kind") and task.get("arc") == other.get("arc") \
        and task.get("edge") == other.get("edge")


def _excluding(task, run):
    """The task with a run left out that hung on a point of its arc and edge, or of its vector; a block's events
    each. Each hang costs a minute and a worker. The survey shows that a run can hang at one load and complete at
    another, so this may skip a run that would have completed, which only moves the point on to its next recipe or
    pair."""
    if task.get("kind") == BLOCK:
        return dict(task, events=[_excluding(event, run) for event in task["events"]])
    excluded = [name for name in task.get("exclude", "").split(",") if name]
    return dict(task, exclude=",".join(excluded + [run] * (run not in excluded)))


def _label(record):
    if record["kind"] in ("em", "reach"):
        return f"{record['vector']} slew {record['slew']:g} load {record['load']:g} at {record['temp']:g} C"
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
            values, attempt = _timing_run(arc, task["edge"], task["slew"], task["load"], recipe, gmin,
                                          task.get("external"))
            rows.append(dict(attempt, **(values or {}), completed=values is not None))
    return dict(task, runs=repr(rows))
