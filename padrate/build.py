"""Characterisation of a corner into the measurement store"""

import json
import time
import tomllib
from pathlib import Path

import pandas as pd

from . import characterize, kit, tables
from .characterize import ARCS, CAPACITANCE_PINS

EDGES = ("rise", "fall")


def store_folder(root, corner_name):
    return Path(root) / "measurements" / corner_name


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


def transition_limit(header, arc):
    pin = header.pins.get((arc.cell, arc.pin), {})
    return pin.get("max_transition") or header.default_max_transition


class Characterisation:
    """The points of every arc of one corner, simulated once each."""

    def __init__(self, root, corner_name, sample, workers=None, arcs=ARCS):
        self.root = Path(root)
        self.corner_name = corner_name
        self.header = kit.read_header(corner_name)
        kit.check_cells(characterize.BUILT_CELLS, corner_name=corner_name)
        self.arcs = arcs
        self.sample = sample
        self.workers = workers
        self.records = {}
        self.failed = {}
        self.grids = {arc.name: list(base_grid(self.header, arc, sample)) for arc in arcs}
        self.accuracy = kit_accuracy()

    def key(self, arc, edge, slew, load):
        return arc.name, edge, round(slew, 6), round(load, 6)

    def simulate(self, points, role):
        """Run the points that are not stored yet."""
        tasks = []
        for arc, edge, slew, load in points:
            key = self.key(arc, edge, slew, load)
            if key not in self.records and key not in [task["key"] for task in tasks]:
                tasks.append({"kind": "timing", "arc": arc.name, "edge": edge, "slew": key[2], "load": key[3],
                              "role": role, "key": key})
        for record in self.pool.run(tasks):
            self.records[record.pop("key")] = record

    def grid_points(self, arc, slews=None, loads=None):
        slews = slews or self.grids[arc.name][0]
        loads = loads or self.grids[arc.name][1]
        return [(arc, edge, slew, load) for edge in EDGES for slew in slews for load in loads]

    def lookup(self, arc, edge):
        def values(slew, load):
            record = self.records[self.key(arc, edge, slew, load)]
            if record["delay"] is None:
                raise tables.TableError(f"{arc.name} {edge} at {slew:g} ns, {load:g} pF failed")
            return {"delay": record["delay"], "transition": record["transition"]}
        return values

    def extend(self, arc):
        """Add loads until every edge's worst row brackets the pin's max_transition."""
        limit = transition_limit(self.header, arc)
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
            self.simulate(self.grid_points(arc, loads=[added]), "grid")
        raise tables.TableError(f"{arc.name}: {tables.EXTEND_LIMIT} added loads still hold no max_transition crossing")

    def refine(self, arc):
        """Split intervals whose midpoint misses interpolation, up to a fixed count per axis."""
        percent, picoseconds = self.accuracy["unseen_pct"], self.accuracy["unseen_ps"]
        added = [0, 0]
        while True:
            slews, loads = self.grids[arc.name]
            probes = [(arc, edge, slew, load) for edge in EDGES for slew in tables.midpoints(slews) for load in loads]
            probes += [(arc, edge, slew, load) for edge in EDGES for slew in slews for load in tables.midpoints(loads)]
            self.simulate(probes, "probe")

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
            self.simulate(self.grid_points(arc), "grid")

    def run(self):
        started = time.time()
        self.pool = characterize.Pool(self.root / "runs", self.corner_name, self.workers)
        try:
            print(f"characterising {len(self.arcs)} arcs at {self.corner_name} on {self.pool.workers} workers", flush=True)
            self.simulate([point for arc in self.arcs for point in self.grid_points(arc)], "grid")
            for step in (self.extend, self.refine):
                for arc in self.arcs:
                    if arc.name in self.failed:
                        continue
                    try:
                        step(arc)
                    except tables.TableError as error:
                        self.failed[arc.name] = str(error)
                        print(f"{arc.name} left out: {error}", flush=True)
            capacitances = self.pool.run([{"kind": "capacitance", "cell": pin.cell, "pin": pin.pin, "edge": edge}
                                          for pin in CAPACITANCE_PINS for edge in EDGES])
        finally:
            self.pool.close()
        self.save(capacitances, time.time() - started)

    def save(self, capacitances, seconds):
        folder = store_folder(self.root, self.corner_name)
        folder.mkdir(parents=True, exist_ok=True)
        rows = []
        for key, record in self.records.items():
            slews, loads = self.grids[key[0]]
            on_grid = key[2] in [round(s, 6) for s in slews] and key[3] in [round(c, 6) for c in loads]
            rows.append(dict(record, role="grid" if on_grid else "probe"))
        write_table(pd.DataFrame(rows), folder / "timing.parquet")
        write_table(pd.DataFrame(capacitances), folder / "capacitance.parquet")
        summary = {"corner": self.corner_name, "sample": self.sample, "grids": self.grids, "failed": self.failed,
                   "wall_seconds": round(seconds),
                   "cpu_seconds": round(sum(record["cpu"] for record in self.records.values()))}
        text = json.dumps(summary, indent=1)
        (folder / "grids.json.tmp").write_text(text)
        (folder / "grids.json.tmp").replace(folder / "grids.json")


def write_table(frame, path):
    """Write a parquet file through a temporary name, so a failed write keeps the previous one."""
    temporary = path.with_suffix(".tmp")
    frame.to_parquet(temporary, index=False)
    temporary.replace(path)


def kit_accuracy(path="spec/accuracy.toml"):
    """The timing bounds of the specification, read from the project's root."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)["timing"]


def load_store(root, corner_name):
    folder = store_folder(root, corner_name)
    paths = [folder / name for name in ("timing.parquet", "capacitance.parquet", "grids.json")]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise FileNotFoundError(f"no stored measurements: {', '.join(missing)}; run padrate build first")
    return pd.read_parquet(paths[0]), pd.read_parquet(paths[1]), json.loads(paths[2].read_text())
