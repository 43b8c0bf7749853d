"""Characterisation of a corner into the measurement store"""

import collections
import math
import time
from pathlib import Path

import pandas as pd

from . import (arcs, characterize, currents, frequency, kit, models, netlist, ngspice, playback, spec, store, tables,
               vectors)
from .arcs import ARCS, CAPACITANCE_PINS, EDGES, sample_arcs
from .decks import em

# Points of an arc and edge, its grid corners, that run the whole ladder before its other points may skip
# the stages that none of them completed at
LEARN_POINTS = 4


def base_grid(header, arc, sample):
    """The kit's own index of the arc; the sample keeps its first, middle and last points."""
    key = (arc.cell, arc.pin, arc.related, arc.timing_type, "cell_rise")
    if key not in header.tables:
        raise kit.KitError(f"{header.path}: no {arc.timing_type} table of {arc.cell} {arc.related} to {arc.pin}")
    index_1, index_2, _ = header.tables[key]
    if sample:
        index_1 = [index_1[0], index_1[(len(index_1) - 1) // 2], index_1[-1]]
        index_2 = [index_2[0], index_2[(len(index_2) - 1) // 2], index_2[-1]]
    return list(index_1), list(index_2)


# Least load of every timing table outside the pin's own capacitance, so that a pad with nothing on it lies inside
# the table
LEAST_LOAD = 0.001

# Halvings of the kit's first load index that the base grid adds below it, down to LEAST_LOAD. Near zero load the
# driver's own edge sets the output slew, so the straight line through the kit's first two loads misses there.
BELOW_HALVINGS = 3


def below_loads(first, offset):
    """Loads below the kit's first index: the part of it outside the pin's own capacitance, halved BELOW_HALVINGS
    times, and LEAST_LOAD, each with the capacitance added back."""
    outside = round(first - offset, 9)
    if outside <= LEAST_LOAD:
        raise tables.TableError(f"the kit's first load {first:g} pF lies within {LEAST_LOAD:g} pF of the pin's own "
                                f"capacitance {offset:g} pF")
    shares = [outside / 2 ** halving for halving in range(BELOW_HALVINGS, 0, -1)]
    return [round(offset + load, 6) for load in [LEAST_LOAD] + [share for share in shares if share > LEAST_LOAD]]


# Temperatures of the CI sample's electromigration events: unevenly spaced, so that a reversed axis shows, and
# reaching past the device models' range, so that the last interval is played back too
EM_SAMPLE_TEMPS = (25.0, 85.0, 125.0, 150.0)

# Cells whose events the CI sample runs: its output pads
EM_SAMPLE_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA")


# Every interval's midpoint of an event grid is simulated at this temperature and at the hottest of the axis. One
# grid serves every temperature of a vector, because its figures move smoothly with temperature.
EM_PROBE_TEMP = 25.0


# Greatest ratio between neighbouring slews or loads of the uniform event grid, from which the CI sample takes its
# first two slews and loads. The input pins' squared current goes as one over the slew, whose linear interpolation at
# an interval's midpoint reads (r - 1)^2 / 4r high, 2.9 percent at 1.4 against the playback's 5; the kit's slew index
# steps by up to 5 and its loads by up to 3. The full build refines the kit's index instead (em_division), since
# this grid holds 27,104 events over the five cells at seven temperatures.
EM_AXIS_RATIO = 1.4


def em_axis(index):
    """The kit's index with each interval divided into the fewest parts of equal ratio no greater than
    EM_AXIS_RATIO, each new point rounded to four digits."""
    if not index or index[0] <= 0 or any(high <= low for low, high in zip(index, index[1:])):
        raise kit.KitError(f"index {list(index)} is not positive and increasing")
    return tables.divided_axis(index, [max(1, math.ceil(math.log(high / low) / math.log(EM_AXIS_RATIO) - 1e-9))
                                       for low, high in zip(index, index[1:])])


def em_grid(header, vector, sample):
    """Slews, loads and temperatures of a vector's events on the uniform grid: the kit's slews and loads of the
    timing arc it shares, divided to EM_AXIS_RATIO, over the specification's temperature axis; the sample takes the
    first two slews and the first two loads at four temperatures, one interval of each axis for the playback's
    midpoints."""
    slews, loads = (em_axis(index) for index in base_grid(header, vectors.timing_arc(vector), sample=False))
    if sample:
        return slews[:2], loads[:2], em_temps(True)
    return slews, loads, em_temps(False)


def em_base(header, vector):
    """The kit's slews and loads of the timing arc that a vector shares, from which its refined grid starts."""
    return base_grid(header, vectors.timing_arc(vector), sample=False)


def em_temps(sample):
    return list(EM_SAMPLE_TEMPS) if sample else [float(temp) for temp in spec.em()["axes"]["temperature_c"]]


def em_probe_temps():
    """The temperatures at which the midpoints are simulated: the probe temperature and the hottest of the axis."""
    axis = em_temps(False)
    if EM_PROBE_TEMP not in axis:
        raise spec.SpecError(f"{EM_PROBE_TEMP:g} C is not on the electromigration axis {axis}")
    return [EM_PROBE_TEMP, max(axis)]


def em_probes(slews, loads):
    """The midpoint of every slew interval at every load, and of every load interval at every slew."""
    return [(slew, load) for slew in tables.midpoints(slews) for load in loads] + \
        [(slew, load) for slew in slews for load in tables.midpoints(loads)]


def em_units(cell_vectors):
    """The groups of vectors that share one event grid: both events of each output's cycle, whose frequency limit
    adds them point by point, and every other vector alone."""
    units, taken = [], set()
    cells = sorted({vector.cell for vector in cell_vectors})
    for cell in cells:
        for cycle in frequency.cycles(cell):
            group = [vector for vector in cycle if vector in cell_vectors]
            if group:
                units.append(group)
                taken.update(vector.name for vector in group)
    return units + [[vector] for vector in cell_vectors if vector.name not in taken]


def em_division(vector, slews, loads, temps, lookup):
    """The parts into which each slew and each load interval of a vector's kit index is divided, by the figures of
    its events at each interval's ends and midpoint (tables.interval_parts), and the intervals that no count of parts
    up to the limit meets, with the figure: {"slews": [...], "loads": [...], "unmet": [...]}. lookup(slew, load, temp) gives the stored record or None; an
    event that is missing, failed or holds no figure stops the division with its name."""
    limit = playback.bounds()

    def figures(slew, load, temp):
        record = lookup(slew, load, temp)
        if record is None:
            raise tables.TableError(f"{vector.name} at slew {slew:g} ns, load {load:g} pF, {temp:g} C was not simulated")
        try:
            return currents.interpolated_figures(vector, record)
        except currents.CurrentError as error:
            raise tables.TableError(str(error)) from None

    found = {"slews": [], "loads": [], "unmet": []}
    for axis_name, axis, other in (("slews", slews, loads), ("loads", loads, slews)):
        for low, middle, high in zip(axis, tables.midpoints(axis), axis[1:]):
            parts = 1
            for fixed in other:
                for temp in temps:
                    at = (lambda x: (x, fixed)) if axis_name == "slews" else (lambda x: (fixed, x))
                    ends = [figures(*at(x), temp) for x in (low, middle, high)]
                    for name, (value, kind) in ends[1].items():
                        count, met = tables.interval_parts((low, middle, high),
                                                           [ends[0][name][0], value, ends[2][name][0]], *limit[kind])
                        parts = max(parts, count)
                        if not met:
                            found["unmet"].append(f"{vector.name} {axis_name[:-1]} {low:g} to {high:g} at "
                                                  f"{fixed:g}, {temp:g} C: {name}")
            found[axis_name].append(parts)
    return found


# An interval across which a pin's peak changes sign is halved once. Another mechanism sets the peak at each end, so
# its magnitude bends inside the interval, where linear interpolation reads high: vss's peak on TriOut16mA's disable
# with c2p high is the input edge's own kick at 0.02 ns and the internal switching from about 0.023 ns on.
def sign_splits(vector_list, slews, loads, temps, lookup, floor):
    """The equal-ratio midpoints of the slew and load intervals across which a pin of any of the vectors changes the
    sign of its peak, with a magnitude above floor at either end. lookup(vector, slew, load, temp) gives the stored
    record or None; an interval with an end that is missing or failed is not judged."""
    found = {"slews": set(), "loads": set()}
    for vector in vector_list:
        pins = list(em.sources(vector))
        for axis_name, axis, other in (("slews", slews, loads), ("loads", loads, slews)):
            for fixed in other:
                for temp in temps:
                    at = (lambda x: (x, fixed)) if axis_name == "slews" else (lambda x: (fixed, x))
                    records = [lookup(vector, *at(x), temp) for x in axis]
                    for low, high, first, second in zip(axis, axis[1:], records, records[1:]):
                        if any(record is None or record.get("method", "failed") == "failed"
                               for record in (first, second)):
                            continue
                        for pin in pins:
                            peaks = [record.get(f"{pin}.peak") for record in (first, second)]
                            if any(peak is None or not math.isfinite(peak) for peak in peaks):
                                raise tables.TableError(f"{vector.name} at {temp:g} C holds no finite {pin}.peak")
                            if peaks[0] * peaks[1] < 0 and max(abs(peak) for peak in peaks) > floor:
                                found[axis_name].add(tables.divided_axis([low, high], [2])[1])
    return sorted(found["slews"]), sorted(found["loads"])


def lowest_stage(completed):
    """The lowest ladder stage of completed records, and the recipes with the one that completed there most often
    first."""
    stage = min(record["stage"] for record in completed)
    counts = collections.Counter(record["recipe"] for record in completed if record["stage"] == stage)
    return stage, sorted(ngspice.RECIPES, key=lambda name: -counts[name])


class Characterisation:
    """The points of every arc of one corner, simulated once each."""

    def __init__(self, root, corner_name, sample, workers=None, arcs=None, diodes=models.CORRECTED):
        self.root = Path(root)
        self.diodes = diodes
        self.corner_name = corner_name
        self.header = kit.read_header(corner_name)
        kit.check_cells(characterize.BUILT_CELLS, corner_name=corner_name)
        self.arcs = arcs or (sample_arcs() if sample else ARCS)
        self.sample = sample
        self.workers = workers
        self.records = {}
        self.failed = {}
        self.grids = {arc.name: list(base_grid(self.header, arc, sample)) for arc in self.arcs}
        self.accuracy = spec.timing()
        self.offsets = {}

        # runs that hung on a point of an arc and edge, left out of its later points
        self.hung = collections.defaultdict(set)
        self.em_records = []

        # the full build's refined event grids by vector, the events that refined them and the vectors whose
        # refinement stopped, with the reason
        self.em_grids = {}
        self.em_probe_records = []
        self.em_failed = {}

        # slews and loads added to each vector's event grid where a pin's peak changes sign
        self.em_splits = {}

    def key(self, arc, edge, slew, load):
        return arc.name, edge, round(slew, 6), round(load, 6)

    def simulate(self, points, role, checks=False):
        self.simulate_batches([(points, role)], checks)

    def simulate_batches(self, batches, checks=False):
        """Run the points that are not stored yet, every batch in one pool run; with checks, each point is run again
        by a second recipe and, where it completes at the default gmin, by the ladder (characterize.check_point)."""
        tasks = []
        for points, role in batches:
            for arc, edge, slew, load in points:
                key = self.key(arc, edge, slew, load)
                if key not in self.records and key not in [task["key"] for task in tasks]:
                    external = self.external(arc, edge, load)
                    start, recipes = self.ladder_start(arc, edge)
                    tasks.append({"kind": "timing", "arc": arc.name, "edge": edge, "slew": key[2], "load": key[3],
                                  "external": external, "role": role, "key": key, "start": start,
                                  "recipes": ",".join(recipes), "exclude": ",".join(sorted(self.hung[(arc.name, edge)])),
                                  "checks": checks})
        for record in self.pool.run(tasks):
            self.records[record.pop("key")] = record
            self.hung[(record["arc"], record["edge"])].update(name for name in record.get("exclude", "").split(",") if name)

    def external(self, arc, edge, load):
        """The capacitor that stands for a table load: the load less the pad's own capacitance, if it has one."""
        external = round(load - self.offsets.get((arc.name, edge), 0.0), 6)
        if external <= 0:
            raise tables.TableError(f"{arc.name}: load {load:g} pF is below the pad's own capacitance")
        return external

    def ladder_start(self, arc, edge):
        """The first ladder stage and recipe order for a new point of an arc and edge.

        Once LEARN_POINTS points of the arc and edge are done and fewer than half of them completed at the
        default gmin, a new point starts at the lowest gmin pair that any of the others completed at, with the
        recipe that completed there most often first. The falling edges of the 16 and 30 mA pads stall under
        every recipe below 5e-9 S, at about a minute a point, so this saves most of their time; the enabled
        falling edge of the bidirectional pad completed at the default gmin on one grid corner of four, after
        76 CPU s in the survey, and stalls there on the others.
        """
        done = [record for key, record in self.records.items() if key[:2] == (arc.name, edge)]
        raised = [record for record in done if record["method"] == "zero_gmin"]
        default = [record for record in done if record["method"] == "default"]
        if len(done) < LEARN_POINTS or not raised or 2 * len(default) >= len(done):
            return 0, list(ngspice.RECIPES)
        return lowest_stage(raised)

    def grid_corners(self, arc):
        slews, loads = self.grids[arc.name]
        return [(arc, edge, slew, load) for edge in EDGES for slew in (slews[0], slews[-1])
                for load in (loads[0], loads[-1])]

    def side_by_side(self, step, arc_list):
        """Run one step on every arc at once: each arc's step yields the points it needs next, and every
        arc's request of a round goes to the pool together, so the workers stay busy."""
        running, requests = {}, {}

        def advance(arc, generator):
            try:
                requests[arc.name] = next(generator)
                for _, edge, _, load in requests[arc.name][0]:
                    self.external(arc, edge, load)
            except StopIteration:
                running.pop(arc.name, None)
            except tables.TableError as error:
                running.pop(arc.name, None)
                requests.pop(arc.name, None)
                self.failed[arc.name] = str(error)
                print(f"{arc.name} left out: {error}", flush=True)

        for arc in arc_list:
            if arc.name not in self.failed:
                running[arc.name] = (arc, step(arc))
                advance(*running[arc.name])
        while requests:
            batches, requests = list(requests.values()), {}
            self.simulate_batches(batches)
            for arc, generator in list(running.values()):
                advance(arc, generator)

    def grid_points(self, arc, slews=None, loads=None):
        slews = slews or self.grids[arc.name][0]
        loads = loads or self.grids[arc.name][1]
        return [(arc, edge, slew, load) for edge in EDGES for slew in slews for load in loads]

    def lookup(self, arc, edge):
        def values(slew, load):
            record = self.records.get(self.key(arc, edge, slew, load)) or {}
            if record.get("delay") is None or not math.isfinite(record["delay"]):
                raise tables.TableError(f"{arc.name} {edge} at {slew:g} ns, {load:g} pF failed")
            return {"delay": record["delay"], "transition": record["transition"]}
        return values

    def extend_below(self, arc):
        """Add the loads below the kit's first index, above the pin's own capacitance on both edges."""
        offset = max(self.offsets.get((arc.name, edge), 0.0) for edge in EDGES)
        loads = self.grids[arc.name][1]
        try:
            self.grids[arc.name][1] = below_loads(loads[0], offset) + loads
        except tables.TableError as error:
            self.failed[arc.name] = str(error)
            print(f"{arc.name} left out: {error}", flush=True)

    def extend(self, arc):
        """Add loads until every edge's worst row brackets the pin's max_transition."""
        if arc.timing_type == arcs.DISABLE:
            return
        limit = tables.transition_limit(self.header, arc)
        for _ in range(tables.EXTEND_LIMIT):
            slews, loads = self.grids[arc.name]
            added = None
            for edge in EDGES:
                values = self.lookup(arc, edge)
                rows = [[values(slew, load)["transition"] for load in loads] for slew in slews]
                added = tables.extension(loads, rows, limit)
                if added is not None:
                    break
            if added is None:
                return
            loads = sorted(loads + [added])
            self.grids[arc.name][1] = loads
            yield self.grid_points(arc, loads=[added]), "grid"
        raise tables.TableError(f"{arc.name}: {tables.EXTEND_LIMIT} added loads still hold no max_transition crossing")

    def base_median(self, arc):
        """The worst kit median of the arc's four tables on its grid so far."""
        slews, loads = self.grids[arc.name]
        worst = 0.0
        for name, (edge, quantity) in tables.TABLE_FIELDS.items():
            values = self.lookup(arc, edge)
            table = {"index_1": slews, "index_2": loads,
                     "values": [[values(slew, load)[quantity] for load in loads] for slew in slews]}
            worst = max(worst, tables.kit_median(self.header, arc, name, table)[0])
        return worst

    def refine(self, arc):
        """Split intervals whose midpoint misses interpolation, up to a fixed count per axis."""
        percent, picoseconds = self.accuracy["unseen_pct"], self.accuracy["unseen_ps"]

        # an arc that already misses the kit median is left out, so its grid is not refined
        median = self.base_median(arc)
        if median > self.accuracy["kit_median_plain_pct"]:
            print(f"{arc.name}: kit median {median:.1f} % on the base grid, so it is not refined", flush=True)
            return
        added = [0, 0]
        while True:
            slews, loads = self.grids[arc.name]
            probes = [(arc, edge, slew, load) for edge in EDGES for slew in tables.midpoints(slews) for load in loads]
            probes += [(arc, edge, slew, load) for edge in EDGES for slew in slews for load in tables.midpoints(loads)]
            yield probes, "probe"

            splits = [set(), set()]
            for edge in EDGES:
                values = self.lookup(arc, edge)
                splits[0].update(tables.misses(slews, loads, values, percent, picoseconds, along_first=True))
                splits[1].update(tables.misses(loads, slews, values, percent, picoseconds, along_first=False))
            new_slews = sorted(splits[0])[:tables.REFINE_LIMIT - added[0]]
            new_loads = sorted(splits[1])[:tables.REFINE_LIMIT - added[1]]
            if not new_slews and not new_loads:
                return
            added[0] += len(new_slews)
            added[1] += len(new_loads)
            self.grids[arc.name] = [sorted(slews + new_slews), sorted(loads + new_loads)]
            yield self.grid_points(arc), "grid"

    def run(self):
        started = time.time()
        self.pool = characterize.Pool(self.root / "runs", self.corner_name, self.workers, self.diodes)
        try:
            print(f"characterising {len(self.arcs)} arcs at {self.corner_name} on {self.pool.workers} workers", flush=True)

            # pin capacitances first, since a three-state pad's own capacitance comes off its table loads
            capacitances = self.pool.run(capacitance_tasks())
            self.offsets = load_offsets(capacitances, self.arcs)
            for arc in self.arcs:
                if arcs.loaded_pin(arc.cell, arc.pin) and (arc.name, "rise") not in self.offsets:
                    self.failed[arc.name] = f"the capacitance of {arc.cell} {arc.pin} failed"
            live = [arc for arc in self.arcs if arc.name not in self.failed]
            for arc in live:
                self.extend_below(arc)
            live = [arc for arc in live if arc.name not in self.failed]
            self.simulate([point for arc in live for point in self.grid_corners(arc)], "grid", checks=True)
            self.simulate([point for arc in live for point in self.grid_points(arc)], "grid")
            for step in (self.extend, self.refine):
                self.side_by_side(step, self.arcs)
            self.em_records = self.split_em(self.run_em(self.em_tasks()) if self.sample else self.refine_em())
        finally:
            self.pool.close()
        self.save(capacitances, time.time() - started)

    def run_em(self, tasks, stored=()):
        """Run the events at the corner's own temperature first; the other events of each vector then start at the
        ladder stage that it completed at there, with that recipe first and the stages below tried last, as the
        timing points of an arc and edge learn from its grid corners. Falling events at 85 C stall under the fast
        and alternate recipes at every pair below the one the loose recipe completes at: 440 CPU s for the falling
        Out30mA event at 85 C in a sample build without this rule."""
        temp = float(kit.corner(self.corner_name).temp)
        records = self.pool.run([task for task in tasks if task["temp"] == temp])
        for record in records:
            record.setdefault("method", "failed")
        # stored events at the corner's temperature teach a run that does not simulate them again
        known = records + [record for record in stored if record["temp"] == temp and
                           (record["vector"], record["slew"], record["load"]) not in
                           {(item["vector"], item["slew"], item["load"]) for item in records}]
        learned = {}
        for vector in {record["vector"] for record in known}:
            done = [record for record in known if record["vector"] == vector and record["method"] != "failed"]
            if done:
                learned[vector] = lowest_stage(done)
        rest = []
        for task in tasks:
            if task["temp"] != temp:
                if task["vector"] in learned:
                    stage, order = learned[task["vector"]]
                    task = dict(task, start=stage, recipes=",".join(order))
                rest.append(task)
        later = self.pool.run(rest)
        for record in later:
            record.setdefault("method", "failed")
        return records + later

    def em_vectors(self):
        """The vectors of the characterised cells whose timing arc did not fail; the sample's output pads alone."""
        cells = sorted({arc.cell for arc in self.arcs})
        if self.sample:
            cells = [cell for cell in cells if cell in EM_SAMPLE_CELLS]
        return [vector for cell in cells for vector in vectors.cell_vectors(cell)
                if vectors.timing_arc(vector).name not in self.failed]

    def em_task(self, vector, slew, load, temp, role="grid"):
        arc = vectors.timing_arc(vector)
        return {"kind": "em", "vector": vector.name, "slew": slew, "load": load, "temp": temp, "role": role,
                "external": self.external(arc, vectors.output_edge(vector), load)}

    def em_axes(self, vector):
        """A vector's slews, loads and temperatures: the sample's fixed grid, else the refined one, with the points
        added where a pin's peak changes sign; None where the vector has no grid."""
        if self.sample:
            slews, loads, temps = em_grid(self.header, vector, True)
        elif vector.name in self.em_grids:
            grid = self.em_grids[vector.name]
            slews, loads, temps = grid["slews"], grid["loads"], grid["temps"]
        else:
            return None
        added = self.em_splits.get(vector.name, {})
        return sorted(set(slews) | set(added.get("slews", []))), sorted(set(loads) | set(added.get("loads", []))), temps

    def em_tasks(self):
        """One task for each event of every vector on its grid."""
        tasks = []
        for vector in self.em_vectors():
            axes = self.em_axes(vector)
            if axes is not None:
                slews, loads, temps = axes
                tasks += [self.em_task(vector, slew, load, temp) for temp in temps for slew in slews for load in loads]
        return tasks

    def split_em(self, records):
        """Halve each interval of a group's grid (em_units) across which a pin's peak changes sign (sign_splits), run
        the new events, and return every grid event."""
        floor = playback.bounds()["peak"][1]
        found = {(record["vector"], round(record["slew"], 6), round(record["load"], 6), record["temp"]): record
                 for record in records}

        def lookup(vector, slew, load, temp):
            return found.get((vector.name, round(slew, 6), round(load, 6), temp))

        tasks = []
        for unit in em_units([vector for vector in self.em_vectors() if self.em_axes(vector) is not None]):
            slews, loads, temps = self.em_axes(unit[0])
            new_slews, new_loads = sign_splits(unit, slews, loads, temps, lookup, floor)
            if not new_slews and not new_loads:
                continue
            for vector in unit:
                self.em_splits[vector.name] = {"slews": new_slews, "loads": new_loads}
                print(f"{vector.name}: a pin's peak changes sign, so slews {new_slews} and loads {new_loads} are added",
                      flush=True)
                slews, loads, temps = self.em_axes(vector)
                tasks += [self.em_task(vector, slew, load, temp) for temp in temps for slew in slews for load in loads
                          if lookup(vector, slew, load, temp) is None]
        return records + self.run_em(tasks, stored=records) if tasks else records

    def probe_em(self, vector_list):
        """The events from which the grids of vector_list are refined: the kit's index and every interval's
        midpoint in each axis (em_probes), at the probe temperatures."""
        tasks = []
        for vector in vector_list:
            slews, loads = em_base(self.header, vector)
            for temp in em_probe_temps():
                tasks += [self.em_task(vector, slew, load, temp) for slew in slews for load in loads]
                tasks += [self.em_task(vector, slew, load, temp, "probe") for slew, load in em_probes(slews, loads)]
        return self.run_em(tasks)

    def divide_em(self, vector_list, records):
        """The refined grid of each group of vectors that shares one (em_units) from the probe events: each interval
        divided into the most parts that any vector of the group needs. A group with a vector whose division stopped
        is left out, with the reason, in em_failed."""
        found = {(record["vector"], round(record["slew"], 6), round(record["load"], 6), record["temp"]): record
                 for record in records}
        temps = em_probe_temps()
        for unit in em_units(vector_list):
            divisions = {}
            try:
                for vector in unit:
                    slews, loads = em_base(self.header, vector)
                    divisions[vector.name] = em_division(
                        vector, slews, loads, temps,
                        lambda slew, load, temp, name=vector.name: found.get((name, round(slew, 6), round(load, 6),
                                                                               temp)))
            except tables.TableError as error:
                for vector in unit:
                    self.em_failed[vector.name] = f"the grid's refinement stopped: {error}"
                    print(f"{vector.name} left out: {self.em_failed[vector.name]}", flush=True)
                continue
            slews, loads = em_base(self.header, unit[0])
            slew_parts = [max(parts) for parts in zip(*(division["slews"] for division in divisions.values()))]
            load_parts = [max(parts) for parts in zip(*(division["loads"] for division in divisions.values()))]
            grid_slews, grid_loads = tables.divided_axis(slews, slew_parts), tables.divided_axis(loads, load_parts)
            for vector in unit:
                uniform = em_grid(self.header, vector, False)
                self.em_grids[vector.name] = {
                    "slews": grid_slews, "loads": grid_loads, "temps": em_temps(False),
                    "slew_parts": divisions[vector.name]["slews"], "load_parts": divisions[vector.name]["loads"],
                    "unmet": divisions[vector.name]["unmet"],
                    "uniform_events": len(uniform[0]) * len(uniform[1]) * len(uniform[2])}
                grid = self.em_grids[vector.name]
                print(f"{vector.name}: {len(grid_slews)} slews by {len(grid_loads)} loads by {len(grid['temps'])} "
                      f"temperatures, {len(grid_slews) * len(grid_loads) * len(grid['temps'])} events against "
                      f"{grid['uniform_events']} on the uniform grid", flush=True)

    def refine_em(self):
        """The full build's events: the probe events, the refined grids, then every grid event not yet run, at
        the corner's temperature first. Returns the grid's events; the others are kept in em_probe_records."""
        vector_list = self.em_vectors()
        first = self.probe_em(vector_list)
        self.divide_em(vector_list, first)
        done = {(record["vector"], round(record["slew"], 6), round(record["load"], 6), record["temp"])
                for record in first}
        tasks = [task for task in self.em_tasks()
                 if (task["vector"], round(task["slew"], 6), round(task["load"], 6), task["temp"]) not in done]
        later = self.run_em(tasks, stored=first)
        on_grid = [record for record in first if record["vector"] in self.em_grids
                   and record["slew"] in self.em_grids[record["vector"]]["slews"]
                   and record["load"] in self.em_grids[record["vector"]]["loads"]]
        kept = {id(record) for record in on_grid}
        self.em_probe_records = [record for record in first if id(record) not in kept]
        return on_grid + later

    def save(self, capacitances, seconds):
        folder = store.folder(self.root, self.corner_name)
        folder.mkdir(parents=True, exist_ok=True)
        rows = []
        for key, record in self.records.items():
            slews, loads = self.grids[key[0]]
            on_grid = key[2] in [round(s, 6) for s in slews] and key[3] in [round(c, 6) for c in loads]
            rows.append(dict(record, role="grid" if on_grid else "probe"))
        store.write_table(pd.DataFrame(rows), folder / "timing.parquet")
        store.write_table(pd.DataFrame(capacitances), folder / "capacitance.parquet")
        store.drop_release(self.root, self.corner_name)
        store.write_table(pd.DataFrame(self.em_records, columns=None if self.em_records else ["vector"]),
                          folder / "em.parquet")
        if self.em_probe_records:
            store.write_table(pd.DataFrame(self.em_probe_records), folder / "em_probes.parquet")
        offsets = {f"{arc}/{edge}": value for (arc, edge), value in self.offsets.items()}
        summary = {"corner": self.corner_name, "sample": self.sample, "diodes": self.diodes,
                   "netlist": self.pool.identity, "grids": self.grids,
                   "failed": self.failed,
                   "offsets": offsets, "points": len(self.records), "workers": self.pool.workers,
                   "wall_seconds": round(seconds),
                   "cpu_seconds": round(sum(record["cpu"] for record in self.records.values())),
                   "em_points": len(self.em_records),
                   "em_grids": self.em_grids, "em_failed": self.em_failed, "em_splits": self.em_splits,
                   "em_probe_points": len(self.em_probe_records),
                   "em_probe_cpu_seconds": round(sum(record.get("cpu", 0.0) for record in self.em_probe_records)),
                   "em_cpu_seconds": round(sum(record.get("cpu", 0.0) for record in self.em_records))}
        store.write_summary(summary, folder / "grids.json")


def electromigration(root, corner_name, workers=None, cells=None, temps=None, diodes=models.CORRECTED):
    """Simulate the electromigration events of a stored build again, on its stored grids, pad capacitances and
    failed arcs, and put them into its event table in place of the stored events at the same points. cells and
    temps, a part of the specification's temperature axis, leave the other events as they are. The store's points
    must have been simulated with the same diode models."""
    _, _, summary = store.load(root, corner_name)
    if summary.get("diodes") != diodes:
        path = store.folder(root, corner_name) / "grids.json"
        raise store.StoreError(f"{path}: the store was simulated with the {summary.get('diodes') or 'unrecorded'} "
                               f"diode models, this run with the {diodes} ones")
    chosen = [arc for arc in (sample_arcs() if summary["sample"] else ARCS) if cells is None or arc.cell in cells]
    characterisation = Characterisation(root, corner_name, summary["sample"], workers, chosen, diodes)
    characterisation.offsets = {tuple(key.rsplit("/", 1)): value for key, value in summary["offsets"].items()}
    characterisation.failed = dict(summary["failed"])
    characterisation.em_grids = dict(summary.get("em_grids") or {})
    characterisation.em_splits = dict(summary.get("em_splits") or {})
    if not summary["sample"] and not characterisation.em_grids:
        raise store.StoreError(f"{store.folder(root, corner_name) / 'grids.json'}: the store holds no refined event "
                               "grids; run padrate build")
    tasks = characterisation.em_tasks()
    if temps is not None:
        axis = {task["temp"] for task in tasks}
        unknown = sorted(set(temps) - axis)
        if unknown:
            raise kit.KitError(f"no temperature {', '.join(f'{temp:g}' for temp in unknown)} C on the electromigration "
                               f"axis {', '.join(f'{temp:g}' for temp in sorted(axis))}")
        tasks = [task for task in tasks if task["temp"] in temps]
    try:
        stored = store.load_em(root, corner_name).to_dict("records")
    except FileNotFoundError:
        stored = []
    started = time.time()
    written = netlist.write(root, diodes)
    if netlist.identity(written) != summary.get("netlist"):
        path = store.folder(root, corner_name) / "grids.json"
        raise store.StoreError(f"{path}: the store was simulated with the netlist {summary.get('netlist')}, this run "
                               f"loads {netlist.identity(written)}")
    characterisation.pool = characterize.Pool(characterisation.root / "runs", corner_name, workers, diodes, written)
    try:
        print(f"simulating {len(tasks)} electromigration events at {corner_name} on "
              f"{characterisation.pool.workers} workers", flush=True)
        records = characterisation.run_em(tasks, stored)
    finally:
        characterisation.pool.close()

    # the store as it stands now, since another run may have written it meanwhile
    where = store.folder(root, corner_name)
    try:
        stored = store.load_em(root, corner_name).to_dict("records")
    except FileNotFoundError:
        stored = []
    _, _, summary = store.load(root, corner_name)
    rows = merged_events(stored, records)
    store.drop_release(root, corner_name)
    store.write_table(pd.DataFrame(rows), where / "em.parquet")
    summary.update(em_points=len(rows), em_cpu_seconds=round(sum(record.get("cpu", 0.0) for record in rows)))
    summary.setdefault("em_runs", []).append(
        {"temps": sorted({task["temp"] for task in tasks}), "cells": sorted(cells) if cells else "all",
         "events": len(records), "cpu_seconds": round(sum(record.get("cpu", 0.0) for record in records)),
         "wall_seconds": round(time.time() - started), "workers": characterisation.pool.workers})
    store.write_summary(summary, where / "grids.json")
    return records


def merged_events(stored, records):
    """The stored events with those at the points of the new records replaced by them."""
    fields = ("vector", "slew", "load", "temp")
    new = {tuple(record[name] for name in fields) for record in records}
    return [record for record in stored if tuple(record[name] for name in fields) not in new] + list(records)


def capacitance_tasks():
    """Both edges of every pin at its ramp, and at its second ramp where it has one."""
    tasks = []
    for pin in CAPACITANCE_PINS:
        for ramp in (pin.ramp, pin.second_ramp):
            if ramp:
                tasks += [{"kind": "capacitance", "cell": pin.cell, "pin": pin.pin, "edge": edge, "ramp": ramp}
                          for edge in EDGES]
    return tasks


def load_offsets(capacitances, arc_list):
    """The pad's own capacitance by arc and edge, which OpenSTA adds to the net of a three-state pad."""
    offsets = {}
    for arc in arc_list:
        pin = arcs.loaded_pin(arc.cell, arc.pin)
        if pin is None:
            continue
        for record in capacitances:
            value = record.get("capacitance")
            if (record["cell"], record["pin"], record["ramp"]) == (pin.cell, pin.pin, pin.ramp) \
                    and value is not None and math.isfinite(value):
                offsets[(arc.name, record["edge"])] = round(record["capacitance"], 6)
        if len([edge for edge in EDGES if (arc.name, edge) in offsets]) < 2:
            for edge in EDGES:
                offsets.pop((arc.name, edge), None)
    return offsets





